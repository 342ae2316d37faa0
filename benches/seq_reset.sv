`timescale 1ns/1ps
// PD rises from x to 1 from an all-unknown start, as it does while the supplies rise.
module seq_reset_tb;
  logic clk, pd, cmp;
  wire  pd_a, fs, ready, hit;
  int   checks = 0;
  bit   seen_unknown [4];
  bit   started_unknown = 0;
  string names [4] = '{"pd_a", "fs", "ready", "hit"};

  stab_seq dut (.clk(clk), .pd(pd), .cmp(cmp), .pd_a(pd_a), .fs(fs), .ready(ready), .hit(hit));

  task automatic check(input string where);
    logic [3:0] outs;
    outs = {hit, ready, fs, pd_a};
    checks++;
    for (int i = 0; i < 4; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        if (!seen_unknown[i]) $display("unknown %s = %b %s at %0d ns", names[i], outs[i], where, $time);
        seen_unknown[i] = 1;
      end
  endtask

  initial begin
    int unknown;
    clk = 1'bx; pd = 1'bx; cmp = 1'bx;
    #5;
    // the start must really be unknown, or the test proves nothing
    started_unknown = (^{pd_a, fs, ready} === 1'bx);
    pd = 1'b1;
    #20 check("with CLK and CMP unknown");
    #20 check("with CLK and CMP unknown");
    clk = 1'b0; cmp = 1'b0;
    #20 check("with CLK and CMP low");
    repeat (8) begin
      #125 clk = 1'b1; cmp = ~cmp;
      #20 check("with CLK and CMP toggling");
      #105 clk = 1'b0;
      #20 check("with CLK and CMP toggling");
    end
    cmp = 1'bx;
    #20 check("with CMP unknown again");
    unknown = 0;
    foreach (seen_unknown[i]) unknown += seen_unknown[i];
    $display("started_unknown = %0d", started_unknown);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
