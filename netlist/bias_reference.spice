* bias_reference, written by arrhythmic_sizer
.subckt bias_reference vdda vss ibv ibg ibc vref
xmn_0 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmk_0 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmk_1 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmk_2 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmk_3 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xrs_0 rs rs_1 vss sky130_fd_pr__res_high_po_1p41 l=18.06
xrs_1 rs_1 rs_2 vss sky130_fd_pr__res_high_po_1p41 l=18.06
xrs_2 rs_2 rs_3 vss sky130_fd_pr__res_high_po_1p41 l=18.06
xrs_3 rs_3 rs_4 vss sky130_fd_pr__res_high_po_1p41 l=18.06
xrs_4 rs_4 vss vss sky130_fd_pr__res_high_po_1p41 l=18.06
xmpd_0 vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmpn_0 vbn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmov_0 ibv vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmov_1 ibv vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmog_0 ibg vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmog_1 ibg vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmoc_0 ibc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmoc_1 ibc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmor_0 vref vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmvr vref vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12.54 l=4 nf=2
xmsp_0 su vss sp_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5
xmsp_1 sp_1 vss sp_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5
xmsp_2 sp_2 vss sp_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5
xmsp_3 sp_3 vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5
xmse su vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xmsu vbp su vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xcore_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xcore_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xcore_dummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xcore_dummy3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xcore_dummy4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xcore_dummy5 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xcore_dummy6 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xchain_dummy0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=18.06
xchain_dummy1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=18.06
xmirror_dummy0 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmirror_dummy1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmirror_dummy2 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmirror_dummy3 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmirror_dummy4 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xmirror_dummy5 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
.ends bias_reference
