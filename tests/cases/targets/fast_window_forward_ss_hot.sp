* forward path of asdm1 at ss_hot and 125 C, written by arrhythmic_sizer at commit 1fd32a6 and copied from its sizing of tests/cases/targets/fast_window.yaml
* ngspice 45 stops at the stop time with timestep too small (trouble with node bp#branch).
* The stop of 69.02 ns is a whole number of 20 ps steps (3451). Stops of 69.00 and 69.04 ns
* fail the same way, and a stop of 69.021 ns runs.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 reltol=1e-4
.temp 125
.param vddd=1.62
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
xm1_0 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm2_0 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm1_1 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm2_1 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm1_2 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm2_2 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm1_3 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm2_3 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm1_4 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm2_4 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm1_5 outn sump tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm2_5 outp sumn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmt_0 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_1 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_2 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_3 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_4 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_5 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_6 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_7 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_8 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_9 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_10 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_11 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_12 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_13 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_14 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_15 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_16 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_17 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_18 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_19 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_20 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_21 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_22 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt_23 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb_0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr_0 vpl ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_0 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_0 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_1 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_1 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_2 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_2 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_3 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_3 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_4 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_4 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_5 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_5 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_6 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_6 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_7 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_7 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_8 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_8 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_9 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_9 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_10 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_10 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_11 outn vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_11 outp vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpr_0 vpl vpl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloads_dummy0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloads_dummy1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloads_dummy2 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloads_dummy3 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloads_dummy4 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpair_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpair_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpair_dummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpair_dummy3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy5 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy6 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy7 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy8 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy9 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwire_tail tail vss 8.288e-14
cwire_vpl vpl vss 7.118e-14
.ends gmc_integrator
* current_comparator, written by arrhythmic_sizer
.subckt current_comparator vdda vss inp inn sump sumn drvp drvn ibias vref
xmbi_0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhp_0 inp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmhn_0 inn ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmbc_0 vbp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbp vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbq vbn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiap_0 yp inp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmibp_0 yp inp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmiap_1 yp inp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmibp_1 yp inp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmfnp vdda yp inp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfpp vss yp inp vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmtnp yp vdda inp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtpp yp vss inp vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlap zp yp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlbp zp zn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlcp zp yp lp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmldp lp zn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmspp spp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=6 ad=9.28 as=9.28 pd=67.48 ps=67.48
xmwpp dp zp spp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwnp dp zp snp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnp snp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=3 ad=4.64 as=4.64 pd=33.74 ps=33.74
xclp_0 dp vss sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95
xmeap ep dp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmebp ep dp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdap drvp ep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdbp drvp ep vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmian_0 yn inn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmibn_0 yn inn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmian_1 yn inn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmibn_1 yn inn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmfnn vdda yn inn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfpn vss yn inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmtnn yn vdda inn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtpn yn vss inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlan zn yn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlbn zn zp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlcn zn yn ln vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmldn ln zp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmspn spn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=6 ad=9.28 as=9.28 pd=67.48 ps=67.48
xmwpn dn zn spn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwnn dn zn snn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnn snn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=3 ad=4.64 as=4.64 pd=33.74 ps=33.74
xcln_0 dn vss sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95
xmean en dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmebn en dn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdan drvn en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdbn drvn en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmswp sumn drvp dac vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmswn sump drvn dac vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmds_0 ps vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpd_0 pd vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmds_1 ps vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpd_1 pd vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmds_2 ps vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpd_2 pd vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmds_3 ps vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpd_3 pd vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmcs_0 dac vcas ps vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcd_0 vgp vcas pd vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcs_1 dac vcas ps vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcd_1 vgp vcas pd vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr_0 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr_1 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr_2 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr_3 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr_4 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr_5 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr_6 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr_7 vcas vgr rr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkp_0 sump vgr rkp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkn_0 sumn vgr rkn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkp_1 sump vgr rkp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkn_1 sumn vgr rkn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkp_2 sump vgr rkp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkn_2 sumn vgr rkn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkp_3 sump vgr rkp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkn_3 sumn vgr rkn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
xmua ua vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub ub vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfa vss vref ua vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb vss rr ub vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmot_0 ot ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmoa oa ua ot vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmob vgr ub ot vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoc oa oa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmod vgr oa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputs_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xinputs_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xinverters_dummy0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xinverters_dummy1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmirror_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcascodes_dummy0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcascodes_dummy1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsource_dummy0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource_dummy1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinks_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinks_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinks_dummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinks_dummy3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xchains_dummy0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=19.52
xchains_dummy1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=19.52
cwire_dac dac vss 9.55e-15
cwire_dn dn vss 9.49e-15
cwire_dp dp vss 9.49e-15
cwire_en en vss 7.78e-15
cwire_ep ep vss 7.78e-15
cwire_ln ln vss 8.7e-16
cwire_lp lp vss 8.7e-16
cwire_oa oa vss 1.266e-14
cwire_ot ot vss 1.362e-14
cwire_pd pd vss 2.121e-14
cwire_ps ps vss 2.776e-14
cwire_rkn rkn vss 3.612e-14
cwire_rkp rkp vss 3.43e-14
cwire_rr rr vss 5.16e-14
cwire_snn snn vss 3.76e-15
cwire_snp snp vss 3.76e-15
cwire_spn spn vss 8.65e-15
cwire_spp spp vss 8.65e-15
cwire_ua ua vss 9.48e-15
cwire_ub ub vss 1.051e-14
cwire_vbn vbn vss 6.919e-14
cwire_vbp vbp vss 8.698e-14
cwire_vcas vcas vss 4.62e-14
cwire_vgp vgp vss 5.822e-14
cwire_vgr vgr vss 6.865e-14
cwire_yn yn vss 1.633e-14
cwire_yp yp vss 1.583e-14
cwire_zn zn vss 1.369e-14
cwire_zp zp vss 1.259e-14
.ends current_comparator
* bias_reference, written by arrhythmic_sizer
.subckt bias_reference vdda vss ibv ibg ibc vref
xmn_0 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmk_0 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmk_1 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmk_2 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmk_3 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrs_0 rs rs_1 vss sky130_fd_pr__res_high_po_1p41 l=18.05
xrs_1 rs_1 rs_2 vss sky130_fd_pr__res_high_po_1p41 l=18.05
xrs_2 rs_2 rs_3 vss sky130_fd_pr__res_high_po_1p41 l=18.05
xrs_3 rs_3 rs_4 vss sky130_fd_pr__res_high_po_1p41 l=18.05
xrs_4 rs_4 vss vss sky130_fd_pr__res_high_po_1p41 l=18.05
xmpd_0 vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpn_0 vbn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmov_0 ibv vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmov_1 ibv vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmog_0 ibg vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmog_1 ibg vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmoc_0 ibc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmoc_1 ibc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmor_0 vref vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmvr vref vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12.54 l=4 nf=2 ad=3.6366 as=3.6366 pd=26.24 ps=26.24
xmsp_0 su vss sp_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp_1 sp_1 vss sp_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp_2 sp_2 vss sp_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp_3 sp_3 vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmse su vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsu vbp su vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcore_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcore_dummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcore_dummy3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcore_dummy4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcore_dummy5 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcore_dummy6 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xchain_dummy0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=18.05
xchain_dummy1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=18.05
xmirror_dummy0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy2 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy3 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy4 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dummy5 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwire_rs rs vss 1.697e-14
cwire_sp_1 sp_1 vss 2.87e-15
cwire_sp_2 sp_2 vss 1.74e-15
cwire_sp_3 sp_3 vss 1.94e-15
cwire_su su vss 7.63e-15
cwire_vbn vbn vss 3.213e-14
cwire_vbp vbp vss 6.198e-14
.ends bias_reference
* level_down, written by arrhythmic_sizer
.subckt level_down vddd vss drvp drvn pwm pwm_b
xmup_0 vddd drvp pwm vss sky130_fd_pr__nfet_g5v0d10v5 w=3.25 l=0.5 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
xmdn_0 pwm drvn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub_0 vddd drvn pwm_b vss sky130_fd_pr__nfet_g5v0d10v5 w=3.25 l=0.5 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
xmdb_0 pwm_b drvp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstages_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.25 l=0.5 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
xstages_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.25 l=0.5 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
.ends level_down
vdda vdda 0 3.3
xb vdda 0 ibv ibg ibc vref bias_reference
vmibv ibv libv 0
xlibv libv libv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=4
vddd vddd 0 1.62
xl vddd 0 drvp drvn pwm pwm_b level_down
cpwm pwm 0 15.3f
cpwmb pwm_b 0 15.3f
cwire_drvn drvn 0 2.261e-14
cwire_drvp drvp 0 2.534e-14
cwire_ibc ibc 0 8.186e-14
cwire_ibg ibg 0 1.271e-13
cwire_ibv ibv 0 2.401e-13
cwire_outn outn 0 1.04e-13
cwire_outp outp 0 1.017e-13
cwire_pwm pwm 0 1.523e-14
cwire_pwm_b pwm_b 0 2.068e-14
cwire_vref vref 0 7.384e-14
vcm cm 0 1.82523
vtri vd 0 pwl(0 -0.0949486 5e-09 -0.0949486 1.567e-08 0.0949486 2.634e-08 -0.0949486 3.701e-08 0.0949486 4.768e-08 -0.0949486 5.835e-08 0.0949486 6.902e-08 -0.0949486)
bp sump 0 v = v(cm) + v(vd) / 2
bn sumn 0 v = v(cm) - v(vd) / 2
xg vdda 0 sump sumn outp outn ibg gmc_integrator
xc vdda 0 outp outn dacp dacn drvp drvn ibc vref current_comparator
vdp dacq 0 1.82523
vdn dacm 0 1.82523
rdp dacp dacq 100
rdn dacn dacm 100
.control
set num_threads=1
tran 2e-11 6.902e-08 0 2e-11
let idac = i(vdn) - i(vdp)
wrdata forward.txt v(vd) idac
.endc
.end
