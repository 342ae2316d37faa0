`timescale 1ns/1ps

// the trim testbench's schedule on the analog model: wake-up with fast-settle, rest, then a slow ramp per code
module trim_sweep;

  localparam real LEVEL = 0.35;
  localparam real RATE = 0.4e3;
  localparam real SPAN = 30e-3;

  real vin;
  logic pd_a, fs, cmp;
  logic [2:0] trim;
  logic trim_neg;
  real thr_mv;

  stab_analog_model analog (
    .vin     (vin),
    .pd_a    (pd_a),
    .fs      (fs),
    .trim    (trim),
    .trim_neg(trim_neg),
    .cmp     (cmp)
  );

  initial begin
    real expect_mv, rest_mv, cross_mv, start, t_top;
    if (!$value$plusargs("thr_mv=%f", thr_mv)) thr_mv = 50.0;
    for (int code = -7; code <= 7; code++) begin
      trim = (code < 0) ? -code : code;
      trim_neg = code < 0;
      vin = LEVEL;
      pd_a = 1;
      fs = 1;
      #500;
      pd_a = 0;
      #12000;
      fs = 0;
      #2500;
      rest_mv = (analog.base - vin) * 1e3;

      // nominal 2 mV steps set where the ramp starts, as in the transistor bench
      expect_mv = thr_mv + 2.0 * code;
      start = LEVEL + (expect_mv - 20.0) * 1e-3;
      #1000;
      vin = start;
      #1000;
      cross_mv = 1e9;
      // the ramp goes on past the bench's span, so that a trip point far from its nominal place is still found
      t_top = 3.0 * SPAN / RATE * 1e9;
      for (real t = 0; t <= t_top; t += 10.0) begin
        vin = start + RATE * t * 1e-9;
        #10;
        if (cmp) begin
          cross_mv = (vin - analog.base) * 1e3;
          break;
        end
      end
      if (cross_mv > 1e8) $display("trip_mv = failed");
      else $display("trip_mv = %.4f", cross_mv + rest_mv);
      $display("code = %0d", code);
    end
    $finish;
  end

endmodule
