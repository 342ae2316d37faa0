.subckt stab VDDA VDDD VSS IN IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PD CLK HIT READY
Xseq VDDD VSS CLK PD CMP PD_A FS READY HIT stab_seq
Xana VDDA VSS IN IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PD_A FS CMP stab_analog

* wire loads: sequencer to analog edge, about 60 um of met2 at 0.1 fF/um
Cw_pd_a PD_A VSS 6f
Cw_fs FS VSS 6f
Cw_cmp CMP VSS 6f
.ends stab
