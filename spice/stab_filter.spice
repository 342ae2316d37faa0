.subckt stab_filter VDDA VSS IN BASE FS PDA PDAB VBP VBN

* pseudo-resistor pair, well at X
XMRA IN GATE X X sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low density, gate off the floor
XMRB BASE GATE X X sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMRA

* gate bias loop
* The OTA holds the replica source P at X plus n U_T ln 10, set by the 1:10 lvt input pair, so the pair runs at
* a fixed fraction of the replica current density whatever the lvt threshold does. GATE must reach from about
* 25 mV (ss, 0 C, IN = 0.2 V) to 0.2 V above X (ff, 70 C), which a mirror-loaded pair cannot drive, hence the
* symmetric output.
XMRP VSS GATE P P sky130_fd_pr__pfet_01v8_lvt w=19.6 l=0.5 nf=1 ad=5.684 as=5.684 pd=39.78 ps=39.78 $ replica, sets the unit current
XMA1 A X T T sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense input, small load on x
XMA2 B P T T sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten times XMA1
XMA3 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vgs, input headroom at ff
XMA4 GATE A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMA3
XMA5 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMA3
XMA6 C B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMA3
XMA7 C C VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ top mirror
XMA8 GATE C VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMA7
XMST1 T1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ tail, about 14 nA
XMST2 T VBP T1 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=8 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ tail, about 14 nA
XMSP1 P1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ replica, about 5 nA
XMSP2 P2 VBP P1 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ replica, about 5 nA
XMSP3 P3 VBP P2 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ replica, about 5 nA
XMSP4 P VBP P3 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ replica, about 5 nA

* hit tracking
* GATE couples to X through the pair, which feeds back positively around the OTA above a few kHz. XCGP keeps
* P moving with GATE faster than X does, so the loop stays negative. XCXI and XCXG let X and GATE follow a hit
* on IN and fall back with it, so X is not left for the pair to discharge into BASE.
XCXG X GATE sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF
XCXI IN X sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
XCGP GATE P sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 290 fF

* power-down clamps
XMPG GATE PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage
XMPA A PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage
XMPB B PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage
XMPC C PDAB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage
XMPP P PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage

* filter capacitor
XCF BASE VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF

* fast-settle control rebuffer
XIFN FS_B FS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIFP FS_B FS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIBN FS_ON FS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIBP FS_ON FS_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage

* fast-settle switch and base-side dummies
XMTN IN FS_ON BASE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ settles 4 pF in us, low leakage
XMTP IN FS_B BASE VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt, far lower off leakage
XMDN BASE FS_B BASE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half-size dummy
XMDP BASE FS_ON BASE VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half-size dummy

* x reset during fast-settle
* X is tied to IN while FS is asserted. Otherwise X, which only the pair discharges, can still be settling
* from a start far from IN when the switch opens, and half of that charge lands on BASE.
XMXN IN FS_ON X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, x carries little charge
XMXD X FS_B X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half-area dummy

* wire loads
* input and base, about 100 um of met1-met2 at 0.1 fF/um
Cw_IN IN VSS 10f
Cw_BASE BASE VSS 10f
* gate bias nodes, about 30 um of met1 each at 0.1 fF/um
Cw_X X VSS 3f
Cw_P P VSS 3f
Cw_A A VSS 3f
Cw_B B VSS 3f
Cw_C C VSS 3f
Cw_T T VSS 3f
Cw_GATE GATE VSS 3f
* switch controls, about 40 um of met1 each at 0.1 fF/um
Cw_FS_ON FS_ON VSS 4f
Cw_FS_B FS_B VSS 4f
* bias line, about 60 um of met2 at 0.1 fF/um
Cw_VBP VBP VSS 6f

.ends stab_filter
