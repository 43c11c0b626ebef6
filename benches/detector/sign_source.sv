// Comparator decisions of both channels for the detector bench, one pair per clock

module sign_source #(
  parameter int STRETCH = 1,
  parameter int unsigned SEED = 32'h2545_f491
) (
  input  logic clk,
  output logic sign0,
  output logic sign1
);
  import detector_schedule::*;

  localparam real PI = 3.141592653589793;
  localparam real SAMPLE_RATE = 200e6;
  localparam longint BLOCK = 6;

  longint cycle = 0;
  entry_t entry = first_entry(STRETCH);
  int unsigned state = SEED;

  // constructed streams
  int block_event = 0;
  bit level0 = 0;
  real credit = 0.0;
  real drift_rate = 0.1;

  initial begin
    sign0 = 0;
    sign1 = 0;
  end

  function automatic real uniform();
    state = xorshift(state);
    return real'(state) / 4294967296.0;
  endfunction

  // sum of four uniforms, unit variance
  function automatic real gaussian();
    real sum = 0.0;
    for (int k = 0; k < 4; k++)
      sum += uniform();
    return (sum - 2.0) * 1.7320508075688772;
  endfunction

  // Sign of a sampled tone at interleaved sample n. The phase is taken from the integer product
  // modulo the denominator, so a coherent tone stays exactly periodic over long records.
  function automatic bit tone_sign(longint sample, longint numerator, longint denominator,
                                   real phase, real amplitude, real skew, real offset,
                                   real noise_sigma);
    real ratio = real'(numerator) / real'(denominator);
    real angle = 2.0 * PI * real'((sample * numerator) % denominator) / real'(denominator)
               + phase + 2.0 * PI * ratio * SAMPLE_RATE * skew;
    real level = amplitude * $sin(angle) + offset;
    if (noise_sigma > 0.0)
      level += noise_sigma * gaussian();
    return level > 0.0;
  endfunction

  // One event of increment +4 or -4 in a block of six clocks: channel 1 pulses for one clock
  // while channel 0 steps up (+4) or down (-4), and channel 0 steps back where channel 1's
  // second difference is zero.
  function automatic void block_signs(int position, int value, output bit s0, output bit s1);
    s1 = position == 2;
    if (value > 0)
      s0 = position >= 2 && position <= 4;
    else if (value < 0)
      s0 = !(position >= 2 && position <= 4);
    else
      s0 = level0;
  endfunction

  always @(posedge clk) begin
    bit s0, s1;
    longint sample0, sample1, time_in_ramp;
    int variant, position;
    real rate, draw;
    longint numerator, denominator;
    real phase, amplitude, skew, offset0, offset1, noise;

    variant = int'(entry.occurrence % 4);
    sample0 = 2 * cycle;
    sample1 = 2 * cycle + 1;
    position = int'(entry.position % BLOCK);

    // tone of each mode: ratio to the sample rate, phase, amplitude, channel 1 skew, offsets, noise
    numerator = 0;
    denominator = 1;
    phase = 0.0;
    amplitude = 0.0;
    skew = 0.0;
    offset0 = 0.0;
    offset1 = 0.0;
    noise = 0.0;
    case (entry.mode)
      // non-coherent tones with skew, comparator offsets and noise
      TONE: case (variant)
        0: begin
          numerator = 2137; denominator = 10000; phase = 0.3; amplitude = 0.45; skew = 30e-12;
          offset0 = 3e-3; offset1 = -4e-3; noise = 2e-3;
        end
        1: begin
          numerator = 2137; denominator = 10000; phase = 1.1; amplitude = 0.45; skew = -35e-12;
          offset0 = -2e-3; offset1 = 1e-3; noise = 2e-3;
        end
        // small 90 MHz tone with equal offsets, where the update can reverse
        2: begin
          numerator = 4513; denominator = 10000; phase = 0.7; amplitude = 0.05; skew = 5e-12;
          offset0 = 10e-3; offset1 = 10e-3; noise = 1e-3;
        end
        // 1 MHz at 0.16 V with opposite offsets
        default: begin
          numerator = 1; denominator = 200; phase = 0.2; amplitude = 0.16; skew = -20e-12;
          offset0 = 5e-3; offset1 = -5e-3; noise = 1e-3;
        end
      endcase

      // 45 MHz, 9/40 of the sample rate, at a grid phase between 0.5 and 6.5 degrees
      COHERENT: begin
        numerator = 9; denominator = 40; phase = (0.5 + 2.0 * variant) * PI / 180.0;
        amplitude = 0.4; skew = (variant - 1.5) * 8e-12;
      end

      // 5.1 MHz, 51/2000 of the sample rate
      RASTER: begin
        numerator = 51; denominator = 2000; phase = 0.9 * variant + 0.1; amplitude = 0.4;
      end

      // no signal: offsets and noise only
      QUIET: begin
        offset0 = 1.5e-3; offset1 = -1e-3; noise = 1.5e-3;
      end

      default: ;
    endcase

    case (entry.mode)
      TONE, COHERENT, RASTER, QUIET: begin
        s0 = tone_sign(sample0, numerator, denominator, phase, amplitude, 0.0, offset0, noise);
        s1 = tone_sign(sample1, numerator, denominator, phase, amplitude, skew, offset1, noise);
      end

      RANDOM: begin
        s0 = uniform() < 0.5;
        s1 = uniform() < 0.5;
      end

      // one event every few blocks, so crossings come at exactly equal intervals
      EQUAL: begin
        if (position == 0)
          block_event = entry.position % (entry.spacing * BLOCK) == 0 ? entry.direction : 0;
      end

      // The event rate grows as 1 / (1 - t / T), so successive crossing intervals shrink by a
      // constant ratio, about 0.85 for a threshold of 64 times the stretch.
      FASTER: begin
        if (position == 0) begin
          time_in_ramp = entry.position % ramp_length(STRETCH);
          if (time_in_ramp < BLOCK)
            credit = 0.0;
          rate = 0.15 / (1.0 - real'(time_in_ramp) / (3940.0 * STRETCH));
          credit += rate > 1.0 ? 1.0 : rate;
          block_event = credit >= 1.0 ? entry.direction : 0;
          if (credit >= 1.0)
            credit -= 1.0;
        end
      end

      // random events whose mean rate is drawn again every 512 clocks of stretch
      DRIFT: begin
        if (entry.position % (512 * STRETCH) == 0)
          drift_rate = 0.04 + 0.26 * uniform();
        if (position == 0) begin
          draw = uniform();
          block_event = draw < drift_rate ? entry.direction
                      : draw < 1.3 * drift_rate ? -entry.direction : 0;
        end
      end

      default: ;
    endcase

    if (entry.mode == EQUAL || entry.mode == FASTER || entry.mode == DRIFT)
      block_signs(position, block_event, s0, s1);

    if (position == int'(BLOCK) - 1 && block_event != 0)
      level0 = block_event < 0;
    cycle <= cycle + 1;
    entry <= next_entry(entry, STRETCH);
    sign0 <= s0;
    sign1 <= s1;
  end

endmodule
