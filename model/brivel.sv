// Brivel real-number model

module brivel (
    input  logic            clk,
    input  logic            reset,
    input  longint unsigned seed,
    input  logic            noise_on,
    input  real             vc,
    input  logic [2:0]      range_code,
    input  logic [6:0]      trim_code,
    input  real             offset,
    input  real             vin,
    output real             vout
);

`include "brivel_params.svh"

  localparam real PI = 3.14159265358979;
  localparam int TRIM_MID = 64;

  // stages, in signal order
  localparam int VI = 0;
  localparam int BUF = 5;
  localparam int STAGE_COUNT = 6;

  // flicker as a bank of Lorentzians, one a decade
  localparam int LORENTZ_COUNT = 6;
  localparam real LORENTZ_LOW = 1e3;
  localparam int FLICKER_EVERY = 16;

  // Catmull-Rom through the fitted points of one section and code
  function automatic real interpolate(input int section, input int code, input int part, input real at);
    int first, last, index;
    real where, share, p0, p1, p2, p3;
    first = SECTION_FIRST[section][code];
    last = VC_COUNT - 1;
    where = at;
    if (where < VC_GRID[first]) where = VC_GRID[first];
    if (where > VC_GRID[last]) where = VC_GRID[last];
    index = first;
    while (index < last - 1 && where >= VC_GRID[index + 1]) index = index + 1;
    share = (where - VC_GRID[index]) / (VC_GRID[index + 1] - VC_GRID[index]);
    p1 = fitted(section, code, part, index);
    p2 = fitted(section, code, part, index + 1);
    p0 = index > first ? fitted(section, code, part, index - 1) : 2.0 * p1 - p2;
    p3 = index + 2 <= last ? fitted(section, code, part, index + 2) : 2.0 * p2 - p1;
    return 0.5 * (2.0 * p1 + (p2 - p0) * share + (2.0 * p0 - 5.0 * p1 + 4.0 * p2 - p3) * share * share
                  + (3.0 * p1 - p0 - 3.0 * p2 + p3) * share * share * share);
  endfunction

  function automatic real fitted(input int section, input int code, input int part, input int index);
    case (part)
      0: return SECTION_FP[section][code][index];
      1: return SECTION_QP[section][code][index];
      2: return SECTION_GAIN[section][code][index];
      default: return SECTION_ZERO[section][code][index];
    endcase
  endfunction

  // position of a setting along the tuning range, the mean log fp of the sections
  function automatic real position(input int code, input real at);
    real total;
    total = 0.0;
    for (int section = 0; section < 4; section++) total = total + $ln(interpolate(section, code, 0, at));
    return total / 4.0;
  endfunction

  function automatic real share_between(input real here, input real low, input real high);
    real share;
    share = (here - low) / (high - low);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return share;
  endfunction

  // static curve: gain, clipping and curvature
  function automatic real curve(input real x, input real gain, input real level, input real c2, input real c3);
    real u;
    u = x + c2 * x * x + c3 * x * x * x;
    return gain * level * $tanh(u / level);
  endfunction

  // xorshift64* and Box-Muller
  longint unsigned state;
  real spare;
  logic has_spare;

  function automatic longint unsigned next_state(input longint unsigned value);
    longint unsigned x;
    x = value;
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    return x;
  endfunction

  function automatic real uniform(input longint unsigned value);
    longint unsigned scrambled;
    scrambled = value * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  task automatic gauss(output real value);
    real radius, angle;
    if (has_spare) begin
      value = spare;
      has_spare = 1'b0;
    end else begin
      state = next_state(state);
      radius = $sqrt(-2.0 * $ln(uniform(state)));
      state = next_state(state);
      angle = 2.0 * PI * uniform(state);
      value = radius * $cos(angle);
      spare = radius * $sin(angle);
      has_spare = 1'b1;
    end
  endtask

  // coefficients of the setting
  real omega [0:STAGE_COUNT-1];
  real damping [0:STAGE_COUNT-1];
  real gain [0:STAGE_COUNT-1];
  real zero [0:STAGE_COUNT-1];
  real white_sigma [0:STAGE_COUNT-1];
  real lorentz_pole [0:LORENTZ_COUNT-1];
  real lorentz_sigma [0:STAGE_COUNT-1];
  real section_clip [0:3];
  real section_c2 [0:3];
  real section_c3 [0:3];

  // Coefficients follow vc and the code, and are worked out again only when either moves.
  real set_vc;
  logic [2:0] set_code;
  logic coefficients_set;

  task automatic set_coefficients();
    real here, low, high, share, white, flicker;
    int segment;
    omega[VI] = 2.0 * PI * VI_FP;
    damping[VI] = 0.0;
    gain[VI] = VI_GAIN;
    zero[VI] = VI_ZERO;
    for (int section = 0; section < 4; section++) begin
      omega[section + 1] = 2.0 * PI * interpolate(section, int'(range_code), 0, vc);
      damping[section + 1] = section == 0 ? 0.0 : 1.0 / interpolate(section, int'(range_code), 1, vc);
      gain[section + 1] = interpolate(section, int'(range_code), 2, vc);
      zero[section + 1] = interpolate(section, int'(range_code), 3, vc);
    end
    omega[BUF] = 2.0 * PI * BUF_FP;
    damping[BUF] = 0.0;
    gain[BUF] = BUF_GAIN;
    zero[BUF] = BUF_ZERO;

    // Curves and noise are linear between their anchor settings along the mean log fp,
    // and held at the end anchors outside them.
    here = position(int'(range_code), vc);

    // static curves of the sections
    segment = 0;
    while (segment < CURVE_ANCHORS - 2 && here > position(CURVE_CODE[segment + 1], CURVE_VC[segment + 1]))
      segment = segment + 1;
    low = position(CURVE_CODE[segment], CURVE_VC[segment]);
    high = position(CURVE_CODE[segment + 1], CURVE_VC[segment + 1]);
    share = share_between(here, low, high);
    for (int section = 0; section < 4; section++) begin
      section_clip[section] = SECTION_CLIP[segment][section]
                              + share * (SECTION_CLIP[segment + 1][section] - SECTION_CLIP[segment][section]);
      section_c2[section] = SECTION_C2[segment][section]
                            + share * (SECTION_C2[segment + 1][section] - SECTION_C2[segment][section]);
      section_c3[section] = SECTION_C3[segment][section]
                            + share * (SECTION_C3[segment + 1][section] - SECTION_C3[segment][section]);
    end

    // noise densities
    segment = 0;
    while (segment < NOISE_ANCHORS - 2 && here > position(NOISE_CODE[segment + 1], NOISE_VC[segment + 1]))
      segment = segment + 1;
    low = position(NOISE_CODE[segment], NOISE_VC[segment]);
    high = position(NOISE_CODE[segment + 1], NOISE_VC[segment + 1]);
    share = share_between(here, low, high);

    // One-sided density S sampled every STEP has variance S / (2 STEP). Each
    // Lorentzian of the bank carries S_f ln(10), so that the bank sums to S_f / f.
    for (int stage = 0; stage < STAGE_COUNT; stage++) begin
      white = NOISE_WHITE[segment][stage] + share * (NOISE_WHITE[segment + 1][stage] - NOISE_WHITE[segment][stage]);
      flicker = NOISE_FLICKER[segment][stage]
                + share * (NOISE_FLICKER[segment + 1][stage] - NOISE_FLICKER[segment][stage]);
      white_sigma[stage] = $sqrt(white / (2.0 * STEP));
      lorentz_sigma[stage] = $sqrt(flicker * $ln(10.0));
    end
    for (int k = 0; k < LORENTZ_COUNT; k++)
      lorentz_pole[k] = $exp(-2.0 * PI * LORENTZ_LOW * (10.0 ** k) * STEP * FLICKER_EVERY);
    set_vc = vc;
    set_code = range_code;
    coefficients_set = 1'b1;
  endtask

  // state of every stage: output y and its derivative v
  real y [0:STAGE_COUNT-1];
  real v [0:STAGE_COUNT-1];
  real last_input [0:STAGE_COUNT-1];
  real lorentz [0:STAGE_COUNT-1][0:LORENTZ_COUNT-1];
  int flicker_count;

  // trapezoidal step of one stage, first order where damping is 0, and its output K (y + tz y')
  task automatic advance(input int stage, input real input_now, output real result);
    real h, w, mean, r1, r2, det;
    h = STEP;
    w = omega[stage];
    mean = 0.5 * (last_input[stage] + input_now);
    if (damping[stage] == 0.0) begin
      y[stage] = ((1.0 - 0.5 * h * w) * y[stage] + h * w * mean) / (1.0 + 0.5 * h * w);
      v[stage] = w * (input_now - y[stage]);
    end else begin
      r1 = y[stage] + 0.5 * h * v[stage];
      r2 = v[stage] + 0.5 * h * (-w * w * y[stage] - w * damping[stage] * v[stage]) + h * w * w * mean;
      det = 1.0 + 0.5 * h * w * damping[stage] + 0.25 * h * h * w * w;
      y[stage] = ((1.0 + 0.5 * h * w * damping[stage]) * r1 + 0.5 * h * r2) / det;
      v[stage] = (r2 - 0.5 * h * w * w * r1) / det;
    end
    last_input[stage] = input_now;
    result = gain[stage] * (y[stage] + zero[stage] * v[stage]);
  endtask

  // noise of one stage for this step
  task automatic stage_noise(input int stage, output real value);
    real sample, flicker;
    gauss(sample);
    flicker = 0.0;
    for (int k = 0; k < LORENTZ_COUNT; k++) flicker = flicker + lorentz[stage][k];
    value = white_sigma[stage] * sample + flicker;
  endtask

  task automatic step_flicker();
    real sample;
    for (int stage = 0; stage < STAGE_COUNT; stage++)
      for (int k = 0; k < LORENTZ_COUNT; k++) begin
        gauss(sample);
        lorentz[stage][k] = lorentz_pole[k] * lorentz[stage][k]
                            + $sqrt(1.0 - lorentz_pole[k] * lorentz_pole[k]) * lorentz_sigma[stage] * sample;
      end
  endtask

  real current;
  real noise;
  real output_level;

  always @(posedge clk) begin
    if (reset) begin
      state = seed == 0 ? 64'h9E3779B97F4A7C15 : seed;
      has_spare = 1'b0;
      flicker_count = 0;
      coefficients_set = 1'b0;
      for (int stage = 0; stage < STAGE_COUNT; stage++) begin
        y[stage] = 0.0;
        v[stage] = 0.0;
        last_input[stage] = 0.0;
        for (int k = 0; k < LORENTZ_COUNT; k++) lorentz[stage][k] = 0.0;
      end
      vout = 0.0;
    end else begin
      if (!coefficients_set || vc != set_vc || range_code != set_code) set_coefficients();

      // start the flicker bank at its stationary spread
      if (noise_on && flicker_count == 0) begin
        real sample;
        for (int stage = 0; stage < STAGE_COUNT; stage++)
          for (int k = 0; k < LORENTZ_COUNT; k++) begin
            gauss(sample);
            lorentz[stage][k] = lorentz_sigma[stage] * sample;
          end
      end
      if (noise_on && flicker_count % FLICKER_EVERY == FLICKER_EVERY - 1) step_flicker();
      flicker_count = flicker_count + 1;

      // V-I converter
      advance(VI, curve(vin, 1.0, VI_CLIP, VI_C2, VI_C3), current);
      if (noise_on) begin
        stage_noise(VI, noise);
        current = current + noise;
      end

      // S1 and the biquads, noise at each input
      for (int section = 0; section < 4; section++) begin
        if (noise_on) begin
          stage_noise(section + 1, noise);
          current = current + noise;
        end
        advance(section + 1, curve(current, 1.0, section_clip[section], section_c2[section], section_c3[section]),
                current);
      end

      // add the offset and the trim at the buffer's inputs
      // Both are given as output volts at the mid code, so they enter as the current that
      // the buffer's gain turns into that voltage.
      current = current + (offset + TRIM_STEP * (real'(trim_code) - real'(TRIM_MID))) / BUF_GAIN;

      // buffer into the slicer load
      advance(BUF, curve(current, 1.0, BUF_CLIP, BUF_C2, BUF_C3), output_level);
      if (noise_on) begin
        stage_noise(BUF, noise);
        output_level = output_level + noise;
      end
      vout = output_level;
    end
  end

endmodule
