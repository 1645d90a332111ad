// Test controller and two-axis trim register of the subaperture cell, on the logic supply.
`timescale 1ns / 1ps

module shrike_logic #(
  parameter int HOLD_CYCLES = 100
) (
  input  logic       clk,
  input  logic       rst_n,       // controller only
  input  logic       start,
  input  logic       trim_rst_n,  // trim register only
  input  logic       trim_shift,
  input  logic       trim_data,
  input  logic       trim_update,
  output logic [7:0] inj,
  output logic       busy,
  output logic       done,
  output logic [4:0] trim_x,      // column channel
  output logic [4:0] trim_y,      // row channel
  output logic       trim_out     // serial output, to the next cell's trim_data
);

  shrike_ctrl #(.HOLD_CYCLES(HOLD_CYCLES)) ctrl (
    .clk,
    .rst_n,
    .start,
    .inj,
    .busy,
    .done
  );

  shrike_trim trim_register (
    .clk,
    .trim_rst_n,
    .shift   (trim_shift),
    .data    (trim_data),
    .update  (trim_update),
    .code_x  (trim_x),
    .code_y  (trim_y),
    .data_out(trim_out)
  );

endmodule
