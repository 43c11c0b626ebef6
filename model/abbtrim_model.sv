// abbtrim_model: sample-level model of both channels with skew_detector closing the loop
//
// Each channel samples the input at its own instant: channel 0 at m T, channel 1 at m T + T/2 plus the
// injected skew and the trim path's delay at the current code. The held value carries the switch's
// third-order term and kT/C noise, and each comparator decides against its own offset. Parameters come
// from a file written by the model bench from block simulations at the run's corner.

module abbtrim_model #(
  parameter int CODES = 63,
  parameter int TONES = 8,
  parameter real PERIOD = 10e-9
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             gear,
  output logic             sign0,
  output logic             sign1,
  output logic [CODES-1:0] trim,
  output logic [CODES-1:0] trim_n,
  output logic             held,
  output int               code,
  output int               switch_faults,
  output real              held0,
  output real              held1
);

  localparam real TWO_PI = 6.283185307179586;

  // parameters from the block simulations
  real delay_ps [0:CODES];
  real k3;
  real noise_v;

  // case
  real skew_ps;
  real input_offset_v;
  real offset0_v, offset1_v;
  int tones;
  real amplitude [TONES];
  real frequency [TONES];
  real phase_deg [TONES];
  longint unsigned seed;

  // read in the order benches/model.py writes them
  initial begin
    string path;
    int file, count;
    real value;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "abbtrim_model: no +params file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "abbtrim_model: cannot open %s", path);
    count = 0;
    for (int c = 0; c <= CODES; c++)
      count += $fscanf(file, "%f", delay_ps[c]);
    count += $fscanf(file, "%f", k3);
    count += $fscanf(file, "%f", noise_v);
    count += $fscanf(file, "%f", skew_ps);
    count += $fscanf(file, "%f", input_offset_v);
    count += $fscanf(file, "%f", offset0_v);
    count += $fscanf(file, "%f", offset1_v);
    count += $fscanf(file, "%f", value);
    seed = longint'(value);
    count += $fscanf(file, "%f", value);
    tones = int'(value);
    if (count != CODES + 9 || tones < 1 || tones > TONES)
      $fatal(1, "abbtrim_model: %s is not a parameter file", path);
    for (int k = 0; k < tones; k++) begin
      count = $fscanf(file, "%f", frequency[k]);
      count += $fscanf(file, "%f", amplitude[k]);
      count += $fscanf(file, "%f", phase_deg[k]);
      if (count != 3)
        $fatal(1, "abbtrim_model: tone %0d missing in %s", k, path);
    end
    $fclose(file);
  end

  // units steered into vcs1: trim 1 and trim_n 0; both equal is a fault
  assign code = $countones(trim & ~trim_n);
  assign switch_faults = $countones(~(trim ^ trim_n));

  // channel 1 instant after channel 0's, less half a period
  real skew_s;
  assign skew_s = (skew_ps + delay_ps[code]) * 1e-12;

  // Each tone is a phasor turned by 2 pi f T each clock; channel 1 reads it turned on by
  // 2 pi f (T/2 + skew), recomputed only when the code changes. One Newton step a clock pulls the
  // phasor back to unit length, which keeps an exactly coherent tone on its raster over 1e9 clocks.
  real re [TONES];
  real im [TONES];
  real turn_re [TONES];
  real turn_im [TONES];
  real ahead_re [TONES];
  real ahead_im [TONES];
  int ahead_code;

  // xorshift64 and a four-uniform sum for the kT/C noise (unit variance, tails cut at 3.5 sigma)
  longint unsigned state;
  function automatic real gaussian(inout longint unsigned s);
    real sum = 0.0;
    for (int k = 0; k < 4; k++) begin
      s ^= s << 13;
      s ^= s >> 7;
      s ^= s << 17;
      sum += real'(s >> 11) / 9007199254740992.0;
    end
    return (sum - 2.0) * 1.7320508075688772;
  endfunction

  function automatic real switch_output(real x);
    return x + k3 * x * x * x;
  endfunction

  real x0, x1, v0, v1, next_re, next_im, length2, angle;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < TONES; k++) begin
        re[k] <= $cos(TWO_PI * phase_deg[k] / 360.0);
        im[k] <= $sin(TWO_PI * phase_deg[k] / 360.0);
        turn_re[k] <= $cos(TWO_PI * frequency[k] * PERIOD);
        turn_im[k] <= $sin(TWO_PI * frequency[k] * PERIOD);
      end
      ahead_code <= -1;
      state <= seed | 64'h1;
      sign0 <= 1'b0;
      sign1 <= 1'b0;
      held0 <= 0.0;
      held1 <= 0.0;
    end else begin
      automatic longint unsigned s = state;

      // channel 1's turn at this code
      if (code != ahead_code) begin
        for (int k = 0; k < tones; k++) begin
          angle = TWO_PI * frequency[k] * (PERIOD / 2.0 + skew_s);
          ahead_re[k] = $cos(angle);
          ahead_im[k] = $sin(angle);
        end
        ahead_code <= code;
      end

      // input at both instants
      x0 = input_offset_v;
      x1 = input_offset_v;
      for (int k = 0; k < tones; k++) begin
        x0 += amplitude[k] * im[k];
        x1 += amplitude[k] * (re[k] * ahead_im[k] + im[k] * ahead_re[k]);
        next_re = re[k] * turn_re[k] - im[k] * turn_im[k];
        next_im = re[k] * turn_im[k] + im[k] * turn_re[k];
        length2 = next_re * next_re + next_im * next_im;
        re[k] = next_re * (3.0 - length2) / 2.0;
        im[k] = next_im * (3.0 - length2) / 2.0;
      end

      // switch, kT/C noise and comparator
      v0 = switch_output(x0) + noise_v * gaussian(s);
      v1 = switch_output(x1) + noise_v * gaussian(s);
      held0 <= v0;
      held1 <= v1;
      sign0 <= v0 > offset0_v;
      sign1 <= v1 > offset1_v;
      state <= s;
    end

  skew_detector detector (
    .clk(clk),
    .rst_n(rst_n),
    .sign0(sign0),
    .sign1(sign1),
    .enable(enable),
    .gear(gear),
    .trim(trim),
    .trim_n(trim_n),
    .held(held)
  );

endmodule
