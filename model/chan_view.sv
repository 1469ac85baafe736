// The nine pins' channels and their even and odd samplers.
// The far-end voltage at a sampling instant is the settled level before the recent transitions,
// plus the measured rising or falling step of each recent transition of the pin, plus the
// crosstalk steps of each recent transition of its two aggressors. Steps are kept only until they
// settle within SETTLE_V of their last sample; the tables of step values at the sampling instants
// are rebuilt whenever the delay code changes, so a bit costs a few table additions. Jitter moves
// the instant through the slope of the same steps, and noise is added before the comparison.
// A sampler's offset and the hysteresis are interpolated in the Vref that the sampler sees between
// the points where the sampler bench measured them, and held flat outside. The threshold moves by
// half the hysteresis either way with the bit on the line before the one it samples, whichever
// sampler decided that bit.
module chan_view #(
  parameter int PINS = 9,
  parameter int RING = 512,
  parameter int LATENCY = 2,
  parameter int MAX_STEP = 65536,
  parameter int MAX_WINDOW = 32
) (
  input  logic                 clk_word,
  input  logic [PINS*RING-1:0] history,
  input  longint               slots,
  input  real                  delay_ps,
  input  logic [PINS*64-1:0]   vref_bits,
  input  logic [PINS-1:0]      stuck,
  output logic [PINS*16-1:0]   word
);

  localparam real SETTLE_V = 1.0e-4;
  localparam int VICTIM = 0, AGGRESSOR1 = 1, AGGRESSOR2 = 2;
  localparam int POINTS = 3;

  // parameter file
  real ui, dt, dq_low, dq_high, odd_shift, xt_origin, dqs_far, duty_pct;
  real aperture, noise_rms, rj_rms;
  real offset_vref [POINTS];
  real offset_even [PINS][POINTS];
  real offset_odd [PINS][POINTS];
  real hysteresis_vref [POINTS];
  real hysteresis [POINTS];
  real skew [PINS];
  real pin_offset [PINS];
  real seed;
  real rise [3][MAX_STEP];
  real fall [3][MAX_STEP];
  int  rise_n [3];
  int  fall_n [3];

  localparam int REQUIRED = 25;
  bit  seen [REQUIRED];
  string required [REQUIRED];

  // the entries of the model's list that this view needs
  task automatic name_entries();
    required[0] = "ui_ps";         required[1] = "step_dt_ps";    required[2] = "dq_rise";
    required[3] = "dq_fall";       required[4] = "dq_low";        required[5] = "dq_high";
    required[6] = "odd_shift_ps";  required[7] = "xt1_rise";      required[8] = "xt1_fall";
    required[9] = "xt2_rise";      required[10] = "xt2_fall";     required[11] = "xt_origin_ps";
    required[12] = "dqs_far_ps";   required[13] = "duty_pct";     required[14] = "offset_even";
    required[15] = "offset_odd";   required[16] = "aperture_ps";  required[17] = "noise_rms";
    required[18] = "rj_ps_rms";    required[19] = "pin_skew_ps";  required[20] = "pin_offset";
    required[21] = "seed";         required[22] = "hysteresis";    required[23] = "offset_vref";
    required[24] = "hysteresis_vref";
  endtask

  function automatic int required_index(input string name);
    for (int i = 0; i < REQUIRED; i++) if (required[i] == name) return i;
    return -1;
  endfunction

  // steps: victim, aggressor p - 1, aggressor p + 1
  function automatic int step_index(input string name);
    if (name == "dq_rise" || name == "dq_fall") return VICTIM;
    if (name == "xt1_rise" || name == "xt1_fall") return AGGRESSOR1;
    return AGGRESSOR2;
  endfunction

  function automatic bit is_step(input string name);
    return name == "dq_rise" || name == "dq_fall" || name == "xt1_rise" || name == "xt1_fall" ||
           name == "xt2_rise" || name == "xt2_fall";
  endfunction

  function automatic bit is_rise(input string name);
    return name == "dq_rise" || name == "xt1_rise" || name == "xt2_rise";
  endfunction

  function automatic bit take(input string name, input int count);
    int index;
    index = required_index(name);
    if (index < 0) return 0;
    if (is_step(name)) begin
      if (count < 2 || count > MAX_STEP) $fatal(1, "%s has %0d samples", name, count);
      if (is_rise(name)) rise_n[step_index(name)] = count;
      else fall_n[step_index(name)] = count;
    end else if (name == "pin_skew_ps" || name == "pin_offset") begin
      if (count != PINS) $fatal(1, "%s has %0d values, not %0d", name, count, PINS);
    end else if (name == "offset_even" || name == "offset_odd") begin
      if (count != PINS * POINTS) $fatal(1, "%s has %0d values, not %0d", name, count, PINS * POINTS);
    end else if (name == "offset_vref" || name == "hysteresis_vref" || name == "hysteresis") begin
      if (count != POINTS) $fatal(1, "%s has %0d values, not %0d", name, count, POINTS);
    end else if (count != 1) begin
      $fatal(1, "%s has %0d values, not 1", name, count);
    end
    seen[index] = 1;
    return 1;
  endfunction

  task automatic store(input string name, input int index, input real value);
    if (is_step(name)) begin
      if (is_rise(name)) rise[step_index(name)][index] = value;
      else fall[step_index(name)][index] = value;
    end
    else if (name == "pin_skew_ps")  begin skew[index] = value; end
    else if (name == "pin_offset")   begin pin_offset[index] = value; end
    else if (name == "ui_ps")        ui = value;
    else if (name == "step_dt_ps")   dt = value;
    else if (name == "dq_low")       dq_low = value;
    else if (name == "dq_high")      dq_high = value;
    else if (name == "odd_shift_ps") odd_shift = value;
    else if (name == "xt_origin_ps") xt_origin = value;
    else if (name == "dqs_far_ps")   dqs_far = value;
    else if (name == "duty_pct")     duty_pct = value;
    else if (name == "offset_vref")  offset_vref[index] = value;
    else if (name == "offset_even")  offset_even[index / POINTS][index % POINTS] = value;
    else if (name == "offset_odd")   offset_odd[index / POINTS][index % POINTS] = value;
    else if (name == "aperture_ps")  aperture = value;
    else if (name == "noise_rms")    noise_rms = value;
    else if (name == "hysteresis_vref") hysteresis_vref[index] = value;
    else if (name == "hysteresis")   hysteresis[index] = value;
    else if (name == "rj_ps_rms")    rj_rms = value;
    else if (name == "seed")         seed = value;
  endtask
  `include "param_reader.svh"

  // noise source
  logic [63:0] random_state;
  real         spare;
  bit          spare_valid;

  // settling time of each step
  real rise_settle [3];
  real fall_settle [3];

  function automatic real settle_time(input int which, input bit rising);
    int  n;
    real last;
    real x;
    n = rising ? rise_n[which] : fall_n[which];
    if (rising) last = rise[which][n-1];
    else last = fall[which][n-1];
    for (int i = n - 1; i >= 0; i--) begin
      if (rising) x = rise[which][i];
      else x = fall[which][i];
      if (x - last > SETTLE_V || last - x > SETTLE_V) return (i + 1) * dt;
    end
    return 0.0;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    name_entries();
    read_parameter_file(path);
    for (int i = 0; i < REQUIRED; i++) if (!seen[i]) $fatal(1, "%s lacks entry %s of the model's list", path, required[i]);
    for (int i = 1; i < POINTS; i++)
      if (!(offset_vref[i] > offset_vref[i-1] && hysteresis_vref[i] > hysteresis_vref[i-1]))
        $fatal(1, "%s: the Vref points of the offsets and the hysteresis must rise", path);
    for (int k = 0; k < 3; k++) begin
      rise_settle[k] = settle_time(k, 1);
      fall_settle[k] = settle_time(k, 0);
    end
    random_state = 64'h9E3779B97F4A7C15 ^ (64'(longint'(seed)) * 64'd1000003);
    spare_valid = 0;
  end

  // step value (or slope) at time t after the transition, the last sample past the end
  function automatic real step_at(input int which, input bit rising, input real t, input bit slope);
    int  n;
    int  i;
    real x;
    real a, b;
    n = rising ? rise_n[which] : fall_n[which];
    if (t < 0.0) return 0.0;
    x = t / dt;
    i = int'($floor(x));
    if (i >= n - 1) begin
      if (slope) return 0.0;
      if (rising) return rise[which][n-1];
      return fall[which][n-1];
    end
    if (rising) begin
      a = rise[which][i];
      b = rise[which][i+1];
    end else begin
      a = fall[which][i];
      b = fall[which][i+1];
    end
    if (slope) return (b - a) / dt;
    return a + (b - a) * (x - i);
  endfunction

  // Gaussian numbers from a seeded xorshift, by Box-Muller
  function automatic real uniform();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 7);
    random_state = random_state ^ (random_state << 17);
    return (real'(random_state[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_valid) begin
      spare_valid = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare = radius * $sin(angle);
    spare_valid = 1;
    return radius * $cos(angle);
  endfunction

  // Step tables for the current delay: for sampler s and source k, slot offsets first_slot .. +count-1
  // against the strobe's pair, each with its rising and falling step value and slope.
  real    table_delay;
  bit     table_valid;
  int     first_slot [PINS][2][3];
  int     slot_count [PINS][2][3];
  real    rise_value [PINS][2][3][MAX_WINDOW];
  real    fall_value [PINS][2][3][MAX_WINDOW];
  real    rise_slope [PINS][2][3][MAX_WINDOW];
  real    fall_slope [PINS][2][3][MAX_WINDOW];
  int     line_slot [PINS][2];

  function automatic real slot_time(input int d);
    return d * ui + ((d % 2 != 0) ? odd_shift : 0.0);
  endfunction

  // Loop bounds held in variables keep the simulator from unrolling these loops into a copy of
  // every call for each pin, sampler and source.
  int word_bits = PINS * 16;
  int pin_count = PINS;
  int sampler_count = 2;
  int source_count = 3;

  // time at which a victim step first reaches half its last sample
  function automatic real half_time(input bit rising);
    int  n;
    real target, a, b;
    n = rising ? rise_n[VICTIM] : fall_n[VICTIM];
    target = (rising ? rise[VICTIM][n-1] : fall[VICTIM][n-1]) / 2.0;
    a = 0.0;
    for (int i = 0; i < n; i++) begin
      b = rising ? rise[VICTIM][i] : fall[VICTIM][i];
      if (rising ? b >= target : b <= target) begin
        if (i == 0) return 0.0;
        return (i - 1 + (target - a) / (b - a)) * dt;
      end
      a = b;
    end
    return (n - 1) * dt;
  endfunction

  task automatic build_tables();
    real crossing;
    crossing = (half_time(1) + half_time(0)) / 2.0;
    for (int p = 0; p < pin_count; p++)
      for (int s = 0; s < sampler_count; s++) begin
        real sample_time;
        int  current;
        sample_time = dqs_far + delay_ps + aperture - skew[p] + (s == 1 ? duty_pct / 100.0 * 2.0 * ui : 0.0);

        // the sampled bit is the last whose victim step has crossed half way
        current = int'($floor((sample_time - crossing) / ui)) + 1;
        while (sample_time - crossing - slot_time(current) < 0.0) current--;
        line_slot[p][s] = current - 1;

        for (int k = 0; k < source_count; k++) begin
          real origin;
          real settle;
          int  first;
          int  last;
          origin = (k == VICTIM) ? 0.0 : xt_origin;
          settle = (rise_settle[k] > fall_settle[k]) ? rise_settle[k] : fall_settle[k];
          // transitions that have started, and the earliest not yet settled
          last = int'($floor((sample_time - origin) / ui)) + 1;
          while (sample_time - origin - slot_time(last) < 0.0) last--;
          first = last;
          while (sample_time - origin - slot_time(first - 1) < settle) first--;
          if (last - first + 1 > MAX_WINDOW) $fatal(1, "steps settle over more than %0d slots", MAX_WINDOW);
          if (last > 16 * LATENCY - 15) $fatal(1, "sampling instant %0.1f ps is past the view's latency", sample_time);
          first_slot[p][s][k] = first;
          slot_count[p][s][k] = last - first + 1;
          for (int i = 0; i < last - first + 1; i++) begin
            real t;
            t = sample_time - origin - slot_time(first + i);
            rise_value[p][s][k][i] = step_at(k, 1, t, 0);
            rise_slope[p][s][k][i] = step_at(k, 1, t, 1);
            fall_value[p][s][k][i] = step_at(k, 0, t, 0);
            fall_slope[p][s][k][i] = step_at(k, 0, t, 1);
          end
        end
      end
    table_delay = delay_ps;
    table_valid = 1;
  endtask

  function automatic logic bit_of(input int pin, input longint slot);
    if (slot < 0) return 1'b0;
    return history[pin * RING + int'(slot % RING)];
  endfunction

  function automatic logic decide(input int pin, input int s, input longint pair_slot);
    real value;
    real slope;
    real jitter;
    real ref_v;
    real offset;
    int  source_pin;
    logic line;
    value = 0.0;
    slope = 0.0;
    for (int k = 0; k < source_count; k++) begin
      logic earlier;
      source_pin = (k == VICTIM) ? pin : (k == AGGRESSOR1) ? (pin + PINS - 1) % PINS : (pin + 1) % PINS;
      earlier = (k == VICTIM && stuck[pin]) ? 1'b0 : bit_of(source_pin, pair_slot + first_slot[pin][s][k] - 1);
      if (k == VICTIM) value = earlier ? dq_high : dq_low;
      else if (earlier) value += rise[k][rise_n[k]-1];
      if (!(k == VICTIM && stuck[pin]))
        for (int i = 0; i < slot_count[pin][s][k]; i++) begin
          logic current;
          current = bit_of(source_pin, pair_slot + first_slot[pin][s][k] + i);
          if (current && !earlier) begin
            value += rise_value[pin][s][k][i];
            slope += rise_slope[pin][s][k][i];
          end else if (!current && earlier) begin
            value += fall_value[pin][s][k][i];
            slope += fall_slope[pin][s][k][i];
          end
          earlier = current;
        end
    end
    jitter = rj_rms * gaussian();
    value += slope * jitter + noise_rms * gaussian();
    line = stuck[pin] ? 1'b0 : bit_of(pin, pair_slot + line_slot[pin][s]);
    ref_v = $bitstoreal(vref_bits[pin*64 +: 64]);
    if (s == 0) offset = at_vref(offset_vref[0], offset_vref[1], offset_vref[2],
                                 offset_even[pin][0], offset_even[pin][1], offset_even[pin][2], ref_v);
    else        offset = at_vref(offset_vref[0], offset_vref[1], offset_vref[2],
                                 offset_odd[pin][0], offset_odd[pin][1], offset_odd[pin][2], ref_v);
    return (value - ref_v - offset - pin_offset[pin]
            - threshold_shift(line, at_vref(hysteresis_vref[0], hysteresis_vref[1], hysteresis_vref[2],
                                            hysteresis[0], hysteresis[1], hysteresis[2], ref_v)) > 0.0);
  endfunction

  // The history holds every slot before `slots` at this edge; the word sampled here is LATENCY
  // words behind, so every step it needs has started.
  initial word = '0;
  always @(posedge clk_word) begin
    longint index;
    logic [PINS*16-1:0] bits;
    index = slots / 16 - LATENCY;
    if (!table_valid || delay_ps != table_delay) build_tables();
    for (int b = 0; b < word_bits; b++) bits[b] = decide(b / 16, b % 2, index * 16 + b % 16 - b % 2);
    word <= bits;
  end

endmodule
