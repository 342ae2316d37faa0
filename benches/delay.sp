STAB delay: IN to CMP for a step from rest to 10 mV above the trip point
.param thr_mv=50
.include ../spice/stab_analog.spice
.include iref.spice
.include analog.spice
.include trip.spice

.param ramp_on=1 step_mv=0

* a first run finds the trip point on the ramp, a second steps IN at 20 us with a 20 ns edge
Vlevel INR 0 {vlevel}
Vramp INQ INR pwl(0 0 {t_ramp} 0 {t_ramp+1u} {ramp_on*(v_start-vlevel)} {t_top} {ramp_on*(v_start-vlevel+span)} {t_top+1u} 0)
Vstep INS INQ pwl(0 0 20u 0 20.02u {step_mv*1m})

.control
tran 10n 96u
* the control section can't read .param values: 15u and 16u are t_rest and t_ramp of the trip point
meas tran in_rest find v(in) at=15u
meas tran base_rest find v(xdut.base) at=15u
meas tran in_cross find v(in) when v(cmp)=v(half) rise=1 td=16u
meas tran base_cross find v(xdut.base) when v(cmp)=v(half) rise=1 td=16u
let overdriven = (in_cross - base_cross + base_rest - in_rest)*1e3 + 10
alterparam ramp_on = 0
alterparam step_mv = $&overdriven
reset
tran 10n 23u
meas tran t_cmp when v(cmp)=v(half) rise=1 td=20u
let tpd_ns = (t_cmp - 20.01u)*1e9
print tpd_ns

* vdda current with cmp low before the step and high after it
meas tran vdda_low avg i(vdda) from=18u to=19.9u
meas tran vdda_high avg i(vdda) from=21.5u to=23u
let idd_step_na = (vdda_low - vdda_high)*1e9
print idd_step_na
quit
.endc
.end
