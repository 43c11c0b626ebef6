// Reference for skew_detector, written from its cycle-level description in integers

module detector_reference #(
  parameter int CODES = 63,
  parameter int TH_ACQUIRE = 2048,
  parameter int TH_TRACK = 32768,
  parameter int GUARD_FACTOR = 4,
  parameter int INTERVAL_WIDTH = 26,
  parameter int EQUAL_RUN = 4,
  parameter int EQUAL_SHIFT = 6,
  parameter int FASTER_RUN = 6
) (
  input  logic clk,
  input  logic rst_n,
  input  logic sign0,
  input  logic sign1,
  input  logic enable,
  input  logic gear,
  output int   code,
  output int   accumulator,
  output logic held
);

  localparam longint INTERVAL_MAX = (longint'(1) << INTERVAL_WIDTH) - 1;
  localparam int MID_CODE = (CODES + 1) / 2;

  int r0, r1, r0_last, r1_last, r1_before;
  longint interval, last_interval;
  bit run_up;
  int run_length, equal_count, faster_count;
  int run_start;
  int previous_gear;

  // branch counts, read by the bench
  longint enabled_low, held_clocks, accumulating, nonzero_increments;
  longint crossings_up, crossings_down, guarded, restored_equal, restored_faster;
  longint steps_up, steps_down, at_top, at_bottom, runs_started, interval_full;
  longint gear_changes, resets, restore_to_other_code;

  int accumulator_state;
  assign accumulator = accumulator_state;

  always @(negedge rst_n) resets++;

  always @(posedge clk or negedge rst_n) begin
    int f0, f1, f1_previous, increment, threshold, sum;
    bit down, up, crossing, same_direction, equal, faster;
    int equal_next, faster_next;
    longint tolerance;

    if (!rst_n) begin
      r0 <= 0;
      r1 <= 0;
      r0_last <= 0;
      r1_last <= 0;
      r1_before <= 0;
      accumulator_state <= 0;
      interval <= 0;
      last_interval <= 0;
      run_up <= 0;
      run_length <= 0;
      equal_count <= 0;
      faster_count <= 0;
      run_start <= MID_CODE;
      code <= MID_CODE;
      held <= 0;
      previous_gear <= -1;
    end else begin
      f0 = r0 - r0_last;
      f1 = r1 - r1_last;
      f1_previous = r1_last - r1_before;
      increment = 4 * f0 * (f1 - f1_previous);
      threshold = gear ? TH_TRACK : TH_ACQUIRE;
      sum = accumulator_state + increment;
      down = sum >= threshold;
      up = sum <= -threshold;
      crossing = up || down;

      if (previous_gear >= 0 && previous_gear != int'(gear))
        gear_changes++;
      previous_gear <= int'(gear);

      r0 <= int'(sign0);
      r1 <= int'(sign1);
      r0_last <= r0;
      r1_last <= r1;
      r1_before <= r1_last;

      if (!enable) begin
        enabled_low++;
        accumulator_state <= 0;
        interval <= 0;
        run_length <= 0;
        equal_count <= 0;
        faster_count <= 0;
        held <= 0;
      end else if (held) begin
        held_clocks++;
        accumulator_state <= 0;
      end else if (!crossing) begin
        accumulating++;
        if (increment != 0)
          nonzero_increments++;
        accumulator_state <= sum;
        if (interval < INTERVAL_MAX)
          interval <= interval + 1;
        else
          interval_full++;
      end else begin
        if (up)
          crossings_up++;
        else
          crossings_down++;
        accumulator_state <= 0;
        last_interval <= interval;
        interval <= 0;

        if (interval < longint'(GUARD_FACTOR) * threshold) begin
          guarded++;
          run_length <= 0;
          equal_count <= 0;
          faster_count <= 0;
        end else begin
          same_direction = run_length != 0 && run_up == up;
          tolerance = last_interval / (longint'(1) << EQUAL_SHIFT);
          equal = interval <= last_interval + tolerance && last_interval <= interval + tolerance;
          faster = interval < last_interval;
          equal_next = same_direction && equal ? (equal_count + 1) % 16 : 0;
          faster_next = same_direction && faster ? (faster_count + 1) % 16 : 0;

          if (equal_next >= EQUAL_RUN - 1 || faster_next >= FASTER_RUN - 1) begin
            if (equal_next >= EQUAL_RUN - 1)
              restored_equal++;
            if (faster_next >= FASTER_RUN - 1)
              restored_faster++;
            if (run_start != code)
              restore_to_other_code++;
            code <= run_start;
            held <= 1;
          end else begin
            if (!same_direction) begin
              runs_started++;
              run_start <= code;
            end
            run_up <= up;
            run_length <= same_direction ? (run_length < 15 ? run_length + 1 : 15) : 1;
            equal_count <= equal_next;
            faster_count <= faster_next;
            if (up) begin
              steps_up++;
              if (code == CODES)
                at_top++;
              code <= code < CODES ? code + 1 : CODES;
            end else begin
              steps_down++;
              if (code == 0)
                at_bottom++;
              code <= code > 0 ? code - 1 : 0;
            end
          end
        end
      end
    end
  end

endmodule
