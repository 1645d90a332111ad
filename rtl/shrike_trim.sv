// Trim register that takes both axes' 5-bit codes serially and holds them through controller resets.
`timescale 1ns / 1ps

module shrike_trim #(
  parameter logic [4:0] RESET_CODE = 5'd16  // mirror ratio of 1
) (
  input  logic       clk,
  input  logic       trim_rst_n,  // asynchronous, driven by the host after power-up
  input  logic       shift,
  input  logic       data,        // word {code_x, code_y}, most significant bit first
  input  logic       update,
  output logic [4:0] code_x,
  output logic [4:0] code_y,
  output logic       data_out     // bit leaving on the next shift, to the next register's data
);

  logic [9:0] word;

  assign data_out = word[9];

  // SHIFT AND UPDATE
  // The codes change only on update, so shifting a new word in never disturbs the
  // channels. With shift and update in the same cycle, update takes the word as it
  // stood before that edge. The word resets to the reset codes as well, so a stray
  // update before the first load keeps both ratios at 1 instead of the end of the range.
  always_ff @(posedge clk or negedge trim_rst_n) begin
    if (!trim_rst_n) begin
      word   <= {RESET_CODE, RESET_CODE};
      code_x <= RESET_CODE;
      code_y <= RESET_CODE;
    end else begin
      if (shift) word <= {word[8:0], data};
      if (update) {code_x, code_y} <= word;
    end
  end

endmodule
