// Ullic control logic

`timescale 1ns/1ps

module ullic_ctrl #(
  parameter logic [1:0] RATIO_PRESET    = 2'b10,
  parameter logic [2:0] BAND_PRESET     = 3'd4,
  parameter logic [5:0] CODE_PRESET     = 6'd32,
  parameter logic [7:0] FRACTION_PRESET = 8'd0,
  parameter bit         START_TRACKING  = 1'b0,
  parameter bit         START_FINE      = 1'b0,
  parameter bit         START_LOCKED    = 1'b0,
  parameter bit         EN_PRESET       = 1'b0,
  parameter int         SETTLE_PERIODS  = 150,
  parameter logic [1:0] FIRST_GEAR      = 2'd3,
  parameter logic [1:0] LOCKED_GEAR     = 2'd3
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
  localparam logic [3:0] ADDR_MARGIN   = 4'h5;
  localparam logic [3:0] ADDR_STATUS   = 4'h8;
  localparam logic [3:0] ADDR_BAND_NOW = 4'h9;
  localparam logic [3:0] ADDR_CODE_NOW = 4'hA;
  localparam logic [3:0] ADDR_FRACTION = 4'hB;
  localparam logic [3:0] ADDR_COUNT    = 4'hC;
  localparam logic [3:0] ADDR_TRACKING = 4'hD;
  localparam logic [3:0] ADDR_GAIN_NOW = 4'hE;
  localparam logic [3:0] ADDR_COUNT_HI = 4'hF;

  // The gain is DAC codes per count of a 256-period window, in units of 1/64.
  // Both edges of cnt are counted, so one count is 0.39 % of the target and one LSB
  // about 0.52 %, which makes typical 0.75 (48).
  localparam logic [7:0] DAC_GAIN_TYPICAL = 8'd48;

  // Leave the ring a quarter LSB slow after the DAC set, in 1/64 LSB
  localparam logic [7:0] MARGIN_RESET = 8'd16;

  // Bound the accumulator
  localparam logic [13:0] ACCUMULATOR_MAX = 14'h3FFF;

  // Time the sequence in reference periods
  localparam int WAIT_PERIODS    = 30;
  localparam int SEARCH_PERIODS  = 64;
  localparam int SLOPE_PERIODS   = 128;
  localparam int DAC_PERIODS     = 256;
  localparam int LOCK_PERIODS    = 256;
  localparam int ACQUIRE_PERIODS = 2048;
  localparam int SEEK_SYNC       = 4;
  localparam int SEEK_ARMED      = 4;
  localparam int SEEK_PERIODS    = 192;
  localparam int ATTEMPT_LIMIT   = 8;

  // Expected counts of cnt edges on target, one a period
  localparam int SEARCH_TARGET = SEARCH_PERIODS;
  localparam int SLOPE_TARGET  = SLOPE_PERIODS;
  localparam int DAC_TARGET    = DAC_PERIODS;
  localparam int LOCK_TARGET   = LOCK_PERIODS;

  // Keep the set code where the sigma-delta and the limit cycle stay off the rails
  localparam int CODE_LOW  = 2;
  localparam int CODE_HIGH = 60;

  // Name the sequencer states
  typedef enum logic [2:0] {
    STATE_RESET   = 3'd0,
    STATE_SETTLE  = 3'd1,
    STATE_SEARCH  = 3'd2,
    STATE_DAC_SET = 3'd3,
    STATE_SYNC    = 3'd4,
    STATE_ACQUIRE = 3'd5,
    STATE_LOCK    = 3'd6,
    STATE_FAIL    = 3'd7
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
  logic [1:0] first_gear;
  logic [1:0] ratio_setting;
  logic       band_override, dac_override;
  logic [2:0] band_value;
  logic [5:0] dac_value;
  logic [7:0] dac_gain, margin;
  logic       write_control, write_status;
  logic [1:0] ratio_written;
  logic       restart, stopping;

  assign write_control = we && addr == ADDR_CONTROL;
  assign write_status  = we && addr == ADDR_STATUS;

  // Ratio code 11 is not a divider setting, so it is stored as 10 (divide by 8).
  assign ratio_written = (wdata[2:1] == 2'b11) ? 2'b10 : wdata[2:1];

  assign restart  = write_control && (wdata[3] || ratio_written != ratio_setting);
  assign stopping = restart || (write_control && !wdata[0]);

  // Hold control registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable        <= 1'b1;
      ratio_setting <= RATIO_PRESET;
      hold          <= 1'b0;
      gate_override <= EN_PRESET;
      first_gear    <= FIRST_GEAR;
      band_value    <= BAND_PRESET;
      band_override <= 1'b0;
      dac_value     <= CODE_PRESET;
      dac_override  <= 1'b0;
      trim          <= 3'b100;
      dac_gain      <= DAC_GAIN_TYPICAL;
      margin        <= MARGIN_RESET;
    end else if (we) begin
      case (addr)
        ADDR_CONTROL: begin
          enable        <= wdata[0];
          ratio_setting <= ratio_written;
          hold          <= wdata[4];
          gate_override <= wdata[5];
          first_gear    <= wdata[7:6];
        end
        ADDR_BAND: begin
          band_value    <= wdata[2:0];
          band_override <= wdata[7];
        end
        ADDR_DAC: begin
          dac_value     <= wdata[5:0];
          dac_override  <= wdata[7];
        end
        ADDR_TRIM:   trim     <= wdata[2:0];
        ADDR_GAIN:   dac_gain <= wdata;
        ADDR_MARGIN: margin   <= wdata;
        default: ;
      endcase
    end

  // Count both edges of cnt in Gray code
  // Each edge has its own counter in the cnt domain, read through two flops at the
  // start and end of each window, so a stopped ring reads as no count. Counting both
  // edges halves the count's quantum, which the DAC set needs (div2 keeps cnt near
  // 50 % duty).
  logic [9:0] rise_gray, rise_meta, rise_sync;
  logic [9:0] fall_gray, fall_meta, fall_sync;
  logic [9:0] count_now, count_start, count_value;
  logic [1:0] count_age;
  logic       count_ready;

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int bit_index = 8; bit_index >= 0; bit_index--)
      binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
    return binary;
  endfunction

  function automatic logic [9:0] binary_to_gray(input logic [9:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  always_ff @(posedge cnt or negedge reset_n)
    if (!reset_n) rise_gray <= 10'd0;
    else          rise_gray <= binary_to_gray(gray_to_binary(rise_gray) + 10'd1);

  always_ff @(negedge cnt or negedge reset_n)
    if (!reset_n) fall_gray <= 10'd0;
    else          fall_gray <= binary_to_gray(gray_to_binary(fall_gray) + 10'd1);

  // Take the first flop on ref's falling edge
  // In lock cnt's edges fall 0.2 to 0.4 ns after ref's rising edge, where a sample
  // could take either side of an edge and leave a lock count one off. The falling
  // edge lies half a period from them, and the second flop still has half a period.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      rise_meta <= 10'd0;
      fall_meta <= 10'd0;
    end else begin
      rise_meta <= rise_gray;
      fall_meta <= fall_gray;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rise_sync <= 10'd0;
      fall_sync <= 10'd0;
      count_age <= 2'd0;
    end else begin
      rise_sync <= rise_meta;
      fall_sync <= fall_meta;
      if (!count_ready) count_age <= count_age + 2'd1;
    end

  assign count_now   = gray_to_binary(rise_sync) + gray_to_binary(fall_sync);
  assign count_value = count_now - count_start;

  // A window opened before the synchroniser has filled is never judged.
  assign count_ready = count_age == 2'd3;

  // Sample the detector and the window flag
  // early and hit are held for the whole period in which they were produced, and
  // early's flip-flops can be metastable in lock, so each passes one register stage.
  // hit reports the window of the edge before, when the pulse generator still saw
  // the inj_en of the period before that.
  logic early_sampled, early_last;
  logic hit_sampled, inj_en_last, inj_en_sampled, missed;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      early_sampled  <= 1'b0;
      early_last     <= 1'b0;
      hit_sampled    <= 1'b1;
      inj_en_last    <= 1'b0;
      inj_en_sampled <= 1'b0;
    end else begin
      early_sampled  <= early;
      early_last     <= early_sampled;
      hit_sampled    <= hit;
      inj_en_last    <= inj_en;
      inj_en_sampled <= inj_en_last;
    end

  assign missed = inj_en_sampled && !hit_sampled;

  // Declare the sequencer state
  state_t      state;
  logic [15:0] timer;
  logic [1:0]  trial;
  logic [2:0]  band_result, band_test, band_held, band_previous;
  logic [9:0]  count_previous, count_slope;
  logic [13:0] code_set;
  logic [1:0]  dac_step;
  logic [13:0] start_value;
  logic        retry, lost, cal_fail;
  logic        window_open, window_clean, window_valid;
  logic [8:0]  window_periods;
  logic        lock, lock_broken, at_rail;
  logic [9:0]  count_last;

  // Declare the acquisition and integrator state
  logic        seeking, seek_found, seek_expired, seek_sync;
  logic [8:0]  seek_timer;
  logic        slipped, retreat, giving_up;
  logic [3:0]  attempts;
  logic        state_at_reset;
  logic [13:0] margin_value, backed_off;
  logic [1:0]  gear, toggles;
  logic        fine, fine_toggled, toggled, tracking, tracked_last;
  logic [13:0] accumulator, accumulator_next, step, toggle_value;
  logic [14:0] toggle_sum;
  logic [13:0] toggle_mean;

  // Remember the first acquisition after reset
  // START_TRACKING and START_FINE apply to the acquisition that leaves reset only.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                                state_at_reset <= 1'b1;
    else if (state == STATE_ACQUIRE && !seeking) state_at_reset <= 1'b0;

  // Seek a phase inside the restoring range before injecting
  // A pulse that lands ahead of the restoring range advances a ring that already leads,
  // so the ring is left slow and runs with injection off, the divider synced every few
  // periods, until the detector turns from early to late. Its unpulled crossing has then
  // just passed the detector's zero from ahead, inside the restoring range.
  assign seek_found   = state == STATE_ACQUIRE && seeking && seek_timer >= 9'(SEEK_ARMED)
                     && early_last && !early_sampled;
  assign seek_expired = state == STATE_ACQUIRE && seeking && !seek_found
                     && seek_timer == 9'(SEEK_PERIODS - 1);
  assign seek_sync    = state == STATE_ACQUIRE && seeking && seek_timer % 9'(SEEK_SYNC) == 9'd0;

  // Guard against slips
  // A missed hit means that the pulse left the ring's window, and the detector's
  // decisions no longer read the phase, so they neither step the code nor count as
  // toggles. A ring that slips is faster than the pulse can hold: the value steps down
  // by the margin and the seek starts again, as it does when a seek finds no edge.
  assign slipped   = state == STATE_ACQUIRE && !seeking && missed;
  assign retreat   = slipped || seek_expired;
  assign giving_up = retreat && attempts == 4'(ATTEMPT_LIMIT - 1);

  // Back the value off by the margin
  assign margin_value = {4'd0, margin, 2'd0};
  assign backed_off   = (accumulator > 14'(CODE_LOW * 256) + margin_value) ? accumulator - margin_value
                                                                          : 14'(CODE_LOW * 256);

  // Step the seek and count the attempts
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      seeking    <= 1'b0;
      seek_timer <= 9'd0;
      attempts   <= 4'd0;
    end else if (state == STATE_SYNC) begin
      seeking    <= !(START_TRACKING && !retry && state_at_reset);
      seek_timer <= 9'd0;
      attempts   <= 4'd0;
    end else if (retreat) begin
      seeking    <= 1'b1;
      seek_timer <= 9'd0;
      attempts   <= attempts + 4'd1;
    end else if (seek_found) begin
      seeking    <= 1'b0;
    end else if (seeking) begin
      seek_timer <= seek_timer + 9'd1;
    end

  assign lock     = state == STATE_LOCK;
  assign fine     = gear == 2'd3;
  assign tracking = ((state == STATE_ACQUIRE && !seeking) || state == STATE_LOCK) && !hold && !slipped;
  assign toggled  = tracking && tracked_last && early_sampled != early_last;
  assign at_rail  = code == 6'd0 || code == 6'd63;

  // Time the search and DAC set windows
  // The band and code outputs change one period after the timer restarts, and
  // each window opens a full wait after that.
  localparam logic [1:0] DAC_SLOPE  = 2'd0;
  localparam logic [1:0] DAC_DIVIDE = 2'd1;
  localparam logic [1:0] DAC_LAST   = 2'd2;
  localparam logic [1:0] DAC_SETTLE = 2'd3;

  logic measure_start, measure_end;
  int   measure_periods;

  assign measure_periods = (state != STATE_DAC_SET) ? SEARCH_PERIODS
                         : (dac_step == DAC_LAST)   ? DAC_PERIODS : SLOPE_PERIODS;
  assign measure_start   = timer == 16'(WAIT_PERIODS + 1);
  assign measure_end     = timer == 16'(WAIT_PERIODS + 1 + measure_periods);

  // Compare counts with the target
  // A band whose count is at or under the target is slow enough to keep.
  logic       slow_enough;
  logic [9:0] error_previous, error_current;
  logic       previous_nearer;

  assign slow_enough     = count_value <= 10'(SEARCH_TARGET);
  assign error_previous  = (count_previous >= 10'(SEARCH_TARGET)) ? count_previous - 10'(SEARCH_TARGET)
                                                                  : 10'(SEARCH_TARGET) - count_previous;
  assign error_current   = (count_value >= 10'(SEARCH_TARGET)) ? count_value - 10'(SEARCH_TARGET)
                                                               : 10'(SEARCH_TARGET) - count_value;
  assign previous_nearer = error_previous <= error_current;

  // Convert a count error to a DAC value with its fraction
  // Values are in 1/256 LSB, like the accumulator. A count of a 128-period window
  // weighs twice one of a 256-period window, so its product is shifted by 3, not 2,
  // and a count of the search's 64-period window by 4.
  // The step saturates far outside the DAC, so that the range check below still
  // sees which end the target lies beyond.
  function automatic logic signed [23:0] value_from(input logic signed [23:0] value_before,
                                                     input logic [9:0] count, input int target,
                                                     input int shift, input logic [7:0] gain);
    logic signed [10:0] error;
    logic signed [19:0] product;
    logic signed [23:0] step;
    error   = $signed({1'b0, count}) - 11'(target);
    product = error * $signed({1'b0, gain});
    step    = 24'(product) <<< shift;
    if (step > 24'sd40000)       step = 24'sd40000;
    else if (step < -24'sd40000) step = -24'sd40000;
    return value_before - step;
  endfunction

  function automatic logic [13:0] value_clamped(input logic signed [23:0] value);
    if (value < 24'(CODE_LOW * 256))  return 14'(CODE_LOW * 256);
    if (value > 24'(CODE_HIGH * 256)) return 14'(CODE_HIGH * 256);
    return 14'(value);
  endfunction

  // Measure the DAC gain from the search count and the first DAC count
  // The register's typical gain is 0.6 to 1.2 times the true one over the corners, and
  // one correction would leave that error in the ring. The slope between the search's
  // count, doubled, and the first DAC count of 128 periods in the same band is used in its
  // place when the count moved by four or more in the sense of the code, held within half
  // and twice the register gain.
  localparam int SLOPE_MIN_COUNTS = 4;

  logic signed [23:0] value_first, value_second, value_last;
  logic signed [10:0] slope_counts;
  logic signed [14:0] slope_codes;
  logic [13:0]        slope_numerator;
  logic [9:0]         slope_magnitude;
  logic [12:0]        slope_denominator;
  logic               slope_usable;
  logic [20:0]        divide_remainder;
  logic [8:0]         divide_quotient;
  logic [3:0]         divide_bit;
  logic               dividing;
  logic [8:0]         gain_low, gain_high;
  logic [7:0]         gain_used;

  assign value_first  = value_from(24'sd8192, count_previous, SEARCH_TARGET, 4, dac_gain);
  assign slope_counts = $signed({1'b0, count_slope}) - $signed({count_previous, 1'b0});
  assign slope_codes  = $signed({1'b0, code_set}) - 15'sd8192;

  assign slope_usable = (slope_counts >= 11'(SLOPE_MIN_COUNTS) && slope_codes > 15'sd0)
                     || (slope_counts <= -11'(SLOPE_MIN_COUNTS) && slope_codes < 15'sd0);
  assign slope_numerator   = slope_codes < 15'sd0 ? 14'(-slope_codes) : 14'(slope_codes);
  assign slope_magnitude   = slope_counts < 11'sd0 ? 10'(-slope_counts) : 10'(slope_counts);
  assign slope_denominator = {slope_magnitude, 3'd0};

  // Divide one quotient bit a period
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      divide_remainder <= 21'd0;
      divide_quotient  <= 9'd0;
      divide_bit       <= 4'd0;
      dividing         <= 1'b0;
    end else if (state == STATE_DAC_SET && dac_step == DAC_SLOPE && measure_end) begin
      divide_remainder <= 21'(slope_numerator);
      divide_quotient  <= 9'd0;
      divide_bit       <= 4'd8;
      dividing         <= 1'b1;
    end else if (dividing) begin
      if (divide_remainder >= 21'(slope_denominator) << divide_bit) begin
        divide_remainder            <= divide_remainder - (21'(slope_denominator) << divide_bit);
        divide_quotient[divide_bit] <= 1'b1;
      end
      if (divide_bit == 4'd0) dividing   <= 1'b0;
      else                    divide_bit <= divide_bit - 4'd1;
    end

  assign gain_low  = {1'b0, dac_gain} >> 1;
  assign gain_high = {dac_gain, 1'b0};

  assign gain_used = !slope_usable                     ? dac_gain
                   : divide_quotient < gain_low          ? gain_low[7:0]
                   : divide_quotient <= gain_high
                     && divide_quotient <= 9'd255        ? divide_quotient[7:0]
                   : gain_high > 9'd255                  ? 8'd255
                   :                                       gain_high[7:0];

  // Judge the reach of an end band from the last count
  // The second value rests on a slope of only four to six counts near the top of a band, so
  // its gain can be 20 % high and put a reachable target past the range (62 against 58.6 at
  // ss, ratio 8, band 7). The last count is made at that value clamped into the range, and
  // cal_fail is set only if the value it gives still lies beyond the end band's range.
  logic beyond;

  assign value_second = value_from($signed({10'd0, code_set}), count_slope, SLOPE_TARGET, 3, gain_used);
  assign value_last   = value_from($signed({10'd0, code_set}), count_value, DAC_TARGET, 2, gain_used);
  assign beyond       = (band_held == 3'd7 && value_last > 24'(CODE_HIGH * 256))
                     || (band_held == 3'd0 && value_last < 24'(CODE_LOW * 256));

  // Judge lock windows
  logic window_passed, window_failed, window_due;

  assign window_due    = window_open && window_periods == 9'(LOCK_PERIODS - 1);
  assign window_passed = window_due && window_valid && window_clean && !missed
                      && count_value == 10'(LOCK_TARGET);
  assign window_failed = window_due && window_valid && !window_passed;

  assign lock_broken = lock && (missed || at_rail || window_failed);

  // Enter lock after the first sync of a locked preset
  // The divider must be synced before any pulse can land in its window, so a run that
  // starts in lock still passes through one sync.
  logic preset_lock;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                 preset_lock <= START_LOCKED;
    else if (state == STATE_SYNC) preset_lock <= 1'b0;

  // Step the sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state          <= (START_LOCKED || START_TRACKING) ? STATE_SYNC : STATE_RESET;
      timer          <= 16'd0;
      trial          <= 2'd0;
      band_result    <= 3'd0;
      band_test      <= 3'd4;
      band_held      <= BAND_PRESET;
      band_previous  <= 3'd0;
      count_previous <= 10'd0;
      count_slope    <= 10'd0;
      code_set       <= {CODE_PRESET, FRACTION_PRESET};
      dac_step       <= DAC_SLOPE;
      start_value    <= {CODE_PRESET, FRACTION_PRESET};
      retry          <= 1'b0;
      lost           <= 1'b0;
      cal_fail       <= 1'b0;
    end else begin
      timer <= timer + 16'd1;

      // Clear the sticky lost bit on request
      if (write_status && wdata[1])
        lost <= 1'b0;

      if (stopping || !enable) begin
        state     <= STATE_RESET;
        timer     <= 16'd0;
        retry     <= 1'b0;
        cal_fail  <= 1'b0;
        dac_step  <= DAC_SLOPE;
        if (restart) lost <= 1'b0;
      end else
        case (state)
          STATE_RESET: begin
            state <= STATE_SETTLE;
            timer <= 16'd0;
          end

          STATE_SETTLE:
            if (timer >= 16'(SETTLE_PERIODS - 1)) begin
              state       <= STATE_SEARCH;
              timer       <= 16'd0;
              trial       <= 2'd0;
              band_result <= 3'd0;
              band_test   <= band_override ? band_value : 3'd4;
            end

          STATE_SEARCH:
            if (measure_end) begin
              timer          <= 16'd0;
              count_previous <= count_value;
              trial          <= trial + 2'd1;

              // Bracket the target in three binary steps, then count the other bracketing band
              if (band_override) begin
                band_held <= band_value;
                state     <= STATE_DAC_SET;
              end else if (trial != 2'd3) begin
                if (slow_enough) band_result <= band_test;
                case (trial)
                  2'd0: band_test <= (slow_enough ? band_test : band_result) | 3'd2;
                  2'd1: band_test <= (slow_enough ? band_test : band_result) | 3'd1;
                  default: begin
                    // Kept the last trial, so its faster neighbour is the other bracket
                    if (slow_enough && band_test == 3'd7) begin
                      band_held <= 3'd7;
                      state     <= STATE_DAC_SET;
                    end else begin
                      band_previous <= band_test;
                      band_test     <= slow_enough ? band_test + 3'd1 : band_test - 3'd1;
                    end
                  end
                endcase
              end else begin
                // Keep the nearer band of the two and its count
                band_held      <= previous_nearer ? band_previous : band_test;
                count_previous <= previous_nearer ? count_previous : count_value;
                state          <= STATE_DAC_SET;
              end
            end

          STATE_DAC_SET:
            // Set the value from the search count, measure the slope, correct, and
            // correct once more from the last and longer count
            if (dac_override) begin
              start_value <= {dac_value, 8'h80};
              state       <= STATE_SYNC;
            end else
              case (dac_step)
                DAC_SLOPE: begin
                  if (timer == 16'd0)
                    code_set <= value_clamped(value_first);
                  if (measure_end) begin
                    count_slope <= count_value;
                    dac_step    <= DAC_DIVIDE;
                  end
                end

                DAC_DIVIDE:
                  if (!dividing && timer > 16'(WAIT_PERIODS + 2 + SLOPE_PERIODS)) begin
                    timer    <= 16'd0;
                    code_set <= value_clamped(value_second);
                    dac_step <= DAC_LAST;
                  end

                DAC_LAST:
                  if (measure_end) begin
                    timer <= 16'd0;
                    if (beyond) begin
                      cal_fail <= 1'b1;
                      state    <= STATE_FAIL;
                    end else begin
                      code_set <= value_clamped(value_last - $signed({10'd0, margin_value}));
                      dac_step <= DAC_SETTLE;
                    end
                  end

                default:
                  // Let idac settle at the last value before the divider syncs
                  if (measure_start) begin
                    start_value <= code_set;
                    state       <= STATE_SYNC;
                  end
              endcase

          STATE_SYNC: begin
            if (preset_lock) state <= STATE_LOCK;
            else             state <= STATE_ACQUIRE;
            timer     <= 16'd0;
            dac_step  <= DAC_SLOPE;
          end

          STATE_ACQUIRE:
            if (window_passed) begin
              state <= STATE_LOCK;
              retry <= 1'b0;
            end else if (timer >= 16'(ACQUIRE_PERIODS) || at_rail || giving_up) begin
              // Search again when acquisition fails, whether cold or on a retry
              state       <= STATE_SEARCH;
              timer       <= 16'd0;
              trial       <= 2'd0;
              band_result <= 3'd0;
              band_test   <= band_override ? band_value : 3'd4;
              retry       <= 1'b0;
            end

          STATE_LOCK:
            if (lock_broken) begin
              // Retry from the held band and code before searching again
              lost        <= 1'b1;
              retry       <= 1'b1;
              start_value <= backed_off;
              state       <= STATE_SYNC;
            end

          default: ;
        endcase
    end

  // Run the lock windows
  // A window opens once the detector has toggled at the fine step, and lock
  // windows then run back to back for as long as lock holds.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      window_open    <= 1'b0;
      window_clean   <= 1'b1;
      window_valid   <= 1'b0;
      window_periods <= 9'd0;
    end else if (!((state == STATE_ACQUIRE && !seeking) || state == STATE_LOCK) || stopping || lock_broken
                 || retreat) begin
      window_open    <= 1'b0;
      window_clean   <= 1'b1;
      window_valid   <= 1'b0;
      window_periods <= 9'd0;
    end else if (!window_open) begin
      if (fine && fine_toggled) begin
        window_open    <= 1'b1;
        window_clean   <= !missed;
        window_valid   <= count_ready;
        window_periods <= 9'd0;
      end
    end else if (window_due) begin
      window_clean   <= !missed;
      window_valid   <= count_ready;
      window_periods <= 9'd0;
    end else begin
      if (missed) window_clean <= 1'b0;
      window_periods <= window_periods + 9'd1;
    end

  // Snapshot the count at every window start
  logic measuring, window_starting;

  assign measuring       = state == STATE_SEARCH
                        || (state == STATE_DAC_SET && (dac_step == DAC_SLOPE || dac_step == DAC_LAST));
  assign window_starting = ((state == STATE_ACQUIRE && !seeking) || state == STATE_LOCK) && !retreat
                        && ((!window_open && fine && fine_toggled) || window_due);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      count_start <= 9'd0;
    else if ((measuring && measure_start) || window_starting)
      count_start <= count_now;

  // Keep the last finished count
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      count_last <= 10'd0;
    else if ((measuring && measure_end) || ((state == STATE_ACQUIRE || state == STATE_LOCK) && window_due))
      count_last <= count_value;

  // Keep the gain of the last DAC set's corrections
  logic [7:0] gain_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      gain_last <= 8'd0;
    else if (state == STATE_DAC_SET && dac_step == DAC_DIVIDE && !dividing
             && timer > 16'(WAIT_PERIODS + 2 + SLOPE_PERIODS))
      gain_last <= gain_used;

  // Shift gears
  // At each shift the accumulator takes the mean of its values at the last two
  // toggles, because the coarse step limit-cycles by about 3 LSB around the target.
  logic shift_gear;

  assign shift_gear  = toggled && !fine && toggles == 2'd3;
  assign toggle_sum  = {1'b0, accumulator} + {1'b0, toggle_value};
  assign toggle_mean = toggle_sum[14:1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tracked_last <= 1'b0;
      gear         <= START_LOCKED ? LOCKED_GEAR : 2'd0;
      toggles      <= 2'd0;
      fine_toggled <= START_LOCKED;
      toggle_value <= {CODE_PRESET, FRACTION_PRESET};
    end else begin
      tracked_last <= tracking;

      // Start each injection at the first gear, 1/256 LSB unless written
      // The ring follows a code step 12 to 23 periods late through idac's poles, so the
      // code runs on by that many steps after the detector turns. Near the lock point the
      // pulse holds a ring only 0.15 to 0.40 LSB faster than there. At 1/64 LSB the run-on
      // reaches 0.35 LSB at ss, where ratio 6 slips from every start phase, and at 1/256
      // LSB it stays under 0.09 LSB.
      if (state == STATE_SYNC || seek_found || retreat) begin
        gear         <= (START_FINE && !retry && state_at_reset) ? 2'd3
                        : (START_LOCKED && !retry && state_at_reset) ? LOCKED_GEAR : first_gear;
        toggles      <= 2'd0;
        fine_toggled <= 1'b0;
      end else if (toggled) begin
        toggle_value <= accumulator;
        if (fine)
          fine_toggled <= 1'b1;
        else if (toggles == 2'd3) begin
          gear    <= gear + 2'd1;
          toggles <= 2'd0;
        end else
          toggles <= toggles + 2'd1;
      end
    end

  // Integrate with saturation
  always_comb
    case (gear)
      2'd0:    step = 14'd64;
      2'd1:    step = 14'd16;
      2'd2:    step = 14'd4;
      default: step = 14'd1;
    endcase

  always_comb begin
    accumulator_next = accumulator;
    if (dac_override)
      accumulator_next = {dac_value, 8'd0};
    else if (state == STATE_SEARCH)
      accumulator_next = {6'd32, 8'd0};
    else if (state == STATE_DAC_SET)
      accumulator_next = (dac_step == DAC_SLOPE && timer == 16'd0) ? value_clamped(value_first) : code_set;
    else if (state == STATE_SYNC)
      accumulator_next = start_value;
    else if (retreat)
      accumulator_next = backed_off;
    else if (shift_gear)
      accumulator_next = toggle_mean;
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

  // The DAC set's values carry a fraction, so the sigma-delta runs from the DAC set on.
  assign mash_clear = !(state == STATE_DAC_SET || state == STATE_ACQUIRE || state == STATE_LOCK) || dac_override;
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
  // en closes on the edge that takes a restarting write, and ratio follows one
  // period later, so the gate is shut before the divider or the ring moves.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sync   <= 1'b0;
      inj_en <= 1'b0;
      ratio  <= RATIO_PRESET;
      band   <= BAND_PRESET;
      code   <= CODE_PRESET;
      en     <= 1'b0;
    end else begin
      sync   <= state == STATE_SYNC || seek_sync;
      inj_en <= (state == STATE_ACQUIRE && ((!seeking && !slipped) || seek_found)) || state == STATE_LOCK;
      if (state == STATE_RESET)
        ratio <= ratio_setting;
      if (band_override)
        band <= band_value;
      else if (state == STATE_SEARCH)
        band <= band_test;
      else
        band <= band_held;
      code   <= dac_override ? dac_value : code_dithered;
      en     <= (lock && !lock_broken && !stopping && enable) || gate_override;
    end

  // Read registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      rdata <= 8'd0;
    else
      case (addr)
        ADDR_CONTROL:  rdata <= {first_gear, gate_override, hold, 1'b0, ratio_setting, enable};
        ADDR_BAND:     rdata <= {band_override, 4'd0, band_value};
        ADDR_DAC:      rdata <= {dac_override, 1'b0, dac_value};
        ADDR_TRIM:     rdata <= {5'd0, trim};
        ADDR_GAIN:     rdata <= dac_gain;
        ADDR_MARGIN:   rdata <= margin;
        ADDR_STATUS:   rdata <= {1'b0, state, retry, cal_fail, lost, lock};
        ADDR_BAND_NOW: rdata <= {5'd0, band};
        ADDR_CODE_NOW: rdata <= {2'b00, accumulator[13:8]};
        ADDR_FRACTION: rdata <= accumulator[7:0];
        ADDR_COUNT:    rdata <= count_last[7:0];
        ADDR_TRACKING: rdata <= {2'd0, seeking, fine_toggled, toggles, gear};
        ADDR_GAIN_NOW: rdata <= gain_last;
        ADDR_COUNT_HI: rdata <= {6'd0, count_last[9:8]};
        default:       rdata <= 8'd0;
      endcase

endmodule
