// Self-checking bench of skew_detector against detector_reference

// One detector and its reference on their own sign source and control
module detector_lane #(
  parameter string NAME = "default",
  parameter bit DEFAULTS = 0,
  parameter int TH_ACQUIRE = 2048,
  parameter int TH_TRACK = 32768,
  parameter int ACC_WIDTH = 18,
  parameter int GUARD_FACTOR = 4,
  parameter int INTERVAL_WIDTH = 26,
  parameter int EQUAL_RUN = 4,
  parameter int EQUAL_SHIFT = 6,
  parameter int FASTER_RUN = 6,
  parameter int STRETCH = 1,
  parameter int unsigned SEED = 1
) (
  input logic clk
);
  import detector_schedule::*;

  localparam int CODES = 63;
  localparam int REPORTED = 10;

  logic rst_n = 0;
  logic enable = 0;
  logic gear = 0;
  logic sign0, sign1;
  logic [CODES-1:0] trim, trim_n;
  logic held;

  int code;
  int accumulator;
  logic reference_held;

  longint failures = 0;
  longint checks = 0;
  longint cycle = 0;

  sign_source #(.STRETCH(STRETCH), .SEED(SEED ^ 32'h9e37_79b9)) source (
    .clk(clk), .sign0(sign0), .sign1(sign1));

  // The lane at default thresholds leaves every parameter of the detector at its own default.
  if (DEFAULTS) begin : detector
    skew_detector dut (
      .clk(clk), .rst_n(rst_n), .sign0(sign0), .sign1(sign1), .enable(enable), .gear(gear),
      .trim(trim), .trim_n(trim_n), .held(held));
  end else begin : detector
    skew_detector #(
      .CODES(CODES), .ACC_WIDTH(ACC_WIDTH), .TH_ACQUIRE(TH_ACQUIRE), .TH_TRACK(TH_TRACK),
      .GUARD_FACTOR(GUARD_FACTOR), .INTERVAL_WIDTH(INTERVAL_WIDTH), .EQUAL_RUN(EQUAL_RUN),
      .EQUAL_SHIFT(EQUAL_SHIFT), .FASTER_RUN(FASTER_RUN)
    ) dut (
      .clk(clk), .rst_n(rst_n), .sign0(sign0), .sign1(sign1), .enable(enable), .gear(gear),
      .trim(trim), .trim_n(trim_n), .held(held));
  end

  detector_reference #(
    .CODES(CODES), .TH_ACQUIRE(TH_ACQUIRE), .TH_TRACK(TH_TRACK), .GUARD_FACTOR(GUARD_FACTOR),
    .INTERVAL_WIDTH(INTERVAL_WIDTH), .EQUAL_RUN(EQUAL_RUN), .EQUAL_SHIFT(EQUAL_SHIFT),
    .FASTER_RUN(FASTER_RUN)
  ) reference (
    .clk(clk), .rst_n(rst_n), .sign0(sign0), .sign1(sign1), .enable(enable), .gear(gear),
    .code(code), .accumulator(accumulator), .held(reference_held));

  // comparison of every checked signal
  function automatic logic [CODES-1:0] word_of(int value);
    return CODES'((64'd1 << value) - 64'd1);
  endfunction

  // code of a thermometer word, -1 for anything else
  function automatic int code_of(logic [CODES-1:0] word);
    int ones;
    if ($isunknown(word))
      return -1;
    ones = $countones(word);
    return word == word_of(ones) ? ones : -1;
  endfunction

  task automatic check(bit good);
    checks++;
    if (!good)
      failures++;
  endtask

  task automatic compare();
    logic [CODES-1:0] expected = word_of(code);
    int dut_accumulator = int'(detector.dut.acc);
    longint failures_before = failures;
    check(trim === expected);
    check(trim_n === ~expected);

    // A unit steers into vcs1 only with trim 1 and trim_n 0, so trim_n must be the exact inverse
    // on its own as well, whatever the reference says.
    check(trim_n === ~trim);
    check(held === reference_held);
    check(dut_accumulator == accumulator);
    check(code_of(trim) == code);
    if (failures != failures_before && failures_before < longint'(REPORTED))
      $display("# %s differs at cycle %0d, t = %0t: trim %h trim_n %h held %b accumulator %0d, reference code %0d held %b accumulator %0d",
               NAME, cycle, $time, trim, trim_n, held, dut_accumulator, code, reference_held,
               accumulator);
  endtask

  // after every clock edge and every reset assertion
  always @(negedge clk)
    compare();

  always @(negedge rst_n)
    #1 compare();

  // control: enable, gear and asynchronous reset
  int unsigned state = SEED;
  longint held_for = 0;
  int enable_low_for = 0;
  bit reset_due = 0;

  function automatic bit chance(longint one_in);
    int unsigned draw;
    state = xorshift(state);
    draw = state % 32'd1000000;
    return longint'(draw) * one_in < 64'd1000000;
  endfunction

  entry_t entry = first_entry(STRETCH);

  always @(posedge clk) begin
    held_for = reference_held ? held_for + 1 : 0;

    // restarts: each entry and each speeding-up ramp, a hold left for a while, and at random
    if (entry.position == 0
        || (entry.mode == FASTER && entry.position % ramp_length(STRETCH) == 0)
        || held_for == 256 * STRETCH)
      enable_low_for = 2;
    else if (entry.gear == GEAR_FREE && chance(1024 * STRETCH)) begin
      state = xorshift(state);
      enable_low_for = 1 + int'(state % 4);
    end

    if (entry.gear != GEAR_FREE)
      gear <= entry.gear[0];
    else if (entry.position == 0 || chance(512 * STRETCH))
      gear <= !gear;

    enable <= enable_low_for == 0 && cycle >= 2;
    if (enable_low_for > 0)
      enable_low_for--;

    if (entry.mode == TONE && entry.position == entry.length / 2
        || entry.gear == GEAR_FREE && chance(8192 * STRETCH))
      reset_due = 1;
    cycle <= cycle + 1;
    entry <= next_entry(entry, STRETCH);
  end

  // Reset is asserted 3 ns after a rising edge and released 1 ns after a falling edge, so it
  // lands away from the clock in both directions.
  initial begin
    rst_n = 0;
    @(negedge clk);
    #1 rst_n = 1;
    forever begin
      @(posedge clk);
      if (reset_due) begin
        reset_due = 0;
        #3 rst_n = 0;
        @(negedge clk);
        @(negedge clk);
        #1 rst_n = 1;
      end
    end
  end

  task automatic report();
    string note = "";
    if (DEFAULTS)
      note = ", detector at its own defaults";
    $display("# lane %s%s: TH_ACQUIRE %0d, TH_TRACK %0d, ACC_WIDTH %0d, GUARD_FACTOR %0d, INTERVAL_WIDTH %0d, EQUAL_RUN %0d, EQUAL_SHIFT %0d, FASTER_RUN %0d",
             NAME, note, TH_ACQUIRE, TH_TRACK, ACC_WIDTH, GUARD_FACTOR, INTERVAL_WIDTH, EQUAL_RUN,
             EQUAL_SHIFT, FASTER_RUN);
    $display("#   enable low %0d, held %0d, accumulating %0d (nonzero increments %0d), interval saturated %0d",
             reference.enabled_low, reference.held_clocks, reference.accumulating,
             reference.nonzero_increments, reference.interval_full);
    $display("#   crossings up %0d, down %0d, rate guard %0d, equal-rate restore %0d, faster restore %0d (to another code %0d)",
             reference.crossings_up, reference.crossings_down, reference.guarded,
             reference.restored_equal, reference.restored_faster, reference.restore_to_other_code);
    $display("#   steps up %0d, down %0d, runs started %0d, saturated at 63 %0d, at 0 %0d",
             reference.steps_up, reference.steps_down, reference.runs_started, reference.at_top,
             reference.at_bottom);
    $display("#   gear changes %0d, resets %0d, failures %0d of %0d checks",
             reference.gear_changes, reference.resets, failures, checks);
  endtask

endmodule

module detector_bench;

  localparam int CYCLES = 6291456;

  logic clk = 0;
  always #5 clk = !clk;

  detector_lane #(.NAME("default"), .DEFAULTS(1), .STRETCH(32), .SEED(32'h6b8b_4567)) lane_default (
    .clk(clk));

  detector_lane #(
    .NAME("small"), .TH_ACQUIRE(64), .TH_TRACK(256), .STRETCH(1), .SEED(32'h327b_23c6)
  ) lane_small (.clk(clk));

  // thresholds, guard, widths and run lengths away from their defaults; the interval saturates
  detector_lane #(
    .NAME("narrow"), .TH_ACQUIRE(32), .TH_TRACK(128), .ACC_WIDTH(10), .GUARD_FACTOR(2),
    .INTERVAL_WIDTH(10), .EQUAL_RUN(3), .EQUAL_SHIFT(4), .FASTER_RUN(4), .STRETCH(1),
    .SEED(32'h6433_3d4f)
  ) lane_narrow (.clk(clk));

  // the detector inside the model of both channels
  model_lane lane_model (.clk(clk));

  initial begin
    longint failures, checks;
    repeat (CYCLES) @(posedge clk);
    @(negedge clk);
    #2;
    lane_default.report();
    lane_small.report();
    lane_narrow.report();
    lane_model.report();
    failures = lane_default.failures + lane_small.failures + lane_narrow.failures + lane_model.failures;
    checks = lane_default.checks + lane_small.checks + lane_narrow.checks + lane_model.checks;
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("cycles = %0d", CYCLES);
    if (failures > 0)
      $fatal(1, "detector bench: %0d failures", failures);
    $finish;
  end

endmodule
