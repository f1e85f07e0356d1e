* a flat netlist in the form that Magic's ext2spice writes, written here for the merge's tests

.subckt small_flat vdda vss in out
X0 out in tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X1 tail in out vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725
+ ps=5.29 w=5 l=1
X2 out in tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X3 tail vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=104.835 ps=765.34003 w=5 l=1
X5 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=1.5457 pd=11.24 as=54.723 ps=403.5 w=5.33 l=4
X6 out a_10_20# vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.77285 pd=5.62 as=1.5457 ps=11.24 w=5.33 l=4
X7 vdda a_10_20# out vdda sky130_fd_pr__pfet_g5v0d10v5 ad=1.5457 pd=11.24 as=0.77285 ps=5.62 w=5.33 l=4
X8 a_10_20# a_10_20# vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=1.5457 pd=11.24 as=1.5457 ps=11.24 w=5.33 l=2
X9 out vss sky130_fd_pr__cap_mim_m3_1 l=8.7 w=8.7
X10 tail r_1 vss sky130_fd_pr__res_high_po_1p41 l=19.52
X11 r_1 vss vss sky130_fd_pr__res_high_po_1p41 l=19.52
X12 vss xg.bias xg.bias vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
X13 spare spare spare spare sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
C0 out in 1.5f
C1 in out 0.5f
C2 out vss 3f $ **FLOATING
C3 tail tail 1f
C4 a_10_20# vss 0
C5 xg.bias vss 2.5f
C6 spare vss 0.1f
.ends
