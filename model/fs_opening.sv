`timescale 1ns/1ps

// a 200 mV CR-RC hit peaking as fast-settle opens, on the whole model with its sequencer
module fs_opening;

  localparam real LEVEL = 0.35;
  localparam real SHAPING = 0.8e-6;

  real vin;
  logic pd, clk, hit, ready;
  real height, peak, limit_time, t_release;
  real opened, settled;

  stab_model dut (
    .vin     (vin),
    .pd      (pd),
    .clk     (clk),
    .trim    (3'd0),
    .trim_neg(1'b0),
    .hit     (hit),
    .ready   (ready)
  );

  initial clk = 0;
  always #250 clk = (pd === 1'b0) ? ~clk : 1'b0;

  // the pulse peaks at the opening that the plain run found
  initial begin
    real t, x;
    if (!$value$plusargs("height=%f", height)) height = 0.2;
    if (!$value$plusargs("peak=%f", peak)) peak = 0.0;
    if (!$value$plusargs("limit=%f", limit_time)) limit_time = 40e-3;
    t_release = 10e-6;
    vin = LEVEL;
    pd = 1;
    #(t_release * 1e9);
    pd = 0;
    while ($realtime * 1e-9 < limit_time) begin
      t = $realtime * 1e-9;
      x = (t - (peak - SHAPING)) / SHAPING;
      vin = (peak > 0 && x > 0) ? LEVEL + height * x * $exp(1.0 - x) : LEVEL;
      #20;
    end
    $display("recovery_us = failed");
    $finish;
  end

  initial begin
    @(negedge pd);
    @(negedge dut.fs);
    opened = $realtime * 1e-9;
    $display("fs_open_us = %.4f", (opened - t_release) * 1e6);
    #8000;
    $display("base_left_mv = %.3f", (dut.analog.base - LEVEL) * 1e3);
  end

  initial begin
    @(posedge ready);
    $display("ready_us = %.4f", ($realtime * 1e-9 - t_release) * 1e6);
  end

  // BASE back within 1 mV of IN, for good
  initial begin
    settled = -1;
    #((t_release + 13e-6) * 1e9);
    forever begin
      #1000;
      if (dut.analog.base - vin > 1e-3 || vin - dut.analog.base > 1e-3) settled = -1;
      else if (settled < 0) settled = $realtime * 1e-9;
      if (settled > 0 && $realtime * 1e-9 - settled > 100e-6) begin
        $display("recovery_us = %.2f", (settled - t_release) * 1e6);
        $finish;
      end
    end
  end

endmodule
