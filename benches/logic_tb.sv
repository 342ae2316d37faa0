`timescale 1ns/1ps
// The counts are written here rather than read from the RTL, so a changed count in rtl/stab_seq.sv fails.
module logic_tb;
  localparam real PERIOD = 500.0;           // ns, 2 MHz
  localparam real HALF = PERIOD / 2;
  localparam int  SYNC = 2;                 // flip-flops on the release of PD
  localparam int  FAST = 24;                // fast-settle cycles
  localparam int  SETTLE = 4;               // settle cycles
  localparam int  DONE = SYNC + FAST + SETTLE;
  localparam real AT_ONCE = 5.0;            // ns: a few gate delays, far from any clock edge
  localparam real LEVEL = 0.3;              // V, IN at rest
  localparam real WAKE_BUDGET = 15500.0;    // ns, synchronisation, fast-settle, settle and half a period

  real        vin = LEVEL;
  logic       pd;
  logic       clk = 1'b0;
  logic [2:0] trim = 3'd0;
  logic       trim_neg = 1'b0;
  wire        hit, ready;

  stab_model dut (.vin(vin), .pd(pd), .clk(clk), .trim(trim), .trim_neg(trim_neg), .hit(hit), .ready(ready));

  int  failures = 0;
  int  checks = 0;
  int  wakeups = 0;
  int  edges = 0;              // CLK rising edges since PD was released
  int  gated_edges = 0;        // rising edges of the gated clock since PD was released
  int  masked_cmp = 0;         // CMP rising edges while READY was low and the chain awake
  int  hits_seen = 0;          // HIT rising edges
  bit  clock_in_pd = 0;        // a stretch that toggles CLK while PD is high (outside the protocol)
  bit  started = 0;            // PD has been asserted once
  real t_release, t_fs_rise, t_fs_fall, t_ready_rise;
  real t_cmp = 0.0, t_ready = 0.0, t_edge = -1.0e9;
  localparam real TIMEOUT = 400.0e3;      // ns: the whole sequence takes about 300 us
  real thr;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // ---- the CLK pin: 2 MHz while PD is low, held low while PD is high
  initial forever begin
    #(HALF);
    if (pd !== 1'b0 && !clock_in_pd) clk = 1'b0;
    else clk = ~clk;
  end

  // ---- expected sequencer outputs after n CLK edges from the release of PD: {pd_a, fs, ready}
  function automatic logic [2:0] expected(input int n);
    return {n < SYNC, n >= SYNC && n < SYNC + FAST, n >= DONE};
  endfunction

  // the outputs just after each CLK edge, for as long as PD stays low
  always @(posedge clk) begin
    int n;
    t_edge = $realtime;
    if (pd === 1'b0) begin
      edges++;
      n = edges;
      #(10);
      if (pd === 1'b0)
        check({dut.pd_a, dut.fs, ready} === expected(n),
               $sformatf("after CLK edge %0d from the release of PD: pd_a fs ready = %b, expected %b",
                         n, {dut.pd_a, dut.fs, ready}, expected(n)));
    end
  end

  // pd_a, FS and READY move only at a CLK edge while PD is low
  always @(dut.pd_a or dut.fs or ready)
    if (started && pd === 1'b0)
      check($realtime - t_edge <= AT_ONCE,
             $sformatf("pd_a fs ready moved to %b %0.1f ns after a rising CLK edge", {dut.pd_a, dut.fs, ready},
                       $realtime - t_edge));

  // edge times of FS and READY in each wake-up
  always @(posedge dut.fs) if (pd === 1'b0) t_fs_rise = $realtime;
  always @(negedge dut.fs) if (pd === 1'b0) t_fs_fall = $realtime;
  always @(posedge ready) if (pd === 1'b0) t_ready_rise = $realtime;
  always @(ready) t_ready = $realtime;
  always @(dut.cmp) t_cmp = $realtime;

  // the gated clock: no edge after READY, none in power-down
  always @(posedge dut.seq.gclk) begin
    gated_edges++;
    check(ready !== 1'b1, "an edge of the gated clock after READY");
    check(pd !== 1'b1, "an edge of the gated clock while PD is high");
  end

  always @(posedge dut.cmp) if (ready === 1'b0 && pd === 1'b0) masked_cmp++;
  always @(posedge hit) hits_seen++;

  // HIT is CMP gated by READY, known at every sample once PD has been asserted
  initial begin
    #(5);
    forever begin
      #(10);
      if (started) begin
        check(hit === 1'b0 || hit === 1'b1, $sformatf("HIT is %b", hit));
        check(ready === 1'b0 || ready === 1'b1, $sformatf("READY is %b", ready));
        if (ready !== 1'b1) check(hit === 1'b0, "HIT high before READY");
        if ($realtime - t_cmp > AT_ONCE && $realtime - t_ready > AT_ONCE)
          check(hit === (dut.cmp & ready), $sformatf("HIT %b but CMP %b and READY %b", hit, dut.cmp, ready));
        if (pd === 1'b1 && clk === 1'b0) check(dut.seq.gclk === 1'b0, "gated clock high in power-down");
      end
    end
  end

  // ---- stimulus helpers
  task automatic ramp_to(input real target);  // 50 ns edges, IN from 10 kOhm
    real start;
    start = vin;
    for (int k = 1; k <= 5; k++) begin
      #(10);
      vin = start + (target - start) * k / 5.0;
    end
  endtask

  task automatic pulse(input real height, input real width);
    ramp_to(LEVEL + height);
    #(width - 50.0);
    ramp_to(LEVEL);
  endtask

  task automatic powered_down(input string where);
    check(dut.pd_a === 1'b1, $sformatf("pd_a %b in power-down %s", dut.pd_a, where));
    check(dut.fs === 1'b0, $sformatf("FS %b in power-down %s", dut.fs, where));
    check(ready === 1'b0, $sformatf("READY %b in power-down %s", ready, where));
    check(hit === 1'b0, $sformatf("HIT %b in power-down %s", hit, where));
    check(dut.cmp === 1'b0, $sformatf("CMP %b in power-down %s", dut.cmp, where));
    check(dut.analog.awake === 1'b0, $sformatf("analog awake in power-down %s", where));
    check(clk === 1'b0 || clock_in_pd, $sformatf("CLK not held low in power-down %s", where));
  endtask

  // PD rises at a time that is no CLK edge: READY, HIT and FS drop and pd_a rises at once
  task automatic raise_pd(input string where);
    pd = 1'b1;
    #(AT_ONCE);
    check(ready === 1'b0, $sformatf("READY %b just after PD rose %s", ready, where));
    check(hit === 1'b0, $sformatf("HIT %b just after PD rose %s", hit, where));
    check(dut.fs === 1'b0, $sformatf("FS %b just after PD rose %s", dut.fs, where));
    check(dut.pd_a === 1'b1, $sformatf("pd_a %b just after PD rose %s", dut.pd_a, where));
    #(2000.0 - AT_ONCE);
    powered_down(where);
  endtask

  // release PD 100 ns after a clock tick, while CLK is held low
  task automatic release_pd();
    real now;
    now = $realtime;
    #(HALF - (now - HALF * $floor(now / HALF)) + 100.0);
    check(clk === 1'b0, "CLK not low at the release of PD");
    edges = 0;
    gated_edges = 0;
    t_fs_rise = -1.0;
    t_fs_fall = -1.0;
    t_ready_rise = -1.0;
    t_release = $realtime;
    pd = 1'b0;
    wakeups++;
  endtask

  task automatic wait_edges(input int n);
    wait (edges >= n);
  endtask

  // after READY: the wake-up's timing and the gated clock's edges
  task automatic judge_wakeup(input string where);
    wait_edges(DONE + 10);
    #(20);
    check(ready === 1'b1, $sformatf("no READY %s", where));
    check(t_ready_rise > 0 && t_ready_rise - t_release <= WAKE_BUDGET,
           $sformatf("READY %0.1f ns after the release of PD %s", t_ready_rise - t_release, where));
    check(t_fs_rise > 0 && t_fs_fall > t_fs_rise && (t_fs_fall - t_fs_rise) - FAST * PERIOD < 1.0 &&
           FAST * PERIOD - (t_fs_fall - t_fs_rise) < 1.0,
           $sformatf("FS high %0.1f ns, not %0d cycles, %s", t_fs_fall - t_fs_rise, FAST, where));
    check(t_fs_fall > 0 && t_ready_rise > t_fs_fall && (t_ready_rise - t_fs_fall) - SETTLE * PERIOD < 1.0 &&
           SETTLE * PERIOD - (t_ready_rise - t_fs_fall) < 1.0,
           $sformatf("READY %0.1f ns after FS opened, not %0d cycles, %s", t_ready_rise - t_fs_fall, SETTLE, where));
    check(gated_edges == DONE, $sformatf("%0d edges of the gated clock, not %0d, %s", gated_edges, DONE, where));
  endtask

  task automatic finish();
    $display("wakeups = %0d", wakeups);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // a sequence that hangs is a failure too
  initial begin
    #(TIMEOUT);
    check(0, "the sequence did not end in time");
    finish();
  end

  // ---- the sequence
  initial begin
    static int step_edges [9] = '{0, 1, 2, 3, 13, 25, 26, 28, 29};
    static real offset;
    pd = 1'bx;
    #(1);
    pd = 1'b1;          // from unknown to high, as while the supplies rise
    started = 1;
    #(2000);
    powered_down("at the start");

    // 1. a whole wake-up: a pulse while READY is low is masked, then hits
    release_pd();
    wait_edges(SYNC + FAST + 1);                      // FS open, READY low, the chain awake
    #(100);
    check(dut.analog.awake === 1'b1, "the analog chain not awake during settle");
    thr = dut.analog.threshold;
    check(thr > 5e-3 && thr < 0.1, $sformatf("threshold %g V", thr));
    pulse(3 * thr, 600.0);
    #(400);
    check(masked_cmp > 0, "CMP did not fire on a pulse during settle, so the mask was not exercised");
    check(hits_seen == 0, "HIT fired before READY");
    judge_wakeup("in the first wake-up");

    hits_seen = 0;
    #(3000);
    thr = dut.analog.threshold;
    fork
      pulse(2 * thr, 2000.0);
      begin
        #(1000);
        check(hit === 1'b1 && dut.cmp === 1'b1, $sformatf("no HIT 1 us into a pulse of twice the threshold"));
      end
    join
    #(1000);
    check(hit === 1'b0 && hits_seen == 1, $sformatf("%0d HIT edges on one pulse, HIT %b 1 us after it", hits_seen, hit));
    #(20000);                                          // BASE back at rest
    pulse(0.5 * thr, 2000.0);
    #(1000);
    check(hits_seen == 1, "HIT on a pulse of half the threshold");

    // 2. PD while HIT is high
    #(20000);
    fork
      pulse(2 * thr, 2000.0);
      begin
        fork
          wait (hit === 1'b1);
          #(1500);
        join_any
        disable fork;
        check(hit === 1'b1, "no HIT on the pulse before PD");
        #(200);
        raise_pd("while HIT is high");
      end
    join
    #(20000);

    // 3. PD raised at every step of the wake-up, in the high and in the low phase of CLK
    foreach (step_edges[s]) begin
      for (int phase = 0; phase < 2; phase++) begin
        release_pd();
        if (step_edges[s] == 0) offset = 50.0;        // before the first edge
        else begin
          wait_edges(step_edges[s]);
          offset = phase ? 330.0 : 130.0;
        end
        #(offset);
        raise_pd($sformatf("%0.0f ns after CLK edge %0d", offset, step_edges[s]));
        if (step_edges[s] == 0) break;
      end
    end

    // 4. PD after READY, then a last clean wake-up
    release_pd();
    judge_wakeup("after PD at every step");
    #(130);
    raise_pd("after READY");
    release_pd();
    judge_wakeup("in the last wake-up");

    // 5. outside the protocol: CLK toggling while PD is high leaves everything cleared and the gated clock low
    raise_pd("before CLK toggles in power-down");
    clock_in_pd = 1;
    gated_edges = 0;
    #(10 * PERIOD);
    powered_down("with CLK toggling");
    check(gated_edges == 0, $sformatf("%0d gated clock edges with CLK toggling in power-down", gated_edges));
    clock_in_pd = 0;
    #(PERIOD);
    finish();
  end
endmodule
