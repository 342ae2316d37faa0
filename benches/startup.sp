stab_bias start-up from power-down release and from a supply ramp
.include ../spice/stab_bias.spice
.include ../spice/stab_thr.spice
.include ../spice/stab_core.spice
.include ../spice/stab_filter.spice
.include iref.spice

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

* the real line loads: every block that hangs on the bias, on supplies of their own so that
* the bias supply current is the block current alone, with IREF = 50 nA, IN resting at 0.35 V and FS
* closed, as the sequencer holds it through the first 12 us of a wake-up
Vload VLOAD 0 {vdd}
Vloadr VLOADR 0 PWL(0 0 {t_ramp} 0 {t_ramp+ramp} {vdd})
Vrefs SUP 0 {vdd}
Vinf INF 0 0.35
Xref SUP IREF bench_iref thr_mv=10
Xthr VLOAD 0 IREF 0 0 0 0 PDA PDAB VBP VBN T_MAIN S_THR T_SIG S_SIG stab_thr
Vmain T_MAIN T_THR 0
Xcore VLOAD 0 INF BASEF T_THR S_THR T_SIG S_SIG VBP VBN PDA PDAB CMP stab_core
Xfilter VLOAD 0 INF BASEF VLOAD PDA PDAB VBP VBN stab_filter
Xrefr SUP IREFR bench_iref thr_mv=10
Xthrr VLOADR 0 IREFR 0 0 0 0 PDAR PDABR VBPR VBNR T_THRR S_THRR T_SIGR S_SIGR stab_thr
Xcorer VLOADR 0 INF BASEFR T_THRR S_THRR T_SIGR S_SIGR VBPR VBNR PDAR PDABR CMPR stab_core
Xfilterr VLOADR 0 INF BASEFR VLOADR PDAR PDABR VBPR VBNR stab_filter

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
save i(vdda) i(vddr) i(vmain) i(vmp) i(vmn) i(vmpr) i(vmnr)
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

* recovery of I_MAIN to within 1 % after release
let main = i(vmain)
let bad = abs(main - main[n]) gt 0.01 * abs(main[n])
let imain_us = 1e6 * (vecmax(bad * time) - t_release)
if main[n] lt 25n
  let imain_us = 1e6 * (t_stop - t_release)
end
let imain_na = main[n] * 1e9

* and to within 0.5 %, the share of the threshold that the reference may still owe when fast-settle ends
let bad = abs(main - main[n]) gt 0.005 * abs(main[n])
let imain_half_percent_us = 1e6 * (vecmax(bad * time) - t_release)
if main[n] lt 25n
  let imain_half_percent_us = 1e6 * (t_stop - t_release)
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
echo "imain_us = $&imain_us"
echo "imain_half_percent_us = $&imain_half_percent_us"
echo "imain_na = $&imain_na"
.endc
.end
