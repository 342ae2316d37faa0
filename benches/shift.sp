STAB shift: steady baseline shift under 50 mV, 2 us hits at 10 kHz on a 0.3 V level
.include ../spice/stab_bias.spice
.include ../spice/stab_filter.spice

.param level=0.3 height=50m width=2u period=100u t_first=20u
.param linear={height*width/period}

Vdda VDDA 0 {vdd}
Vpd PDS 0 0
Rpd PDS PD 10k
Vfs FSS 0 0
Rfs FSS FS 10k

* the filter under hits, beside an undisturbed twin that gives the level to compare against
Vhit INS 0 pulse({level} {level+height} {t_first} 20n 20n {width-20n} {period})
Rhit INS IN 10k
Xbias VDDA 0 PD VBP VBN PDA PDAB stab_bias
Xhit VDDA 0 IN BASE FS PDA PDAB VBP VBN stab_filter

Vrest INS_REST 0 {level}
Rrest INS_REST IN_REST 10k
Xbias_rest VDDA 0 PD VBP_REST VBN_REST PDA_REST PDAB_REST stab_bias
Xrest VDDA 0 IN_REST BASE_REST FS PDA_REST PDAB_REST VBP_REST VBN_REST stab_filter

* the linear estimate height * width / period as a node voltage, for the control section
Vlinear LINEAR 0 {linear}

* the core's follower gate on BASE, about 40 fF
Cload BASE 0 40f
Cload_rest BASE_REST 0 40f

* BASE starts at the linear estimate, so the run needs a few tau_F to settle and not the whole climb
.ic v(base)={level+linear}

.control
save v(base) v(base_rest) v(linear)
* a 50 ns step limit, or the flat top of a 0.1 us hit is taken in one step
tran 20n 8.02m 0 50n
meas tran base_mean avg v(base) from=7.92m to=8.02m
meas tran rest_mean avg v(base_rest) from=7.92m to=8.02m
meas tran earlier_mean avg v(base) from=5.92m to=6.02m
let shift_mv = (base_mean - rest_mean) * 1e3
let drift_mv = (base_mean - earlier_mean) * 1e3
let linear_mv = v(linear)[0] * 1e3
echo "shift_mv = $&shift_mv"
echo "linear_mv = $&linear_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
