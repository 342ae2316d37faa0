STAB core: IN to CMP for a step from rest to 10 mV above the trip point, the core with its bias and threshold current
.param thr_mv=50
.include ../spice/stab_bias.spice
.include ../spice/stab_thr.spice
.include iref.spice

.param vlevel=0.35 rate=0.6e3 span=30m
.param t_rest=15u t_ramp=16u
.param v_start={vlevel + (thr_mv - 20)*1m}
.param t_top={t_ramp + 1u + span/rate}
.param ramp_on=1 step_mv=0

Vdda VDDA 0 {vdd}
Vref SUP 0 {vdd}
Xref SUP IREF bench_iref thr_mv={thr_mv}

* awake from the start, because at ss_cold the bias in power-down finds no DC operating point at gmin = 1e-15
Vlow LOW 0 0
Rpd LOW PD 10k
Rt0 LOW TRIM0 10k
Rt1 LOW TRIM1 10k
Rt2 LOW TRIM2 10k
Rtn LOW TRIM_NEG 10k

Xbias VDDA 0 PD VBP VBN PDA PDAB stab_bias
Xthr VDDA 0 IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PDA PDAB VBP VBN T_THR S_THR T_SIG S_SIG stab_thr
Xdut VDDA 0 IN BASE T_THR S_THR T_SIG S_SIG VBP VBN PDA PDAB CMP stab_core

* BASE rests at the input's level through 10 kOhm in place of the filter. A first run finds the trip point on a
* slow ramp of IN, and a second steps IN at 20 us with a 20 ns edge.
Vlevel INR 0 {vlevel}
Rbase INR BASE 10k
Vramp INQ INR pwl(0 0 {t_ramp} 0 {t_ramp+1u} {ramp_on*(v_start-vlevel)} {t_top} {ramp_on*(v_start-vlevel+span)} {t_top+1u} 0)
Vstep INS INQ pwl(0 0 20u 0 20.02u {step_mv*1m})
Rin INS IN 10k

* next stage: the sequencer's HIT gate, and the comparator's switching level for the measures
Xload CMP READY_HI 0 0 VDDA VDDA CMP_LOAD sky130_fd_sc_hd__and2_0
Vready READY_HI 0 {vddd}
Rh1 VDDA HALF 1Meg
Rh2 HALF 0 1Meg

.control
tran 10n 72u
* the control section can't read .param values: 15u and 16u are t_rest and t_ramp
meas tran in_rest find v(in) at=15u
meas tran base_rest find v(base) at=15u
meas tran in_cross find v(in) when v(cmp)=v(half) rise=1 td=16u
meas tran base_cross find v(base) when v(cmp)=v(half) rise=1 td=16u
let overdriven = (in_cross - base_cross + base_rest - in_rest)*1e3 + 10
let trip_mv = overdriven - 10
print trip_mv
alterparam ramp_on = 0
alterparam step_mv = $&overdriven
reset
tran 10n 23u
meas tran t_cmp when v(cmp)=v(half) rise=1 td=20u
let tpd_ns = (t_cmp - 20.01u)*1e9
print tpd_ns
quit
.endc
.end
