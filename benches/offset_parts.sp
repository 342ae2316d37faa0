STAB offset parts: the trip point's sensitivity to the threshold voltage of each device that sets it, by DC sweeps
.param thr_mv=50 parts=1
.include ../spice/stab_bias.spice
.include ../spice/stab_thr.spice
.include ../spice/stab_core.spice
.include iref.spice

Vdda VDDA 0 {vdd}
Vref SUP 0 {vdd}
Xref SUP IREF bench_iref thr_mv={thr_mv}

Vlow LOW 0 0
Rpd LOW PD 10k
Rt0 LOW TRIM0 10k
Rt1 LOW TRIM1 10k
Rt2 LOW TRIM2 10k
Rtn LOW TRIM_NEG 10k

Xbias VDDA 0 PD VBP VBN PDA PDAB stab_bias
Xthr VDDA 0 IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PDA PDAB VBP VBN T_THR S_THR T_SIG S_SIG stab_thr
Xdut VDDA 0 IN BASE T_THR S_THR T_SIG S_SIG VBP VBN PDA PDAB CMP stab_core

* BASE held at the level, and IN set at the trip point by a loop around the comparator. The loop's gain of 0.05
* reaches 45 mV either side of the set point, and with the comparator's gain of about 1e4 IN lies within 0.2 % of
* its distance from the set point.
Vbase BASE 0 0.35
Vset SET BASE {thr_mv*1m}
Ein IN SET HALF CMP 0.05
Vparts PARTS 0 {parts}
Rh1 VDDA HALF 1Meg
Rh2 HALF 0 1Meg

.control
op
let trip_mv = (v(in) - v(base)) * 1e3
let loop_mv = (v(cmp) - v(half)) * 1e3
echo "trip_mv = $&trip_mv"
echo "loop_mv = $&loop_mv"
set parts = $&v(parts)

* the threshold shift of each device, by its model instance
set mos = ( @m.xdut.xmfs.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xdut.xmfa.msky130_fd_pr__pfet_01v8_lvt[delvto] )
set mos = ( $mos @m.xdut.xmis.msky130_fd_pr__pfet_01v8[delvto] @m.xdut.xmit.msky130_fd_pr__pfet_01v8[delvto] )
set mos = ( $mos @m.xdut.xm1s.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xm1t.msky130_fd_pr__nfet_01v8_lvt[delvto] )
set mos = ( $mos @m.xdut.xlds.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xdut.xldt.msky130_fd_pr__pfet_01v8_lvt[delvto] )
set mos = ( $mos @m.xdut.xlxs.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xdut.xlxt.msky130_fd_pr__pfet_01v8_lvt[delvto] )
set mos = ( $mos @m.xdut.xm2s.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xm2t.msky130_fd_pr__nfet_01v8[delvto] )
set mos = ( $mos @m.xdut.xp2m.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xdut.xp2o.msky130_fd_pr__pfet_01v8_lvt[delvto] )
set mos = ( $mos @m.xthr.xmn0.msky130_fd_pr__nfet_01v8[delvto] @m.xthr.xmn1.msky130_fd_pr__nfet_01v8[delvto] )
set mos = ( $mos @m.xthr.xmp0.msky130_fd_pr__pfet_01v8[delvto] @m.xthr.xmp1.msky130_fd_pr__pfet_01v8[delvto] @m.xthr.xmp2.msky130_fd_pr__pfet_01v8[delvto] )
set mos = ( $mos @m.xthr.xut1a.msky130_fd_pr__pfet_01v8[delvto] @m.xthr.xus1a.msky130_fd_pr__pfet_01v8[delvto] )
set mos = ( $mos @m.xref.xa1.msky130_fd_pr__pfet_01v8[delvto] @m.xref.xa2.msky130_fd_pr__pfet_01v8[delvto] )
set mos = ( $mos @m.xref.xl1.msky130_fd_pr__nfet_01v8[delvto] @m.xref.xl2.msky130_fd_pr__nfet_01v8[delvto] )
set mos = ( $mos @m.xref.xpd.msky130_fd_pr__pfet_01v8[delvto] @m.xref.xpo.msky130_fd_pr__pfet_01v8[delvto] )

* each sample prints every device's threshold shift, so the spread of each can be read off the samples
foreach device $mos
  let shift = $device
  echo "delvto $device $&shift"
end

* with parts = 1, each device is moved by +-2 mV in turn
if $parts > 0.5
  foreach device $mos
    let nominal = $device
    set nominal = $&nominal
    let moved = $nominal + 2m
    alter $device = $&moved
    op
    set up = $&v(in)
    let moved = $nominal - 2m
    alter $device = $&moved
    op
    let slope = ($up - v(in)) / 4m
    alter $device = $nominal
    echo "slope $device $&slope"
  end
end
quit
.endc
.end
