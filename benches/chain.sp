STAB chain: wake-up, power, power-down current and detection at one threshold
.include ../spice/stab.spice
.include ../spice/stab_analog.spice
.include iref.spice

.param thr_mv=50
.param vlevel=0.35
.param t_release=10u t_first=40u t_below=40u t_above=55u t_far=70u t_after=90u
.param t_window=8u t_final=112u t_stop=119u
.param tau=0.8u
.param a_below={0.6*thr_mv*1m}
.param a_above={max(thr_mv+5, 1.25*thr_mv)*1m}
.param a_far=0.2

* review cases, off in the sign-off runs: a 200 mV pulse peaking as FS opens, and CLK running in power-down
.param a_open=0 t_open=22u clk_in_pd=0

* supplies; the reference has its own, so IREF is counted at its pin
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vref SUP 0 {vdd}
Xref SUP IREF_SRC bench_iref thr_mv={thr_mv}
Viref IREF_SRC IREF 0

* shaped CR-RC pulses on a resting level, through the shaper's 10 kOhm
Bin INS 0 V = vlevel
+ + a_below*pulse_shape((time-t_below)/tau) + a_above*pulse_shape((time-t_above)/tau)
+ + a_far*pulse_shape((time-t_far)/tau) + a_above*pulse_shape((time-t_after)/tau)
+ + {a_open}*pulse_shape((time-t_open)/tau)
.func pulse_shape(x) {u(x)*x*exp(1-x)}
Rin INS IN 10k

* static trim at code 0
Vtrim TRIMS 0 0
Rt0 TRIMS TRIM0 10k
Rt1 TRIMS TRIM1 10k
Rt2 TRIMS TRIM2 10k
Rtn TRIMS TRIM_NEG 10k

* power-down, then the clock from release
Vpd PDS 0 pwl(0 {vddd} {t_release} {vddd} {t_release+2n} 0)
Rpd PDS PD 10k
Vclk CLKS 0 pulse(0 {vddd} {(1-clk_in_pd)*t_release+0.25u} 2n 2n 248n 500n)
Rclk CLKS CLK 1k

Xdut VDDA VDDD 0 IN IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PD CLK HIT READY stab

* next stage on each output
Xload_hit HIT 0 0 VDDD VDDD HIT_B sky130_fd_sc_hd__inv_1
Xload_ready READY 0 0 VDDD VDDD READY_B sky130_fd_sc_hd__inv_1

.tran 5n {t_stop}

* supply currents, in power-down (CLK stopped) and awake with hits
.meas tran vdda_pd avg i(Vdda) from=2u to=9.5u
.meas tran vddd_pd avg i(Vddd) from=2u to=9.5u
.meas tran vdda_on avg i(Vdda) from={t_first} to={t_final}
.meas tran vddd_on avg i(Vddd) from={t_first} to={t_final}
.meas tran iref_on avg i(Viref) from={t_first} to={t_final}
.meas tran idd_pd_na param='-(vdda_pd+vddd_pd)*1e9'
.meas tran idda_pd_na param='-vdda_pd*1e9'
.meas tran iddd_pd_na param='-vddd_pd*1e9'
.meas tran idda_ua param='-vdda_on*1e6'
.meas tran iddd_ua param='-vddd_on*1e6'
.meas tran iref_na param='iref_on*1e9'
.meas tran power_uw param='(-vdda_on*vdd - vddd_on*vddd + iref_on*vdd)*1e6'

* baseline move left by the 200 mV hit, read just before the pulse 20 us after it
.meas tran base_rest find v(xdut.xana.base) at={t_far-1u}
.meas tran base_hit find v(xdut.xana.base) at={t_after-1u}
.meas tran base_shift_mv param='abs(base_hit-base_rest)*1e3'

.control
set wr_singlescale
set wr_vecnames
run
wrdata chain.dat v(xdut.xana.t_thr) v(xdut.xana.t_sig) v(xdut.xana.base) v(in) v(ready) v(hit) v(xdut.xana.s_thr) i(viref) v(xdut.fs)
quit
.endc
.end
