STAB level: trip points against the input's resting level, a half-rate ramp, and headroom at code +7
.param thr_mv=50
.include ../spice/stab_analog.spice
.include iref.spice
.include analog.spice
.include trip.spice
.include ramp.spice


.meas tran level_mv param='vlevel*1e3'
.meas tran rate_mv_us param='rate*1e-3'
.meas tran head_thr_mv find par('(v(vdda)-v(xdut.t_thr))*1e3') when v(cmp)=v(half) rise=1 td={t_ramp}
.meas tran head_sig_mv find par('(v(vdda)-v(xdut.s_sig))*1e3') at={t_top+4u}

.control
foreach level 0.2 0.3 0.4 0.5
  alterparam vlevel = $level
  reset
  tran 10n 96u
end
alterparam vlevel = 0.3
alterparam rate = 0.2e3
alterparam span = 40m
reset
tran 10n 222u
alterparam rate = 0.4e3
alterparam span = 30m
alterparam vlevel = 0.5
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
reset
tran 10n 96u
quit
.endc
.end
