STAB model blocks: threshold currents, R_T and R_S, comparator offset and delay, wake-up of I_MAIN
.include ../../spice/stab_bias.spice
.include ../../spice/stab_thr.spice
.include ../../spice/stab_core.spice
.include ../iref.spice

.param thr_mv=50 level=0.35 b0=0 b1=0 b2=0 neg=0
.param step_mv=0 t_step=4u pd_high=0 t_release=1u

Vdda VDDA 0 {vdd}
Vref SUP 0 {vdd}
Xref SUP IREF bench_iref thr_mv={thr_mv}

Vpd PDS 0 pwl(0 {pd_high*vddd} {t_release} {pd_high*vddd} {t_release+2n} 0)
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
Xthr VDDA 0 IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PDA PDAB VBP VBN T_THR_OUT S_THR_OUT T_SIG_OUT S_SIG_OUT stab_thr

* ammeters between the threshold currents and the core
Vat T_THR_OUT T_THR 0
Vas S_THR_OUT S_THR 0
Vbt T_SIG_OUT T_SIG 0
Vbs S_SIG_OUT S_SIG 0

* IN from the 10 kOhm source, BASE held at the level
Vin INS 0 pwl(0 {level} {t_step} {level} {t_step+20n} {level+step_mv*1m})
Rin INS IN 10k
Vbase BASE 0 dc {level} ac 0
Xcore VDDA 0 IN BASE T_THR S_THR T_SIG S_SIG VBP VBN PDA PDAB CMP stab_core

* next stage, and the switching level
Xload CMP READY_HI 0 0 VDDA VDDA CMP_LOAD sky130_fd_sc_hd__and2_0
Vready READY_HI 0 {vddd}
Rh1 VDDA HALF 1Meg
Rh2 HALF 0 1Meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* currents at code 0 and with each bit set alone, of either sign
echo "code i_thr i_sig v_thr v_sig" > currents.txt
foreach code 0 1 2 4 -1 -2 -4
  let magnitude = abs($code)
  let bit2 = floor(magnitude / 4)
  let bit1 = floor((magnitude - 4 * bit2) / 2)
  let bit0 = magnitude - 4 * bit2 - 2 * bit1
  let negative = $code lt 0
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam neg = $&negative
  reset
  op
  let v_thr = v(t_thr) - v(s_thr)
  let v_sig = v(t_sig) - v(s_sig)
  echo "$code $&i(vat) $&i(vbt) $&v_thr $&v_sig" >> currents.txt
  if $code eq 0
    set v_thr0 = "$&v_thr"
  end
end

* offset at code 0: IN swept across the trip point with BASE held
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam neg = 0
reset
let low = 0.35 + $v_thr0 - 0.012
let high = 0.35 + $v_thr0 + 0.012
dc vin $&low $&high 0.0001
meas dc in_coarse find v(in) when v(cmp)=v(half) rise=1
let low = in_coarse - 0.00015
let high = in_coarse + 0.00015
dc vin $&low $&high 0.000002
meas dc in_trip find v(in) when v(cmp)=v(half) rise=1
let trip_dc = in_trip - 0.35
print trip_dc
set trip_dc_value = "$&trip_dc"


* delay against overdrive, from IN at rest to the trip point plus the overdrive
echo "overdrive_mv delay_ns" > delays.txt
foreach overdrive 2 5 10 20 50 100
  let height = $trip_dc_value * 1e3 + $overdrive
  alterparam step_mv = $&height
  reset
  tran 2n 8u
  let t_cmp = 0
  meas tran t_cmp when v(cmp)=v(half) rise=1 td=4u
  let delay_ns = (t_cmp - 4.01u) * 1e9
  echo "$overdrive $&delay_ns" >> delays.txt
end

* BASE's load in the core, at 100 kHz
alterparam step_mv = 0
reset
alter vbase acmag = 1
ac lin 1 100k 100k
let admittance = -i(vbase) / v(base)
let c_base_core = imag(admittance) / (2 * pi * 1e5)
print c_base_core
alter vbase acmag = 0

* I_MAIN from PD release
alterparam pd_high = 1
reset
tran 10n 30u
let i_main = i(vat)
wrdata wake i_main
quit
.endc
.end
