* bench reference: four times thr_mv across sixteen res_high_po segments laid like R_T's four, so IREF is
* thr_mv / R_T at every corner and the amplifier's offset counts a quarter
.subckt bench_iref SUP OUT thr_mv=50

* set point and sense resistor
Vset SET 0 {4e-3*thr_mv}
XR1 SENSE SEG1 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR2 SEG1 SEG2 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR3 SEG2 SEG3 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR4 SEG3 SEG4 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR5 SEG4 SEG5 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR6 SEG5 SEG6 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR7 SEG6 SEG7 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR8 SEG7 SEG8 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR9 SEG8 SEG9 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR10 SEG9 SEG10 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR11 SEG10 SEG11 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR12 SEG11 SEG12 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR13 SEG12 SEG13 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR14 SEG13 SEG14 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR15 SEG14 SEG15 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR16 SEG15 0 0 sky130_fd_pr__res_high_po w=0.69 l=105

* bias from a resistor, so it needs no start-up
XPB BIAS_P BIAS_P SUP SUP sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB1 BIAS_P RB1 0 sky130_fd_pr__res_high_po w=0.35 l=275
XRB2 RB1 RB2 0 sky130_fd_pr__res_high_po w=0.35 l=275
XRB3 RB2 RB3 0 sky130_fd_pr__res_high_po w=0.35 l=275
XRB4 RB3 0 0 sky130_fd_pr__res_high_po w=0.35 l=275
XPBN BIAS_N BIAS_P SUP SUP sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB BIAS_N BIAS_N 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* two-stage amplifier and the sense follower
* Stage 2 runs at the current density of the stage 1 loads, so the amplifier has no systematic offset.
XAT TAIL BIAS_P SUP SUP sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA1 DIODE SENSE TAIL TAIL sky130_fd_pr__pfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XA2 STAGE1 SET TAIL TAIL sky130_fd_pr__pfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XL1 DIODE DIODE 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 STAGE1 DIODE 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS FOLLOW STAGE1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL FOLLOW BIAS_P SUP SUP sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC FOLLOW ZERO sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRZ1 ZERO ZERO1 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRZ2 ZERO1 ZERO2 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRZ3 ZERO2 STAGE1 0 sky130_fd_pr__res_high_po w=0.69 l=105
XN GATE FOLLOW SENSE 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded mirror
* Both mirror devices see the same drain voltage through equal cascodes, so the ratio holds even where
* they leave saturation at ss_cold and 300 nA. The gate line settles with its capacitance over the diode's
* transconductance, so the pair is kept at 17.5 x 7 um: at 35 x 14 um an unsettled start at ss_cold under
* mismatch left IREF 0.5 % low 12 us later.
XPD MIRROR_IN GATE SUP SUP sky130_fd_pr__pfet_01v8 w=17.5 l=7 ad=5.075 as=5.075 pd=35.58 ps=35.58
XPO MIRROR_OUT GATE SUP SUP sky130_fd_pr__pfet_01v8 w=17.5 l=7 ad=5.075 as=5.075 pd=35.58 ps=35.58
XPCD GATE CASCODE MIRROR_IN SUP sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC OUT CASCODE MIRROR_OUT SUP sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output clamp
* While the macro holds its pin open in power-down, the clamp takes the whole current with OUT 0.09 to 0.16 V
* below MIRROR_OUT, so MIRROR_OUT moves by about 2 mV and IREF is back as soon as the pin is released. Its share
* of the current stays under 0.1 % up to 1.1 V on the pin.
XPK 0 CLAMP OUT SUP sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCB CASCODE_TOP CASCODE_TOP SUP SUP sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRC1 CASCODE_TOP RC1 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRC2 RC1 RC2 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRC3 RC2 RC3 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRC4 RC3 RC4 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRC5 RC4 CASCODE 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRK1 CASCODE RK1 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRK2 RK1 RK2 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRK3 RK2 RK3 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRK4 RK3 RK4 0 sky130_fd_pr__res_high_po w=0.69 l=105
XRK5 RK4 CLAMP 0 sky130_fd_pr__res_high_po w=0.69 l=105
XCN CLAMP BIAS_N 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* Only the reference current slews the large mirror gate. Until the copy in XPS outruns the pull-up on KICK,
* XH pulls the gate down, so the source settles within 35 us of the start of a 10 us supply ramp.
XPS COPY GATE SUP SUP sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN COPY COPY 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSM KICK COPY 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP KICK BIAS_P SUP SUP sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH GATE KICK 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bench_iref
