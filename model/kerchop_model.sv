// Real-number model of the kerchop modulator, one update per clock cycle.
module kerchop_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] rate,
  input  real        vin,
  output logic       y,
  output logic       chop,
  output logic       int_reset,
  output real        x1,
  output real        x2
);

  localparam real PI = 3.14159265358979323846;
  localparam real FS = 5.12e6;
  localparam int  FLICKER_POLES = 9;
  localparam real FLICKER_SPACING = 2.5;        // octaves
  localparam real FLICKER_OVERSAMPLING = 64.0;
  localparam int  TABLE_POINTS = 1024;          // most points of an OTA transfer

  chopper_seq sequencer (
    .clk       (clk),
    .rst_n     (rst_n),
    .rate      (rate),
    .chop      (chop),
    .int_reset (int_reset)
  );

  // PARAMETERS
  real a1p, a1n, a2, b2;
  real gain1, gain2;
  real settle1, settle2;
  real noise_v, thermal_density, flicker_corner_hz;
  real offset1_v, residual_offset_v, comparator_offset_v;
  real swing1_v, swing2_v;
  real vref;
  longint unsigned seed;
  string transfer1, transfer2;

  function automatic real need_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "kerchop_model: plusarg +%s=VALUE is missing", name);
    return value;
  endfunction

  // RANDOM NUMBERS
  // splitmix64 keeps the noise identical on every simulator for one seed.
  // Each draw feeds one Box-Muller pair, and the second normal is kept for
  // the next call.
  longint unsigned random_state;
  bit  spare_ready;
  real spare;

  function automatic real normal();
    longint unsigned z;
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    random_state = random_state + 64'h9E37_79B9_7F4A_7C15;
    z = random_state;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    z = z ^ (z >> 31);
    // (k + 0.5) / 2^32 is never 0, so the logarithm stays finite
    radius = $sqrt(-2.0 * $ln((real'(z >> 32) + 0.5) / 4294967296.0));
    angle  = 2.0 * PI * real'(z & 64'hFFFF_FFFF) / 4294967296.0;
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // FLICKER NOISE
  // A bank of first-order sections with poles 2.5 octaves apart from 1 Hz.
  // Each section's low-frequency density is matched to density^2 * corner / f
  // at its pole, which keeps the sum within about 0.5 dB of 1/f from 10 Hz to
  // fs/2. A section is drawn every 2^m cycles, at no less than 64 times its
  // pole frequency, and interpolated linearly in between, which cuts the
  // normals drawn per cycle from nine to about three.
  // Every section starts from a draw of its stationary spread, because the
  // lowest ones would otherwise take seconds of simulated time to fill in.
  real    flicker_pole   [FLICKER_POLES];   // per draw
  real    flicker_drive  [FLICKER_POLES];   // per draw
  real    flicker_target [FLICKER_POLES];
  real    flicker_slope  [FLICKER_POLES];
  longint flicker_mask   [FLICKER_POLES];   // cycles between draws, less one
  real    flicker_rise;
  real    flicker_v;
  longint cycle;

  function automatic void flicker_setup();
    real corner_power, weight, pole_hz, pole, spread;
    longint interval;
    corner_power = thermal_density * thermal_density * flicker_corner_hz;
    weight = 2.0 * FLICKER_SPACING * $ln(2.0) * corner_power / PI;
    flicker_v = 0.0;
    flicker_rise = 0.0;
    for (int k = 0; k < FLICKER_POLES; k++) begin
      pole_hz = 2.0 ** (FLICKER_SPACING * k);
      pole = $exp(-2.0 * PI * pole_hz / FS);
      spread = (1.0 - pole) * $sqrt(weight * FS / (2.0 * pole_hz)) / $sqrt(1.0 - pole * pole);
      interval = 1;
      while (2.0 * interval * FLICKER_OVERSAMPLING * pole_hz <= FS) interval *= 2;
      flicker_pole[k]   = pole ** interval;
      flicker_drive[k]  = spread * $sqrt(1.0 - pole ** (2 * interval));
      flicker_mask[k]   = interval - 1;
      flicker_target[k] = spread * normal();
      flicker_slope[k]  = 0.0;
      flicker_v += flicker_target[k];
    end
    cycle = 0;
  endfunction

  // Sections are ordered by rising pole, so the later ones are drawn more
  // often and the scan stops at the first section not due.
  function automatic void flicker_step();
    real next, slope;
    for (int k = FLICKER_POLES - 1; k >= 0; k--) begin
      if ((cycle & flicker_mask[k]) != 0) break;
      next  = flicker_pole[k] * flicker_target[k] + flicker_drive[k] * normal();
      slope = (next - flicker_target[k]) / (flicker_mask[k] + 1);
      flicker_rise += slope - flicker_slope[k];
      flicker_slope[k]  = slope;
      flicker_target[k] = next;
    end
    flicker_v += flicker_rise;
    cycle++;
  endfunction

  // OTA TRANSFERS
  // Each OTA is its open-loop differential transfer, vod against vid, held
  // as a table of rising points. Given a file (+transfer1=PATH), the table is
  // the measured transfer; without one it is a straight line of slope gain
  // that ends at +/-swing, a finite gain with a hard clip. The table's ends
  // are the OTA's output limits.
  real table_in  [2][TABLE_POINTS];
  real table_out [2][TABLE_POINTS];
  int  table_size [2];

  function automatic void line_table(input int ota, input real gain, input real swing);
    table_size[ota] = 2;
    table_in[ota][0]  = -swing / gain;
    table_out[ota][0] = -swing;
    table_in[ota][1]  = swing / gain;
    table_out[ota][1] = swing;
  endfunction

  // One "vid vod" pair a line, both rising.
  function automatic void read_table(input int ota, input string path);
    int handle, count, k;
    real vid, vod;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "kerchop_model: cannot read the OTA transfer %s", path);
    count = 0;
    while ($fscanf(handle, "%f %f\n", vid, vod) == 2) begin
      if (count == TABLE_POINTS) $fatal(1, "kerchop_model: %s has more than %0d points", path, TABLE_POINTS);
      table_in[ota][count]  = vid;
      table_out[ota][count] = vod;
      count++;
    end
    if (!$feof(handle)) $fatal(1, "kerchop_model: %s line %0d is not a pair of numbers", path, count + 1);
    $fclose(handle);
    if (count < 2) $fatal(1, "kerchop_model: %s has fewer than two points", path);
    for (k = 1; k < count; k++)
      if (table_in[ota][k] <= table_in[ota][k-1] || table_out[ota][k] <= table_out[ota][k-1])
        $fatal(1, "kerchop_model: %s does not rise at line %0d", path, k + 1);
    if (table_out[ota][0] >= 0.0 || table_out[ota][count-1] <= 0.0)
      $fatal(1, "kerchop_model: %s does not span zero output", path);
    table_size[ota] = count;
  endfunction

  // Segment of the table where out + weight * in passes target, by its lower
  // point, for a target inside the table. The sum rises along the table for
  // any weight of 0 or more.
  function automatic real level_at(input int ota, input int k, input real weight);
    return table_out[ota][k] + weight * table_in[ota][k];
  endfunction

  // The search walks from the segment that the same caller found last,
  // because the states move by a few segments a cycle. It ends on the one
  // segment whose lower point lies at or below target, as a bisection would.
  int last_segment [2][2][2];   // OTA, integrator half, error or transfer

  function automatic int segment(input int ota, input int half, input int kind,
                                 input real target, input real weight);
    int k;
    k = last_segment[ota][half][kind];
    if (k > table_size[ota] - 2) k = table_size[ota] - 2;
    // level_at written out, because a function call costs Icarus more than
    // the arithmetic
    while (k > 0 && table_out[ota][k] + weight * table_in[ota][k] > target) k--;
    while (k < table_size[ota] - 2 && table_out[ota][k + 1] + weight * table_in[ota][k + 1] <= target) k++;
    last_segment[ota][half][kind] = k;
    return k;
  endfunction

  // The input that holds the output at x: the summing-node error.
  function automatic real error_at(input int ota, input int half, input real x);
    int low, high;
    high = table_size[ota] - 1;
    if (x <= table_out[ota][0])    return table_in[ota][0];
    if (x >= table_out[ota][high]) return table_in[ota][high];
    low = segment(ota, half, 0, x, 0.0);
    high = low + 1;
    return table_in[ota][low] + (x - table_out[ota][low]) * (table_in[ota][high] - table_in[ota][low])
                                / (table_out[ota][high] - table_out[ota][low]);
  endfunction

  // INTEGRATOR STEP
  // One transfer of a delaying SC integrator, whose feedback factor is set by
  // load, the sum of its input capacitors over Ci. Charge conservation at
  // the summing node, which sits at the OTA's input error e(x), gives
  //     x' + (1 + load) e(x') = x + e(x) + charge,
  // whose left side rises with x'. It is solved on the table's segments,
  // where it is linear. Past the table's ends the output stays at the end,
  // and the charge that would move it further is lost. A fraction settle of
  // the step is never transferred.
  function automatic real transfer(input int ota, input int half, input real state, input real charge,
                                   input real load, input real settle);
    int low, high;
    real weight, target, settled;
    weight = 1.0 + load;
    target = state + error_at(ota, half, state) + charge;
    high = table_size[ota] - 1;
    if (target <= level_at(ota, 0, weight)) begin
      settled = table_out[ota][0];
    end else if (target >= level_at(ota, high, weight)) begin
      settled = table_out[ota][high];
    end else begin
      low = segment(ota, half, 1, target, weight);
      high = low + 1;
      settled = table_out[ota][low] + (target - level_at(ota, low, weight))
                * (table_out[ota][high] - table_out[ota][low])
                / (level_at(ota, high, weight) - level_at(ota, low, weight));
    end
    return state + (1.0 - settle) * (settled - state);
  endfunction

  // STATE
  // Integrator 1 keeps one state a side (x1 = half_p + half_n), so the Cs1
  // over Ci1 ratio of either side sets its own gain and leak. Each side is
  // stepped as if both sides sat where it does: a differential output of
  // twice its state, on twice its charge.
  real half_p, half_n;
  real dac;
  real chopped;
  real sampled;

  initial begin
    a1p                 = need_real("a1p");
    a1n                 = need_real("a1n");
    a2                  = need_real("a2");
    b2                  = need_real("b2");
    gain1               = need_real("gain1");
    gain2               = need_real("gain2");
    settle1             = need_real("settle1");
    settle2             = need_real("settle2");
    noise_v             = need_real("noise_v");
    thermal_density     = need_real("thermal_density");
    flicker_corner_hz   = need_real("flicker_corner_hz");
    offset1_v           = need_real("offset1_v");
    residual_offset_v   = need_real("residual_offset_v");
    comparator_offset_v = need_real("comparator_offset_v");
    swing1_v            = need_real("swing1_v");
    swing2_v            = need_real("swing2_v");
    vref                = need_real("vref");
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "kerchop_model: plusarg +seed=VALUE is missing");
    if (!$value$plusargs("transfer1=%s", transfer1)) transfer1 = "";
    if (!$value$plusargs("transfer2=%s", transfer2)) transfer2 = "";

    if (a1p <= 0.0 || a1n <= 0.0 || a2 <= 0.0 || b2 <= 0.0)
      $fatal(1, "kerchop_model: capacitor ratios must be positive");
    if (gain1 <= 0.0 || gain2 <= 0.0)
      $fatal(1, "kerchop_model: OTA gains must be positive");
    if (settle1 < 0.0 || settle1 >= 1.0 || settle2 < 0.0 || settle2 >= 1.0)
      $fatal(1, "kerchop_model: settle1 and settle2 must lie in [0, 1)");
    if (noise_v < 0.0 || thermal_density < 0.0 || flicker_corner_hz < 0.0)
      $fatal(1, "kerchop_model: noise figures must not be negative");
    if (swing1_v <= 0.0 || swing2_v <= 0.0 || vref <= 0.0)
      $fatal(1, "kerchop_model: swings and vref must be positive");

    if (transfer1 != "") read_table(0, transfer1);
    else line_table(0, gain1, swing1_v);
    if (transfer2 != "") read_table(1, transfer2);
    else line_table(1, gain2, swing2_v);

    random_state = seed;
    spare_ready  = 0;
    flicker_setup();
    half_p = 0.0;
    half_n = 0.0;
    x1 = 0.0;
    x2 = 0.0;
    y  = 1'b0;
  end

  // REPLAY
  // A replay bench takes the comparator's place: it drives y and can load
  // both states in phi1, and the model's own decisions stop from then on.
  bit replay;

  task automatic replay_bit(input bit value);
    replay = 1;
    y = value;
  endtask

  // Each half of integrator 1 takes half of x1, so a1p and a1n see the same
  // state whatever split the model held.
  task automatic load_state(input real x1_value, input real x2_value);
    half_p = 0.5 * x1_value;
    half_n = 0.5 * x1_value;
    x1 = half_p + half_n;
    x2 = x2_value;
  endtask

  // COMPARATOR
  always @(posedge clk) if (!replay) y <= (x2 + comparator_offset_v > 0.0);

  // RESET
  always @(posedge int_reset) begin
    half_p = 0.0;
    half_n = 0.0;
    x1 = 0.0;
    x2 = 0.0;
  end

  // TRANSFER
  // vin, chop and y are taken at the end of phi1, and both integrators move
  // in phi2 from the states they held in phi1.
  always @(negedge clk) begin
    flicker_step();
    sampled = vin + noise_v * normal();
    if (int_reset) begin
      half_p = 0.0;
      half_n = 0.0;
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      dac = y ? vref : -vref;
      chopped = (chop ? -1.0 : 1.0) * (offset1_v + flicker_v);
      sampled += chopped + residual_offset_v - dac;

      x2 = transfer(1, 0, x2, a2 * x1 - b2 * dac, a2 + b2, settle2);

      half_p = 0.5 * transfer(0, 0, 2.0 * half_p, a1p * sampled, a1p, settle1);
      half_n = 0.5 * transfer(0, 1, 2.0 * half_n, a1n * sampled, a1n, settle1);
      x1 = half_p + half_n;
    end
  end

endmodule
