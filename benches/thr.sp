STAB thr: threshold current at the 15 trim codes, from the block's unit currents
.param thr_mv=50
.include ../spice/stab_bias.spice
.include ../spice/stab_thr.spice
.include iref.spice

.param b0=0 b1=0 b2=0 neg=0

Vdda VDDA 0 {vdd}
Vref SUP 0 {vdd}
Xref SUP IREF bench_iref thr_mv={thr_mv}

* awake throughout; the static pins through 10 kOhm
Vpd PDS 0 0
Rpd PDS PD 10k
Vt0 T0S 0 {b0*vddd}
Rt0 T0S TRIM0 10k
Vt1 T1S 0 {b1*vddd}
Rt1 T1S TRIM1 10k
Vt2 T2S 0 {b2*vddd}
Rt2 T2S TRIM2 10k
Vtn TNS 0 {neg*vddd}
Rtn TNS TRIM_NEG 10k

Xbias VDDA 0 PD VBP VBN PDA PDAB stab_bias
Xthr VDDA 0 IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PDA PDAB VBP VBN T_THR S_THR T_SIG S_SIG stab_thr

* followers and their sources as drawn in the core hold S_THR and S_SIG at a 0.35 V level plus the
* corner's shift; sources in place of R_T and R_S hold T_THR 50 mV above S_THR and T_SIG at S_SIG
Vlevel LEVEL 0 0.35
Rlevel LEVEL GATE 10k
XMIT S_THR VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIS S_SIG VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMFA 0 GATE S_THR S_THR sky130_fd_pr__pfet_01v8_lvt w=39 l=4.3 nf=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
XMFS 0 GATE S_SIG S_SIG sky130_fd_pr__pfet_01v8_lvt w=39 l=4.3 nf=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
Vrt T_THR S_THR 50m
Vrs T_SIG S_SIG 0

.control
* each code's currents come from its own operating point: the plots before it are destroyed, so a failed op
* leaves no current to read and voids the run
setplot const
let threshold = vector(15)
let main = 0
let k = -7
while k le 7
  let magnitude = abs(k)
  let bit2 = floor(magnitude/4)
  let bit1 = floor((magnitude - 4*bit2)/2)
  let bit0 = magnitude - 4*bit2 - 2*bit1
  let negative = k lt 0
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam neg = $&negative
  destroy all
  reset
  op
  let const.threshold[k + 7] = i(vrt) - i(vrs)
  if k eq 0
    let const.main = i(vrt)
  end
  let k = k + 1
end

* steps between neighbouring codes; the unit is bit 0's single unit, from code 0 to +1
let steps = threshold[1,14] - threshold[0,13]
let nominal = mean(steps)
let unit = threshold[8] - threshold[7]
let step_ratio = vecmax(steps) / nominal
let step_na = nominal * 1e9
let unit_na = unit * 1e9
let max_step_units = vecmax(steps) / unit
let min_step_na = vecmin(steps) * 1e9
let main_na = main * 1e9
echo "step_ratio = $&step_ratio"
echo "step_na = $&step_na"
echo "unit_na = $&unit_na"
echo "max_step_units = $&max_step_units"
echo "min_step_na = $&min_step_na"
echo "main_na = $&main_na"
quit
.endc
.end
