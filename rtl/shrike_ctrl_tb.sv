// Self-checking testbench for shrike_ctrl against a cycle count model.
`timescale 1ns / 1ps

// CHECKER
// One controller and its model. Outputs are compared on the falling clock edge and
// right after every asynchronous reset edge.
module shrike_ctrl_check #(
  parameter int HOLD_CYCLES = 3
) (
  input logic clk,
  input logic rst_n,
  input logic start,
  input logic armed  // set once reset has been applied
);

  logic [7:0] inj;
  logic       busy;
  logic       done;
  logic [9:0] outputs;

  int failures        = 0;
  int unknown_outputs = 0;
  int runs;

  shrike_ctrl #(.HOLD_CYCLES(HOLD_CYCLES)) dut (
    .clk  (clk),
    .rst_n(rst_n),
    .start(start),
    .inj  (inj),
    .busy (busy),
    .done (done)
  );

  // Icarus 13 misreads $isunknown on a concatenation, so it is given one vector.
  assign outputs = {done, busy, inj};

  // MODEL
  logic [7:0] model_inj;
  bit         model_busy;
  bit         model_done;

  shrike_ctrl_model #(.HOLD_CYCLES(HOLD_CYCLES)) model (
    .clk,
    .rst_n,
    .start,
    .inj (model_inj),
    .busy(model_busy),
    .done(model_done),
    .runs
  );

  // COMPARE
  task automatic compare(input string when);
    if (!armed) return;
    if ($isunknown(outputs)) unknown_outputs++;
    if (inj !== model_inj || busy !== model_busy || done !== model_done) begin
      failures++;
      if (failures <= 10)
        $display("%0t ns HOLD_CYCLES=%0d %s: inj=%b busy=%b done=%b, expected inj=%b busy=%b done=%b",
                 $time, HOLD_CYCLES, when, inj, busy, done, model_inj, model_busy, model_done);
    end
  endtask

  always @(negedge clk) compare("clock");

  always @(negedge rst_n) begin
    #1;
    compare("reset");
  end

  // one-hot or none, at every change
  always @(inj) begin
    if (armed && !$isunknown(inj) && !$onehot0(inj)) begin
      failures++;
      $display("%0t ns HOLD_CYCLES=%0d: inj=%b is not one-hot", $time, HOLD_CYCLES, inj);
    end
  end

endmodule


module shrike_ctrl_tb;

  localparam real ClockPeriod = 10.0;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic armed = 1'b0;

  always #(ClockPeriod / 2) clk = ~clk;

  shrike_ctrl_check #(.HOLD_CYCLES(3))   check_short (.clk, .rst_n, .start, .armed);
  shrike_ctrl_check #(.HOLD_CYCLES(1))   check_single (.clk, .rst_n, .start, .armed);
  shrike_ctrl_check #(.HOLD_CYCLES(100)) check_default (.clk, .rst_n, .start, .armed);

  int failures;
  int unknown_outputs;

  // STIMULUS
  // Inputs change on the falling edge, away from the sampling edge.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  initial begin
    cycles(2);

    // power-up reset, released between edges
    #2 rst_n = 1'b0;
    armed = 1'b1;
    cycles(3);
    #3 rst_n = 1'b1;
    cycles(5);

    // single start pulse, full sequence of the longest controller
    pulse_start();
    cycles(8 * 100 + 10);

    // start pulses while busy are ignored
    pulse_start();
    cycles(7);
    pulse_start();
    cycles(30);
    pulse_start();
    cycles(8 * 100);

    // start held high re-arms from done
    @(negedge clk);
    start = 1'b1;
    cycles(3 * (8 * 100 + 1) + 20);
    start = 1'b0;
    cycles(8 * 100 + 10);

    // asynchronous reset in mid-sequence, asserted while the clock is high
    pulse_start();
    cycles(13);
    @(posedge clk);
    #2 rst_n = 1'b0;
    cycles(2);
    #1 rst_n = 1'b1;
    cycles(10);

    // start raised in the same cycle as reset release
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b1;
    #2 rst_n = 1'b1;
    cycles(2);
    start = 1'b0;
    cycles(8 * 100 + 10);

    // reset from done
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(5);

    failures = check_short.failures + check_single.failures + check_default.failures;
    unknown_outputs = check_short.unknown_outputs + check_single.unknown_outputs
                    + check_default.unknown_outputs;

    // every controller must have run its sequence
    if (check_short.runs < 6 || check_single.runs < 6 || check_default.runs < 6) begin
      failures++;
      $display("too few runs: %0d %0d %0d", check_short.runs, check_single.runs,
               check_default.runs);
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
