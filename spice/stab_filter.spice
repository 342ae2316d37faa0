.subckt stab_filter VDDA VSS IN BASE FS PDA PDAB VBP VBN

* pseudo-resistor pair
* The bodies stay on VSS, so no deep n-well junction hangs on X. The replica XMR sees the same body bias
* because its source H is held at V(X).
XMA IN GATE X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small gate on x
XMB BASE GATE X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xma

* gate loop
* XMF lifts X to F and XMD brings F back down to H at the same current, so H copies X without loading it.
* XMR then carries one unit from GATE to H, which puts GATE one replica gate-source voltage above X.
XMF VSS X F F sky130_fd_pr__pfet_01v8_lvt w=5.6 l=4.2 nf=1 ad=1.62 as=1.62 pd=11.8 ps=11.8 $ weak inversion
XMD H H F F sky130_fd_pr__pfet_01v8_lvt w=5.6 l=4.2 nf=1 ad=1.62 as=1.62 pd=11.8 ps=11.8 $ matches xmf, shares its well
XMR GATE GATE H VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 140 times the pair's w/l

* loop units, about 21 nA each
XSF1 F VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, long for its 21 na
XSF2 F VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, long for its 21 na
XSG GATE VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, long for its 21 na
XSN NREF VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, long for its 21 na

* sink mirror
* Both H sinks copy a VBP unit, so the split of F's current between XMF and XMD does not depend on how
* the NMOS and PMOS lines track over the corners.
XNR NREF NREF NB VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, same stack as the sinks
XNRB NB NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower half, low output conductance
XSH1 H NREF HB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ for xmd
XSH1B HB1 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower half, low output conductance
XSH2 H NREF HB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ for xmr
XSH2B HB2 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower half, low output conductance

* power-down state
* F and GATE rest at IN, not at VSS, so after release each has only one gate-source voltage to climb.
* The rising PDAB kicks NREF close to its level, so the H sinks come up with the bias and F never runs
* to VDDA even when FS stays open.
XPF F PDA IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage
XPG GATE PDA IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage
XPN NREF PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage
XCKN NREF PDAB sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 ff

* filter capacitor
XCF1 BASE VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of four 1.25 pf units
XCF2 BASE VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of four 1.25 pf units
XCF3 BASE VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of four 1.25 pf units
XCF4 BASE VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ one of four 1.25 pf units

* fast-settle control
* The switches are closed in power-down as well, so BASE, X and H rest at IN while the pair is off.
XIFN FS_B FS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIGN FS_B PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIFP FS_M FS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIGP FS_B PDA FS_M VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIBN FS_ON FS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIBP FS_ON FS_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage

* fast-settle switches and base-side dummies
* X and H are tied to IN while FS is closed, so the loop settles around the input's level and nothing
* but the switches' own charge moves when FS opens.
XMTN IN FS_ON BASE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ settles c_f in us, low leakage
XMTP IN FS_B BASE VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt, far lower off leakage
XMDN BASE FS_B BASE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half-size dummy
XMDP BASE FS_ON BASE VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half-size dummy
XMTX IN FS_ON X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ least charge onto x at opening
XMTH IN FS_ON H VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ least charge onto h at opening

.ends stab_filter
