stab_bias start-up from power-down release and from a supply ramp
.include ../spice/stab_bias.spice

* gear integration, because trapezoidal ringing in the mos charge currents
* hides the settling of the supply current
.options method=gear

.param t_release=5u t_ramp=5u ramp=10u

* release from power-down
Vdda VDDA 0 {vdd}
Vpd PD_SOURCE 0 PWL(0 {vddd} {t_release} {vddd} {t_release+1n} 0)
Rpd PD_SOURCE PD 10k
Xbias VDDA 0 PD VBP VBN PDA PDAB stab_bias

* supply ramp with pd low
Vddr VDDR 0 PWL(0 0 {t_ramp} 0 {t_ramp+ramp} {vdd})
Vpdr PDR_SOURCE 0 0
Rpdr PDR_SOURCE PDR 10k
Xramp VDDR 0 PDR VBPR VBNR PDAR PDABR stab_bias

* line loads
* replica gates of about 2 pF on vbp and 1 pF on vbn, on their own supplies so that
* the bias supply current is the block current alone
Vload VLOAD 0 {vdd}
Vloadr VLOADR 0 PWL(0 0 {t_ramp} 0 {t_ramp+ramp} {vdd})
XLP VLOAD VBP VLOAD VLOAD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLN 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=17 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLPR VLOADR VBPR VLOADR VLOADR sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLNR 0 VBNR 0 0 sky130_fd_pr__nfet_01v8 w=10 l=17 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* unit sources on both lines into mid-rail
Vmidr MIDR 0 PWL(0 0 {t_ramp} 0 {t_ramp+ramp} {vdd/2})
Vmp MP 0 {vdd/2}
Vmn MN 0 {vdd/2}
Vmpr MPR MIDR 0
Vmnr MNR MIDR 0
XUP MP VBP VLOAD VLOAD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUN MN VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUPR MPR VBPR VLOADR VLOADR sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUNR MNR VBNR 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save i(vdda) i(vddr) i(vmp) i(vmn) i(vmpr) i(vmnr)
tran 10n 40u 0 20n

let t_release = 5u
let t_ramp_end = 15u
let n = length(time) - 1
let t_stop = time[n]

* power-down current before release
let release_current = -i(vdda)
meas tran pd_avg avg release_current from=3u to=4.9u
let pd_na = pd_avg * 1e9

* settling of the block current and both unit sources
* a sample is bad while any of the three lies outside 2 % of its final value, and a bias whose
* unit sources end below 50 nA never started, so it is given the whole run
let supply = -i(vdda)
let source = i(vmp)
let sink = -i(vmn)
let bad = (abs(supply - supply[n]) gt 0.02 * abs(supply[n])) + (abs(source - source[n]) gt 0.02 * abs(source[n])) + (abs(sink - sink[n]) gt 0.02 * abs(sink[n]))
let release_us = 1e6 * (vecmax((bad gt 0) * time) - t_release)
if (source[n] lt 50n) | (sink[n] lt 50n)
  let release_us = 1e6 * (t_stop - t_release)
end
let ib_na = sink[n] * 1e9

let supply = -i(vddr)
let source = i(vmpr)
let sink = -i(vmnr)
let bad = (abs(supply - supply[n]) gt 0.02 * abs(supply[n])) + (abs(source - source[n]) gt 0.02 * abs(source[n])) + (abs(sink - sink[n]) gt 0.02 * abs(sink[n]))
let ramp_us = 1e6 * (vecmax((bad gt 0) * time) - t_ramp_end)
if (source[n] lt 50n) | (sink[n] lt 50n)
  let ramp_us = 1e6 * (t_stop - t_ramp_end)
end

* a bias settled before the ramp ends counts as zero
if release_us lt 0
  let release_us = 0
end
if ramp_us lt 0
  let ramp_us = 0
end
let settle_us = release_us
if ramp_us gt release_us
  let settle_us = ramp_us
end

echo "release_us = $&release_us"
echo "ramp_us = $&ramp_us"
echo "settle_us = $&settle_us"
echo "ib_na = $&ib_na"
echo "pd_na = $&pd_na"
.endc
.end
