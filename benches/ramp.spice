* the ramp, then IN at 0.7 V: the top of a 200 mV hit on a 0.5 V level
Vin INS 0 pwl(0 {vlevel} {t_ramp} {vlevel} {t_ramp+1u} {v_start} {t_top} {v_start+span} {t_top+1u} {v_start+span} {t_top+1.5u} 0.7)
