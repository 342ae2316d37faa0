STAB chatter: twenty pulses topping out within two noise sigmas of the trip point, with seeded noise at IN
.param thr_mv=50
.include ../spice/stab_analog.spice
.include iref.spice
.include analog.spice

* noise at IN from the noise bench at tt: 150 nV/rtHz in band and 234 uV rms at stage 1. Samples held for ts
* give density^2 = 2 sigma^2 ts well past the 2.4 MHz noise bandwidth of stage 1. The samples start at 20 us
* and fall 20.3 ns apart, so none lands on the corner of a PWL source: there the step control fails.
.param density_nv=150 rms_uv=234 ts=20.3n
.param vlevel=0.35 rate=0.6e3 span=30m
.param t_rest=15u t_ramp=16u
.param v_start={vlevel + (thr_mv - 20)*1m}
.param t_top={t_ramp + 1u + span/rate}
.param ramp_on=1 pulses_on=0 noise_on=0 base_mv=50 step_uv=250 spread=0

* pulse schedule, read again by the post script
.param t_first=30u spacing=10u window=5u pulses=20 tau=0.8u

* A slow ramp finds the static trip point. A quiet ladder of pulses 0.25 mV apart then finds the height at which
* this pulse shape trips, which lies above the static point by the comparator's delay. The last run places the
* tops within two noise sigmas of that height and turns the noise on.
Vlevel INR 0 {vlevel}
Vramp INQ INR pwl(0 0 {t_ramp} 0 {t_ramp+1u} {ramp_on*(v_start-vlevel)} {t_top} {ramp_on*(v_start-vlevel+span)} {t_top+1u} 0)
Vnoise INP INQ dc 0 trrandom(2 {ts} 20u {noise_on*density_nv*1e-9/sqrt(2*ts)})

* Each pulse is followed after 5 us by a negative twin of the same area, so the train leaves no baseline
* shift and every top stays where it was placed against the trip point.
.func pulse_shape(x) {u(x)*x*exp(1-x)}
.func top(k) {(base_mv + step_uv*1e-3*k + spread*rms_uv*1e-3*(4*k/(pulses-1) - 2))*1m}
.func pair(k) {top(k)*(pulse_shape((time-t_first-k*spacing)/tau) - pulse_shape((time-t_first-k*spacing-5u)/tau))}
Bpulses INS INP V = pulses_on*(pair(0) + pair(1) + pair(2) + pair(3) + pair(4) + pair(5) + pair(6) + pair(7)
+ + pair(8) + pair(9) + pair(10) + pair(11) + pair(12) + pair(13) + pair(14) + pair(15) + pair(16) + pair(17)
+ + pair(18) + pair(19))

.control
tran 10n 72u
* the control section can't read .param values: 15u and 16u are t_rest and t_ramp, and the pulse schedule
* below repeats t_first, spacing and window
meas tran in_rest find v(in) at=15u
meas tran base_rest find v(xdut.base) at=15u
meas tran in_cross find v(in) when v(cmp)=v(half) rise=1 td=16u
meas tran base_cross find v(xdut.base) when v(cmp)=v(half) rise=1 td=16u
let static = (in_cross - base_cross + base_rest - in_rest) * 1e3
set static_value = $&static

alterparam base_mv = $static_value
alterparam ramp_on = 0
alterparam pulses_on = 1
reset
tran 10n 235u
let first = 20
let k = 19
while k ge 0
  let start = 30u + k * 10u
  let inside = (time ge start) * (time lt start + 5u)
  if vecmax(inside * v(cmp)) gt vecmax(v(half))
    let first = k
  end
  let k = k - 1
end
let pulse = $static_value + 0.25 * (first - 0.5)
set pulse_value = $&pulse

alterparam base_mv = $pulse_value
alterparam step_uv = 0
alterparam spread = 1
alterparam noise_on = 1
reset
set wr_singlescale
set wr_vecnames
tran 10n 235u
wrdata chatter.dat v(cmp)
echo "static_trip_mv = $static_value"
echo "pulse_trip_mv = $pulse_value"
quit
.endc
.end
