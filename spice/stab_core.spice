.subckt stab_core VDDA VSS IN BASE T_THR S_THR T_SIG S_SIG VBP VBN PDA PDAB CMP

* followers
XMFS VSS IN S_SIG S_SIG sky130_fd_pr__pfet_01v8_lvt w=39 l=4.3 nf=1 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ shift and matching, own well
XMFA VSS BASE S_THR S_THR sky130_fd_pr__pfet_01v8_lvt w=39 l=4.3 nf=1 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ twin of MFS
XMIS S_SIG VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.5 I_B, long for matching
XMIT S_THR VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.5 I_B, long for matching

* threshold resistors
XRS1 S_SIG sig_seg1 VSS sky130_fd_pr__res_high_po w=0.69 l=105 $ four segments of 50k
XRS2 sig_seg1 sig_seg2 VSS sky130_fd_pr__res_high_po w=0.69 l=105 $ one of four segments
XRS3 sig_seg2 sig_seg3 VSS sky130_fd_pr__res_high_po w=0.69 l=105 $ one of four segments
XRS4 sig_seg3 T_SIG VSS sky130_fd_pr__res_high_po w=0.69 l=105 $ one of four segments
XRT1 S_THR thr_seg1 VSS sky130_fd_pr__res_high_po w=0.69 l=105 $ same as R_S
XRT2 thr_seg1 thr_seg2 VSS sky130_fd_pr__res_high_po w=0.69 l=105 $ one of four segments
XRT3 thr_seg2 thr_seg3 VSS sky130_fd_pr__res_high_po w=0.69 l=105 $ one of four segments
XRT4 thr_seg3 T_THR VSS sky130_fd_pr__res_high_po w=0.69 l=105 $ one of four segments

* stage 1
XM1S stage1_sig T_SIG stage1_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for tail headroom at ff_hot
XM1T stage1_thr T_THR stage1_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for tail headroom at ff_hot
XM1B stage1_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 I_B
XLDS stage1_sig stage1_sig VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=7.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ diode load, area for offset
XLXS stage1_sig stage1_thr VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cross ratio 0.21, no hysteresis
XLDT stage1_thr stage1_thr VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=7.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ diode load, area for offset
XLXT stage1_thr stage1_sig VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cross ratio 0.21, no hysteresis

* stage 2
XM2T stage2_out stage1_thr stage2_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate load on stage 1
XM2S stage2_mirror stage1_sig stage2_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate load on stage 1
XM2B stage2_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 I_B
XP2M stage2_mirror stage2_mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror, area for offset
XP2O stage2_out stage2_mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror, area for offset

* output buffer
* The tail is steered between CMP and a dump diode. The dump switch is 16 times wider than the output switch,
* so it takes the tail while stage 2 rests high, and it sets the tail's source about 0.2 V below VDDA in both
* states, which keeps XMBT saturated and the VDDA current the same with CMP high or low.
XMBT buffer_tail VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 I_B limit
XMBO CMP stage2_out buffer_tail VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch
XMBD buffer_dump stage2_mirror buffer_tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, low source-gate drop
* The pull-down's gate has a diode of its own, because through XMNO's overlap each CMP edge put about 1 fC on
* VBN, inside the bias loop, and moved I_B by 3 to 5 % during fast-settle.
XMNO CMP pull_bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 I_B pull-down
XMNB pull_bias pull_bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own diode, area holds it against CMP edges
XMPB pull_bias VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a VBP unit
XMND buffer_dump buffer_dump VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump diode, takes any share

* power-down clamps
XMPT buffer_tail PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ buffer tail to ground
XMPD CMP PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds CMP low
XMPU stage2_out PDAB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ buffer input to rail

.ends stab_core
