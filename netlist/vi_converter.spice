* vi_converter, written by arrhythmic_sizer
.subckt vi_converter vdda vss inp inn outp outn ibias
xm1_0 d1 inp s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xm2_0 d2 inn s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xm1_1 d1 inp s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xm2_1 d2 inn s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xm1_2 d1 inp s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xm2_2 d2 inn s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xm1_3 d1 inp s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xm2_3 d2 inn s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xm3_0 d2 inp s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xm4_0 d1 inn s4 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xr1_0 s1 r1_1 vss sky130_fd_pr__res_high_po_1p41 l=19.09
xr1_1 r1_1 r1_2 vss sky130_fd_pr__res_high_po_1p41 l=19.09
xr1_2 r1_2 r1_3 vss sky130_fd_pr__res_high_po_1p41 l=19.09
xr1_3 r1_3 r1_4 vss sky130_fd_pr__res_high_po_1p41 l=19.09
xr1_4 r1_4 s2 vss sky130_fd_pr__res_high_po_1p41 l=19.09
xr2_0 s3 r2_1 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_1 r2_1 r2_2 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_2 r2_2 r2_3 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_3 r2_3 r2_4 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_4 r2_4 r2_5 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_5 r2_5 r2_6 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_6 r2_6 r2_7 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_7 r2_7 r2_8 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_8 r2_8 r2_9 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_9 r2_9 r2_10 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_10 r2_10 r2_11 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_11 r2_11 r2_12 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_12 r2_12 r2_13 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_13 r2_13 r2_14 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xr2_14 r2_14 s4 vss sky130_fd_pr__res_high_po_1p41 l=18.03
xmt1_0 s1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmt2_0 s2 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmt1_1 s1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmt2_1 s2 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmt1_2 s1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmt2_2 s2 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmt1_3 s1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmt2_3 s2 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmt3_0 s3 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmt4_0 s4 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmb0_0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmc1 outp vcn d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xmc2 outn vcn d2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
xmpc1 outp vcp pc1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4
xmpc2 outn vcp pc2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4
xmp1_0 pc1 vpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=3
xmp2_0 pc2 vpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=3
xmp1_1 pc1 vpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=3
xmp2_1 pc2 vpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=3
xmp1_2 pc1 vpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=3
xmp2_2 pc2 vpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=3
xmp1_3 pc1 vpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=3
xmp2_3 pc2 vpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=3
xmq1_0 pc1 vcm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xmq2_0 pc2 vcm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xmq1_1 pc1 vcm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xmq2_1 pc2 vcm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xma1 cmx outp ta vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xma2 vcm vref ta vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xmb1 cmx outn tb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xmb2 vcm vref tb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xmta ta ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 nf=6
xmtb tb ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 nf=6
xmlx cmx cmx vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xmly vcm vcm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xmnb vpb ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmpb vpb vpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=3
xmpr vref vpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=3
xmr1 vref vref vr1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xmr2 vr1 vr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
xmpn vcn vpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=3
xmcn1 vcn vcn vcn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1
xmcn2 vcn1 vcn1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1
xmnp vcp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
xmpp vcp vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=2
xmirror_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy5 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy6 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy7 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy8 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy9 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy10 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy11 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xmirror_dummy12 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xpair_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xpair_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xpair_dummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xpair_dummy3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xpair_dummy4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xpair_dummy5 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xpair_dummy6 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xpair_dummy7 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xdegeneration_dummy0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=18.03
xdegeneration_dummy1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=18.03
xsources_dummy0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5.3333 l=4
xsources_dummy1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xsources_dummy2 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xsources_dummy3 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5.3333 l=4
xsources_dummy4 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5.3333 l=4
xsources_dummy5 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xsources_dummy6 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xsources_dummy7 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5.3333 l=4
.ends vi_converter
