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
    c_x = 30e-15;
    c_base = 5.10e-12;
    r_fs = 3.8e3;
    pedestal_base = -0.15e-3;
    pedestal_x = -18.8e-3;
    i_main = 249.8e-9;
    for (int b = 0; b < 3; b++) begin
      i_pos[b] = (1 << b) * 10.15e-9;
      i_neg[b] = (1 << b) * 10.15e-9;
    end
    r_t = 199.9e3;
    r_s = 199.9e3;
    v_offset = 0.60e-3;
    t_delay = 92e-9;
    tau = 198e-9;
    clamp = 23.4e-3;
    noise_rms = 0.215e-3;
    t_wake = 3.0e-6;
  endtask

  // lines of "name value", tables as "name[index] value"; an unknown name stops the run
  task automatic load(input string path);
    int file, index, read;
    string name, key, digits;
    real value;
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
      if (key == "device_level") device_level[index] = value;
      else if (key == "device_v") device_v[index] = value;
      else if (key == "device_i") device_i[index] = value;
      else if (key == "c_x") c_x = value;
      else if (key == "c_base") c_base = value;
      else if (key == "r_fs") r_fs = value;
      else if (key == "pedestal_base") pedestal_base = value;
      else if (key == "pedestal_x") pedestal_x = value;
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

  // pair and C_F, with X's own charge
  task automatic filter_step(input real h, input real v_in);
    real left, step, i_a, i_b, rate;
    int count;
    left = h;
    count = 0;
    while (left > 0.0 && count < 10000) begin
      i_a = device(v_in - x, x);
      i_b = device(base - x, x);
      step = left;
      rate = ((i_a + i_b) / c_x > 0) ? (i_a + i_b) / c_x : -(i_a + i_b) / c_x;
      if (rate * step > DV_STEP) step = DV_STEP / rate;
      rate = (i_b / c_base > 0) ? i_b / c_base : -i_b / c_base;
      if (rate * step > DV_STEP) step = DV_STEP / rate;
      x += (i_a + i_b) / c_x * step;
      base -= i_b / c_base * step;
      left -= step;
      count++;
    end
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
      end else if (fs_held !== 1'b0) begin
        base = v_held + (base - v_held) * $exp(-h / (r_fs * c_base));
        x = v_held;
      end else
        filter_step(h, v_held);
      comparator_step(h, v_held);

      // the fast-settle switch leaves its charge on BASE and X as it opens
      if (pd_a === 1'b0 && fs_held === 1'b1 && fs === 1'b0) begin
        base += pedestal_base;
        x += pedestal_x;
      end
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
