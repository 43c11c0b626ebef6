// skew_detector: sign-based background skew calibration of a two-channel interleaved track-and-hold
//
// We register both channels' sign bits on each rising edge of phi1, filter the interleaved signs with
// H(z) = 1 - z^-2, and accumulate c[n] f[n] f[n-1] (c = +1 on channel 1, -1 on channel 0). When the
// accumulator passes the threshold of the selected gear it clears and steps the thermometer word by one
// unit: down for a positive sum, up for a negative one (up moves channel 1's edge earlier). Three holds
// protect the word where the sign detector is blind: a rate guard, a restore-and-hold when the rate does
// not change while the word moves, and a restore-and-hold when crossings speed up as the word moves.

module skew_detector #(
  parameter int CHANNELS = 2,
  parameter int CODES = 63,
  parameter int ACC_WIDTH = 18,
  parameter int TH_ACQUIRE = 2048,
  parameter int TH_TRACK = 32768,
  parameter int GUARD_FACTOR = 4,
  parameter int INTERVAL_WIDTH = 26,
  parameter int EQUAL_RUN = 4,
  parameter int EQUAL_SHIFT = 6,
  parameter int FASTER_RUN = 6
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             sign0,
  input  logic             sign1,
  input  logic             enable,
  input  logic             gear,
  output logic [CODES-1:0] trim,
  output logic [CODES-1:0] trim_n,
  output logic             held
);

  localparam logic [CODES-1:0] MID_WORD = {{(CODES - CODES / 2 - 1){1'b0}}, {(CODES / 2 + 1){1'b1}}};
  localparam int RUN_WIDTH = 4;

  initial begin
    assert (CHANNELS == 2) else $fatal(1, "skew_detector: only the two-channel modulation is built");
    assert (ACC_WIDTH > $clog2(TH_TRACK) + 1) else $fatal(1, "skew_detector: accumulator too narrow");
  end

  // registered signs
  logic s0, s1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s0 <= 1'b0;
      s1 <= 1'b0;
    end else begin
      s0 <= sign0;
      s1 <= sign1;
    end

  // sign history: channel 0 one clock back, channel 1 one and two clocks back
  logic s0_last, s1_last, s1_before;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s0_last <= 1'b0;
      s1_last <= 1'b0;
      s1_before <= 1'b0;
    end else begin
      s0_last <= s0;
      s1_last <= s1;
      s1_before <= s1_last;
    end

  // H(z) = 1 - z^-2 on the interleaved signs, in units of one sign bit
  logic signed [1:0] f0, f1, f1_last;
  assign f0 = $signed({1'b0, s0}) - $signed({1'b0, s0_last});
  assign f1 = $signed({1'b0, s1}) - $signed({1'b0, s1_last});
  assign f1_last = $signed({1'b0, s1_last}) - $signed({1'b0, s1_before});

  // f0 (f1 - f1_last) per clock, scaled by 4 to the units of signs +1 and -1
  logic signed [2:0] difference;
  logic signed [3:0] product;
  logic signed [ACC_WIDTH-1:0] increment;
  assign difference = $signed({f1[1], f1}) - $signed({f1_last[1], f1_last});
  assign product = $signed({{2{f0[1]}}, f0}) * $signed({difference[2], difference});
  assign increment = ACC_WIDTH'(product) <<< 2;

  logic signed [ACC_WIDTH-1:0] threshold;
  assign threshold = gear ? ACC_WIDTH'(TH_TRACK) : ACC_WIDTH'(TH_ACQUIRE);

  logic signed [ACC_WIDTH-1:0] acc, acc_next;
  assign acc_next = acc + increment;

  logic cross_down, cross_up, crossing;
  assign cross_down = acc_next >= threshold;
  assign cross_up = acc_next <= -threshold;
  assign crossing = cross_down || cross_up;

  // clocks since the last crossing, saturating
  localparam int GUARD_WIDTH = INTERVAL_WIDTH + ACC_WIDTH + $clog2(GUARD_FACTOR + 1);
  logic [INTERVAL_WIDTH-1:0] interval, last_interval;
  logic [GUARD_WIDTH-1:0] guard_interval;
  assign guard_interval = GUARD_WIDTH'(GUARD_FACTOR) * GUARD_WIDTH'(threshold);

  // rate guard: faster than any in-range skew can drive it
  logic too_fast;
  assign too_fast = GUARD_WIDTH'(interval) < guard_interval;

  // run of crossings in one direction, and what the rate did over it
  logic run_up;
  logic [RUN_WIDTH-1:0] run_length, equal_count, faster_count;
  logic [CODES-1:0] run_start;
  logic same_direction, rate_equal, rate_faster;
  assign same_direction = run_length != 0 && run_up == cross_up;
  assign rate_equal = {1'b0, interval} <= {1'b0, last_interval} + ({1'b0, last_interval} >> EQUAL_SHIFT)
                   && {1'b0, last_interval} <= {1'b0, interval} + ({1'b0, last_interval} >> EQUAL_SHIFT);
  assign rate_faster = interval < last_interval;

  logic [RUN_WIDTH-1:0] equal_next, faster_next;
  assign equal_next = same_direction && rate_equal ? equal_count + 1'b1 : '0;
  assign faster_next = same_direction && rate_faster ? faster_count + 1'b1 : '0;

  logic restore;
  assign restore = equal_next >= RUN_WIDTH'(EQUAL_RUN - 1) || faster_next >= RUN_WIDTH'(FASTER_RUN - 1);

  // thermometer word as an up/down register
  logic [CODES-1:0] word_up, word_down;
  assign word_up = {trim[CODES-2:0], 1'b1};
  assign word_down = {1'b0, trim[CODES-1:1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc <= '0;
      interval <= '0;
      last_interval <= '0;
      run_up <= 1'b0;
      run_length <= '0;
      equal_count <= '0;
      faster_count <= '0;
      run_start <= MID_WORD;
      trim <= MID_WORD;
      held <= 1'b0;
    end else if (!enable) begin
      acc <= '0;
      interval <= '0;
      run_length <= '0;
      equal_count <= '0;
      faster_count <= '0;
      held <= 1'b0;
    end else if (held) begin
      acc <= '0;
    end else if (!crossing) begin
      acc <= acc_next;
      if (interval != '1)
        interval <= interval + 1'b1;
    end else begin
      acc <= '0;
      interval <= '0;
      last_interval <= interval;
      if (too_fast) begin
        run_length <= '0;
        equal_count <= '0;
        faster_count <= '0;
      end else if (restore) begin
        trim <= run_start;
        held <= 1'b1;
      end else begin
        if (!same_direction)
          run_start <= trim;
        run_up <= cross_up;
        if (!same_direction)
          run_length <= RUN_WIDTH'(1);
        else if (run_length != '1)
          run_length <= run_length + 1'b1;
        equal_count <= equal_next;
        faster_count <= faster_next;
        trim <= cross_up ? word_up : word_down;
      end
    end

  assign trim_n = ~trim;

endmodule
