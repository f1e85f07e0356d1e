* current_comparator, written by arrhythmic_sizer
.subckt current_comparator vdda vss inp inn sump sumn drvp drvn ibias vref
xmbi_0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmhp_0 inp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=4
xmhn_0 inn ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=4
xmbc_0 vbp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmbp vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
xmbq vbn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
xmbn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xmiap_0 yp inp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5
xmibp_0 yp inp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5
xmiap_1 yp inp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5
xmibp_1 yp inp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5
xmfnp vdda yp inp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xmfpp vss yp inp vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2
xmtnp yp vdda inp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
xmtpp yp vss inp vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
xmlap zp yp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xmlbp zp zn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xmlcp zp yp lp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xmldp lp zn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xmspp spp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=6
xmwpp dp zp spp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xmwnp dp zp snp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xmsnp snp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=3
xclp_0 dp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xmeap ep dp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xmebp ep dp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xmxnp ep en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xmxpp ep en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xmdap drvp ep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xmdbp drvp ep vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2
xmian_0 yn inn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5
xmibn_0 yn inn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5
xmian_1 yn inn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5
xmibn_1 yn inn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5
xmfnn vdda yn inn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xmfpn vss yn inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2
xmtnn yn vdda inn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
xmtpn yn vss inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
xmlan zn yn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xmlbn zn zp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xmlcn zn yn ln vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xmldn ln zp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xmspn spn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=6
xmwpn dn zn spn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xmwnn dn zn snn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xmsnn snn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=3
xcln_0 dn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xmean en dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xmebn en dn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xmxnn en ep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xmxpn en ep vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xmdan drvn en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xmdbn drvn en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2
xmswp sumn drvp dac vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xmswn sump drvn dac vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xmds_0 ps vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2
xmpd_0 pd vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2
xmds_1 ps vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2
xmpd_1 pd vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2
xmds_2 ps vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2
xmpd_2 pd vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2
xmds_3 ps vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2
xmpd_3 pd vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2
xmcs_0 dac vcas ps vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
xmcd_0 vgp vcas pd vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
xmcs_1 dac vcas ps vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
xmcd_1 vgp vcas pd vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
xmr_0 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmr_1 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmr_2 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmr_3 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmr_4 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmr_5 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmr_6 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmr_7 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmkp_0 sump vgr rkp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmkn_0 sumn vgr rkn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmkp_1 sump vgr rkp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmkn_1 sumn vgr rkn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmkp_2 sump vgr rkp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmkn_2 sumn vgr rkn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmkp_3 sump vgr rkp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmkn_3 sumn vgr rkn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xrr_0 rr rr_1 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrr_1 rr_1 rr_2 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrr_2 rr_2 rr_3 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrr_3 rr_3 rr_4 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrr_4 rr_4 vss vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkp_0 rkp rkp_1 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkp_1 rkp_1 rkp_2 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkp_2 rkp_2 rkp_3 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkp_3 rkp_3 rkp_4 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkp_4 rkp_4 rkp_5 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkp_5 rkp_5 rkp_6 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkp_6 rkp_6 rkp_7 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkp_7 rkp_7 rkp_8 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkp_8 rkp_8 rkp_9 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkp_9 rkp_9 vss vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkn_0 rkn rkn_1 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkn_1 rkn_1 rkn_2 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkn_2 rkn_2 rkn_3 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkn_3 rkn_3 rkn_4 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkn_4 rkn_4 rkn_5 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkn_5 rkn_5 rkn_6 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkn_6 rkn_6 rkn_7 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkn_7 rkn_7 rkn_8 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkn_8 rkn_8 rkn_9 vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrkn_9 rkn_9 vss vss sky130_fd_pr__res_high_po_1p41 l=19.52
xrc_0 vgp rc_1 vss sky130_fd_pr__res_high_po_1p41 l=9.76
xrc_1 rc_1 rc_2 vss sky130_fd_pr__res_high_po_1p41 l=9.76
xrc_2 rc_2 rc_3 vss sky130_fd_pr__res_high_po_1p41 l=9.76
xrc_3 rc_3 rc_4 vss sky130_fd_pr__res_high_po_1p41 l=9.76
xrc_4 rc_4 vcas vss sky130_fd_pr__res_high_po_1p41 l=9.76
xmua ua vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xmub ub vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xmfa vss vref ua vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
xmfb vss rr ub vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
xmot_0 ot ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmoa oa ua ot vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xmob vgr ub ot vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xmoc oa oa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
xmod vgr oa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
xinputs_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5
xinputs_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5
xinverters_dummy0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5
xinverters_dummy1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5
xmirror_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmirror_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xcascodes_dummy0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
xcascodes_dummy1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
xsource_dummy0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xsource_dummy1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
xsinks_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xsinks_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xsinks_dummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xsinks_dummy3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xchains_dummy0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=19.52
xchains_dummy1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=19.52
.ends current_comparator
