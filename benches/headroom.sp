STAB headroom: the I_MAIN and I_BAL sources at IREF = 300 nA, code +7, on the 0.2 and 0.5 V levels
.param thr_mv=60
.include ../spice/stab_analog.spice
.include iref.spice
.include analog.spice
.include trip.spice
.include ramp.spice

* copy of R_T, only to set thr_mv for 300 nA at this corner
Vcopy COPY 0 0.1
XRC1 COPY COPY1 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRC2 COPY1 COPY2 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRC3 COPY2 COPY3 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRC4 COPY3 0 0 sky130_fd_pr__res_high_po w=0.69 l=105

* replica of the XMP0 and XMP1 pair at 300 nA, only to find the drain voltage where XMP1 leaves saturation:
* its drain climbs slowly during each run, from 1 V below the supply to the supply
Vreplica REPLICA 0 {vdd}
Ireplica GATE_R 0 300n
XR0 GATE_R GATE_R REPLICA REPLICA sky130_fd_pr__pfet_01v8 w=1.75 l=14 nf=1 ad=0.51 as=0.51 pd=5.08 ps=5.08
XR1 DRAIN_R GATE_R REPLICA REPLICA sky130_fd_pr__pfet_01v8 w=1.75 l=14 nf=1 ad=0.51 as=0.51 pd=5.08 ps=5.08
Vdrain DRAIN_R 0 pwl(0 {vdd-1} 10u {vdd-1} 70u {vdd})

.control
op
let thr = 300e-9 * 0.1 / (-i(vcopy)) * 1e3
set thr_value = $&thr
alterparam thr_mv = $thr_value
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1

* I_MAIN and the seven threshold units, read as the drop across R_T at the trip; 16u is t_ramp
alterparam vlevel = 0.2
reset
tran 10n 96u
let drop = v(xdut.t_thr) - v(xdut.s_thr)
meas tran drop_low find drop when v(cmp)=v(half) rise=1 td=16u
set drop_low_value = $&drop_low

alterparam vlevel = 0.5
reset
tran 10n 96u
let drop = v(xdut.t_thr) - v(xdut.s_thr)
let room_thr = v(vdda) - v(xdut.t_thr)
let room_sig = v(vdda) - v(xdut.s_sig)
let vds = v(replica) - v(drain_r)
let current = i(vdrain)
meas tran drop_high find drop when v(cmp)=v(half) rise=1 td=16u
meas tran head_thr find room_thr when v(cmp)=v(half) rise=1 td=16u
* the control section can't read .param values: IN sits at 0.7 V from t_top + 1.5u = 93.5u at the default rate and span
meas tran head_sig find room_sig at=95.5u
meas tran flat find current when vds=0.6
let bent = 0.99 * flat
meas tran knee find vds when current=$&bent
let drop_loss_pct = 100 * (1 - drop_high / $drop_low_value)
let head_thr_mv = head_thr * 1e3
let head_sig_mv = head_sig * 1e3
let knee_mv = knee * 1e3
let margin_mv = head_thr_mv - knee_mv
let drop_low_mv = $drop_low_value * 1e3
let drop_high_mv = drop_high * 1e3

echo "thr_mv = $thr_value"
echo "iref_na = 300"
echo "knee_mv = $&knee_mv"
echo "head_thr_mv = $&head_thr_mv"
echo "head_sig_mv = $&head_sig_mv"
echo "margin_mv = $&margin_mv"
echo "drop_low_mv = $&drop_low_mv"
echo "drop_high_mv = $&drop_high_mv"
echo "drop_loss_pct = $&drop_loss_pct"
quit
.endc
.end
