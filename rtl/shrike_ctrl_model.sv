// Cycle count model of the test controller, for the testbenches.
`timescale 1ns / 1ps

module shrike_ctrl_model #(
  parameter int HOLD_CYCLES = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  output logic [7:0] inj,
  output bit         busy,
  output bit         done,
  output int         runs  // sequences started
);

  int elapsed = 0;

  initial begin
    busy = 0;
    done = 0;
    runs = 0;
  end

  assign inj = busy ? 8'h01 << (elapsed / HOLD_CYCLES) : 8'h00;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    = 0;
      done    = 0;
      elapsed = 0;
    end else if (!busy) begin
      if (start) begin
        busy    = 1;
        done    = 0;
        elapsed = 0;
        runs++;
      end
    end else begin
      elapsed++;
      if (elapsed == 8 * HOLD_CYCLES) begin
        busy = 0;
        done = 1;
      end
    end
  end

endmodule
