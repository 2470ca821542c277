// Ullic control logic for d_cosim

// The ngspice Icarus shim converts simulation time with the time unit, so the
// unit and the precision are both 1 ps.
`timescale 1ps/1ps

module ullic_ctrl_cosim #(
  parameter logic [1:0] RATIO_PRESET   = 2'b10,
  parameter logic [2:0] BAND_PRESET    = 3'd4,
  parameter logic [5:0] CODE_PRESET    = 6'd32,
  parameter logic [7:0] FRACTION_PRESET = 8'd0,
  parameter bit         START_TRACKING = 1'b0,
  parameter bit         START_FINE     = 1'b0,
  parameter bit         START_LOCKED   = 1'b0,
  parameter bit         EN_PRESET      = 1'b0,
  parameter int         SETTLE_PERIODS = 150,
  parameter logic [1:0] FIRST_GEAR     = 2'd3,
  parameter logic [1:0] LOCKED_GEAR    = 2'd3,
  parameter logic [24:0] OUTPUT_INVERT = '0
) (
  input  logic [17:0] inputs,
  output logic [24:0] outputs
);

  // Split the vectors
  // d_cosim hands the first node of an instance vector to the most
  // significant bit, so these concatenations list the nodes in deck order.
  logic       clk, rst_n, early, cnt, hit, we;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       inj_en, sync, en;
  logic [1:0] ratio;
  logic [2:0] band, trim;
  logic [5:0] code;
  logic [7:0] rdata;

  assign {clk, rst_n, early, cnt, hit, we, addr, wdata} = inputs;
  // ngspice solves its operating point with every output at 0, so a bench can flip the
  // bits whose reset value is 1 here and flip them back in its bridges.
  assign outputs = {inj_en, sync, ratio, band, code, en, trim, rdata} ^ OUTPUT_INVERT;

  ullic_ctrl #(
    .RATIO_PRESET  (RATIO_PRESET),
    .BAND_PRESET   (BAND_PRESET),
    .CODE_PRESET    (CODE_PRESET),
    .FRACTION_PRESET(FRACTION_PRESET),
    .START_TRACKING(START_TRACKING),
    .START_FINE    (START_FINE),
    .START_LOCKED  (START_LOCKED),
    .EN_PRESET     (EN_PRESET),
    .SETTLE_PERIODS(SETTLE_PERIODS),
    .FIRST_GEAR(FIRST_GEAR), .LOCKED_GEAR(LOCKED_GEAR)
  ) control (
    .clk   (clk),
    .rst_n (rst_n),
    .early (early),
    .cnt   (cnt),
    .hit   (hit),
    .addr  (addr),
    .wdata (wdata),
    .we    (we),
    .inj_en(inj_en),
    .sync  (sync),
    .ratio (ratio),
    .band  (band),
    .code  (code),
    .en    (en),
    .trim  (trim),
    .rdata (rdata)
  );

endmodule
