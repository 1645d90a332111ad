// Test controller and trim register of the channel, on the logic supply.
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
  output logic [4:0] trim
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
    .shift (trim_shift),
    .data  (trim_data),
    .update(trim_update),
    .code  (trim)
  );

endmodule
