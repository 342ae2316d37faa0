.subckt stab_filter VDDA VSS IN BASE FS PDA PDAB VBP VBN

* pseudo-resistor pair, well at X
XMRA IN GATE X X sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, small x-node charge
XMRB BASE GATE X X sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMRA

* translinear gate bias
* The loop X -> F -> H -> GATE crosses one follower up and two diodes down. XMFA and XMDC are
* regular pfets so their thresholds cancel, and the lvt diode XMDB stands in for the pair.
* XMDC sets the unit current. Only the gate of XMFA touches X.
XMFA VSS X F F sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, regular vt
XMDB H H F F sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ lvt replica of the pair, weak inversion
XMDC GATE GATE H H sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ width sets the unit current
XMSF F VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 40 nA from VBP
XMSH H VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 5 nA from VBN
XMSG GATE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 5 nA from VBN

* power-down clamps
XMPH H PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage
XMPG GATE PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage

* filter capacitor
* C_F is 5 pF rather than 4, so one 200 mV hit moves BASE by under 0.5 mV at ff_hot as well
XCF1 BASE VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of four 1.25 pf units
XCF2 BASE VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of four 1.25 pf units
XCF3 BASE VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of four 1.25 pf units
XCF4 BASE VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of four 1.25 pf units

* fast-settle control rebuffer
XIFN FS_B FS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIFP FS_B FS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIBN FS_ON FS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIBP FS_ON FS_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage

* fast-settle switch and base-side dummies
XMTN IN FS_ON BASE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ settles c_f in us, low leakage
XMTP IN FS_B BASE VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt, far lower off leakage
XMDN BASE FS_B BASE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half-size dummy
XMDP BASE FS_ON BASE VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half-size dummy

* wire loads
* input and base, about 100 um of met1-met2 at 0.1 fF/um
Cw_IN IN VSS 10f
Cw_BASE BASE VSS 10f
* bias loop nodes, about 30 um of met1 each at 0.1 fF/um
Cw_X X VSS 3f
Cw_F F VSS 3f
Cw_H H VSS 3f
Cw_GATE GATE VSS 3f
* switch controls, about 40 um of met1 each at 0.1 fF/um
Cw_FS_ON FS_ON VSS 4f
Cw_FS_B FS_B VSS 4f
* bias lines, about 60 um of met2 each at 0.1 fF/um
Cw_VBP VBP VSS 6f
Cw_VBN VBN VSS 6f

.ends stab_filter
