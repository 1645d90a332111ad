// Self-checking testbench for shrike_logic against a model of the controller and the trim register.
`timescale 1ns / 1ps

// CHECKER
// One logic block and its model. Outputs are compared on the falling clock edge and
// right after every asynchronous reset edge.
module shrike_logic_check #(
  parameter int HOLD_CYCLES = 3
) (
  input logic clk,
  input logic rst_n,
  input logic start,
  input logic trim_rst_n,
  input logic trim_shift,
  input logic trim_data,
  input logic trim_update,
  input logic armed  // set once both resets have been applied
);

  logic [7:0]  inj;
  logic        busy;
  logic        done;
  logic [4:0]  trim;
  logic [14:0] outputs;

  int failures        = 0;
  int unknown_outputs = 0;
  int runs;

  shrike_logic #(.HOLD_CYCLES(HOLD_CYCLES)) dut (
    .clk,
    .rst_n,
    .start,
    .trim_rst_n,
    .trim_shift,
    .trim_data,
    .trim_update,
    .inj,
    .busy,
    .done,
    .trim
  );

  // Icarus 13 misreads $isunknown on a concatenation, so it is given one vector.
  assign outputs = {trim, done, busy, inj};

  // CONTROLLER MODEL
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

  // TRIM MODEL
  // The received bits in order, most significant first; update takes the last five.
  bit [4:0] model_word = 5'd16;
  bit [4:0] model_code = 5'd16;

  always @(posedge clk or negedge trim_rst_n) begin
    if (!trim_rst_n) begin
      model_word = 5'd16;
      model_code = 5'd16;
    end else begin
      if (trim_update) model_code = model_word;
      if (trim_shift) model_word = {model_word[3:0], trim_data};
    end
  end

  // COMPARE
  task automatic compare(input string when);
    if (!armed) return;
    if ($isunknown(outputs)) unknown_outputs++;
    if (inj !== model_inj || busy !== model_busy || done !== model_done || trim !== model_code) begin
      failures++;
      if (failures <= 10)
        $display("%0t ns HOLD_CYCLES=%0d %s: inj=%b busy=%b done=%b trim=%0d, expected inj=%b busy=%b done=%b trim=%0d",
                 $time, HOLD_CYCLES, when, inj, busy, done, trim, model_inj, model_busy, model_done,
                 model_code);
    end
  endtask

  always @(negedge clk) compare("clock");

  always @(negedge rst_n) begin
    #1;
    compare("controller reset");
  end

  always @(negedge trim_rst_n) begin
    #1;
    compare("trim reset");
  end

  // one-hot or none, at every change
  always @(inj) begin
    if (armed && !$isunknown(inj) && !$onehot0(inj)) begin
      failures++;
      $display("%0t ns HOLD_CYCLES=%0d: inj=%b is not one-hot", $time, HOLD_CYCLES, inj);
    end
  end

endmodule


module shrike_logic_tb;

  localparam real ClockPeriod = 10.0;
  localparam int  Hold = 100;

  logic clk         = 1'b0;
  logic rst_n       = 1'b1;
  logic start       = 1'b0;
  logic trim_rst_n  = 1'b1;
  logic trim_shift  = 1'b0;
  logic trim_data   = 1'b0;
  logic trim_update = 1'b0;
  logic armed       = 1'b0;

  always #(ClockPeriod / 2) clk = ~clk;

  shrike_logic_check #(.HOLD_CYCLES(3)) check_short (
    .clk, .rst_n, .start, .trim_rst_n, .trim_shift, .trim_data, .trim_update, .armed
  );
  shrike_logic_check #(.HOLD_CYCLES(Hold)) check_default (
    .clk, .rst_n, .start, .trim_rst_n, .trim_shift, .trim_data, .trim_update, .armed
  );

  int failures = 0;
  int unknown_outputs;

  // DIRECT CHECKS
  // Known answers on the default block, beside the model's comparison.
  task automatic expect_code(input logic [4:0] code, input string when);
    if (check_default.trim !== code || check_short.trim !== code) begin
      failures++;
      $display("%0t ns %s: trim=%0d and %0d, expected %0d", $time, when, check_default.trim,
               check_short.trim, code);
    end
  endtask

  // STIMULUS
  // Inputs change on the falling edge, away from the sampling edge.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic shift_in(input logic [4:0] code);
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      @(negedge clk);
      trim_shift = 1'b1;
      trim_data  = code[bit_index];
    end
    @(negedge clk);
    trim_shift = 1'b0;
    trim_data  = 1'b0;
  endtask

  task automatic update();
    trim_update = 1'b1;
    @(negedge clk);
    trim_update = 1'b0;
  endtask

  task automatic load(input logic [4:0] code);
    shift_in(code);
    update();
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // R8 WATCH
  // While watching, the code must hold its value at every clock and every change of inj
  // is recorded.
  bit         watching = 0;
  logic [4:0] watched_code;
  logic [7:0] seen[$];

  always @(negedge clk) begin
    if (watching && check_default.trim !== watched_code) begin
      failures++;
      if (failures <= 10)
        $display("%0t ns R8: trim=%0d during the sequence, expected %0d", $time, check_default.trim,
                 watched_code);
    end
  end

  always @(check_default.inj) if (watching) seen.push_back(check_default.inj);

  initial begin
    cycles(2);

    // power-up, both resets released between edges
    #2 rst_n = 1'b0;
    trim_rst_n = 1'b0;
    armed = 1'b1;
    cycles(3);
    #3 rst_n = 1'b1;
    trim_rst_n = 1'b1;
    cycles(2);
    expect_code(5'd16, "after power-up");

    // every code loaded and read back
    for (int code = 0; code < 32; code++) begin
      load(5'(code));
      expect_code(5'(code), "after a load");
    end

    // shifting without update leaves the code alone
    load(5'd21);
    shift_in(5'd10);
    cycles(3);
    expect_code(5'd21, "after a shift without update");
    update();
    expect_code(5'd10, "after the update that follows");

    // update without shift takes the word again
    update();
    cycles(2);
    update();
    expect_code(5'd10, "after updates without a shift");

    // update in the last shift cycle takes the word before that edge
    load(5'd3);
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      @(negedge clk);
      trim_shift  = 1'b1;
      trim_data   = bit_index[0];
      trim_update = (bit_index == 0);
    end
    @(negedge clk);
    trim_shift  = 1'b0;
    trim_update = 1'b0;
    expect_code(5'b10101, "after shift and update together");
    update();
    expect_code(5'b01010, "after the update that follows");

    // trim reset gives 16 at any time: clock high, mid-shift, during update
    load(5'd7);
    @(posedge clk);
    #2 trim_rst_n = 1'b0;
    #1 expect_code(5'd16, "trim reset with the clock high");
    cycles(1);
    trim_rst_n = 1'b1;
    load(5'd7);
    @(negedge clk);
    trim_shift = 1'b1;
    trim_data  = 1'b1;
    cycles(2);
    #1 trim_rst_n = 1'b0;
    #1 expect_code(5'd16, "trim reset mid-shift");
    cycles(1);
    trim_shift = 1'b0;
    trim_rst_n = 1'b1;
    update();
    expect_code(5'd16, "update straight after a trim reset");
    load(5'd30);
    trim_update = 1'b1;
    #1 trim_rst_n = 1'b0;
    cycles(2);
    expect_code(5'd16, "trim reset held through update");
    trim_update = 1'b0;
    trim_rst_n = 1'b1;
    cycles(2);

    // R8: load 9, pulse rst_n, start; the code stays 9 through the whole sequence
    pulse_start();
    cycles(30);
    load(5'd9);
    @(negedge clk);
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    expect_code(5'd9, "R8 after the controller reset");
    watched_code = 5'd9;
    seen.delete();
    watching = 1;
    pulse_start();
    cycles(8 * Hold + 5);
    watching = 0;
    if (seen.size() != 9) begin
      failures++;
      $display("R8: inj changed %0d times in the sequence, expected 9", seen.size());
    end else begin
      for (int n = 0; n < 9; n++) begin
        if (seen[n] !== ((n < 8) ? 8'h01 << n : 8'h00)) begin
          failures++;
          $display("R8: inj change %0d was %b", n, seen[n]);
        end
      end
    end
    if (check_default.done !== 1'b1) begin
      failures++;
      $display("R8: done=%b after the sequence", check_default.done);
    end

    // controller resets mid-sequence, asserted with the clock high and low
    load(5'd27);
    pulse_start();
    cycles(2 * Hold + 13);
    @(posedge clk);
    #2 rst_n = 1'b0;
    cycles(2);
    #1 rst_n = 1'b1;
    expect_code(5'd27, "after a controller reset mid-sequence");
    pulse_start();
    cycles(5 * Hold + 40);
    rst_n = 1'b0;
    cycles(1);
    rst_n = 1'b1;
    expect_code(5'd27, "after a second controller reset mid-sequence");

    // a load while the controller is held in reset, and a trim reset mid-sequence
    rst_n = 1'b0;
    load(5'd12);
    rst_n = 1'b1;
    expect_code(5'd12, "after a load in controller reset");
    pulse_start();
    cycles(3 * Hold + 7);
    #1 trim_rst_n = 1'b0;
    cycles(1);
    trim_rst_n = 1'b1;
    expect_code(5'd16, "after a trim reset mid-sequence");
    cycles(5 * Hold + 10);
    if (check_default.done !== 1'b1) begin
      failures++;
      $display("done=%b after a sequence with a trim reset in it", check_default.done);
    end

    failures += check_short.failures + check_default.failures;
    unknown_outputs = check_short.unknown_outputs + check_default.unknown_outputs;

    // every controller must have run its sequences
    if (check_short.runs < 5 || check_default.runs < 5) begin
      failures++;
      $display("too few runs: %0d %0d", check_short.runs, check_default.runs);
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
