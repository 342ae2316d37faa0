`timescale 1ns/1ps

module stab_records_tb;

  localparam real CLK_HALF_NS = 250.0;
  localparam real STEP_NS = 10.0;
  localparam int MAX_PULSES = 200000;

  real vin;
  logic pd;
  logic clk;
  logic [2:0] trim;
  logic trim_neg;
  wire hit;
  wire ready;

  stab_model dut (
    .vin     (vin),
    .pd      (pd),
    .clk     (clk),
    .trim    (trim),
    .trim_neg(trim_neg),
    .hit     (hit),
    .ready   (ready)
  );

  // stimulus settings, in seconds and volts
  real level, release_time, stop, width, edge_time, shaping, sample;
  int crrc, count, out, code, negative;
  string events_path, out_path;
  real start_at [0:MAX_PULSES-1];
  real height [0:MAX_PULSES-1];

  // CR-RC shape of unit peak at x = 1
  function automatic real shape(input real x);
    return (x <= 0.0) ? 0.0 : x * $exp(1.0 - x);
  endfunction

  function automatic real pulse(input int index, input real t);
    real local_time;
    local_time = t - start_at[index];
    if (local_time <= 0.0) return 0.0;
    if (crrc) return height[index] * shape(local_time / shaping);
    if (local_time < edge_time) return height[index] * local_time / edge_time;
    if (local_time < width) return height[index];
    if (local_time < width + edge_time) return height[index] * (1.0 - (local_time - width) / edge_time);
    return 0.0;
  endfunction

  function automatic real span();
    return crrc ? 15.0 * shaping : width + edge_time;
  endfunction

  task automatic read_events();
    int file, read;
    real when, value;
    file = $fopen(events_path, "r");
    if (file == 0) $fatal(1, "no event file %s", events_path);
    count = 0;
    while (!$feof(file)) begin
      read = $fscanf(file, "%f %f\n", when, value);
      if (read != 2) begin
        if ($feof(file)) break;
        $fatal(1, "unreadable line in %s", events_path);
      end
      if (count >= MAX_PULSES) $fatal(1, "more than %0d pulses in %s", MAX_PULSES, events_path);
      if (count > 0 && when < start_at[count-1]) $fatal(1, "pulse times in %s are not in order", events_path);
      start_at[count] = when;
      height[count] = value;
      count++;
    end
    $fclose(file);
  endtask

  initial begin
    if (!$value$plusargs("events=%s", events_path)) $fatal(1, "no +events=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("level=%f", level)) level = 0.35;
    if (!$value$plusargs("release=%f", release_time)) release_time = 10e-6;
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "no +stop=SECONDS");
    if (!$value$plusargs("crrc=%d", crrc)) crrc = 0;
    if (!$value$plusargs("width=%f", width)) width = 2e-6;
    if (!$value$plusargs("edge=%f", edge_time)) edge_time = 20e-9;
    if (!$value$plusargs("shaping=%f", shaping)) shaping = 0.8e-6;
    if (!$value$plusargs("sample=%f", sample)) sample = 0.0;
    if (!$value$plusargs("code=%d", code)) code = 0;
    negative = code < 0;
    trim = negative ? -code : code;
    trim_neg = negative;
    read_events();
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_path);
    vin = level;
  end

  // power-down while the supplies rise, then release; PD must rise from x for the registers to clear
  initial begin
    pd = 1'bx;
    clk = 0;
    #1 pd = 1;
    #(release_time * 1e9 - 1) pd = 0;
  end

  always begin
    #(CLK_HALF_NS);
    clk = (pd === 1'b0) ? ~clk : 1'b0;
  end

  // next time the input changes: 10 ns steps on edges and through CR-RC pulses, else the next corner
  function automatic real next_change(input int first, input real now);
    real next, local_time;
    int index;
    next = stop;
    for (index = first; index < count && start_at[index] <= now; index++) begin
      local_time = now - start_at[index];
      if (crrc || local_time < edge_time || local_time >= width) return now + STEP_NS * 1e-9;
      if (start_at[index] + width < next) next = start_at[index] + width;
    end
    if (index < count && start_at[index] < next) next = start_at[index];

    // a corner that rounds onto the present picosecond would loop at zero delay, so step past it
    if (next < now + 1e-12) next = now + STEP_NS * 1e-9;
    return next;
  endfunction

  // input: the level plus every pulse still running
  initial begin
    int first;
    real now, next, sum;
    #0;
    first = 0;
    forever begin
      now = $realtime * 1e-9;
      while (first < count && start_at[first] + span() <= now) first++;
      sum = level;
      for (int index = first; index < count && start_at[index] <= now; index++) sum += pulse(index, now);
      vin = sum;
      next = next_change(first, now);
      if (next >= stop) begin
        #((stop - now) * 1e9);
        $fwrite(out, "end %.9e\n", stop);
        $fclose(out);
        $finish;
      end
      #((next - now) * 1e9);
    end
  end

  // records: readiness, every HIT edge, the state at each pulse start and BASE at a fixed interval
  always @(posedge ready) $fwrite(out, "ready %.9e\n", $realtime * 1e-9);
  always @(posedge hit) $fwrite(out, "hit %.9e\n", $realtime * 1e-9);

  initial begin
    #0;
    for (int index = 0; index < count; index++) begin
      #(start_at[index] * 1e9 - $realtime);
      $fwrite(out, "pulse %.9e %.9e %.9e\n", $realtime * 1e-9, dut.analog.base,
              dut.analog.threshold + dut.analog.v_offset);
    end
  end

  initial begin
    #0;
    if (sample > 0.0)
      forever begin
        #(sample * 1e9);
        $fwrite(out, "base %.9e %.9e\n", $realtime * 1e-9, dut.analog.base);
      end
  end

endmodule
