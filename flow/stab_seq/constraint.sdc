current_design stab_seq

set clk_period 500.0
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# PD (asynchronous clear and clock-gate enable) and CMP (the comparator, gated to HIT) arrive at the
# budget after the CLK edge, and the outputs must be stable that long before the next one
set_input_delay  $io_delay -clock clk [list [get_ports pd] [get_ports cmp]]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5 % on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
