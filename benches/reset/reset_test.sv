// Reset test of skew_detector in Icarus: every output bit known after reset, and the word at code 32

`timescale 1ns / 1ps

module reset_test;

  localparam int CODES = 63;
  localparam int OUTPUTS = 2 * CODES + 1;
  localparam int SETTLE = 40;

  logic clk = 0;
  logic rst_n;
  logic sign0, sign1, enable, gear;
  logic [CODES-1:0] trim, trim_n;
  logic held;

  skew_detector dut (
    .clk(clk), .rst_n(rst_n), .sign0(sign0), .sign1(sign1), .enable(enable), .gear(gear),
    .trim(trim), .trim_n(trim_n), .held(held));

  always #5 clk = !clk;

  // output bits seen as x or z at any check
  logic [OUTPUTS-1:0] unknown = '0;
  int checks = 0;
  int wrong_words = 0;
  int unsigned state = 32'h1f12_3bb5;

  task automatic check_outputs();
    logic [OUTPUTS-1:0] word = {held, trim_n, trim};
    for (int index = 0; index < OUTPUTS; index++)
      if (word[index] !== 1'b0 && word[index] !== 1'b1)
        unknown[index] = 1'b1;
    checks++;
  endtask

  task automatic check_mid_code(string when);
    logic [CODES-1:0] mid = {{(CODES - 32){1'b0}}, {32{1'b1}}};
    if (trim !== mid || trim_n !== ~mid || held !== 1'b0) begin
      wrong_words++;
      $display("# %s: trim %h trim_n %h held %b, expected code 32", when, trim, trim_n, held);
    end
  endtask

  task automatic drive_random();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    sign0 = state[0];
    sign1 = state[1];
  endtask

  // Inputs are changed 2 ns after the falling edge and checked 1 ns after it
  task automatic clocks(int count, bit random_signs);
    repeat (count) begin
      @(negedge clk);
      #1 check_outputs();
      #1 if (random_signs) drive_random();
    end
  endtask

  initial begin
    // power-up: reset low while every input is still unknown
    rst_n = 0;
    {sign0, sign1, enable, gear} = 'x;
    #1 check_outputs();
    check_mid_code("reset with unknown inputs");
    clocks(4, 0);
    check_mid_code("clocked reset with unknown inputs");

    // inputs settle before reset is released
    {sign0, sign1, enable, gear} = 4'b1001;
    clocks(2, 0);
    @(negedge clk);
    #3 rst_n = 1;
    check_outputs();
    check_mid_code("release");
    clocks(SETTLE, 1);

    // enabled run, then an asynchronous reset between clock edges
    enable = 1;
    gear = 0;
    clocks(SETTLE, 1);
    @(posedge clk);
    #2 rst_n = 0;
    #1 check_outputs();
    check_mid_code("asynchronous reset");
    clocks(3, 1);
    @(negedge clk);
    #3 rst_n = 1;
    clocks(SETTLE, 1);

    // reset held with the inputs driven and the detector enabled
    rst_n = 0;
    clocks(3, 1);
    check_mid_code("reset with driven inputs");
    rst_n = 1;
    clocks(SETTLE, 1);

    $display("# %0d checks of %0d output bits, %0d words not at code 32 where expected",
             checks, OUTPUTS, wrong_words);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("words_not_mid = %0d", wrong_words);
    $finish;
  end

endmodule
