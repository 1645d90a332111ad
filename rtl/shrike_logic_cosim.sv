// Single-vector ports around shrike_logic for ngspice d_cosim.
`timescale 1ns / 1ps

module shrike_logic_cosim #(
  parameter int HOLD_CYCLES = 100
) (
  input  wire [6:0]  in,  // {trim_update, trim_data, trim_shift, trim_rst_n, start, rst_n, clk}
  output wire [20:0] out  // {trim_out, trim_y, trim_x, done, busy, inj}
);

  shrike_logic #(.HOLD_CYCLES(HOLD_CYCLES)) logic_block (
    .clk        (in[0]),
    .rst_n      (in[1]),
    .start      (in[2]),
    .trim_rst_n (in[3]),
    .trim_shift (in[4]),
    .trim_data  (in[5]),
    .trim_update(in[6]),
    .inj        (out[7:0]),
    .busy       (out[8]),
    .done       (out[9]),
    .trim_x     (out[14:10]),
    .trim_y     (out[19:15]),
    .trim_out   (out[20])
  );

endmodule
