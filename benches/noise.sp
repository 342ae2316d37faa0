STAB noise: input-referred noise of the analog chain awake, with stage 1 balanced at its trip point
.param thr_mv=10
.param vlevel=0.35
.include ../spice/stab_analog.spice
.include iref.spice

* KLU gives wrong noise, so the sparse solver is named here and the log says which one ran. The share of R_S
* and R_T is read on the schematic, where their instances keep their names (see the failure log).
.option sparse

* the chain awake and at rest, as static levels so that the operating point is the awake one
Vdda VDDA 0 {vdd}
Vref SUP 0 {vdd}
Xref SUP IREF bench_iref thr_mv={thr_mv}
Vpd PDS 0 0
Rpd PDS PD 10k
Vfs FSS 0 0
Rfs FSS FS 10k

* code -5 with TRIM_NEG cancels most of the 10 mV threshold, and thr_mv is then searched so that stage 1
* is balanced with IN at BASE, which the pseudo-resistor enforces at DC
Vt0 T0S 0 {vddd}
Rt0 T0S TRIM0 10k
Vt1 T1S 0 0
Rt1 T1S TRIM1 10k
Vt2 T2S 0 {vddd}
Rt2 T2S TRIM2 10k
Vtn TNS 0 {vddd}
Rtn TNS TRIM_NEG 10k

Vin INS 0 dc {vlevel} ac 1
Rin INS IN 10k
Xdut VDDA 0 IN IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PD FS CMP stab_analog

* next stage
Xload CMP READY_HI 0 0 VDDA VDDA CMP_LOAD sky130_fd_sc_hd__and2_0
Vready READY_HI 0 {vddd}

.control
* balance stage 1 by bisection on thr_mv
let low = 4
let high = 16
let step = 0
while step lt 24
  let middle = (low + high) / 2
  alterparam thr_mv = $&middle
  reset
  op
  if v(xdut.xcore.stage1_thr) gt v(xdut.xcore.stage1_sig)
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
set balance_value = $&middle

* gain from the source to the stage 1 output, read at 100 kHz, where BASE no longer follows IN
ac lin 1 100k 100k
let gain = abs(v(xdut.xcore.stage1_thr) - v(xdut.xcore.stage1_sig))
set gain_value = $&gain

* output noise over the band that matters for a pulse of about 1 us
noise v(xdut.xcore.stage1_thr, xdut.xcore.stage1_sig) vin dec 20 1k 100meg 1
let in_rms_uv = onoise_total / $gain_value * 1e6
let source_uv = "onoise_total_rin" / $gain_value * 1e6
set in_rms_value = $&in_rms_uv
set source_value = $&source_uv


echo "thr_balance_mv = $balance_value"
echo "gain = $gain_value"
echo "in_rms_uv = $in_rms_value"
echo "source_uv = $source_value"
quit
.endc
.end
