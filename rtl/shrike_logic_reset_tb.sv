// Reset test for shrike_logic: only the two resets are applied from power-up, and unknown outputs are counted.
`timescale 1ns / 1ps

// BLOCK UNDER RESET
// Every input other than the resets is held at one level from time zero, and the clock
// runs throughout. Each output bit that is x or z at any check after reset counts once.
module shrike_logic_reset_check #(
  parameter logic LEVEL = 1'b0  // start, trim_shift, trim_data and trim_update
) (
  input logic clk,
  input logic rst_n,
  input logic trim_rst_n,
  input logic armed  // set once both resets have been applied
);

  logic [20:0] outputs;  // {trim_out, trim_y, trim_x, done, busy, inj}
  logic [20:0] unknown = '0;

  shrike_logic #(.HOLD_CYCLES(3)) dut (
    .clk,
    .rst_n,
    .start      (LEVEL),
    .trim_rst_n,
    .trim_shift (LEVEL),
    .trim_data  (LEVEL),
    .trim_update(LEVEL),
    .inj        (outputs[7:0]),
    .busy       (outputs[8]),
    .done       (outputs[9]),
    .trim_x     (outputs[14:10]),
    .trim_y     (outputs[19:15]),
    .trim_out   (outputs[20])
  );

  task automatic sample();
    if (!armed) return;
    for (int i = 0; i < 21; i++) begin
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("%0t ns inputs at %b: output bit %0d is %b after reset", $time, LEVEL, i, outputs[i]);
      end
    end
  endtask

  always @(negedge clk) sample();
  always @(posedge rst_n) sample();
  always @(posedge trim_rst_n) sample();

  function automatic int count();
    return $countones(unknown);
  endfunction

endmodule


module shrike_logic_reset_tb;

  localparam real ClockPeriod = 10.0;

  logic clk        = 1'b0;
  logic rst_n      = 1'bx;
  logic trim_rst_n = 1'bx;
  logic armed      = 1'b0;

  always #(ClockPeriod / 2) clk = ~clk;

  shrike_logic_reset_check #(.LEVEL(1'b0)) inputs_low (.clk, .rst_n, .trim_rst_n, .armed);
  shrike_logic_reset_check #(.LEVEL(1'b1)) inputs_high (.clk, .rst_n, .trim_rst_n, .armed);

  // RESETS
  // Both resets are unknown until the host drives them, low for three clocks.
  initial begin
    #12 rst_n = 1'b0;
    trim_rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #3 rst_n = 1'b1;
    trim_rst_n = 1'b1;
    armed = 1'b1;
    repeat (40) @(negedge clk);

    $display("unknown_outputs = %0d", inputs_low.count() + inputs_high.count());
    $finish;
  end

endmodule
