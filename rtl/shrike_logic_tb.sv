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
  logic [4:0]  trim_x;
  logic [4:0]  trim_y;
  logic        trim_out;
  logic [20:0] outputs;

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
    .trim_x,
    .trim_y,
    .trim_out
  );

  // Icarus 13 misreads $isunknown on a concatenation, so it is given one vector.
  assign outputs = {trim_out, trim_y, trim_x, done, busy, inj};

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
  // The received bits in order, most significant first; update takes the last ten as
  // {x, y}, and the serial output is the oldest of them.
  bit [9:0] model_word = {5'd16, 5'd16};
  bit [4:0] model_x    = 5'd16;
  bit [4:0] model_y    = 5'd16;

  always @(posedge clk or negedge trim_rst_n) begin
    if (!trim_rst_n) begin
      model_word = {5'd16, 5'd16};
      model_x    = 5'd16;
      model_y    = 5'd16;
    end else begin
      if (trim_update) {model_x, model_y} = model_word;
      if (trim_shift) model_word = {model_word[8:0], trim_data};
    end
  end

  // COMPARE
  task automatic compare(input string when);
    if (!armed) return;
    if ($isunknown(outputs)) unknown_outputs++;
    if (inj !== model_inj || busy !== model_busy || done !== model_done || trim_x !== model_x
        || trim_y !== model_y || trim_out !== model_word[9]) begin
      failures++;
      if (failures <= 10)
        $display({"%0t ns HOLD_CYCLES=%0d %s: inj=%b busy=%b done=%b trim_x=%0d trim_y=%0d trim_out=%b, ",
                  "expected inj=%b busy=%b done=%b trim_x=%0d trim_y=%0d trim_out=%b"},
                 $time, HOLD_CYCLES, when, inj, busy, done, trim_x, trim_y, trim_out, model_inj,
                 model_busy, model_done, model_x, model_y, model_word[9]);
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

  // CHAIN OF TWO CELLS
  // The near cell takes the host's data and the far cell the near cell's serial output.
  // Both see every load of the bench; only the chain checks read them.
  logic [4:0]  near_x, near_y, far_x, far_y;
  logic        near_out, far_out;
  logic [7:0]  near_inj, far_inj;
  logic        near_busy, near_done, far_busy, far_done;
  logic [41:0] chain_outputs;

  shrike_logic #(.HOLD_CYCLES(3)) chain_near (
    .clk, .rst_n, .start, .trim_rst_n, .trim_shift, .trim_data, .trim_update,
    .inj(near_inj), .busy(near_busy), .done(near_done),
    .trim_x(near_x), .trim_y(near_y), .trim_out(near_out)
  );
  shrike_logic #(.HOLD_CYCLES(3)) chain_far (
    .clk, .rst_n, .start, .trim_rst_n, .trim_shift, .trim_data(near_out), .trim_update,
    .inj(far_inj), .busy(far_busy), .done(far_done),
    .trim_x(far_x), .trim_y(far_y), .trim_out(far_out)
  );

  assign chain_outputs = {far_out, far_y, far_x, far_done, far_busy, far_inj,
                          near_out, near_y, near_x, near_done, near_busy, near_inj};

  int failures = 0;
  int unknown_outputs;
  int chain_unknown = 0;

  always @(negedge clk) if (armed && $isunknown(chain_outputs)) chain_unknown++;

  // DIRECT CHECKS
  // Known answers on both checked blocks, beside the model's comparison.
  task automatic expect_codes(input logic [4:0] x, input logic [4:0] y, input string when);
    if (check_default.trim_x !== x || check_short.trim_x !== x || check_default.trim_y !== y
        || check_short.trim_y !== y) begin
      failures++;
      $display("%0t ns %s: trim_x=%0d and %0d, trim_y=%0d and %0d, expected x=%0d y=%0d", $time, when,
               check_default.trim_x, check_short.trim_x, check_default.trim_y, check_short.trim_y, x, y);
    end
  endtask

  task automatic expect_word(input logic [9:0] found, input logic [9:0] wanted, input string what);
    if (found !== wanted) begin
      failures++;
      $display("%0t ns %s: read x=%0d y=%0d (%b), expected x=%0d y=%0d (%b)", $time, what, found[9:5],
               found[4:0], found, wanted[9:5], wanted[4:0], wanted);
    end
  endtask

  // STIMULUS
  // Inputs change on the falling edge, away from the sampling edge. The serial outputs
  // are read on the same falling edge, before the rising edge that shifts their bit out.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Shifts in the low count bits of bits, the highest of them first, and returns what
  // left the checked block's serial output and the far cell's, first bit highest.
  task automatic shift_bits(input logic [19:0] bits, input int count, output logic [19:0] out_near,
                            output logic [19:0] out_far);
    out_near = '0;
    out_far  = '0;
    for (int bit_index = count - 1; bit_index >= 0; bit_index--) begin
      @(negedge clk);
      out_near   = {out_near[18:0], check_default.trim_out};
      out_far    = {out_far[18:0], far_out};
      trim_shift = 1'b1;
      trim_data  = bits[bit_index];
    end
    @(negedge clk);
    trim_shift = 1'b0;
    trim_data  = 1'b0;
  endtask

  task automatic shift_in(input logic [4:0] x, input logic [4:0] y, output logic [9:0] old_word);
    logic [19:0] out_near, out_far;
    shift_bits({10'b0, x, y}, 10, out_near, out_far);
    old_word = out_near[9:0];
  endtask

  task automatic update();
    trim_update = 1'b1;
    @(negedge clk);
    trim_update = 1'b0;
  endtask

  task automatic load(input logic [4:0] x, input logic [4:0] y);
    logic [9:0] old_word;
    shift_in(x, y, old_word);
    update();
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // R8 WATCH
  // While watching, both codes must hold their values at every clock and every change of
  // inj is recorded.
  bit         watching = 0;
  logic [4:0] watched_x, watched_y;
  logic [7:0] seen[$];

  always @(negedge clk) begin
    if (watching && (check_default.trim_x !== watched_x || check_default.trim_y !== watched_y)) begin
      failures++;
      if (failures <= 10)
        $display("%0t ns R8: trim_x=%0d trim_y=%0d during the sequence, expected %0d and %0d", $time,
                 check_default.trim_x, check_default.trim_y, watched_x, watched_y);
    end
  end

  always @(check_default.inj) if (watching) seen.push_back(check_default.inj);

  logic [9:0]  old_word, previous;
  logic [19:0] out_near, out_far;
  logic [9:0]  near_word, far_word, full_word, short_word;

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
    expect_codes(5'd16, 5'd16, "after power-up");

    // every code of both axes loaded, y the complement of x, and each word read back
    // from the serial output while the next one shifts in
    previous = {5'd16, 5'd16};
    for (int code = 0; code < 32; code++) begin
      shift_in(5'(code), 5'(31 - code), old_word);
      expect_word(old_word, previous, "serial output during a load");
      update();
      expect_codes(5'(code), 5'(31 - code), "after a load");
      previous = {5'(code), 5'(31 - code)};
    end
    shift_in(5'd0, 5'd0, old_word);
    expect_word(old_word, previous, "serial output after the last load");
    update();

    // shifting without update leaves the codes alone
    load(5'd21, 5'd4);
    shift_in(5'd10, 5'd19, old_word);
    cycles(3);
    expect_codes(5'd21, 5'd4, "after a shift without update");
    update();
    expect_codes(5'd10, 5'd19, "after the update that follows");

    // update without shift takes the word again
    update();
    cycles(2);
    update();
    expect_codes(5'd10, 5'd19, "after updates without a shift");

    // update in the last shift cycle takes the word before that edge
    load(5'd3, 5'd28);
    for (int bit_index = 9; bit_index >= 0; bit_index--) begin
      @(negedge clk);
      trim_shift  = 1'b1;
      trim_data   = bit_index[0];
      trim_update = (bit_index == 0);
    end
    @(negedge clk);
    trim_shift  = 1'b0;
    trim_update = 1'b0;
    expect_codes(5'b01010, 5'b10101, "after shift and update together");
    update();
    expect_codes(5'b10101, 5'b01010, "after the update that follows");

    // a chain of two cells: one 20-bit stream, the far cell's word first, then read back
    // through the far cell's serial output while zeros shift in
    far_word  = {5'd6, 5'd25};
    near_word = {5'd29, 5'd11};
    shift_bits({far_word, near_word}, 20, out_near, out_far);
    update();
    if (near_x !== near_word[9:5] || near_y !== near_word[4:0] || far_x !== far_word[9:5]
        || far_y !== far_word[4:0]) begin
      failures++;
      $display("chain: near cell x=%0d y=%0d, far cell x=%0d y=%0d after one 20-bit load", near_x, near_y,
               far_x, far_y);
    end
    shift_bits(20'b0, 20, out_near, out_far);
    $display("chain read back from the far cell: far x=%0d y=%0d, near x=%0d y=%0d", out_far[19:15],
             out_far[14:10], out_far[9:5], out_far[4:0]);
    expect_word(out_far[19:10], far_word, "chain read back, far cell");
    expect_word(out_far[9:0], near_word, "chain read back, near cell");
    update();
    if ({near_x, near_y, far_x, far_y} !== 20'b0) begin
      failures++;
      $display("chain: codes %0d %0d %0d %0d after zeros were loaded", near_x, near_y, far_x, far_y);
    end

    // a load of seven bits keeps the three newest bits of the old word in front of them
    previous   = {5'd5, 5'd26};
    full_word  = {5'd18, 5'd13};
    short_word = {previous[2:0], full_word[9:3]};
    load(previous[9:5], previous[4:0]);
    shift_bits({13'b0, full_word[9:3]}, 7, out_near, out_far);
    update();
    $display("load of 7 bits of x=%0d y=%0d over x=%0d y=%0d: trim_x=%0d trim_y=%0d, expected x=%0d y=%0d",
             full_word[9:5], full_word[4:0], previous[9:5], previous[4:0], check_default.trim_x,
             check_default.trim_y, short_word[9:5], short_word[4:0]);
    expect_codes(short_word[9:5], short_word[4:0], "after a load of 7 bits");
    shift_in(5'd0, 5'd0, old_word);
    $display("read back after the load of 7 bits: x=%0d y=%0d (%b)", old_word[9:5], old_word[4:0], old_word);
    expect_word(old_word, short_word, "read back after a load of 7 bits");
    if (old_word === full_word) begin
      failures++;
      $display("the load of 7 bits read back as the full word");
    end
    update();

    // trim reset gives 16 on both axes at any time: clock high, mid-shift, during update
    load(5'd7, 5'd24);
    @(posedge clk);
    #2 trim_rst_n = 1'b0;
    #1 expect_codes(5'd16, 5'd16, "trim reset with the clock high");
    cycles(1);
    trim_rst_n = 1'b1;
    load(5'd7, 5'd24);
    @(negedge clk);
    trim_shift = 1'b1;
    trim_data  = 1'b1;
    cycles(2);
    #1 trim_rst_n = 1'b0;
    #1 expect_codes(5'd16, 5'd16, "trim reset mid-shift");
    cycles(1);
    trim_shift = 1'b0;
    trim_rst_n = 1'b1;
    update();
    expect_codes(5'd16, 5'd16, "update straight after a trim reset");
    load(5'd30, 5'd1);
    trim_update = 1'b1;
    #1 trim_rst_n = 1'b0;
    cycles(2);
    expect_codes(5'd16, 5'd16, "trim reset held through update");
    trim_update = 1'b0;
    trim_rst_n = 1'b1;
    cycles(2);

    // R8: load 9 and 23, pulse rst_n, start; the codes hold through the whole sequence
    pulse_start();
    cycles(30);
    load(5'd23, 5'd9);
    @(negedge clk);
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    expect_codes(5'd23, 5'd9, "R8 after the controller reset");
    watched_x = 5'd23;
    watched_y = 5'd9;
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
    load(5'd27, 5'd2);
    pulse_start();
    cycles(2 * Hold + 13);
    @(posedge clk);
    #2 rst_n = 1'b0;
    cycles(2);
    #1 rst_n = 1'b1;
    expect_codes(5'd27, 5'd2, "after a controller reset mid-sequence");
    pulse_start();
    cycles(5 * Hold + 40);
    rst_n = 1'b0;
    cycles(1);
    rst_n = 1'b1;
    expect_codes(5'd27, 5'd2, "after a second controller reset mid-sequence");

    // a load while the controller is held in reset, and a trim reset mid-sequence
    rst_n = 1'b0;
    load(5'd12, 5'd17);
    rst_n = 1'b1;
    expect_codes(5'd12, 5'd17, "after a load in controller reset");
    pulse_start();
    cycles(3 * Hold + 7);
    #1 trim_rst_n = 1'b0;
    cycles(1);
    trim_rst_n = 1'b1;
    expect_codes(5'd16, 5'd16, "after a trim reset mid-sequence");
    cycles(5 * Hold + 10);
    if (check_default.done !== 1'b1) begin
      failures++;
      $display("done=%b after a sequence with a trim reset in it", check_default.done);
    end

    failures += check_short.failures + check_default.failures;
    unknown_outputs = check_short.unknown_outputs + check_default.unknown_outputs + chain_unknown;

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
