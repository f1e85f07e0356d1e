* gmc_integrator, written by arrhythmic_sizer
.subckt gmc_integrator vdda vss sump sumn outp outn ibias
xc1_0 sump vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc2_0 sumn vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc1_1 sump vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc2_1 sumn vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc1_2 sump vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc2_2 sumn vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc1_3 sump vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc2_3 sumn vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc1_4 sump vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc2_4 sumn vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc1_5 sump vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc2_5 sumn vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc1_6 sump vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc2_6 sumn vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc1_7 sump vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc2_7 sumn vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xm1_0 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xm2_0 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xm1_1 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xm2_1 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xm1_2 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xm2_2 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xm1_3 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xm2_3 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xm1_4 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xm2_4 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xm1_5 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xm2_5 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xmt_0 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_1 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_2 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_3 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_4 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_5 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_6 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_7 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_8 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_9 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_10 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_11 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_12 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_13 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_14 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_15 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_16 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_17 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_18 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_19 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_20 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_21 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_22 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmt_23 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmb_0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmr_0 vpl ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmp1_0 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_0 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp1_1 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_1 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp1_2 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_2 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp1_3 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_3 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp1_4 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_4 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp1_5 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_5 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp1_6 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_6 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp1_7 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_7 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp1_8 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_8 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp1_9 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_9 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp1_10 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_10 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp1_11 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmp2_11 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xmpr_0 vpl vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xloads_dummy0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xloads_dummy1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xloads_dummy2 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xloads_dummy3 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xloads_dummy4 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xpair_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xpair_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xpair_dummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xpair_dummy3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xmirror_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmirror_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmirror_dummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmirror_dummy3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmirror_dummy4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmirror_dummy5 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmirror_dummy6 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmirror_dummy7 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmirror_dummy8 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmirror_dummy9 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
.ends gmc_integrator
