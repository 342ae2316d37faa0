.subckt stab_thr VDDA VSS IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PDA PDAB VBP VBN T_THR S_THR T_SIG S_SIG

* reference input and power-down cut
XMSN IREF PDAB NREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series cut, low drop
XMSP IREF PDA NREF VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes high pin levels
XMNPD NREF PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage
XMPPD PREF PDAB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, low leakage

* reference mirror
XMN0 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low dibl, small gate charge
XMN1 PREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMN0
XMP0 PREF PREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.75 l=14 nf=1 ad=0.51 as=0.51 pd=5.08 ps=5.08 $ long, low gm/i halves its mismatch
XMP1 T_THR PREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.75 l=14 nf=1 ad=0.51 as=0.51 pd=5.08 ps=5.08 $ I_MAIN, matches XMP0
XMP2 S_SIG PREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.75 l=14 nf=1 ad=0.51 as=0.51 pd=5.08 ps=5.08 $ I_BAL, matches XMP0

* control rebuffers
XINN NEG_B TRIM_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XINP NEG_B TRIM_NEG VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIBN NEG_BUF NEG_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XIBP NEG_BUF NEG_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage

XI0N TRIM0_B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XI0P TRIM0_B TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XI1N TRIM1_B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XI1P TRIM1_B TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XI2N TRIM2_B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XI2P TRIM2_B TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage

* steering decode, bit 0
XT0NA THR_UP0 TRIM0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT0NB THR_UP0 NEG_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT0PA T0M TRIM0_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT0PB THR_UP0 NEG_BUF T0M VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT0IN THR_DN0 THR_UP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT0IP THR_DN0 THR_UP0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS0NA SIG_UP0 TRIM0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS0NB SIG_UP0 NEG_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS0PA S0M TRIM0_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS0PB SIG_UP0 NEG_B S0M VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS0IN SIG_DN0 SIG_UP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS0IP SIG_DN0 SIG_UP0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage

* steering decode, bit 1
XT1NA THR_UP1 TRIM1_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT1NB THR_UP1 NEG_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT1PA T1M TRIM1_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT1PB THR_UP1 NEG_BUF T1M VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT1IN THR_DN1 THR_UP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT1IP THR_DN1 THR_UP1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS1NA SIG_UP1 TRIM1_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS1NB SIG_UP1 NEG_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS1PA S1M TRIM1_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS1PB SIG_UP1 NEG_B S1M VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS1IN SIG_DN1 SIG_UP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS1IP SIG_DN1 SIG_UP1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage

* steering decode, bit 2
XT2NA THR_UP2 TRIM2_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT2NB THR_UP2 NEG_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT2PA T2M TRIM2_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT2PB THR_UP2 NEG_BUF T2M VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT2IN THR_DN2 THR_UP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XT2IP THR_DN2 THR_UP2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS2NA SIG_UP2 TRIM2_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS2NB SIG_UP2 NEG_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS2PA S2M TRIM2_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS2PB SIG_UP2 NEG_B S2M VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS2IN SIG_DN2 SIG_UP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage
XS2IP SIG_DN2 SIG_UP2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, leakage

* trim units, threshold side
* Each unit is two series L = 20 devices because no single pfet_01v8 bin is long enough for 10 nA from VBP.
* The unit width (0.665 um) sets I_U.
XUT1A MT1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT1B UT0 VBP MT1 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT2A MT2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT2B UT1 VBP MT2 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT3A MT3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT3B UT1 VBP MT3 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT4A MT4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT4B UT2 VBP MT4 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT5A MT5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT5B UT2 VBP MT5 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT6A MT6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT6B UT2 VBP MT6 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT7A MT7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUT7B UT2 VBP MT7 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching

* trim units, signal side
XUS1A MS1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS1B US0 VBP MS1 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS2A MS2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS2B US1 VBP MS2 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS3A MS3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS3B US1 VBP MS3 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS4A MS4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS4B US2 VBP MS4 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS5A MS5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS5B US2 VBP MS5 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS6A MS6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS6B US2 VBP MS6 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS7A MS7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching
XUS7B US2 VBP MS7 VDDA sky130_fd_pr__pfet_01v8 w=0.665 l=20 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 $ unit, area for matching

* steering switches
XWT0U T_THR THR_DN0 UT0 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage
XWT0D S_THR THR_UP0 UT0 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage
XWT1U T_THR THR_DN1 UT1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage
XWT1D S_THR THR_UP1 UT1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage
XWT2U T_THR THR_DN2 UT2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage
XWT2D S_THR THR_UP2 UT2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage
XWS0U T_SIG SIG_DN0 US0 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage
XWS0D S_SIG SIG_UP0 US0 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage
XWS1U T_SIG SIG_DN1 US1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage
XWS1D S_SIG SIG_UP1 US1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage
XWS2U T_SIG SIG_DN2 US2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage
XWS2D S_SIG SIG_UP2 US2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low off leakage

.ends stab_thr
