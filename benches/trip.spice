* trip point on a slow ramp: IN rests at vlevel, steps to 20 mV below the expected trip point and climbs at rate
.param vlevel=0.35 rate=0.4e3 span=30m
.param expect_mv={thr_mv + 2*(1-2*neg)*(b0+2*b1+4*b2)}
.param t_rest=15u t_ramp=16u
.param v_start={vlevel + (expect_mv - 20)*1m}
.param t_top={t_ramp + 1u + span/rate}

.meas tran rest_mv find par('(v(xdut.base)-v(in))*1e3') at={t_rest}
.meas tran cross_mv find par('(v(in)-v(xdut.base))*1e3') when v(cmp)=v(half) rise=1 td={t_ramp}
.meas tran trip_mv param='cross_mv + rest_mv'
.meas tran code param='(1-2*neg)*(b0+2*b1+4*b2)'
