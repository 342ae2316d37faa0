stab_bias alone: start-up from power-down release and from a supply ramp into the gate loads of its lines
.include ../spice/stab_bias.spice

* gear integration, because trapezoidal ringing in the mos charge currents hides the settling of the supply current
.options method=gear

* gate loads of the blocks on the lines, on supplies of their own: 640 um2 of pfet on VBP (stab_thr 372,
* stab_core 224, stab_filter 40) and 96 um2 of nfet on VBN (stab_core), each as current sources into mid-rail.
* One W = 4, L = 4 unit on each line is measured.
.subckt line_loads SUPPLY MID VBP VBN UNIT_P UNIT_N
XUP UNIT_P VBP SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP1 MID VBP SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=19.5 l=8 nf=1 ad=5.655 as=5.655 pd=39.58 ps=39.58
XLP2 MID VBP SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=19.5 l=8 nf=1 ad=5.655 as=5.655 pd=39.58 ps=39.58
XLP3 MID VBP SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=19.5 l=8 nf=1 ad=5.655 as=5.655 pd=39.58 ps=39.58
XLP4 MID VBP SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=19.5 l=8 nf=1 ad=5.655 as=5.655 pd=39.58 ps=39.58
XUN UNIT_N VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN MID VBN 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends

* release from power-down at 5 us
Vdda VDDA 0 {vdd}
Vpd PD_SOURCE 0 PWL(0 {vddd} 5u {vddd} 5.001u 0)
Rpd PD_SOURCE PD 10k
Xbias VDDA 0 PD VBP VBN PDA PDAB stab_bias
Vload VLOAD 0 {vdd}
Vmid MID 0 {vdd/2}
Vup UNIT_P MID 0
Vun MID UNIT_N 0
Xload VLOAD MID VBP VBN UNIT_P UNIT_N line_loads

* supply ramp from 5 to 15 us with PD low
Vddr VDDR 0 PWL(0 0 5u 0 15u {vdd})
Vmidr MIDR 0 PWL(0 0 5u 0 15u {vdd/2})
Rpdr 0 PDR 10k
Xramp VDDR 0 PDR VBPR VBNR PDAR PDABR stab_bias
Vupr UNIT_PR MIDR 0
Vunr MIDR UNIT_NR 0
Xloadr VDDR MIDR VBPR VBNR UNIT_PR UNIT_NR line_loads

.control
save i(vdda) i(vddr) i(vup) i(vun) i(vupr) i(vunr)
tran 10n 30u 0 20n
let n = length(time) - 1
let t_stop = time[n]

* a sample is bad while the bias supply current or either unit lies outside 2 % of its final value;
* a bias whose units end below 50 nA never started, and is given the whole run
let supply = -i(vdda)
let source = i(vup)
let sink = i(vun)
let bad = (abs(supply - supply[n]) gt 0.02 * abs(supply[n])) + (abs(source - source[n]) gt 0.02 * abs(source[n])) + (abs(sink - sink[n]) gt 0.02 * abs(sink[n]))
let release_us = 1e6 * (vecmax((bad gt 0) * time) - 5u)
if (source[n] lt 50n) | (sink[n] lt 50n)
  let release_us = 1e6 * (t_stop - 5u)
end
let ib_na = sink[n] * 1e9

let supply = -i(vddr)
let source = i(vupr)
let sink = i(vunr)
let bad = (abs(supply - supply[n]) gt 0.02 * abs(supply[n])) + (abs(source - source[n]) gt 0.02 * abs(source[n])) + (abs(sink - sink[n]) gt 0.02 * abs(sink[n]))
let ramp_us = 1e6 * (vecmax((bad gt 0) * time) - 15u)
if (source[n] lt 50n) | (sink[n] lt 50n)
  let ramp_us = 1e6 * (t_stop - 15u)
end

* a bias settled before the ramp ends counts as zero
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
.endc
.end
