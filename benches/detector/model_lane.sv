// The detector inside the model of both channels, checked against the reference on the model's signs

module model_lane (
  input logic clk
);
  localparam int CODES = 63;
  localparam int REPORTED = 10;

  logic rst_n = 0;
  logic enable = 0;
  logic gear = 0;
  logic sign0, sign1, held;
  logic [CODES-1:0] trim, trim_n;
  int model_code, switch_faults;
  real held0, held1;

  int code;
  int accumulator;
  logic reference_held;

  longint failures = 0;
  longint checks = 0;
  longint cycle = 0;
  int steps = 0;
  int last_code = -1;

  abbtrim_model model (
    .clk(clk), .rst_n(rst_n), .enable(enable), .gear(gear), .sign0(sign0), .sign1(sign1),
    .trim(trim), .trim_n(trim_n), .held(held), .code(model_code), .switch_faults(switch_faults),
    .held0(held0), .held1(held1));

  detector_reference reference (
    .clk(clk), .rst_n(rst_n), .sign0(sign0), .sign1(sign1), .enable(enable), .gear(gear),
    .code(code), .accumulator(accumulator), .held(reference_held));

  task automatic check(bit good);
    checks++;
    if (!good)
      failures++;
  endtask

  always @(negedge clk) begin
    automatic logic [CODES-1:0] expected = CODES'((64'd1 << code) - 64'd1);
    automatic longint failures_before = failures;
    check(trim === expected);
    check(trim_n === ~trim);
    check(held === reference_held);
    check(int'(model.detector.acc) == accumulator);
    check(model_code == code && switch_faults == 0);
    if (failures != failures_before && failures_before < longint'(REPORTED))
      $display("# model differs at cycle %0d: trim %h held %b accumulator %0d code %0d switch faults %0d, reference code %0d held %b accumulator %0d",
               cycle, trim, held, int'(model.detector.acc), model_code, switch_faults, code,
               reference_held, accumulator);
    if (code != last_code) begin
      steps += last_code >= 0;
      last_code = code;
    end
  end

  // acquisition for the first half, tracking after it
  always @(posedge clk) begin
    cycle <= cycle + 1;
    enable <= cycle >= 2;
    gear <= cycle >= 3_000_000;
  end

  initial begin
    rst_n = 1;
    #1 rst_n = 0;
    @(negedge clk);
    #1 rst_n = 1;
  end

  task automatic report();
    $display("# lane model: 45.1234 MHz, channel 1 late by 10.3 ps, one picosecond a code; code 32 to %0d in %0d steps, failures %0d of %0d checks",
             code, steps, failures, checks);
  endtask

endmodule
