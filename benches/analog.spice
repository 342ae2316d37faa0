* analog chain awake, with the bench reference, power-down released at t_release and fast-settle held to t_open
.param t_release=0.5u t_open=12.5u
.param b0=0 b1=0 b2=0 neg=0

Vdda VDDA 0 {vdd}
Vref SUP 0 {vdd}
Xref SUP IREF bench_iref thr_mv={thr_mv}

Vpd PDS 0 pwl(0 {vddd} {t_release} {vddd} {t_release+2n} 0)
Rpd PDS PD 10k
Vfs FSS 0 pwl(0 0 {t_release} 0 {t_release+2n} {vddd} {t_open} {vddd} {t_open+2n} 0)
Rfs FSS FS 10k
Vt0 T0S 0 {b0*vddd}
Rt0 T0S TRIM0 10k
Vt1 T1S 0 {b1*vddd}
Rt1 T1S TRIM1 10k
Vt2 T2S 0 {b2*vddd}
Rt2 T2S TRIM2 10k
Vtn TNS 0 {neg*vddd}
Rtn TNS TRIM_NEG 10k

Rin INS IN 10k
Xdut VDDA 0 IN IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PD FS CMP stab_analog

* next stage: the sequencer's HIT gate, and the comparator's switching level for the measures
Xload CMP READY_HI 0 0 VDDA VDDA CMP_LOAD sky130_fd_sc_hd__and2_0
Vready READY_HI 0 {vddd}
Rh1 VDDA HALF 1Meg
Rh2 HALF 0 1Meg
