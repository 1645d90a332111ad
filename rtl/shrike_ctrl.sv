// Test controller that lights the eight injection inputs of the channel in turn.
`timescale 1ns / 1ps

module shrike_ctrl #(
  parameter int HOLD_CYCLES = 100  // clocks per input
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  output logic [7:0] inj,
  output logic       busy,
  output logic       done
);

  localparam int CountWidth = (HOLD_CYCLES > 1) ? $clog2(HOLD_CYCLES) : 1;
  localparam logic [CountWidth-1:0] LastCount = CountWidth'(HOLD_CYCLES - 1);

  logic [CountWidth-1:0] count;

  // SEQUENCE
  // A high start is taken whenever the controller is not busy, so holding it high
  // restarts the sequence straight after done.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inj   <= '0;
      busy  <= 1'b0;
      done  <= 1'b0;
      count <= '0;
    end else if (!busy) begin
      if (start) begin
        inj   <= 8'b0000_0001;
        busy  <= 1'b1;
        done  <= 1'b0;
        count <= '0;
      end
    end else if (count != LastCount) begin
      count <= count + 1'b1;
    end else begin
      count <= '0;
      inj   <= {inj[6:0], 1'b0};
      if (inj[7]) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end
  end

endmodule
