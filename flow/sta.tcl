# one corner's Liberty alone, so a generated latency never mixes corners
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design stab_seq
read_spef $::env(STA_RESULTS)/6_final.spef
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
set setup [worst_slack -max]
set hold  [worst_slack -min]
puts [format "sta %s setup_slack_ns = %.4f" $::env(STA_CORNER) $setup]
puts [format "sta %s hold_slack_ns = %.4f" $::env(STA_CORNER) $hold]
exit
