.subckt stab_bias VDDA VSS PD VBP VBN PDA PDAB

* power-down rebuffer
XMI1P PDN PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for leakage
XMI1N PDN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for leakage
XMI2P PDA PDN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives every block
XMI2N PDA PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives every block
XMI3P PDAB PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the kick capacitors
XMI3N PDAB PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the kick capacitors

* core pair
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, sets the vbn line
XM2A GATEP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of eight units
XM2B GATEP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of eight units
XM2C GATEP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of eight units
XM2D GATEP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of eight units
XM2E GATEP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of eight units
XM2F GATEP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of eight units
XM2G GATEP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of eight units
XM2H GATEP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of eight units
* R_B is about 350 kOhm, not 270 kOhm, because the W=4 L=4 unit that the VBN convention fixes runs in
* moderate inversion and carries more than U_T ln 8 / R_B. It is split into twelve equal segments so that it
* folds, and each segment's heads are simulated as drawn.
XRB1 SRC RB1 VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments
XRB12 RB11 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=63.25 $ r_b, one of twelve segments

* pmos mirror
XM3 VBN GATEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrors into m1
XM4 GATEP GATEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches m3

* vbp line
* The 5 pF of gate on the VBP line would sit inside the positive loop, so VBP is made by a branch of its own
* outside it. The branch carries 2 I_B (0.4 uA, 0.2 uA more than one unit) because its diode sets the time
* constant of the line's last 2 %, and with one unit that tail ends past 5 us at ss_cold.
XM5A VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies i_b
XM5B VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies i_b
XM6A VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the vbp line
XM6B VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the vbp line

* power-down clamps
XMCP VBP PDAB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the 5 pf line up
XMCG GATEP PDAB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamps the core gate
XMCN VBN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slews 1 pf line

* start-up
* PDAB is taken after PDA, so the holder MH has let go of KICK before the rising PDAB edge (or the supply
* ramp, with PDAB following VDDA) couples KICK high. MS then pulls GATEP down until the rising VBN line
* makes MR discharge KICK.
XMS GATEP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts the core
XMR KICK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ends kick near final vbn
XMH KICK PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds kick off in power-down
XCK KICK PDAB sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff against 20 ff on kick

* vbp slew
* The same PDAB edge arms ARM. While it is high, MTP (a VBP unit) and MTN (a copy of the core current) are
* compared at SENSE, and MPK pulls VBP down until the unit carries the core's current. MTN is 3.5 um wide
* so that the pull stops a few millivolts above the final VBP instead of overshooting it. A copy of the
* core current discharges ARM within about 2 us, after which the helper draws no current.
XCA ARM PDAB sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff against 20 ff on arm
XMHA ARM PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds arm off in power-down
XMDA ARM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half i_b, ends arm
XMTP SENSE VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit
XMTN SENSE VBN SENSE_TAIL VSS sky130_fd_pr__nfet_01v8 w=3.5 l=4 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ stops short of final
XMTS SENSE_TAIL ARM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable, low drop
XMTC SENSE PDAB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sense high in power-down
XMQP PULL SENSE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, low crowbar
XMQN PULL SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, low crowbar
XMPK VBP VBN PULL_TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pull scales with i_b
XMPS PULL_TAIL PULL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull switch

.ends
