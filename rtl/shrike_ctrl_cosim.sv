// Single-vector ports around shrike_ctrl for ngspice d_cosim.
`timescale 1ns / 1ps

module shrike_ctrl_cosim #(
  parameter int HOLD_CYCLES = 100
) (
  input  wire [2:0] in,  // {start, rst_n, clk}
  output wire [9:0] out  // {done, busy, inj}
);

  shrike_ctrl #(.HOLD_CYCLES(HOLD_CYCLES)) ctrl (
    .clk  (in[0]),
    .rst_n(in[1]),
    .start(in[2]),
    .inj  (out[7:0]),
    .busy (out[8]),
    .done (out[9])
  );

endmodule
