`timescale 1ns/1ps

// the filter under a train of hits from 6 ms on, once the opening's pedestal has died away; 2 us hits at
// 10 kHz on a 0.3 V level unless told otherwise
module shift_run;

  real vin;
  logic pd_a, fs, cmp;
  real height, width, period, level, stop, sample;
  int file;
  bit inner;

  stab_analog_model analog (
    .vin     (vin),
    .pd_a    (pd_a),
    .fs      (fs),
    .trim    (3'd0),
    .trim_neg(1'b0),
    .cmp     (cmp)
  );

  initial begin
    string path;
    if (!$value$plusargs("height=%f", height)) height = 50e-3;
    if (!$value$plusargs("width=%f", width)) width = 2e-6;
    if (!$value$plusargs("period=%f", period)) period = 100e-6;
    if (!$value$plusargs("level=%f", level)) level = 0.3;
    if (!$value$plusargs("stop=%f", stop)) stop = 16e-3;
    if (!$value$plusargs("out=%s", path)) path = "base.txt";
    if (!$value$plusargs("sample=%f", sample)) sample = 1e-6;
    inner = $test$plusargs("inner");
    file = $fopen(path, "w");
    vin = level;
    pd_a = 1;
    fs = 1;
    #500;
    pd_a = 0;
    #12000;
    fs = 0;
    #5987500;
    while ($realtime * 1e-9 < stop) begin
      vin = level + height;
      #(width * 1e9);
      vin = level;
      #((period - width) * 1e9);
    end
    $fclose(file);
    $finish;
  end

  // BASE every sample (1 us unless told) once fast-settle has opened, with X and GATE's excess under +inner
  initial begin
    #50000;
    forever begin
      if (inner)
        $fwrite(file, "%.9e %.9e %.9e %.9e\n", $realtime * 1e-9, analog.base, analog.x, analog.gate_excess);
      else
        $fwrite(file, "%.9e %.9e\n", $realtime * 1e-9, analog.base);
      #(sample * 1e9);
    end
  end

endmodule
