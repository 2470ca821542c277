// Control logic testbench

`timescale 1ns/1ps

module tb_ctrl;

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

  localparam logic [2:0] STATE_RESET   = 3'd0;
  localparam logic [2:0] STATE_SETTLE  = 3'd1;
  localparam logic [2:0] STATE_SEARCH  = 3'd2;
  localparam logic [2:0] STATE_ACQUIRE = 3'd5;
  localparam logic [2:0] STATE_LOCK    = 3'd6;
  localparam logic [2:0] STATE_FAIL    = 3'd7;

  logic       clk = 1'b0;
  logic       cnt_on_target = 1'b0;
  logic       rst_n;
  logic       early_track = 1'b1;
  logic       early_rail = 1'b0;
  logic       hit_lock = 1'b1;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       we_track = 1'b0;
  logic       we_cold = 1'b0;

  logic       inj_en_track, sync_track, en_track;
  logic [1:0] ratio_track;
  logic [2:0] band_track, trim_track;
  logic [5:0] code_track;
  logic [7:0] rdata_track;

  logic       inj_en_cold, sync_cold, en_cold;
  logic [1:0] ratio_cold;
  logic [2:0] band_cold, trim_cold;
  logic [5:0] code_cold;
  logic [7:0] rdata_cold;

  logic       inj_en_lock, sync_lock, en_lock;
  logic [1:0] ratio_lock;
  logic [2:0] band_lock, trim_lock;
  logic [5:0] code_lock;
  logic [7:0] rdata_lock;

  logic       inj_en_rail, sync_rail, en_rail;
  logic [1:0] ratio_rail;
  logic [2:0] band_rail, trim_rail;
  logic [5:0] code_rail;
  logic [7:0] rdata_rail;

  logic       inj_en_count, sync_count, en_count;
  logic [1:0] ratio_count;
  logic [2:0] band_count, trim_count;
  logic [5:0] code_count;
  logic [7:0] rdata_count;

  always #5 clk = ~clk;

  // Give cnt 50 MHz, its rate on target, with edges clear of the reference's
  initial begin
    #2;
    forever #10 cnt_on_target = ~cnt_on_target;
  end

  // Give a second cnt its rate with edges scattered round ref's rising edges
  // The edges fall 0.1 to 0.4 ns either side of the edge, as the loop's cnt does in
  // silicon, with a fixed seed.
  // The sign comes from a high bit, because the low bits of $random repeat every few draws.
  logic        cnt_near_edge = 1'b0;
  int          cnt_seed = 11;
  logic [31:0] cnt_draw;
  real         cnt_offset;

  always @(negedge clk) begin
    cnt_draw   = $random(cnt_seed);
    cnt_offset = 0.1 + 0.3 * real'(cnt_draw % 1000) / 1000.0;
    if (cnt_draw[20]) cnt_offset = -cnt_offset;
    cnt_near_edge <= #(5.0 + cnt_offset) ~cnt_near_edge;
  end

  // Preset run, leaving reset in tracking
  ullic_ctrl #(
    .RATIO_PRESET  (2'b01),
    .BAND_PRESET   (3'd5),
    .CODE_PRESET   (6'd20),
    .START_TRACKING(1'b1),
    .EN_PRESET     (1'b1),
    .FIRST_GEAR    (2'd0)
  ) dut_track (
    .clk(clk), .rst_n(rst_n), .early(early_track), .cnt(cnt_on_target), .hit(1'b1),
    .addr(addr), .wdata(wdata), .we(we_track),
    .inj_en(inj_en_track), .sync(sync_track), .ratio(ratio_track), .band(band_track),
    .code(code_track), .en(en_track), .trim(trim_track), .rdata(rdata_track)
  );

  // Default build with a dead ring, so the search runs off the top band
  ullic_ctrl #(
    .SETTLE_PERIODS(10)
  ) dut_cold (
    .clk(clk), .rst_n(rst_n), .early(1'b0), .cnt(1'b0), .hit(1'b0),
    .addr(addr), .wdata(wdata), .we(we_cold),
    .inj_en(inj_en_cold), .sync(sync_cold), .ratio(ratio_cold), .band(band_cold),
    .code(code_cold), .en(en_cold), .trim(trim_cold), .rdata(rdata_cold)
  );

  // Preset run, leaving reset in lock
  ullic_ctrl #(
    .RATIO_PRESET   (2'b10),
    .BAND_PRESET    (3'd3),
    .CODE_PRESET    (6'd30),
    .FRACTION_PRESET(8'h80),
    .START_LOCKED   (1'b1)
  ) dut_lock (
    .clk(clk), .rst_n(rst_n), .early(early_track), .cnt(cnt_on_target), .hit(hit_lock),
    .addr(addr), .wdata(wdata), .we(1'b0),
    .inj_en(inj_en_lock), .sync(sync_lock), .ratio(ratio_lock), .band(band_lock),
    .code(code_lock), .en(en_lock), .trim(trim_lock), .rdata(rdata_lock)
  );

  // Preset lock next to the top rail
  ullic_ctrl #(
    .CODE_PRESET    (6'd61),
    .FRACTION_PRESET(8'hF0),
    .START_LOCKED   (1'b1)
  ) dut_rail (
    .clk(clk), .rst_n(rst_n), .early(early_rail), .cnt(cnt_on_target), .hit(1'b1),
    .addr(addr), .wdata(wdata), .we(1'b0),
    .inj_en(inj_en_rail), .sync(sync_rail), .ratio(ratio_rail), .band(band_rail),
    .code(code_rail), .en(en_rail), .trim(trim_rail), .rdata(rdata_rail)
  );

  // Preset lock counting the scattered cnt
  ullic_ctrl #(
    .START_LOCKED(1'b1)
  ) dut_count (
    .clk(clk), .rst_n(rst_n), .early(early_track), .cnt(cnt_near_edge), .hit(1'b1),
    .addr(addr), .wdata(wdata), .we(1'b0),
    .inj_en(inj_en_count), .sync(sync_count), .ratio(ratio_count), .band(band_count),
    .code(code_count), .en(en_count), .trim(trim_count), .rdata(rdata_count)
  );

  // Count failures and unknown outputs
  int failures = 0;
  int x_outputs = 0;
  int sync_rises_track = 0;
  int sync_rises_cold = 0;
  int sync_rises_lock = 0;
  int inj_drops_track = 0;
  int en_lock_drops = 0;
  int en_count_drops = 0;
  int windows_count = 0;
  int inj_rises_cold = 0;
  int en_rises_cold = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("tb_ctrl: FAIL %s (at %0t ns)", message, $time);
    end
  endtask

  // Reduce with XOR rather than $isunknown, which Icarus 13 gets wrong on
  // some concatenations of single bits (it reports {1'b1, 1'b1} as unknown).
  always @(negedge clk)
    if ((^{inj_en_track, sync_track, ratio_track, band_track, code_track, en_track,
           trim_track, rdata_track, inj_en_cold, sync_cold, ratio_cold, band_cold,
           code_cold, en_cold, trim_cold, rdata_cold, inj_en_lock, sync_lock, ratio_lock,
           band_lock, code_lock, en_lock, trim_lock, rdata_lock, inj_en_rail, sync_rail,
           ratio_rail, band_rail, code_rail, en_rail, trim_rail, rdata_rail, inj_en_count, sync_count,
           ratio_count, band_count, code_count, en_count, trim_count, rdata_count}) === 1'bx)
      x_outputs++;

  always @(posedge sync_track) sync_rises_track++;
  always @(posedge sync_cold) sync_rises_cold++;
  always @(posedge sync_lock) sync_rises_lock++;
  always @(negedge inj_en_track) if ($time > 2) inj_drops_track++;
  always @(negedge en_lock) if ($time > 2) en_lock_drops++;
  always @(negedge en_count) if ($time > 2) en_count_drops++;
  always @(posedge clk) if (rst_n === 1'b1 && dut_count.window_due) windows_count++;
  always @(posedge inj_en_cold) inj_rises_cold++;
  always @(posedge en_cold) en_rises_cold++;

  // Record the bands that the search visits
  logic [7:0] bands_seen = 8'd0;

  always @(negedge clk)
    if (rst_n === 1'b1 && dut_cold.state == STATE_SEARCH) bands_seen[band_cold] = 1'b1;

  // Record the accumulator at each toggle of the preset build
  logic [13:0] toggle_now, toggle_before;

  always @(negedge clk)
    if (rst_n === 1'b1 && dut_track.toggled) begin
      toggle_before = toggle_now;
      toggle_now    = dut_track.accumulator;
    end

  // Keep the value held when lock broke
  logic [13:0] broken_value;

  always @(posedge clk)
    if (rst_n === 1'b1 && dut_lock.lock_broken) broken_value <= dut_lock.accumulator;

  // Drive the bus between clock edges
  task automatic write_register(input bit cold, input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    addr  = address;
    wdata = value;
    if (cold) we_cold = 1'b1;
    else      we_track = 1'b1;
    @(negedge clk);
    we_cold  = 1'b0;
    we_track = 1'b0;
  endtask

  task automatic read_register(input bit cold, input logic [3:0] address, output logic [7:0] value);
    @(negedge clk);
    addr = address;
    @(negedge clk);
    value = cold ? rdata_cold : rdata_track;
  endtask

  // Toggle early and check the gear that follows
  task automatic toggle_early(input int count);
    repeat (count) begin
      early_track = ~early_track;
      repeat (3) @(negedge clk);
    end
  endtask

  task automatic check_step(input logic [13:0] size, input string message);
    logic [13:0] start;
    start = dut_track.accumulator;
    @(negedge clk);
    check(dut_track.accumulator == start - size || dut_track.accumulator == start + size, message);
  endtask

  function automatic int dither_of(input logic [5:0] code, input logic [13:0] accumulator);
    return int'(code) - int'(accumulator[13:8]);
  endfunction

  logic [13:0] previous, expected_mean;
  logic [7:0]  value, code_now, fraction, count_high;
  int          sync_periods, first_sync, first_inj, sum, expected, delta;

  initial begin
    // Hold reset
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    $display("tb_ctrl: checking outputs in reset");
    check(!sync_track && !inj_en_track && !sync_cold && !inj_en_cold, "sync or inj_en high in reset");
    check(code_track == 6'd20 && band_track == 3'd5 && ratio_track == 2'b01,
          "preset code, band or ratio missing in reset");
    check(code_cold == 6'd32 && band_cold == 3'd4 && ratio_cold == 2'b10 && trim_cold == 3'b100,
          "default code, band, ratio or trim missing in reset");
    check(!inj_en_lock && !en_lock && !sync_lock && code_lock == 6'd30 && band_lock == 3'd3,
          "locked preset does not hold its codes in reset");

    // Release reset and find the sync pulse
    $display("tb_ctrl: releasing reset, preset build starts in tracking");
    rst_n = 1'b1;
    sync_periods = 0;
    first_sync = -1;
    first_inj = -1;
    for (int cycle = 1; cycle <= 8; cycle++) begin
      @(negedge clk);
      if (sync_track) begin
        sync_periods++;
        if (first_sync < 0) first_sync = cycle;
      end
      if (inj_en_track && first_inj < 0) first_inj = cycle;
    end
    check(first_sync == 3, "sync does not follow the two-flop reset release");
    check(sync_periods == 1, "sync is not high for exactly one period");
    check(first_inj == first_sync + 1, "inj_en does not rise in the period after sync");
    check(en_track && !en_cold, "en does not follow EN_PRESET");

    // Read the default build's registers while it settles
    $display("tb_ctrl: default build starts its sequence with its reset values");
    read_register(1'b1, ADDR_CONTROL, value);
    check(value == 8'hC5, "control register reset value");
    read_register(1'b1, ADDR_BAND, value);
    check(value == 8'h04, "band register reset value");
    read_register(1'b1, ADDR_DAC, value);
    check(value == 8'h20, "DAC register reset value");
    read_register(1'b1, ADDR_TRIM, value);
    check(value == 8'h04, "trim register reset value");
    read_register(1'b1, ADDR_GAIN, value);
    check(value == 8'd48, "gain register reset value");
    read_register(1'b1, ADDR_MARGIN, value);
    check(value == 8'd16, "margin register reset value");
    read_register(1'b1, ADDR_STATUS, value);
    check((value[6:4] == STATE_SETTLE || value[6:4] == STATE_SEARCH) && value[3:0] == 4'd0,
          "status while settling or searching");

    // Hold early high at the coarse step
    $display("tb_ctrl: early high, code falls by 1/4 LSB a period");
    early_track = 1'b1;
    repeat (2) @(negedge clk);
    previous = dut_track.accumulator;
    for (int period = 0; period < 12; period++) begin
      @(negedge clk);
      check(dut_track.accumulator == previous - 14'd64, "coarse step is not -64 fraction LSBs");
      delta = dither_of(code_track, dut_track.accumulator);
      check(delta >= -1 && delta <= 2, "code is outside the sigma-delta range");
      previous = dut_track.accumulator;
    end

    // Toggle three times, still coarse
    $display("tb_ctrl: three toggles keep the coarse step");
    toggle_early(3);
    check_step(64, "step left coarse before the fourth toggle");

    // Toggle the fourth time, mean loaded, 1/16 LSB from then on
    $display("tb_ctrl: fourth toggle loads the mean of the last two and steps 1/16 LSB");
    early_track = ~early_track;
    repeat (2) @(negedge clk);
    expected_mean = ({1'b0, toggle_now} + {1'b0, toggle_before}) >> 1;
    @(negedge clk);
    check(dut_track.gear == 2'd1, "gear did not shift after four toggles");
    check(dut_track.accumulator == expected_mean - 14'd16 || dut_track.accumulator == expected_mean + 14'd16,
          "accumulator not loaded with the mean of the last two toggles");
    check_step(16, "second gear is not 1/16 LSB");

    // Shift twice more to the fine step
    $display("tb_ctrl: four toggles a gear reach 1/64, then 1/256 LSB");
    repeat (2) @(negedge clk);
    toggle_early(4);
    check(dut_track.gear == 2'd2, "gear did not reach 1/64 LSB");
    check_step(4, "third gear is not 1/64 LSB");
    toggle_early(4);
    check(dut_track.gear == 2'd3, "gear did not reach 1/256 LSB");
    early_track = 1'b1;
    repeat (3) @(negedge clk);
    previous = dut_track.accumulator;
    for (int period = 0; period < 20; period++) begin
      @(negedge clk);
      check(dut_track.accumulator == previous - 14'd1, "fine step is not -1 fraction LSB");
      previous = dut_track.accumulator;
    end

    // Lock after one clean window at the fine step
    $display("tb_ctrl: a clean window of 256 periods with 256 cnt edges raises lock");
    early_track = 1'b0;
    repeat (300) @(negedge clk);
    check(dut_track.state == STATE_LOCK && en_track, "no lock after a clean window");
    read_register(1'b0, ADDR_COUNT, value);
    read_register(1'b0, ADDR_COUNT_HI, count_high);
    check({count_high[1:0], value} == 10'd256, "last count is not 256 edges");

    // Average the dither with tracking held
    $display("tb_ctrl: sigma-delta averages to the fraction over 256 periods");
    for (int trial = 0; trial < 3; trial++) begin
      early_track = 1'b0;
      repeat (17 + 29 * trial) @(negedge clk);
      write_register(1'b0, ADDR_CONTROL, 8'h33);
      read_register(1'b0, ADDR_CODE_NOW, code_now);
      read_register(1'b0, ADDR_FRACTION, fraction);
      check({code_now[5:0], fraction} == dut_track.accumulator,
            "code and fraction registers disagree with the accumulator");
      sum = 0;
      repeat (256) begin
        @(negedge clk);
        sum += code_track;
      end
      expected = 256 * code_now + fraction;
      $display("tb_ctrl: fraction %0d/256 at code %0d, sum %0d against %0d",
               fraction, code_now, sum, expected);
      check(sum >= expected - 1 && sum <= expected + 1, "dither does not average to the fraction");
      write_register(1'b0, ADDR_CONTROL, 8'h23);
    end
    check(sync_rises_track == 1 && inj_drops_track == 0, "preset build left tracking");

    // Let the search run off the top band
    $display("tb_ctrl: with no count the search climbs to band 7 and sets cal_fail");
    wait (dut_cold.state == STATE_FAIL || $time > 20000);
    repeat (4) @(negedge clk);
    check(dut_cold.cal_fail && dut_cold.state == STATE_FAIL, "cal_fail not set by a dead ring");
    check(bands_seen == 8'b1101_0000, "search did not visit bands 4, 6 and 7 alone");
    check(band_cold == 3'd7 && inj_rises_cold == 0 && en_rises_cold == 0,
          "failed search left band 7, injected or opened the gate");
    read_register(1'b1, ADDR_STATUS, value);
    check(value == {1'b0, STATE_FAIL, 4'b0100}, "status does not show cal_fail");
    read_register(1'b1, ADDR_COUNT, value);
    check(value == 8'd0, "last count of a dead ring is not 0");
    read_register(1'b1, ADDR_GAIN_NOW, value);
    check(value == 8'd48, "DAC set of a dead ring did not keep the register gain");

    // Write registers and overrides
    $display("tb_ctrl: register writes and overrides");
    write_register(1'b1, ADDR_TRIM, 8'h03);
    write_register(1'b1, ADDR_GAIN, 8'h55);
    write_register(1'b1, ADDR_MARGIN, 8'h11);
    write_register(1'b1, ADDR_BAND, 8'h83);
    write_register(1'b1, ADDR_DAC, 8'hBE);
    @(negedge clk);
    check(trim_cold == 3'b011, "trim write");
    check(band_cold == 3'd3, "band override does not drive band");
    check(code_cold == 6'd62, "DAC override does not drive code");
    read_register(1'b1, ADDR_GAIN, value);
    check(value == 8'h55, "gain write");
    read_register(1'b1, ADDR_MARGIN, value);
    check(value == 8'h11, "margin write");
    read_register(1'b1, ADDR_BAND_NOW, value);
    check(value == 8'h03, "band now does not follow the override");
    read_register(1'b1, ADDR_TRACKING, value);
    check(value[1:0] == 2'd0, "tracking register shows a gear in the failed state");
    write_register(1'b1, ADDR_BAND, 8'h06);
    write_register(1'b1, ADDR_DAC, 8'h3E);
    @(negedge clk);
    check(band_cold == 3'd7, "band left the search result without override");

    // Restart on request and on ratio writes
    $display("tb_ctrl: restart and ratio writes clear cal_fail and restart the sequence");
    write_register(1'b1, ADDR_CONTROL, 8'h0D);
    @(negedge clk);
    check(!dut_cold.cal_fail && dut_cold.state == STATE_SETTLE, "restart did not clear cal_fail");
    write_register(1'b1, ADDR_CONTROL, 8'h03);
    repeat (3) @(negedge clk);
    check(ratio_cold == 2'b01 && dut_cold.state == STATE_SETTLE, "ratio write did not restart");
    write_register(1'b1, ADDR_CONTROL, 8'h07);
    repeat (3) @(negedge clk);
    check(ratio_cold == 2'b10, "ratio code 11 not stored as 10");
    write_register(1'b1, ADDR_CONTROL, 8'h04);
    repeat (3) @(negedge clk);
    check(dut_cold.state == STATE_RESET && !inj_en_cold, "disable did not hold the sequencer in reset");
    read_register(1'b1, ADDR_CONTROL, value);
    check(value == 8'h04, "control register after disable, first gear written 0");

    // Hold lock on exact counts of the scattered cnt
    $display("tb_ctrl: lock windows count exactly 256 cnt edges that fall within 0.4 ns of ref's rising edge");
    check(windows_count >= 4, "fewer than four lock windows judged");
    check(en_count && en_count_drops == 0 && dut_count.state == STATE_LOCK && !dut_count.lost,
          "a lock count of the scattered cnt was off by one");
    check(dut_count.count_last == 10'd256, "last lock count of the scattered cnt is not 256");

    // Check the locked preset and its first miss
    $display("tb_ctrl: locked preset holds en through clean windows until the first missed hit");
    check(en_lock && en_lock_drops == 0 && sync_rises_lock == 1, "locked preset did not sync once and hold en");
    check(dut_lock.state == STATE_LOCK && dut_lock.fine, "locked preset is not in lock at the fine step");
    check(dut_rail.lost && !en_rail && dut_rail.state != STATE_LOCK, "code at 63 did not clear lock and close en");
    @(negedge clk);
    hit_lock = 1'b0;
    @(negedge clk);
    hit_lock = 1'b1;
    repeat (3) @(negedge clk);
    check(dut_lock.lost && !dut_lock.lock && !en_lock,
          "one missed hit did not clear lock, set lost and close en");
    repeat (20) @(negedge clk);
    check(!en_lock && dut_lock.lost, "en reopened or lost cleared after the miss");
    check(sync_rises_lock >= 2 && dut_lock.retry, "loss of lock did not retry from a sync");

    // Seek with injection off, a margin below the held value
    $display("tb_ctrl: the retry seeks with injection off, a quarter LSB below the held value");
    check(dut_lock.state == STATE_ACQUIRE && dut_lock.seeking && !inj_en_lock,
          "retry does not seek with injection off");
    addr = ADDR_TRACKING;
    @(negedge clk);
    check(rdata_lock[5], "tracking register does not show the seek");
    check(dut_lock.accumulator == broken_value - 14'd64, "retry did not start a quarter LSB below the held value");
    sync_rises_lock = 0;
    repeat (40) @(negedge clk);
    check(sync_rises_lock == 10 && !inj_en_lock, "seek does not sync every fourth period with injection off");

    // Inject once early turns to late
    $display("tb_ctrl: early turning to late ends the seek and injects at the first gear");
    early_track = 1'b1;
    repeat (6) @(negedge clk);
    check(!inj_en_lock, "injection on while early");
    early_track = 1'b0;
    first_inj = -1;
    for (int cycle = 1; cycle <= 6; cycle++) begin
      @(negedge clk);
      if (inj_en_lock && first_inj < 0) first_inj = cycle;
    end
    check(first_inj == 2, "injection does not follow the seek's late decision by two periods");
    check(!dut_lock.seeking && dut_lock.gear == 2'd3 && !dut_lock.fine_toggled,
          "injection does not start at the first gear");

    // Slip once, and seek again a margin lower
    $display("tb_ctrl: a missed hit in acquisition steps the value down and seeks again");
    repeat (10) @(negedge clk);
    previous = dut_lock.accumulator;
    hit_lock = 1'b0;
    @(negedge clk);
    hit_lock = 1'b1;
    @(negedge clk);
    check(dut_lock.seeking && dut_lock.attempts == 4'd1, "missed hit does not restart the seek");
    check(dut_lock.accumulator == previous + 14'd1 - 14'd64,
          "missed hit does not step the value down by the margin instead of its own step");
    @(negedge clk);
    check(!inj_en_lock, "injection stays on after a missed hit");

    // Step down again when a seek finds no edge
    $display("tb_ctrl: a seek with no edge in 192 periods steps the value down once more");
    previous = dut_lock.accumulator;
    repeat (194) @(negedge clk);
    check(dut_lock.seeking && dut_lock.attempts == 4'd2 && dut_lock.accumulator == previous - 14'd64,
          "a seek with no edge did not step the value down");

    // Report
    $display("x_outputs = %0d", x_outputs);
    $display("failures = %0d", failures);
    if (failures == 0 && x_outputs == 0) $display("tb_ctrl PASS");
    else                                 $display("tb_ctrl FAIL");
    $finish;
  end

endmodule
