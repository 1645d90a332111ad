// Trim register that takes the 5-bit code serially and holds it through controller resets.
`timescale 1ns / 1ps

module shrike_trim #(
  parameter logic [4:0] RESET_CODE = 5'd16  // mirror ratio of 1
) (
  input  logic       clk,
  input  logic       trim_rst_n,  // asynchronous, driven by the host after power-up
  input  logic       shift,
  input  logic       data,        // most significant bit first
  input  logic       update,
  output logic [4:0] code
);

  logic [4:0] word;

  // SHIFT AND UPDATE
  // The code changes only on update, so shifting a new word in never disturbs the
  // channel. With shift and update in the same cycle, update takes the word as it
  // stood before that edge. The word resets to the reset code as well, so a stray
  // update before the first load keeps the ratio at 1 instead of the end of the range.
  always_ff @(posedge clk or negedge trim_rst_n) begin
    if (!trim_rst_n) begin
      word <= RESET_CODE;
      code <= RESET_CODE;
    end else begin
      if (shift) word <= {word[3:0], data};
      if (update) code <= word;
    end
  end

endmodule
