* bench reference: thr_mv across a res_high_po laid like R_T (four segments, w = 0.69, l = 105), mirrored out by a pfet
.subckt bench_iref SUP OUT thr_mv=50
XR1 SRC SEG1 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR2 SEG1 SEG2 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR3 SEG2 SEG3 0 sky130_fd_pr__res_high_po w=0.69 l=105
XR4 SEG3 0 0 sky130_fd_pr__res_high_po w=0.69 l=105
XN D GN SRC 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
BA GA 0 V = max(0, min(2.5, 1.2 + 1000*(thr_mv*1e-3 - V(SRC))))
RA GA GN 100Meg
CA GN 0 1p
* large mirror, so its mismatch stays under 0.2 mV of threshold in the offset samples. The output's gate is
* driven through a bench buffer: its 1000 um^2 of gate would otherwise take 20 us to recover from the kick it gets
* when the macro releases the pin, and the bench, not the macro, would set the wake-up.
XPD D D SUP SUP sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
Ebuf DG 0 D 0 1
XPO OUT DG SUP SUP sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends bench_iref
