`timescale 1ns/1ps

// The defaults are rounded from the block runs of the typical corner, with an exponential that fits the
// pseudo-resistor device near rest in place of its table. Every corner's run reads its own values from
// +params=FILE, which stab.model writes from the block runs at that corner.
module stab_analog_model (
  input  real        vin,
  input  logic       pd_a,
  input  logic       fs,
  input  logic [2:0] trim,
  input  logic       trim_neg,
  output logic       cmp
);

  localparam int LEVELS = 3;
  localparam int POINTS = 81;

  // pseudo-resistor device: current into X against V(drain) - V(X), at three levels of X
  real device_level [0:LEVELS-1];
  real device_v [0:POINTS-1];
  real device_i [0:LEVELS*POINTS-1];

  // filter
  real c_x;
  real c_base;
  real r_fs;
  real pedestal_base;
  real pedestal_x;

  // gate loop and edge coupling
  real x_gate_share;   // dV(X) / dV(GATE), GATE stepped, X free
  real gate_x_share;   // dV(GATE) / dV(X), X stepped, GATE free
  real h_x_share;      // dV(H) / dV(X), X stepped, GATE free
  real tau_loop;       // GATE's return to 1/e of a kick, X held
  real tau_follow;     // H covering 1 - 1/e of the rest of an X step
  real gate_gain;      // d ln(I) / dV(GATE), one device
  real x_coupling;     // dV(X) / dV(IN) over a fast 50 mV edge
  real gate_coupling;  // dV(GATE) / dV(IN) over a fast 50 mV edge
  real base_coupling;  // dV(BASE) / dV(IN) over a fast 50 mV edge, core load included

  // threshold
  real i_main;
  real i_pos [0:2];
  real i_neg [0:2];
  real r_t;
  real r_s;

  // comparator
  real v_offset;
  real t_delay;
  real tau;
  real clamp;
  real noise_rms;

  // wake-up
  real t_wake;

  // state
  real base;
  real x;
  real gate_excess;
  real follower_lag;
  real threshold;
  real y;
  logic awake;
  logic decision;
  int seed;
  int releases = 0;

  localparam real DT_FAST = 10e-9;
  localparam real DT_SLOW = 1e-6;
  localparam real DV_STEP = 0.2e-3;

  // the voltages are evenly spaced, which load checks
  function automatic real lookup(input real v, input int level);
    int k;
    real share;
    if (v <= device_v[0]) return device_i[level*POINTS];
    if (v >= device_v[POINTS-1]) return device_i[level*POINTS + POINTS - 1];
    share = (v - device_v[0]) / (device_v[1] - device_v[0]);
    k = $rtoi(share);
    if (k > POINTS - 2) k = POINTS - 2;
    share = share - k;
    return device_i[level*POINTS + k] + share * (device_i[level*POINTS + k + 1] - device_i[level*POINTS + k]);
  endfunction

  // one device of the pair, its source at X; the body effect follows X between the tabulated levels
  function automatic real device(input real v, input real at);
    int level;
    real share;
    if (at <= device_level[0]) return lookup(v, 0);
    if (at >= device_level[LEVELS-1]) return lookup(v, LEVELS - 1);
    level = (at < device_level[1]) ? 0 : 1;
    share = (at - device_level[level]) / (device_level[level+1] - device_level[level]);
    return (1.0 - share) * lookup(v, level) + share * lookup(v, level + 1);
  endfunction

  function automatic real limit(input real v);
    return (v > clamp) ? clamp : ((v < -clamp) ? -clamp : v);
  endfunction

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic defaults();
    real i_x;
    i_x = 0.30e-9;
    for (int l = 0; l < LEVELS; l++) device_level[l] = 0.2 + 0.15 * l;
    for (int k = 0; k < POINTS; k++) begin
      device_v[k] = -0.2 + 0.005 * k;
      for (int l = 0; l < LEVELS; l++)
        device_i[l*POINTS + k] = i_x * (1.0 - $exp(-device_v[k] / 0.026));
    end
    c_x = 58.0e-15;
    c_base = 5.36e-12;
    r_fs = 3.81e3;
    pedestal_base = -0.11e-3;
    pedestal_x = -12.2e-3;
    x_gate_share = 0.455;
    gate_x_share = 0.400;
    h_x_share = 0.313;
    tau_loop = 0.844e-6;
    tau_follow = 1.19e-6;
    gate_gain = 24.1;
    x_coupling = 4.4e-3;
    gate_coupling = 0.153;
    base_coupling = 1.30e-3;
    i_main = 249.4e-9;
    for (int b = 0; b < 3; b++) begin
      i_pos[b] = (1 << b) * 10.06e-9;
      i_neg[b] = (1 << b) * 10.06e-9;
    end
    r_t = 199.9e3;
    r_s = 199.9e3;
    v_offset = 0.54e-3;
    t_delay = 108.5e-9;
    tau = 211e-9;
    clamp = 24.5e-3;
    noise_rms = 0.199e-3;
    t_wake = 3.0e-6;
  endtask

  string loaded [$];

  function automatic bit was_loaded(input string name);
    foreach (loaded[n])
      if (loaded[n] == name) return 1;
    return 0;
  endfunction

  // lines of "name value", tables as "name[index] value"; an unknown, repeated or missing name stops the run
  task automatic load(input string path);
    int file, index, read;
    string name, key, digits;
    real value;
    string required [$];
    required = '{"c_x", "c_base", "r_fs", "pedestal_base", "pedestal_x", "x_gate_share", "gate_x_share",
                 "h_x_share", "tau_loop", "tau_follow", "gate_gain", "x_coupling", "gate_coupling", "base_coupling",
                 "i_main", "r_t", "r_s", "v_offset", "t_delay", "tau", "clamp", "noise_rms", "t_wake"};
    for (int b = 0; b < 3; b++) begin
      required.push_back($sformatf("i_pos[%0d]", b));
      required.push_back($sformatf("i_neg[%0d]", b));
    end
    for (int l = 0; l < LEVELS; l++) required.push_back($sformatf("device_level[%0d]", l));
    for (int k = 0; k < POINTS; k++) required.push_back($sformatf("device_v[%0d]", k));
    for (int k = 0; k < LEVELS * POINTS; k++) required.push_back($sformatf("device_i[%0d]", k));
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no parameter file %s", path);
    while (!$feof(file)) begin
      read = $fscanf(file, "%s %f\n", name, value);
      if (read != 2) begin
        if ($feof(file)) break;
        $fatal(1, "unreadable line in %s", path);
      end
      key = name;
      index = -1;
      for (int c = 0; c < name.len(); c++)
        if (name[c] == "[") begin
          key = name.substr(0, c - 1);
          digits = name.substr(c + 1, name.len() - 2);
          index = digits.atoi();
          break;
        end
      if ((key == "device_level" && (index < 0 || index >= LEVELS)) ||
          (key == "device_v" && (index < 0 || index >= POINTS)) ||
          (key == "device_i" && (index < 0 || index >= LEVELS * POINTS)) ||
          ((key == "i_pos" || key == "i_neg") && (index < 0 || index > 2)))
        $fatal(1, "index out of range in %s of %s", name, path);
      if (was_loaded(name)) $fatal(1, "%s given twice in %s", name, path);
      loaded.push_back(name);
      if (key == "device_level") device_level[index] = value;
      else if (key == "device_v") device_v[index] = value;
      else if (key == "device_i") device_i[index] = value;
      else if (key == "c_x") c_x = value;
      else if (key == "c_base") c_base = value;
      else if (key == "r_fs") r_fs = value;
      else if (key == "pedestal_base") pedestal_base = value;
      else if (key == "pedestal_x") pedestal_x = value;
      else if (key == "x_gate_share") x_gate_share = value;
      else if (key == "gate_x_share") gate_x_share = value;
      else if (key == "h_x_share") h_x_share = value;
      else if (key == "tau_loop") tau_loop = value;
      else if (key == "tau_follow") tau_follow = value;
      else if (key == "gate_gain") gate_gain = value;
      else if (key == "x_coupling") x_coupling = value;
      else if (key == "gate_coupling") gate_coupling = value;
      else if (key == "base_coupling") base_coupling = value;
      else if (key == "i_main") i_main = value;
      else if (key == "i_pos") i_pos[index] = value;
      else if (key == "i_neg") i_neg[index] = value;
      else if (key == "r_t") r_t = value;
      else if (key == "r_s") r_s = value;
      else if (key == "v_offset") v_offset = value;
      else if (key == "t_delay") t_delay = value;
      else if (key == "tau") tau = value;
      else if (key == "clamp") clamp = value;
      else if (key == "noise_rms") noise_rms = value;
      else if (key == "t_wake") t_wake = value;
      else $fatal(1, "unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    foreach (required[n])
      if (!was_loaded(required[n])) $fatal(1, "no %s in %s", required[n], path);
    for (int k = 2; k < POINTS; k++)
      if ((device_v[k] - device_v[k-1]) - (device_v[1] - device_v[0]) > 1e-9 ||
          (device_v[1] - device_v[0]) - (device_v[k] - device_v[k-1]) > 1e-9)
        $fatal(1, "device_v in %s is not evenly spaced", path);
  endtask

  // V_TH = I_T R_T - I_TS R_S: I_MAIN and the positive units through R_T, the negative units through R_S
  function automatic real composed_threshold();
    real i_t, i_ts;
    i_t = i_main;
    i_ts = 0.0;
    for (int b = 0; b < 3; b++)
      if (trim[b]) begin
        if (trim_neg) i_ts += i_neg[b];
        else          i_t += i_pos[b];
      end
    return i_t * r_t - i_ts * r_s;
  endfunction

  // Pair, X, GATE and C_F. GATE is carried as its excess over the level that the loop settles at, V(X) plus one
  // replica gate-source voltage, and the pair's current grows as exp(gate_gain * excess) in weak inversion.
  // The loop sees X only through H, which lags it. X and GATE share their capacitance, so the pair's charge
  // and the loop's pull on GATE move both:
  //   dV(X) - x_gate_share dV(GATE) = I dt / c_x
  //   dV(GATE) - gate_x_share dV(X) = -(excess - lag) (1 - exp(-dt / tau_loop))
  //   d lag = (h_x_share - 1) dV(X) - lag (1 - exp(-dt / tau_follow)), with lag = V(H) - V(X) from rest
  task automatic filter_step(input real h, input real v_in);
    real left, step, boost, i_a, i_b, loop, dx, dgate, rate, pull;
    int count;
    left = h;
    count = 0;
    while (left > 0.0 && count < 100000) begin
      boost = $exp(gate_gain * gate_excess);
      i_a = boost * device(v_in - x, x);
      i_b = boost * device(base - x, x);
      step = left;
      rate = (i_a + i_b) / c_x / (1.0 - x_gate_share * gate_x_share);
      if (rate < 0) rate = -rate;
      pull = gate_excess - follower_lag;
      rate = rate + ((pull > 0) ? pull : -pull) / tau_loop;
      rate = rate + ((follower_lag > 0) ? follower_lag : -follower_lag) / tau_follow;
      if (rate * step > DV_STEP) step = DV_STEP / rate;
      rate = (i_b / c_base > 0) ? i_b / c_base : -i_b / c_base;
      if (rate * step > DV_STEP) step = DV_STEP / rate;
      loop = -pull * (1.0 - $exp(-step / tau_loop));
      dx = ((i_a + i_b) / c_x * step + x_gate_share * loop) / (1.0 - x_gate_share * gate_x_share);
      dgate = loop + gate_x_share * dx;
      x += dx;
      gate_excess += dgate - dx;
      follower_lag += (h_x_share - 1.0) * dx - follower_lag * (1.0 - $exp(-step / tau_follow));
      base -= i_b / c_base * step;
      left -= step;
      count++;
    end
  endtask

  // The charge that an edge of IN couples through the pair is taken as linear in the edge, at its slope over
  // a 50 mV step. Measured steps of other sizes give a smaller kick on large rising edges, but a table of them
  // misses the stronger falling edge that follows an elevated GATE and reads short hits far lower.
  task automatic edge_coupling(input real delta);
    x += x_coupling * delta;
    gate_excess += (gate_coupling - x_coupling) * delta;
    follower_lag += (h_x_share - 1.0) * x_coupling * delta;
    base += base_coupling * delta;
  endtask

  // comparator: a first-order front end of time constant tau, limited at +-clamp, then a fixed delay
  task automatic comparator_step(input real h, input real v_in);
    real drive, decay;
    drive = limit(v_in - base - threshold - v_offset);
    decay = $exp(-h / tau);
    y = drive + (y - drive) * decay + noise_rms * $sqrt(1.0 - decay * decay) * normal();
    decision = awake && (y > 0.0);
  endtask

  initial begin
    string path;
    defaults();
    if ($value$plusargs("params=%s", path)) load(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if ($test$plusargs("quiet")) noise_rms = 0.0;
    base = vin;
    x = vin;
    gate_excess = 0.0;
    follower_lag = 0.0;
    y = -clamp;
    awake = 0;
    decision = 0;
  end

  // Wake-up of the bias and the reference mirror. A waiting always block would miss a second release, so each release waits in a thread of its own and
  // only the latest one may set awake.
  task automatic wake_after(input int count);
    #(t_wake * 1e9);
    if (count == releases && pd_a === 1'b0) awake = 1;
  endtask

  always @(pd_a) begin
    awake = 0;
    releases++;
    if (pd_a === 1'b0)
      fork
        wake_after(releases);
      join_none
  end

  always @(decision) cmp <= #(t_delay * 1e9) decision;

  // Each step integrates the interval that has just ended with the inputs that held over it, and only then
  // takes the new ones, so an edge of IN never acts before it came.
  initial begin
    real h, last, v_held;
    logic pd_held, fs_held;
    cmp = 0;
    last = 0.0;
    #0;
    v_held = vin;
    pd_held = 1;
    fs_held = 1;
    forever begin
      h = DT_SLOW;
      if (pd_held === 1'b0 && fs_held === 1'b0 && (v_held - base > 2e-3 || base - v_held > 2e-3)) h = DT_FAST;
      if (awake && (limit(v_held - base - threshold - v_offset) - y > 0.1e-3 ||
                    y - limit(v_held - base - threshold - v_offset) > 0.1e-3)) h = DT_FAST;
      fork
        #(h * 1e9);
        @(vin or pd_a or fs or trim or trim_neg or awake);
      join_any
      disable fork;
      h = $realtime * 1e-9 - last;
      last = $realtime * 1e-9;

      if (pd_held !== 1'b0) begin
        base = v_held;
        x = v_held;
        gate_excess = 0.0;
        follower_lag = 0.0;
      end else if (fs_held !== 1'b0) begin
        base = v_held + (base - v_held) * $exp(-h / (r_fs * c_base));
        x = v_held;
        gate_excess = 0.0;
        follower_lag = 0.0;
      end else
        filter_step(h, v_held);
      comparator_step(h, v_held);

      // the fast-settle switch leaves its charge on BASE and X as it opens
      if (pd_a === 1'b0 && fs_held === 1'b1 && fs === 1'b0) begin
        base += pedestal_base;
        x += pedestal_x;
      end
      if (pd_held === 1'b0 && fs_held === 1'b0 && pd_a === 1'b0 && fs === 1'b0 && vin != v_held)
        edge_coupling(vin - v_held);
      v_held = vin;
      pd_held = pd_a;
      fs_held = fs;
      threshold = (pd_a !== 1'b0 || !awake) ? 0.0 : composed_threshold();
    end
  end

endmodule

module stab_model (
  input  real        vin,
  input  logic       pd,
  input  logic       clk,
  input  logic [2:0] trim,
  input  logic       trim_neg,
  output logic       hit,
  output logic       ready
);

  logic cmp;
  logic pd_a;
  logic fs;

  stab_seq seq (
    .clk  (clk),
    .pd   (pd),
    .cmp  (cmp),
    .pd_a (pd_a),
    .fs   (fs),
    .ready(ready),
    .hit  (hit)
  );

  stab_analog_model analog (
    .vin     (vin),
    .pd_a    (pd_a),
    .fs      (fs),
    .trim    (trim),
    .trim_neg(trim_neg),
    .cmp     (cmp)
  );

endmodule
