STAB filter: time constant of the baseline filter from a 10 mV input step at 0.2 and 0.5 V
.include ../spice/stab_bias.spice
.include ../spice/stab_filter.spice

.param step=10m t_step=10u

Vdda VDDA 0 {vdd}
Vpd PDS 0 0
Rpd PDS PD 10k
Vfs FSS 0 0
Rfs FSS FS 10k

* one filter and its own bias at each level
Vlow INS_LOW 0 pwl(0 0.2 {t_step} 0.2 {t_step+20n} {0.2+step})
Rlow INS_LOW IN_LOW 10k
Xbias_low VDDA 0 PD VBP_LOW VBN_LOW PDA_LOW PDAB_LOW stab_bias
Xlow VDDA 0 IN_LOW BASE_LOW FS PDA_LOW PDAB_LOW VBP_LOW VBN_LOW stab_filter

Vhigh INS_HIGH 0 pwl(0 0.5 {t_step} 0.5 {t_step+20n} {0.5+step})
Rhigh INS_HIGH IN_HIGH 10k
Xbias_high VDDA 0 PD VBP_HIGH VBN_HIGH PDA_HIGH PDAB_HIGH stab_bias
Xhigh VDDA 0 IN_HIGH BASE_HIGH FS PDA_HIGH PDAB_HIGH VBP_HIGH VBN_HIGH stab_filter

* the core's follower gate on BASE, about 40 fF
Cload_low BASE_LOW 0 40f
Cload_high BASE_HIGH 0 40f

.control
save v(in_low) v(base_low) v(in_high) v(base_high)
tran 1u 4.5m 0 10u

* tau is the time BASE takes to cover 63.2 % of the step that IN made
meas tran base0_low find v(base_low) at=9u
meas tran in1_low find v(in_low) at=20u
let target_low = base0_low + 0.632 * (in1_low - base0_low)
meas tran cross_low when v(base_low)=$&target_low rise=1 td=10u
let tau_low = (cross_low - 10.01u) * 1e3
echo "tau_ms = $&tau_low"

meas tran base0_high find v(base_high) at=9u
meas tran in1_high find v(in_high) at=20u
let target_high = base0_high + 0.632 * (in1_high - base0_high)
meas tran cross_high when v(base_high)=$&target_high rise=1 td=10u
let tau_high = (cross_high - 10.01u) * 1e3
echo "tau_ms = $&tau_high"
.endc
.end
