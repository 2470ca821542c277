// Ullic control logic

`timescale 1ns/1ps

module ullic_ctrl #(
  parameter logic [1:0] RATIO_PRESET   = 2'b10,
  parameter logic [2:0] BAND_PRESET    = 3'd4,
  parameter logic [5:0] CODE_PRESET    = 6'd32,
  parameter logic [7:0] FRACTION_PRESET = 8'd0,
  parameter bit         START_TRACKING = 1'b0,
  parameter bit         START_FINE     = 1'b0,
  parameter bit         START_LOCKED   = 1'b0,
  parameter bit         EN_PRESET      = 1'b0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       cnt,
  input  logic       hit,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic       inj_en,
  output logic       sync,
  output logic [1:0] ratio,
  output logic [2:0] band,
  output logic [5:0] code,
  output logic       en,
  output logic [2:0] trim,
  output logic [7:0] rdata
);

  // Name the register addresses
  localparam logic [3:0] ADDR_CONTROL  = 4'h0;
  localparam logic [3:0] ADDR_BAND     = 4'h1;
  localparam logic [3:0] ADDR_DAC      = 4'h2;
  localparam logic [3:0] ADDR_TRIM     = 4'h3;
  localparam logic [3:0] ADDR_GAIN     = 4'h4;
  localparam logic [3:0] ADDR_STATUS   = 4'h8;
  localparam logic [3:0] ADDR_BAND_NOW = 4'h9;
  localparam logic [3:0] ADDR_CODE_NOW = 4'hA;
  localparam logic [3:0] ADDR_FRACTION = 4'hB;
  localparam logic [3:0] ADDR_COUNT    = 4'hC;

  // The gain is DAC codes per count of a 256-period window, in units of 1/32.
  // One count is 0.78 % of the target and one LSB about 0.27 %, so typical is 2.9 (93).
  localparam logic [7:0] DAC_GAIN_TYPICAL = 8'd93;

  // Size the accumulator steps
  localparam logic [13:0] ACCUMULATOR_MAX = 14'h3FFF;
  localparam logic [13:0] STEP_COARSE     = 14'd64;
  localparam logic [13:0] STEP_FINE       = 14'd1;

  // Name the sequencer states
  typedef enum logic [2:0] {
    STATE_RESET   = 3'd0,
    STATE_SETTLE  = 3'd1,
    STATE_SEARCH  = 3'd2,
    STATE_DAC_SET = 3'd3,
    STATE_SYNC    = 3'd4,
    STATE_ACQUIRE = 3'd5,
    STATE_LOCK    = 3'd6
  } state_t;

  // Synchronise reset release
  logic [1:0] reset_chain;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_chain <= 2'b00;
    else        reset_chain <= {reset_chain[0], 1'b1};

  assign reset_n = reset_chain[1];

  // Decode bus writes
  logic       enable, hold, gate_override;
  logic       band_override, dac_override;
  logic [2:0] band_value;
  logic [5:0] dac_value;
  logic [7:0] dac_gain;
  logic [7:0] fraction_value;
  logic       write_control;
  logic [1:0] ratio_written;
  logic       restart;

  assign write_control = we && addr == ADDR_CONTROL;

  // Ratio code 11 is not a divider setting, so it is stored as 10 (divide by 8).
  assign ratio_written = (wdata[2:1] == 2'b11) ? 2'b10 : wdata[2:1];

  assign restart = write_control && (wdata[3] || ratio_written != ratio);

  // Hold control registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable        <= START_TRACKING || START_LOCKED;
      ratio         <= RATIO_PRESET;
      hold          <= 1'b0;
      gate_override <= EN_PRESET;
      band_value    <= BAND_PRESET;
      band_override <= 1'b0;
      dac_value     <= CODE_PRESET;
      dac_override  <= 1'b0;
      fraction_value <= FRACTION_PRESET;
      trim          <= 3'b100;
      dac_gain      <= DAC_GAIN_TYPICAL;
    end else if (we) begin
      case (addr)
        ADDR_CONTROL: begin
          enable        <= wdata[0];
          ratio         <= ratio_written;
          hold          <= wdata[4];
          gate_override <= wdata[5];
        end
        ADDR_BAND: begin
          band_value    <= wdata[2:0];
          band_override <= wdata[7];
        end
        ADDR_DAC: begin
          dac_value      <= wdata[5:0];
          dac_override   <= wdata[7];
          fraction_value <= 8'd0;
        end
        ADDR_TRIM: trim     <= wdata[2:0];
        ADDR_GAIN: dac_gain <= wdata;
        default: ;
      endcase
    end

  // Step the sequencer
  state_t state;
  logic   lock_broken;

  // A preset run syncs the divider once, then enters lock or acquisition
  logic preset_lock;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                preset_lock <= START_LOCKED;
    else if (state == STATE_SYNC) preset_lock <= 1'b0;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      state <= (START_LOCKED || START_TRACKING) ? STATE_SYNC : STATE_RESET;
    else if (restart || !enable)
      state <= STATE_RESET;
    else if (state == STATE_LOCK && lock_broken)
      state <= STATE_ACQUIRE;
    else
      case (state)
        // Band search and DAC set are not built yet, so an enabled sequencer
        // syncs the divider at once and tracks from the band and DAC registers.
        STATE_RESET: state <= STATE_SYNC;
        STATE_SYNC:  if (preset_lock) state <= STATE_LOCK;
                     else             state <= STATE_ACQUIRE;
        default: ;
      endcase

  // Report status
  logic       lock, lost, cal_fail;
  logic [7:0] count_last;

  assign lock = state == STATE_LOCK;

  // Tie off the band counter outputs, which are not built yet.
  assign cal_fail   = 1'b0;
  assign count_last = 8'd0;

  // Watch for missed pulses
  // hit at an edge reports the window of the edge before, when the pulse
  // generator still saw the inj_en of the period before that.
  logic hit_sampled, inj_en_last, inj_en_sampled;

  assign lock_broken = (inj_en_sampled && !hit_sampled) || code == 6'd0 || code == 6'd63;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      hit_sampled    <= 1'b1;
      inj_en_last    <= 1'b0;
      inj_en_sampled <= 1'b0;
      lost           <= 1'b0;
    end else begin
      hit_sampled    <= hit;
      inj_en_last    <= inj_en;
      inj_en_sampled <= inj_en_last;
      if (restart)
        lost <= 1'b0;
      else if (lock && lock_broken)
        lost <= 1'b1;
    end

  // Sample the detector
  // early is held for the whole period in which it was produced, and its
  // flip-flops can be metastable in lock, so it passes one register stage.
  logic       early_sampled, early_last;
  logic       tracking, tracked_last;
  logic [3:0] toggles;
  logic       fine;
  logic       preset_step;

  assign tracking = (state == STATE_ACQUIRE || state == STATE_LOCK) && !hold;
  assign fine     = toggles[3];

  // Count toggles between two tracked decisions only, so the sample taken
  // before injection started is never counted.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      early_sampled <= 1'b0;
      early_last    <= 1'b0;
      tracked_last  <= 1'b0;
      toggles       <= START_LOCKED ? 4'd8 : 4'd0;
      preset_step   <= START_FINE || START_LOCKED;
    end else begin
      early_sampled <= early;
      early_last    <= early_sampled;
      tracked_last  <= tracking;

      // A preset run may leave its first sync at the fine step, as if acquisition had ended
      if (state == STATE_SYNC)
        toggles <= preset_step ? 4'd8 : 4'd0;
      else if (tracking && tracked_last && !fine && early_sampled != early_last)
        toggles <= toggles + 4'd1;
      if (state == STATE_ACQUIRE)
        preset_step <= 1'b0;
    end

  // Integrate with saturation
  logic [13:0] accumulator, accumulator_next, step;

  assign step = fine ? STEP_FINE : STEP_COARSE;

  always_comb begin
    accumulator_next = accumulator;
    if (state == STATE_SYNC || dac_override)
      accumulator_next = {dac_value, fraction_value};
    else if (tracking && early_sampled)
      accumulator_next = (accumulator < step) ? 14'd0 : accumulator - step;
    else if (tracking)
      accumulator_next = (accumulator > ACCUMULATOR_MAX - step) ? ACCUMULATOR_MAX
                                                                : accumulator + step;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) accumulator <= {CODE_PRESET, FRACTION_PRESET};
    else          accumulator <= accumulator_next;

  // Dither the fraction
  // The sigma-delta takes the next accumulator value, so code moves on the
  // same edge as the accumulator rather than one period later.
  logic [7:0] error_first, error_second;
  logic       carry_second_last;
  logic [8:0] sum_first, sum_second;
  logic [7:0] code_sum;
  logic [5:0] code_dithered;
  logic       mash_clear;

  assign mash_clear = state == STATE_SYNC || dac_override;
  assign sum_first  = {1'b0, error_first} + {1'b0, accumulator_next[7:0]};
  assign sum_second = {1'b0, error_second} + {1'b0, sum_first[7:0]};

  assign code_sum = {2'b00, accumulator_next[13:8]} + {7'd0, sum_first[8]}
                  + {7'd0, sum_second[8]} - {7'd0, carry_second_last};

  // Clamp the dithered code
  assign code_dithered = code_sum[7] ? 6'd0 : code_sum[6] ? 6'd63 : code_sum[5:0];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      error_first       <= 8'd0;
      error_second      <= 8'd0;
      carry_second_last <= 1'b0;
    end else if (mash_clear) begin
      error_first       <= 8'd0;
      error_second      <= 8'd0;
      carry_second_last <= 1'b0;
    end else begin
      error_first       <= sum_first[7:0];
      error_second      <= sum_second[7:0];
      carry_second_last <= sum_second[8];
    end

  // Register the analog controls
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sync   <= 1'b0;
      inj_en <= 1'b0;
      band   <= BAND_PRESET;
      code   <= CODE_PRESET;
      en     <= 1'b0;
    end else begin
      sync   <= state == STATE_SYNC;
      inj_en <= state == STATE_ACQUIRE || state == STATE_LOCK;
      if (state == STATE_SYNC || band_override)
        band <= band_value;
      code   <= dac_override ? dac_value : code_dithered;

      // Nothing raises lock from acquisition until the lock window is built, so a
      // tracking run opens the gate with the override bit (reset value EN_PRESET).
      en     <= (lock && !lock_broken) || gate_override;
    end

  // Read registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      rdata <= 8'd0;
    else
      case (addr)
        ADDR_CONTROL:  rdata <= {2'b00, gate_override, hold, 1'b0, ratio, enable};
        ADDR_BAND:     rdata <= {band_override, 4'd0, band_value};
        ADDR_DAC:      rdata <= {dac_override, 1'b0, dac_value};
        ADDR_TRIM:     rdata <= {5'd0, trim};
        ADDR_GAIN:     rdata <= dac_gain;
        ADDR_STATUS:   rdata <= {1'b0, state, 1'b0, cal_fail, lost, lock};
        ADDR_BAND_NOW: rdata <= {5'd0, band};
        ADDR_CODE_NOW: rdata <= {2'b00, accumulator[13:8]};
        ADDR_FRACTION: rdata <= accumulator[7:0];
        ADDR_COUNT:    rdata <= count_last;
        default:       rdata <= 8'd0;
      endcase

endmodule
