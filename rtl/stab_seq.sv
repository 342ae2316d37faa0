module stab_seq #(
  parameter int FAST_CYCLES   = 24,
  parameter int SETTLE_CYCLES = 4
) (
  input  logic clk,
  input  logic pd,
  input  logic cmp,
  output logic pd_a,
  output logic fs,
  output logic ready,
  output logic hit
);

  localparam int DONE = FAST_CYCLES + SETTLE_CYCLES;
  localparam int WIDTH = $clog2(DONE + 1);

  logic             gclk;
  logic [1:0]       sync;
  logic [WIDTH-1:0] count;

  // clock stops after READY and while PD is high
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk),
    .GATE(~(ready | pd)),
    .GCLK(gclk)
  );

  // release of PD
  always_ff @(posedge gclk or posedge pd)
    if (pd) sync <= '0;
    else    sync <= {sync[0], 1'b1};

  // wake-up state
  always_ff @(posedge gclk or posedge pd)
    if (pd)                            count <= '0;
    else if (sync[1] && count < DONE)  count <= count + 1'b1;

  // compares against constants that decode on one changing bit each
  assign pd_a  = ~sync[1];
  assign fs    = sync[1] && count < FAST_CYCLES;
  assign ready = count >= DONE;
  assign hit   = cmp & ready;

endmodule
