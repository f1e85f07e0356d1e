# vi_converter layout, written by arrhythmic_sizer
if {[file tail [pwd]] ne "magic"} {
    puts stderr "run this script from build/magic"
    exit 1
}
set root [file normalize ../..]
drc off
load vi_converter
box values 0 0 0 0

box values 1.790um 6.110um 1.790um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy0 {*}$params
box values 6.970um 6.110um 6.970um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt1_0 {*}$params
box values 25.020um 6.110um 25.020um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt2_0 {*}$params
box values 43.070um 6.110um 43.070um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy1 {*}$params
box values 1.790um 14.960um 1.790um 14.960um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy2 {*}$params
box values 6.970um 14.960um 6.970um 14.960um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt1_1 {*}$params
box values 25.020um 14.960um 25.020um 14.960um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt2_1 {*}$params
box values 43.070um 14.960um 43.070um 14.960um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy3 {*}$params
box values 1.790um 23.350um 1.790um 23.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy4 {*}$params
box values 6.970um 23.350um 6.970um 23.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt3_0 {*}$params
box values 25.020um 23.350um 25.020um 23.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mb0_0 {*}$params
box values 43.070um 23.350um 43.070um 23.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy5 {*}$params
box values 8.225um 31.740um 8.225um 31.740um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy6 {*}$params
box values 13.405um 31.740um 13.405um 31.740um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy7 {*}$params
box values 18.585um 31.740um 18.585um 31.740um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt4_0 {*}$params
box values 36.635um 31.740um 36.635um 31.740um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy8 {*}$params
box values 1.790um 40.590um 1.790um 40.590um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy9 {*}$params
box values 6.970um 40.590um 6.970um 40.590um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt2_2 {*}$params
box values 25.020um 40.590um 25.020um 40.590um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt1_2 {*}$params
box values 43.070um 40.590um 43.070um 40.590um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy10 {*}$params
box values 1.790um 49.440um 1.790um 49.440um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy11 {*}$params
box values 6.970um 49.440um 6.970um 49.440um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt2_3 {*}$params
box values 25.020um 49.440um 25.020um 49.440um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt1_3 {*}$params
box values 43.070um 49.440um 43.070um 49.440um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy12 {*}$params
box values 56.785um 6.110um 56.785um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mc1 {*}$params
box values 60.255um 6.110um 60.255um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mc2 {*}$params
box values 63.725um 6.110um 63.725um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mta {*}$params
box values 51.230um 14.500um 51.230um 14.500um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mtb {*}$params
box values 60.700um 14.500um 60.700um 14.500um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mnb {*}$params
box values 58.940um 22.430um 58.940um 22.430um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr1 {*}$params
box values 64.990um 22.430um 64.990um 22.430um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr2 {*}$params
box values 55.965um 30.360um 55.965um 30.360um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mnp {*}$params
box values 63.400um 37.830um 63.400um 37.830um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 ma1 {*}$params
box values 58.040um 44.140um 58.040um 44.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 ma2 {*}$params
box values 61.220um 44.140um 61.220um 44.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mb1 {*}$params
box values 64.400um 44.140um 64.400um 44.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mb2 {*}$params
box values 67.580um 44.140um 67.580um 44.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1.5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mcn1 {*}$params
box values 69.760um 44.140um 69.760um 44.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1.5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mcn2 {*}$params
box values 3.725um 61.710um 3.725um 61.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy0 {*}$params
box values 5.905um 61.710um 5.905um 61.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_0 {*}$params
box values 11.955um 61.710um 11.955um 61.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_0 {*}$params
box values 18.005um 61.710um 18.005um 61.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_1 {*}$params
box values 24.055um 61.710um 24.055um 61.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy1 {*}$params
box values 26.235um 61.710um 26.235um 61.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy2 {*}$params
box values 1.790um 71.940um 1.790um 71.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy3 {*}$params
box values 3.970um 71.940um 3.970um 71.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_1 {*}$params
box values 10.020um 71.940um 10.020um 71.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m3_0 {*}$params
box values 16.070um 71.940um 16.070um 71.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m4_0 {*}$params
box values 22.120um 71.940um 22.120um 71.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_2 {*}$params
box values 28.170um 71.940um 28.170um 71.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy4 {*}$params
box values 3.725um 82.170um 3.725um 82.170um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy5 {*}$params
box values 5.905um 82.170um 5.905um 82.170um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy6 {*}$params
box values 8.085um 82.170um 8.085um 82.170um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_2 {*}$params
box values 14.135um 82.170um 14.135um 82.170um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_3 {*}$params
box values 20.185um 82.170um 20.185um 82.170um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_3 {*}$params
box values 26.235um 82.170um 26.235um 82.170um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy7 {*}$params
box values 33.330um 61.710um 33.330um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 degeneration_dummy0 {*}$params
box values 35.340um 61.710um 35.340um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_0 {*}$params
box values 37.350um 61.710um 37.350um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_1 {*}$params
box values 39.360um 61.710um 39.360um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r1_0 {*}$params
box values 41.370um 61.710um 41.370um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_2 {*}$params
box values 43.380um 61.710um 43.380um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_3 {*}$params
box values 45.390um 61.710um 45.390um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_4 {*}$params
box values 47.400um 61.710um 47.400um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r1_1 {*}$params
box values 49.410um 61.710um 49.410um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_5 {*}$params
box values 51.420um 61.710um 51.420um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_6 {*}$params
box values 53.430um 61.710um 53.430um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r1_2 {*}$params
box values 55.440um 61.710um 55.440um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_7 {*}$params
box values 57.450um 61.710um 57.450um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_8 {*}$params
box values 59.460um 61.710um 59.460um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_9 {*}$params
box values 61.470um 61.710um 61.470um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r1_3 {*}$params
box values 63.480um 61.710um 63.480um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_10 {*}$params
box values 65.490um 61.710um 65.490um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_11 {*}$params
box values 67.500um 61.710um 67.500um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_12 {*}$params
box values 69.510um 61.710um 69.510um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r1_4 {*}$params
box values 71.520um 61.710um 71.520um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_13 {*}$params
box values 73.530um 61.710um 73.530um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_14 {*}$params
box values 75.540um 61.710um 75.540um 61.710um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.18
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 degeneration_dummy1 {*}$params
box values 2.120um 94.900um 2.120um 94.900um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy0 {*}$params
box values 7.660um 94.900um 7.660um 94.900um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_0 {*}$params
box values 21.780um 94.900um 21.780um 94.900um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_0 {*}$params
box values 35.900um 94.900um 35.900um 94.900um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mq1_0 {*}$params
box values 38.440um 94.900um 38.440um 94.900um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy1 {*}$params
box values 2.120um 104.320um 2.120um 104.320um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy2 {*}$params
box values 4.660um 104.320um 4.660um 104.320um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mq2_0 {*}$params
box values 7.200um 104.320um 7.200um 104.320um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_1 {*}$params
box values 21.320um 104.320um 21.320um 104.320um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_1 {*}$params
box values 35.440um 104.320um 35.440um 104.320um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy3 {*}$params
box values 2.120um 114.200um 2.120um 114.200um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy4 {*}$params
box values 7.660um 114.200um 7.660um 114.200um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_2 {*}$params
box values 21.780um 114.200um 21.780um 114.200um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_2 {*}$params
box values 35.900um 114.200um 35.900um 114.200um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mq2_1 {*}$params
box values 38.440um 114.200um 38.440um 114.200um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy5 {*}$params
box values 2.120um 123.620um 2.120um 123.620um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy6 {*}$params
box values 4.660um 123.620um 4.660um 123.620um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mq1_1 {*}$params
box values 7.200um 123.620um 7.200um 123.620um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_3 {*}$params
box values 21.320um 123.620um 21.320um 123.620um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_3 {*}$params
box values 35.440um 123.620um 35.440um 123.620um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy7 {*}$params
box values 44.620um 94.900um 44.620um 94.900um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpb {*}$params
box values 58.740um 94.900um 58.740um 94.900um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpr {*}$params
box values 51.680um 103.400um 51.680um 103.400um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpn {*}$params
box values 55.535um 111.900um 55.535um 111.900um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpc1 {*}$params
box values 51.225um 120.530um 51.225um 120.530um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpc2 {*}$params
box values 57.635um 120.530um 57.635um 120.530um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlx {*}$params
box values 60.175um 120.530um 60.175um 120.530um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mly {*}$params
box values 62.715um 120.530um 62.715um 120.530um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.8
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpp {*}$params

box values 41.500um 93.780um 43.500um 127.460um
paint nwell
box values 43.500um 93.780um 73.380um 127.460um
paint nwell
box values 1.000um 93.780um 41.500um 130.880um
paint nwell
box values 1.000um 5.320um 48.440um 5.610um
paint mvpsd
box values 1.000um 55.510um 48.440um 55.800um
paint mvpsd
box values 1.000um 5.320um 1.290um 55.800um
paint mvpsd
box values 48.150um 5.320um 48.440um 55.800um
paint mvpsd
box values 1.060um 5.380um 48.380um 5.550um
paint li
box values 1.060um 55.570um 48.380um 55.740um
paint li
box values 1.060um 5.380um 1.230um 55.740um
paint li
box values 48.210um 5.380um 48.380um 55.740um
paint li
box values 1.000um 5.320um 1.290um 5.610um
paint li
box values 1.030um 5.320um 1.260um 5.610um
paint m1
box values 48.150um 5.320um 48.440um 5.610um
paint li
box values 48.180um 5.320um 48.410um 5.610um
paint m1
box values 50.440um 5.320um 78.940um 5.610um
paint mvpsd
box values 50.440um 47.210um 78.940um 47.500um
paint mvpsd
box values 50.440um 5.320um 50.730um 47.500um
paint mvpsd
box values 78.650um 5.320um 78.940um 47.500um
paint mvpsd
box values 50.500um 5.380um 78.880um 5.550um
paint li
box values 50.500um 47.270um 78.880um 47.440um
paint li
box values 50.500um 5.380um 50.670um 47.440um
paint li
box values 78.710um 5.380um 78.880um 47.440um
paint li
box values 50.440um 5.320um 50.730um 5.610um
paint li
box values 50.470um 5.320um 50.700um 5.610um
paint m1
box values 78.650um 5.320um 78.940um 5.610um
paint li
box values 78.680um 5.320um 78.910um 5.610um
paint m1
box values 1.000um 60.920um 30.540um 61.210um
paint mvpsd
box values 1.000um 88.240um 30.540um 88.530um
paint mvpsd
box values 1.000um 60.920um 1.290um 88.530um
paint mvpsd
box values 30.250um 60.920um 30.540um 88.530um
paint mvpsd
box values 1.060um 60.980um 30.480um 61.150um
paint li
box values 1.060um 88.300um 30.480um 88.470um
paint li
box values 1.060um 60.980um 1.230um 88.470um
paint li
box values 30.310um 60.980um 30.480um 88.470um
paint li
box values 1.000um 60.920um 1.290um 61.210um
paint li
box values 1.030um 60.920um 1.260um 61.210um
paint m1
box values 30.250um 60.920um 30.540um 61.210um
paint li
box values 30.280um 60.920um 30.510um 61.210um
paint m1
box values 32.540um 60.920um 77.740um 61.210um
paint psd
box values 32.540um 85.890um 77.740um 86.180um
paint psd
box values 32.540um 60.920um 32.830um 86.180um
paint psd
box values 77.450um 60.920um 77.740um 86.180um
paint psd
box values 32.600um 60.980um 77.680um 61.150um
paint li
box values 32.600um 85.950um 77.680um 86.120um
paint li
box values 32.600um 60.980um 32.770um 86.120um
paint li
box values 77.510um 60.980um 77.680um 86.120um
paint li
box values 32.540um 60.920um 32.830um 61.210um
paint li
box values 32.570um 60.920um 32.800um 61.210um
paint m1
box values 77.450um 60.920um 77.740um 61.210um
paint li
box values 77.480um 60.920um 77.710um 61.210um
paint m1
box values 1.330um 94.110um 41.170um 94.400um
paint mvnsd
box values 1.330um 130.260um 41.170um 130.550um
paint mvnsd
box values 1.330um 94.110um 1.620um 130.550um
paint mvnsd
box values 40.880um 94.110um 41.170um 130.550um
paint mvnsd
box values 1.390um 94.170um 41.110um 94.340um
paint li
box values 1.390um 130.320um 41.110um 130.490um
paint li
box values 1.390um 94.170um 1.560um 130.490um
paint li
box values 40.940um 94.170um 41.110um 130.490um
paint li
box values 1.330um 94.110um 1.620um 94.400um
paint li
box values 1.360um 94.110um 1.590um 94.400um
paint m1
box values 40.880um 94.110um 41.170um 94.400um
paint li
box values 40.910um 94.110um 41.140um 94.400um
paint m1
box values 43.830um 94.110um 73.050um 94.400um
paint mvnsd
box values 43.830um 126.840um 73.050um 127.130um
paint mvnsd
box values 43.830um 94.110um 44.120um 127.130um
paint mvnsd
box values 72.760um 94.110um 73.050um 127.130um
paint mvnsd
box values 43.890um 94.170um 72.990um 94.340um
paint li
box values 43.890um 126.900um 72.990um 127.070um
paint li
box values 43.890um 94.170um 44.060um 127.070um
paint li
box values 72.820um 94.170um 72.990um 127.070um
paint li
box values 43.830um 94.110um 44.120um 94.400um
paint li
box values 43.860um 94.110um 44.090um 94.400um
paint m1
box values 72.760um 94.110um 73.050um 94.400um
paint li
box values 72.790um 94.110um 73.020um 94.400um
paint m1
box values 1.000um 13.175um 48.440um 13.465um
paint mvpsd
box values 1.060um 13.235um 48.380um 13.405um
paint li
box values 1.000um 21.795um 48.440um 22.085um
paint mvpsd
box values 1.060um 21.855um 48.380um 22.025um
paint li
box values 1.000um 30.185um 48.440um 30.475um
paint mvpsd
box values 1.060um 30.245um 48.380um 30.415um
paint li
box values 1.000um 38.805um 48.440um 39.095um
paint mvpsd
box values 1.060um 38.865um 48.380um 39.035um
paint li
box values 1.000um 47.655um 48.440um 47.945um
paint mvpsd
box values 1.060um 47.715um 48.380um 47.885um
paint li
box values 50.440um 12.945um 78.940um 13.235um
paint mvpsd
box values 50.500um 13.005um 78.880um 13.175um
paint li
box values 50.440um 21.105um 78.940um 21.395um
paint mvpsd
box values 50.500um 21.165um 78.880um 21.335um
paint li
box values 50.440um 29.035um 78.940um 29.325um
paint mvpsd
box values 50.500um 29.095um 78.880um 29.265um
paint li
box values 50.440um 36.735um 78.940um 37.025um
paint mvpsd
box values 50.500um 36.795um 78.880um 36.965um
paint li
box values 50.440um 42.125um 78.940um 42.415um
paint mvpsd
box values 50.500um 42.185um 78.880um 42.355um
paint li
box values 1.000um 69.465um 30.540um 69.755um
paint mvpsd
box values 1.060um 69.525um 30.480um 69.695um
paint li
box values 1.000um 79.695um 30.540um 79.985um
paint mvpsd
box values 1.060um 79.755um 30.480um 79.925um
paint li
box values 1.330um 102.535um 41.170um 102.825um
paint mvnsd
box values 1.390um 102.595um 41.110um 102.765um
paint li
box values 1.330um 112.185um 41.170um 112.475um
paint mvnsd
box values 1.390um 112.245um 41.110um 112.415um
paint li
box values 1.330um 121.835um 41.170um 122.125um
paint mvnsd
box values 1.390um 121.895um 41.110um 122.065um
paint li
box values 43.830um 102.075um 73.050um 102.365um
paint mvnsd
box values 43.890um 102.135um 72.990um 102.305um
paint li
box values 43.830um 110.575um 73.050um 110.865um
paint mvnsd
box values 43.890um 110.635um 72.990um 110.805um
paint li
box values 43.830um 118.975um 73.050um 119.265um
paint mvnsd
box values 43.890um 119.035um 72.990um 119.205um
paint li
box values 3.950um 11.530um 4.210um 12.390um
paint m1
box values 3.950um 12.070um 4.210um 12.390um
paint m1
box values 1.820um 1.390um 2.050um 6.340um
paint m1
box values 1.805um 1.390um 2.065um 1.710um
paint m1
box values 6.110um 1.390um 6.340um 6.340um
paint m1
box values 6.095um 1.390um 6.355um 1.710um
paint m1
box values 9.130um 11.530um 9.390um 12.850um
paint m1
box values 9.130um 12.530um 9.390um 12.850um
paint m1
box values 13.420um 11.530um 13.680um 12.850um
paint m1
box values 13.420um 12.530um 13.680um 12.850um
paint m1
box values 17.710um 11.530um 17.970um 12.850um
paint m1
box values 17.710um 12.530um 17.970um 12.850um
paint m1
box values 22.000um 11.530um 22.260um 12.850um
paint m1
box values 22.000um 12.530um 22.260um 12.850um
paint m1
box values 7.000um 1.850um 7.230um 6.340um
paint m1
box values 6.985um 1.850um 7.245um 2.170um
paint m1
box values 11.290um 1.390um 11.520um 6.340um
paint m1
box values 11.275um 1.390um 11.535um 1.710um
paint m1
box values 15.580um 1.850um 15.810um 6.340um
paint m1
box values 15.565um 1.850um 15.825um 2.170um
paint m1
box values 19.870um 1.390um 20.100um 6.340um
paint m1
box values 19.855um 1.390um 20.115um 1.710um
paint m1
box values 24.160um 1.850um 24.390um 6.340um
paint m1
box values 24.145um 1.850um 24.405um 2.170um
paint m1
box values 27.180um 11.530um 27.440um 12.850um
paint m1
box values 27.180um 12.530um 27.440um 12.850um
paint m1
box values 31.470um 11.530um 31.730um 12.850um
paint m1
box values 31.470um 12.530um 31.730um 12.850um
paint m1
box values 35.760um 11.530um 36.020um 12.850um
paint m1
box values 35.760um 12.530um 36.020um 12.850um
paint m1
box values 40.050um 11.530um 40.310um 12.850um
paint m1
box values 40.050um 12.530um 40.310um 12.850um
paint m1
box values 25.050um 3.230um 25.280um 6.340um
paint m1
box values 25.035um 3.230um 25.295um 3.550um
paint m1
box values 29.340um 1.390um 29.570um 6.340um
paint m1
box values 29.325um 1.390um 29.585um 1.710um
paint m1
box values 33.630um 3.230um 33.860um 6.340um
paint m1
box values 33.615um 3.230um 33.875um 3.550um
paint m1
box values 37.920um 1.390um 38.150um 6.340um
paint m1
box values 37.905um 1.390um 38.165um 1.710um
paint m1
box values 42.210um 3.230um 42.440um 6.340um
paint m1
box values 42.195um 3.230um 42.455um 3.550um
paint m1
box values 45.230um 11.530um 45.490um 12.390um
paint m1
box values 45.230um 12.070um 45.490um 12.390um
paint m1
box values 43.100um 1.390um 43.330um 6.340um
paint m1
box values 43.085um 1.390um 43.345um 1.710um
paint m1
box values 47.390um 1.390um 47.620um 6.340um
paint m1
box values 47.375um 1.390um 47.635um 1.710um
paint m1
box values 3.950um 20.380um 4.210um 21.240um
paint m1
box values 3.950um 20.920um 4.210um 21.240um
paint m1
box values 1.820um 13.330um 2.050um 15.190um
paint m1
box values 1.805um 13.330um 2.065um 13.650um
paint m1
box values 6.110um 13.330um 6.340um 15.190um
paint m1
box values 6.095um 13.330um 6.355um 13.650um
paint m1
box values 9.130um 20.380um 9.390um 21.700um
paint m1
box values 9.130um 21.380um 9.390um 21.700um
paint m1
box values 13.420um 20.380um 13.680um 21.700um
paint m1
box values 13.420um 21.380um 13.680um 21.700um
paint m1
box values 17.710um 20.380um 17.970um 21.700um
paint m1
box values 17.710um 21.380um 17.970um 21.700um
paint m1
box values 22.000um 20.380um 22.260um 21.700um
paint m1
box values 22.000um 21.380um 22.260um 21.700um
paint m1
box values 7.000um 13.790um 7.230um 15.190um
paint m1
box values 6.985um 13.790um 7.245um 14.110um
paint m1
box values 11.290um 13.330um 11.520um 15.190um
paint m1
box values 11.275um 13.330um 11.535um 13.650um
paint m1
box values 15.580um 13.790um 15.810um 15.190um
paint m1
box values 15.565um 13.790um 15.825um 14.110um
paint m1
box values 19.870um 13.330um 20.100um 15.190um
paint m1
box values 19.855um 13.330um 20.115um 13.650um
paint m1
box values 24.160um 13.790um 24.390um 15.190um
paint m1
box values 24.145um 13.790um 24.405um 14.110um
paint m1
box values 27.180um 20.380um 27.440um 21.700um
paint m1
box values 27.180um 21.380um 27.440um 21.700um
paint m1
box values 31.470um 20.380um 31.730um 21.700um
paint m1
box values 31.470um 21.380um 31.730um 21.700um
paint m1
box values 35.760um 20.380um 36.020um 21.700um
paint m1
box values 35.760um 21.380um 36.020um 21.700um
paint m1
box values 40.050um 20.380um 40.310um 21.700um
paint m1
box values 40.050um 21.380um 40.310um 21.700um
paint m1
box values 25.050um 14.250um 25.280um 15.190um
paint m1
box values 25.035um 14.250um 25.295um 14.570um
paint m1
box values 29.340um 13.330um 29.570um 15.190um
paint m1
box values 29.325um 13.330um 29.585um 13.650um
paint m1
box values 33.630um 14.250um 33.860um 15.190um
paint m1
box values 33.615um 14.250um 33.875um 14.570um
paint m1
box values 37.920um 13.330um 38.150um 15.190um
paint m1
box values 37.905um 13.330um 38.165um 13.650um
paint m1
box values 42.210um 14.250um 42.440um 15.190um
paint m1
box values 42.195um 14.250um 42.455um 14.570um
paint m1
box values 45.230um 20.380um 45.490um 21.240um
paint m1
box values 45.230um 20.920um 45.490um 21.240um
paint m1
box values 43.100um 13.330um 43.330um 15.190um
paint m1
box values 43.085um 13.330um 43.345um 13.650um
paint m1
box values 47.390um 13.330um 47.620um 15.190um
paint m1
box values 47.375um 13.330um 47.635um 13.650um
paint m1
box values 3.950um 28.770um 4.210um 29.630um
paint m1
box values 3.950um 29.310um 4.210um 29.630um
paint m1
box values 1.820um 22.180um 2.050um 23.580um
paint m1
box values 1.805um 22.180um 2.065um 22.500um
paint m1
box values 6.110um 22.180um 6.340um 23.580um
paint m1
box values 6.095um 22.180um 6.355um 22.500um
paint m1
box values 9.130um 28.770um 9.390um 30.090um
paint m1
box values 9.130um 29.770um 9.390um 30.090um
paint m1
box values 13.420um 28.770um 13.680um 30.090um
paint m1
box values 13.420um 29.770um 13.680um 30.090um
paint m1
box values 17.710um 28.770um 17.970um 30.090um
paint m1
box values 17.710um 29.770um 17.970um 30.090um
paint m1
box values 22.000um 28.770um 22.260um 30.090um
paint m1
box values 22.000um 29.770um 22.260um 30.090um
paint m1
box values 7.000um 22.640um 7.230um 23.580um
paint m1
box values 6.985um 22.640um 7.245um 22.960um
paint m1
box values 11.290um 22.180um 11.520um 23.580um
paint m1
box values 11.275um 22.180um 11.535um 22.500um
paint m1
box values 15.580um 22.640um 15.810um 23.580um
paint m1
box values 15.565um 22.640um 15.825um 22.960um
paint m1
box values 19.870um 22.180um 20.100um 23.580um
paint m1
box values 19.855um 22.180um 20.115um 22.500um
paint m1
box values 24.160um 22.640um 24.390um 23.580um
paint m1
box values 24.145um 22.640um 24.405um 22.960um
paint m1
box values 27.180um 28.770um 27.440um 30.090um
paint m1
box values 27.180um 29.770um 27.440um 30.090um
paint m1
box values 31.470um 28.770um 31.730um 30.090um
paint m1
box values 31.470um 29.770um 31.730um 30.090um
paint m1
box values 35.760um 28.770um 36.020um 30.090um
paint m1
box values 35.760um 29.770um 36.020um 30.090um
paint m1
box values 40.050um 28.770um 40.310um 30.090um
paint m1
box values 40.050um 29.770um 40.310um 30.090um
paint m1
box values 25.050um 22.640um 25.280um 23.580um
paint m1
box values 25.035um 22.640um 25.295um 22.960um
paint m1
box values 29.340um 22.180um 29.570um 23.580um
paint m1
box values 29.325um 22.180um 29.585um 22.500um
paint m1
box values 33.630um 22.640um 33.860um 23.580um
paint m1
box values 33.615um 22.640um 33.875um 22.960um
paint m1
box values 37.920um 22.180um 38.150um 23.580um
paint m1
box values 37.905um 22.180um 38.165um 22.500um
paint m1
box values 42.210um 22.640um 42.440um 23.580um
paint m1
box values 42.195um 22.640um 42.455um 22.960um
paint m1
box values 45.230um 28.770um 45.490um 29.630um
paint m1
box values 45.230um 29.310um 45.490um 29.630um
paint m1
box values 43.100um 22.180um 43.330um 23.580um
paint m1
box values 43.085um 22.180um 43.345um 22.500um
paint m1
box values 47.390um 22.180um 47.620um 23.580um
paint m1
box values 47.375um 22.180um 47.635um 22.500um
paint m1
box values 10.385um 37.160um 10.645um 38.020um
paint m1
box values 10.385um 37.700um 10.645um 38.020um
paint m1
box values 8.255um 30.570um 8.485um 31.970um
paint m1
box values 8.240um 30.570um 8.500um 30.890um
paint m1
box values 12.545um 30.570um 12.775um 31.970um
paint m1
box values 12.530um 30.570um 12.790um 30.890um
paint m1
box values 15.565um 37.160um 15.825um 38.020um
paint m1
box values 15.565um 37.700um 15.825um 38.020um
paint m1
box values 13.435um 30.570um 13.665um 31.970um
paint m1
box values 13.420um 30.570um 13.680um 30.890um
paint m1
box values 17.725um 30.570um 17.955um 31.970um
paint m1
box values 17.710um 30.570um 17.970um 30.890um
paint m1
box values 20.745um 37.160um 21.005um 38.480um
paint m1
box values 20.745um 38.160um 21.005um 38.480um
paint m1
box values 25.035um 37.160um 25.295um 38.480um
paint m1
box values 25.035um 38.160um 25.295um 38.480um
paint m1
box values 29.325um 37.160um 29.585um 38.480um
paint m1
box values 29.325um 38.160um 29.585um 38.480um
paint m1
box values 33.615um 37.160um 33.875um 38.480um
paint m1
box values 33.615um 38.160um 33.875um 38.480um
paint m1
box values 18.615um 31.030um 18.845um 31.970um
paint m1
box values 18.600um 31.030um 18.860um 31.350um
paint m1
box values 22.905um 30.570um 23.135um 31.970um
paint m1
box values 22.890um 30.570um 23.150um 30.890um
paint m1
box values 27.195um 31.030um 27.425um 31.970um
paint m1
box values 27.180um 31.030um 27.440um 31.350um
paint m1
box values 31.485um 30.570um 31.715um 31.970um
paint m1
box values 31.470um 30.570um 31.730um 30.890um
paint m1
box values 35.775um 31.030um 36.005um 31.970um
paint m1
box values 35.760um 31.030um 36.020um 31.350um
paint m1
box values 38.795um 37.160um 39.055um 38.020um
paint m1
box values 38.795um 37.700um 39.055um 38.020um
paint m1
box values 36.665um 30.570um 36.895um 31.970um
paint m1
box values 36.650um 30.570um 36.910um 30.890um
paint m1
box values 40.955um 30.570um 41.185um 31.970um
paint m1
box values 40.940um 30.570um 41.200um 30.890um
paint m1
box values 3.950um 46.010um 4.210um 46.870um
paint m1
box values 3.950um 46.550um 4.210um 46.870um
paint m1
box values 1.820um 38.960um 2.050um 40.820um
paint m1
box values 1.805um 38.960um 2.065um 39.280um
paint m1
box values 6.110um 38.960um 6.340um 40.820um
paint m1
box values 6.095um 38.960um 6.355um 39.280um
paint m1
box values 9.130um 46.010um 9.390um 47.330um
paint m1
box values 9.130um 47.010um 9.390um 47.330um
paint m1
box values 13.420um 46.010um 13.680um 47.330um
paint m1
box values 13.420um 47.010um 13.680um 47.330um
paint m1
box values 17.710um 46.010um 17.970um 47.330um
paint m1
box values 17.710um 47.010um 17.970um 47.330um
paint m1
box values 22.000um 46.010um 22.260um 47.330um
paint m1
box values 22.000um 47.010um 22.260um 47.330um
paint m1
box values 7.000um 39.420um 7.230um 40.820um
paint m1
box values 6.985um 39.420um 7.245um 39.740um
paint m1
box values 11.290um 38.960um 11.520um 40.820um
paint m1
box values 11.275um 38.960um 11.535um 39.280um
paint m1
box values 15.580um 39.420um 15.810um 40.820um
paint m1
box values 15.565um 39.420um 15.825um 39.740um
paint m1
box values 19.870um 38.960um 20.100um 40.820um
paint m1
box values 19.855um 38.960um 20.115um 39.280um
paint m1
box values 24.160um 39.420um 24.390um 40.820um
paint m1
box values 24.145um 39.420um 24.405um 39.740um
paint m1
box values 27.180um 46.010um 27.440um 47.330um
paint m1
box values 27.180um 47.010um 27.440um 47.330um
paint m1
box values 31.470um 46.010um 31.730um 47.330um
paint m1
box values 31.470um 47.010um 31.730um 47.330um
paint m1
box values 35.760um 46.010um 36.020um 47.330um
paint m1
box values 35.760um 47.010um 36.020um 47.330um
paint m1
box values 40.050um 46.010um 40.310um 47.330um
paint m1
box values 40.050um 47.010um 40.310um 47.330um
paint m1
box values 25.050um 39.880um 25.280um 40.820um
paint m1
box values 25.035um 39.880um 25.295um 40.200um
paint m1
box values 29.340um 38.960um 29.570um 40.820um
paint m1
box values 29.325um 38.960um 29.585um 39.280um
paint m1
box values 33.630um 39.880um 33.860um 40.820um
paint m1
box values 33.615um 39.880um 33.875um 40.200um
paint m1
box values 37.920um 38.960um 38.150um 40.820um
paint m1
box values 37.905um 38.960um 38.165um 39.280um
paint m1
box values 42.210um 39.880um 42.440um 40.820um
paint m1
box values 42.195um 39.880um 42.455um 40.200um
paint m1
box values 45.230um 46.010um 45.490um 46.870um
paint m1
box values 45.230um 46.550um 45.490um 46.870um
paint m1
box values 43.100um 38.960um 43.330um 40.820um
paint m1
box values 43.085um 38.960um 43.345um 39.280um
paint m1
box values 47.390um 38.960um 47.620um 40.820um
paint m1
box values 47.375um 38.960um 47.635um 39.280um
paint m1
box values 3.950um 54.860um 4.210um 56.510um
paint m1
box values 3.950um 56.190um 4.210um 56.510um
paint m1
box values 1.820um 47.810um 2.050um 49.670um
paint m1
box values 1.805um 47.810um 2.065um 48.130um
paint m1
box values 6.110um 47.810um 6.340um 49.670um
paint m1
box values 6.095um 47.810um 6.355um 48.130um
paint m1
box values 9.130um 54.860um 9.390um 56.970um
paint m1
box values 9.130um 56.650um 9.390um 56.970um
paint m1
box values 13.420um 54.860um 13.680um 56.970um
paint m1
box values 13.420um 56.650um 13.680um 56.970um
paint m1
box values 17.710um 54.860um 17.970um 56.970um
paint m1
box values 17.710um 56.650um 17.970um 56.970um
paint m1
box values 22.000um 54.860um 22.260um 56.970um
paint m1
box values 22.000um 56.650um 22.260um 56.970um
paint m1
box values 7.000um 48.270um 7.230um 49.670um
paint m1
box values 6.985um 48.270um 7.245um 48.590um
paint m1
box values 11.290um 47.810um 11.520um 49.670um
paint m1
box values 11.275um 47.810um 11.535um 48.130um
paint m1
box values 15.580um 48.270um 15.810um 49.670um
paint m1
box values 15.565um 48.270um 15.825um 48.590um
paint m1
box values 19.870um 47.810um 20.100um 49.670um
paint m1
box values 19.855um 47.810um 20.115um 48.130um
paint m1
box values 24.160um 48.270um 24.390um 49.670um
paint m1
box values 24.145um 48.270um 24.405um 48.590um
paint m1
box values 27.180um 54.860um 27.440um 56.970um
paint m1
box values 27.180um 56.650um 27.440um 56.970um
paint m1
box values 31.470um 54.860um 31.730um 56.970um
paint m1
box values 31.470um 56.650um 31.730um 56.970um
paint m1
box values 35.760um 54.860um 36.020um 56.970um
paint m1
box values 35.760um 56.650um 36.020um 56.970um
paint m1
box values 40.050um 54.860um 40.310um 56.970um
paint m1
box values 40.050um 56.650um 40.310um 56.970um
paint m1
box values 25.050um 48.730um 25.280um 49.670um
paint m1
box values 25.035um 48.730um 25.295um 49.050um
paint m1
box values 29.340um 47.810um 29.570um 49.670um
paint m1
box values 29.325um 47.810um 29.585um 48.130um
paint m1
box values 33.630um 48.730um 33.860um 49.670um
paint m1
box values 33.615um 48.730um 33.875um 49.050um
paint m1
box values 37.920um 47.810um 38.150um 49.670um
paint m1
box values 37.905um 47.810um 38.165um 48.130um
paint m1
box values 42.210um 48.730um 42.440um 49.670um
paint m1
box values 42.195um 48.730um 42.455um 49.050um
paint m1
box values 45.230um 54.860um 45.490um 56.510um
paint m1
box values 45.230um 56.190um 45.490um 56.510um
paint m1
box values 43.100um 47.810um 43.330um 49.670um
paint m1
box values 43.085um 47.810um 43.345um 48.130um
paint m1
box values 47.390um 47.810um 47.620um 49.670um
paint m1
box values 47.375um 47.810um 47.635um 48.130um
paint m1
box values 57.445um 11.530um 57.705um 12.390um
paint m1
box values 57.445um 12.070um 57.705um 12.390um
paint m1
box values 58.735um 11.530um 58.995um 12.390um
paint m1
box values 58.735um 12.070um 58.995um 12.390um
paint m1
box values 56.815um 3.690um 57.045um 6.340um
paint m1
box values 56.800um 3.690um 57.060um 4.010um
paint m1
box values 58.105um 2.310um 58.335um 6.340um
paint m1
box values 58.090um 2.310um 58.350um 2.630um
paint m1
box values 59.395um 3.690um 59.625um 6.340um
paint m1
box values 59.380um 3.690um 59.640um 4.010um
paint m1
box values 60.915um 11.530um 61.175um 12.390um
paint m1
box values 60.915um 12.070um 61.175um 12.390um
paint m1
box values 62.205um 11.530um 62.465um 12.390um
paint m1
box values 62.205um 12.070um 62.465um 12.390um
paint m1
box values 60.285um 2.310um 60.515um 6.340um
paint m1
box values 60.270um 2.310um 60.530um 2.630um
paint m1
box values 61.575um 2.770um 61.805um 6.340um
paint m1
box values 61.560um 2.770um 61.820um 3.090um
paint m1
box values 62.865um 2.310um 63.095um 6.340um
paint m1
box values 62.850um 2.310um 63.110um 2.630um
paint m1
box values 65.885um 11.530um 66.145um 12.390um
paint m1
box values 65.885um 12.070um 66.145um 12.390um
paint m1
box values 70.175um 11.530um 70.435um 12.390um
paint m1
box values 70.175um 12.070um 70.435um 12.390um
paint m1
box values 63.755um 2.310um 63.985um 6.340um
paint m1
box values 63.740um 2.310um 64.000um 2.630um
paint m1
box values 68.045um 1.390um 68.275um 6.340um
paint m1
box values 68.030um 1.390um 68.290um 1.710um
paint m1
box values 72.335um 2.310um 72.565um 6.340um
paint m1
box values 72.320um 2.310um 72.580um 2.630um
paint m1
box values 53.390um 19.920um 53.650um 20.780um
paint m1
box values 53.390um 20.460um 53.650um 20.780um
paint m1
box values 57.680um 19.920um 57.940um 20.780um
paint m1
box values 57.680um 20.460um 57.940um 20.780um
paint m1
box values 51.260um 12.870um 51.490um 14.730um
paint m1
box values 51.245um 12.870um 51.505um 13.190um
paint m1
box values 55.550um 13.330um 55.780um 14.730um
paint m1
box values 55.535um 13.330um 55.795um 13.650um
paint m1
box values 59.840um 12.870um 60.070um 14.730um
paint m1
box values 59.825um 12.870um 60.085um 13.190um
paint m1
box values 62.860um 19.920um 63.120um 20.780um
paint m1
box values 62.860um 20.460um 63.120um 20.780um
paint m1
box values 67.150um 19.920um 67.410um 20.780um
paint m1
box values 67.150um 20.460um 67.410um 20.780um
paint m1
box values 71.440um 19.920um 71.700um 20.780um
paint m1
box values 71.440um 20.460um 71.700um 20.780um
paint m1
box values 75.730um 19.920um 75.990um 20.780um
paint m1
box values 75.730um 20.460um 75.990um 20.780um
paint m1
box values 60.730um 13.790um 60.960um 14.730um
paint m1
box values 60.715um 13.790um 60.975um 14.110um
paint m1
box values 65.020um 13.330um 65.250um 14.730um
paint m1
box values 65.005um 13.330um 65.265um 13.650um
paint m1
box values 69.310um 13.790um 69.540um 14.730um
paint m1
box values 69.295um 13.790um 69.555um 14.110um
paint m1
box values 73.600um 13.330um 73.830um 14.730um
paint m1
box values 73.585um 13.330um 73.845um 13.650um
paint m1
box values 77.890um 13.790um 78.120um 14.730um
paint m1
box values 77.875um 13.790um 78.135um 14.110um
paint m1
box values 59.600um 27.850um 59.860um 28.710um
paint m1
box values 59.600um 28.390um 59.860um 28.710um
paint m1
box values 60.890um 27.850um 61.150um 28.710um
paint m1
box values 60.890um 28.390um 61.150um 28.710um
paint m1
box values 62.180um 27.850um 62.440um 28.710um
paint m1
box values 62.180um 28.390um 62.440um 28.710um
paint m1
box values 63.470um 27.850um 63.730um 28.710um
paint m1
box values 63.470um 28.390um 63.730um 28.710um
paint m1
box values 58.970um 21.260um 59.200um 22.660um
paint m1
box values 58.955um 21.260um 59.215um 21.580um
paint m1
box values 60.260um 21.720um 60.490um 22.660um
paint m1
box values 60.245um 21.720um 60.505um 22.040um
paint m1
box values 61.550um 21.260um 61.780um 22.660um
paint m1
box values 61.535um 21.260um 61.795um 21.580um
paint m1
box values 62.840um 21.720um 63.070um 22.660um
paint m1
box values 62.825um 21.720um 63.085um 22.040um
paint m1
box values 64.130um 21.260um 64.360um 22.660um
paint m1
box values 64.115um 21.260um 64.375um 21.580um
paint m1
box values 65.650um 27.850um 65.910um 28.710um
paint m1
box values 65.650um 28.390um 65.910um 28.710um
paint m1
box values 66.940um 27.850um 67.200um 28.710um
paint m1
box values 66.940um 28.390um 67.200um 28.710um
paint m1
box values 68.230um 27.850um 68.490um 28.710um
paint m1
box values 68.230um 28.390um 68.490um 28.710um
paint m1
box values 69.520um 27.850um 69.780um 28.710um
paint m1
box values 69.520um 28.390um 69.780um 28.710um
paint m1
box values 65.020um 21.720um 65.250um 22.660um
paint m1
box values 65.005um 21.720um 65.265um 22.040um
paint m1
box values 66.310um 21.260um 66.540um 22.660um
paint m1
box values 66.295um 21.260um 66.555um 21.580um
paint m1
box values 67.600um 21.720um 67.830um 22.660um
paint m1
box values 67.585um 21.720um 67.845um 22.040um
paint m1
box values 68.890um 21.260um 69.120um 22.660um
paint m1
box values 68.875um 21.260um 69.135um 21.580um
paint m1
box values 70.180um 21.720um 70.410um 22.660um
paint m1
box values 70.165um 21.720um 70.425um 22.040um
paint m1
box values 58.125um 35.780um 58.385um 36.640um
paint m1
box values 58.125um 36.320um 58.385um 36.640um
paint m1
box values 62.415um 35.780um 62.675um 36.640um
paint m1
box values 62.415um 36.320um 62.675um 36.640um
paint m1
box values 66.705um 35.780um 66.965um 36.640um
paint m1
box values 66.705um 36.320um 66.965um 36.640um
paint m1
box values 70.995um 35.780um 71.255um 36.640um
paint m1
box values 70.995um 36.320um 71.255um 36.640um
paint m1
box values 55.995um 29.190um 56.225um 30.590um
paint m1
box values 55.980um 29.190um 56.240um 29.510um
paint m1
box values 60.285um 29.650um 60.515um 30.590um
paint m1
box values 60.270um 29.650um 60.530um 29.970um
paint m1
box values 64.575um 29.190um 64.805um 30.590um
paint m1
box values 64.560um 29.190um 64.820um 29.510um
paint m1
box values 68.865um 29.650um 69.095um 30.590um
paint m1
box values 68.850um 29.650um 69.110um 29.970um
paint m1
box values 73.155um 29.190um 73.385um 30.590um
paint m1
box values 73.140um 29.190um 73.400um 29.510um
paint m1
box values 64.560um 40.250um 64.820um 41.110um
paint m1
box values 64.560um 40.790um 64.820um 41.110um
paint m1
box values 63.430um 37.120um 63.660um 38.060um
paint m1
box values 63.415um 37.120um 63.675um 37.440um
paint m1
box values 65.720um 37.120um 65.950um 38.060um
paint m1
box values 65.705um 37.120um 65.965um 37.440um
paint m1
box values 59.200um 46.560um 59.460um 56.510um
paint m1
box values 59.200um 56.190um 59.460um 56.510um
paint m1
box values 58.070um 41.590um 58.300um 44.370um
paint m1
box values 58.055um 41.590um 58.315um 41.910um
paint m1
box values 60.360um 42.510um 60.590um 44.370um
paint m1
box values 60.345um 42.510um 60.605um 42.830um
paint m1
box values 62.380um 46.560um 62.640um 57.890um
paint m1
box values 62.380um 57.570um 62.640um 57.890um
paint m1
box values 61.250um 42.970um 61.480um 44.370um
paint m1
box values 61.235um 42.970um 61.495um 43.290um
paint m1
box values 63.540um 43.430um 63.770um 44.370um
paint m1
box values 63.525um 43.430um 63.785um 43.750um
paint m1
box values 65.560um 46.560um 65.820um 56.510um
paint m1
box values 65.560um 56.190um 65.820um 56.510um
paint m1
box values 64.430um 41.590um 64.660um 44.370um
paint m1
box values 64.415um 41.590um 64.675um 41.910um
paint m1
box values 66.720um 43.430um 66.950um 44.370um
paint m1
box values 66.705um 43.430um 66.965um 43.750um
paint m1
box values 68.240um 46.060um 68.500um 57.430um
paint m1
box values 68.240um 57.110um 68.500um 57.430um
paint m1
box values 67.610um 42.050um 67.840um 44.370um
paint m1
box values 67.595um 42.050um 67.855um 42.370um
paint m1
box values 68.900um 42.050um 69.130um 44.370um
paint m1
box values 68.885um 42.050um 69.145um 42.370um
paint m1
box values 70.420um 46.060um 70.680um 56.510um
paint m1
box values 70.420um 56.190um 70.680um 56.510um
paint m1
box values 69.790um 42.050um 70.020um 44.370um
paint m1
box values 69.775um 42.050um 70.035um 42.370um
paint m1
box values 71.080um 41.590um 71.310um 44.370um
paint m1
box values 71.065um 41.590um 71.325um 41.910um
paint m1
box values 4.385um 67.130um 4.645um 67.990um
paint m1
box values 4.385um 67.670um 4.645um 67.990um
paint m1
box values 3.755um 58.370um 3.985um 61.940um
paint m1
box values 3.740um 58.370um 4.000um 58.690um
paint m1
box values 5.045um 58.370um 5.275um 61.940um
paint m1
box values 5.030um 58.370um 5.290um 58.690um
paint m1
box values 6.565um 67.130um 6.825um 68.450um
paint m1
box values 6.565um 68.130um 6.825um 68.450um
paint m1
box values 7.855um 67.130um 8.115um 68.450um
paint m1
box values 7.855um 68.130um 8.115um 68.450um
paint m1
box values 9.145um 67.130um 9.405um 68.450um
paint m1
box values 9.145um 68.130um 9.405um 68.450um
paint m1
box values 10.435um 67.130um 10.695um 68.450um
paint m1
box values 10.435um 68.130um 10.695um 68.450um
paint m1
box values 5.935um 58.830um 6.165um 61.940um
paint m1
box values 5.920um 58.830um 6.180um 59.150um
paint m1
box values 7.225um 59.290um 7.455um 61.940um
paint m1
box values 7.210um 59.290um 7.470um 59.610um
paint m1
box values 8.515um 58.830um 8.745um 61.940um
paint m1
box values 8.500um 58.830um 8.760um 59.150um
paint m1
box values 9.805um 59.290um 10.035um 61.940um
paint m1
box values 9.790um 59.290um 10.050um 59.610um
paint m1
box values 11.095um 58.830um 11.325um 61.940um
paint m1
box values 11.080um 58.830um 11.340um 59.150um
paint m1
box values 12.615um 67.130um 12.875um 68.910um
paint m1
box values 12.615um 68.590um 12.875um 68.910um
paint m1
box values 13.905um 67.130um 14.165um 68.910um
paint m1
box values 13.905um 68.590um 14.165um 68.910um
paint m1
box values 15.195um 67.130um 15.455um 68.910um
paint m1
box values 15.195um 68.590um 15.455um 68.910um
paint m1
box values 16.485um 67.130um 16.745um 68.910um
paint m1
box values 16.485um 68.590um 16.745um 68.910um
paint m1
box values 11.985um 59.750um 12.215um 61.940um
paint m1
box values 11.970um 59.750um 12.230um 60.070um
paint m1
box values 13.275um 60.210um 13.505um 61.940um
paint m1
box values 13.260um 60.210um 13.520um 60.530um
paint m1
box values 14.565um 59.750um 14.795um 61.940um
paint m1
box values 14.550um 59.750um 14.810um 60.070um
paint m1
box values 15.855um 60.210um 16.085um 61.940um
paint m1
box values 15.840um 60.210um 16.100um 60.530um
paint m1
box values 17.145um 59.750um 17.375um 61.940um
paint m1
box values 17.130um 59.750um 17.390um 60.070um
paint m1
box values 18.665um 67.130um 18.925um 68.450um
paint m1
box values 18.665um 68.130um 18.925um 68.450um
paint m1
box values 19.955um 67.130um 20.215um 68.450um
paint m1
box values 19.955um 68.130um 20.215um 68.450um
paint m1
box values 21.245um 67.130um 21.505um 68.450um
paint m1
box values 21.245um 68.130um 21.505um 68.450um
paint m1
box values 22.535um 67.130um 22.795um 68.450um
paint m1
box values 22.535um 68.130um 22.795um 68.450um
paint m1
box values 18.035um 58.830um 18.265um 61.940um
paint m1
box values 18.020um 58.830um 18.280um 59.150um
paint m1
box values 19.325um 59.290um 19.555um 61.940um
paint m1
box values 19.310um 59.290um 19.570um 59.610um
paint m1
box values 20.615um 58.830um 20.845um 61.940um
paint m1
box values 20.600um 58.830um 20.860um 59.150um
paint m1
box values 21.905um 59.290um 22.135um 61.940um
paint m1
box values 21.890um 59.290um 22.150um 59.610um
paint m1
box values 23.195um 58.830um 23.425um 61.940um
paint m1
box values 23.180um 58.830um 23.440um 59.150um
paint m1
box values 24.715um 67.130um 24.975um 67.990um
paint m1
box values 24.715um 67.670um 24.975um 67.990um
paint m1
box values 24.085um 58.370um 24.315um 61.940um
paint m1
box values 24.070um 58.370um 24.330um 58.690um
paint m1
box values 25.375um 58.370um 25.605um 61.940um
paint m1
box values 25.360um 58.370um 25.620um 58.690um
paint m1
box values 26.895um 67.130um 27.155um 67.990um
paint m1
box values 26.895um 67.670um 27.155um 67.990um
paint m1
box values 26.265um 58.370um 26.495um 61.940um
paint m1
box values 26.250um 58.370um 26.510um 58.690um
paint m1
box values 27.555um 58.370um 27.785um 61.940um
paint m1
box values 27.540um 58.370um 27.800um 58.690um
paint m1
box values 2.450um 77.360um 2.710um 78.220um
paint m1
box values 2.450um 77.900um 2.710um 78.220um
paint m1
box values 1.820um 69.390um 2.050um 72.170um
paint m1
box values 1.805um 69.390um 2.065um 69.710um
paint m1
box values 3.110um 69.390um 3.340um 72.170um
paint m1
box values 3.095um 69.390um 3.355um 69.710um
paint m1
box values 4.630um 77.360um 4.890um 78.680um
paint m1
box values 4.630um 78.360um 4.890um 78.680um
paint m1
box values 5.920um 77.360um 6.180um 78.680um
paint m1
box values 5.920um 78.360um 6.180um 78.680um
paint m1
box values 7.210um 77.360um 7.470um 78.680um
paint m1
box values 7.210um 78.360um 7.470um 78.680um
paint m1
box values 8.500um 77.360um 8.760um 78.680um
paint m1
box values 8.500um 78.360um 8.760um 78.680um
paint m1
box values 4.000um 69.850um 4.230um 72.170um
paint m1
box values 3.985um 69.850um 4.245um 70.170um
paint m1
box values 5.290um 70.310um 5.520um 72.170um
paint m1
box values 5.275um 70.310um 5.535um 70.630um
paint m1
box values 6.580um 69.850um 6.810um 72.170um
paint m1
box values 6.565um 69.850um 6.825um 70.170um
paint m1
box values 7.870um 70.310um 8.100um 72.170um
paint m1
box values 7.855um 70.310um 8.115um 70.630um
paint m1
box values 9.160um 69.850um 9.390um 72.170um
paint m1
box values 9.145um 69.850um 9.405um 70.170um
paint m1
box values 10.680um 77.360um 10.940um 79.140um
paint m1
box values 10.680um 78.820um 10.940um 79.140um
paint m1
box values 11.970um 77.360um 12.230um 79.140um
paint m1
box values 11.970um 78.820um 12.230um 79.140um
paint m1
box values 13.260um 77.360um 13.520um 79.140um
paint m1
box values 13.260um 78.820um 13.520um 79.140um
paint m1
box values 14.550um 77.360um 14.810um 79.140um
paint m1
box values 14.550um 78.820um 14.810um 79.140um
paint m1
box values 10.050um 69.850um 10.280um 72.170um
paint m1
box values 10.035um 69.850um 10.295um 70.170um
paint m1
box values 11.340um 70.770um 11.570um 72.170um
paint m1
box values 11.325um 70.770um 11.585um 71.090um
paint m1
box values 12.630um 69.850um 12.860um 72.170um
paint m1
box values 12.615um 69.850um 12.875um 70.170um
paint m1
box values 13.920um 70.770um 14.150um 72.170um
paint m1
box values 13.905um 70.770um 14.165um 71.090um
paint m1
box values 15.210um 69.850um 15.440um 72.170um
paint m1
box values 15.195um 69.850um 15.455um 70.170um
paint m1
box values 16.730um 77.360um 16.990um 78.680um
paint m1
box values 16.730um 78.360um 16.990um 78.680um
paint m1
box values 18.020um 77.360um 18.280um 78.680um
paint m1
box values 18.020um 78.360um 18.280um 78.680um
paint m1
box values 19.310um 77.360um 19.570um 78.680um
paint m1
box values 19.310um 78.360um 19.570um 78.680um
paint m1
box values 20.600um 77.360um 20.860um 78.680um
paint m1
box values 20.600um 78.360um 20.860um 78.680um
paint m1
box values 16.100um 70.770um 16.330um 72.170um
paint m1
box values 16.085um 70.770um 16.345um 71.090um
paint m1
box values 17.390um 71.230um 17.620um 72.170um
paint m1
box values 17.375um 71.230um 17.635um 71.550um
paint m1
box values 18.680um 70.770um 18.910um 72.170um
paint m1
box values 18.665um 70.770um 18.925um 71.090um
paint m1
box values 19.970um 71.230um 20.200um 72.170um
paint m1
box values 19.955um 71.230um 20.215um 71.550um
paint m1
box values 21.260um 70.770um 21.490um 72.170um
paint m1
box values 21.245um 70.770um 21.505um 71.090um
paint m1
box values 22.780um 77.360um 23.040um 78.680um
paint m1
box values 22.780um 78.360um 23.040um 78.680um
paint m1
box values 24.070um 77.360um 24.330um 78.680um
paint m1
box values 24.070um 78.360um 24.330um 78.680um
paint m1
box values 25.360um 77.360um 25.620um 78.680um
paint m1
box values 25.360um 78.360um 25.620um 78.680um
paint m1
box values 26.650um 77.360um 26.910um 78.680um
paint m1
box values 26.650um 78.360um 26.910um 78.680um
paint m1
box values 22.150um 69.850um 22.380um 72.170um
paint m1
box values 22.135um 69.850um 22.395um 70.170um
paint m1
box values 23.440um 70.310um 23.670um 72.170um
paint m1
box values 23.425um 70.310um 23.685um 70.630um
paint m1
box values 24.730um 69.850um 24.960um 72.170um
paint m1
box values 24.715um 69.850um 24.975um 70.170um
paint m1
box values 26.020um 70.310um 26.250um 72.170um
paint m1
box values 26.005um 70.310um 26.265um 70.630um
paint m1
box values 27.310um 69.850um 27.540um 72.170um
paint m1
box values 27.295um 69.850um 27.555um 70.170um
paint m1
box values 28.830um 77.360um 29.090um 78.220um
paint m1
box values 28.830um 77.900um 29.090um 78.220um
paint m1
box values 28.200um 69.390um 28.430um 72.170um
paint m1
box values 28.185um 69.390um 28.445um 69.710um
paint m1
box values 29.490um 69.390um 29.720um 72.170um
paint m1
box values 29.475um 69.390um 29.735um 69.710um
paint m1
box values 4.385um 87.590um 4.645um 89.240um
paint m1
box values 4.385um 88.920um 4.645um 89.240um
paint m1
box values 3.755um 79.620um 3.985um 82.400um
paint m1
box values 3.740um 79.620um 4.000um 79.940um
paint m1
box values 5.045um 79.620um 5.275um 82.400um
paint m1
box values 5.030um 79.620um 5.290um 79.940um
paint m1
box values 6.565um 87.590um 6.825um 89.240um
paint m1
box values 6.565um 88.920um 6.825um 89.240um
paint m1
box values 5.935um 79.620um 6.165um 82.400um
paint m1
box values 5.920um 79.620um 6.180um 79.940um
paint m1
box values 7.225um 79.620um 7.455um 82.400um
paint m1
box values 7.210um 79.620um 7.470um 79.940um
paint m1
box values 8.745um 87.590um 9.005um 89.700um
paint m1
box values 8.745um 89.380um 9.005um 89.700um
paint m1
box values 10.035um 87.590um 10.295um 89.700um
paint m1
box values 10.035um 89.380um 10.295um 89.700um
paint m1
box values 11.325um 87.590um 11.585um 89.700um
paint m1
box values 11.325um 89.380um 11.585um 89.700um
paint m1
box values 12.615um 87.590um 12.875um 89.700um
paint m1
box values 12.615um 89.380um 12.875um 89.700um
paint m1
box values 8.115um 80.080um 8.345um 82.400um
paint m1
box values 8.100um 80.080um 8.360um 80.400um
paint m1
box values 9.405um 80.540um 9.635um 82.400um
paint m1
box values 9.390um 80.540um 9.650um 80.860um
paint m1
box values 10.695um 80.080um 10.925um 82.400um
paint m1
box values 10.680um 80.080um 10.940um 80.400um
paint m1
box values 11.985um 80.540um 12.215um 82.400um
paint m1
box values 11.970um 80.540um 12.230um 80.860um
paint m1
box values 13.275um 80.080um 13.505um 82.400um
paint m1
box values 13.260um 80.080um 13.520um 80.400um
paint m1
box values 14.795um 87.590um 15.055um 90.620um
paint m1
box values 14.795um 90.300um 15.055um 90.620um
paint m1
box values 16.085um 87.590um 16.345um 90.620um
paint m1
box values 16.085um 90.300um 16.345um 90.620um
paint m1
box values 17.375um 87.590um 17.635um 90.620um
paint m1
box values 17.375um 90.300um 17.635um 90.620um
paint m1
box values 18.665um 87.590um 18.925um 90.620um
paint m1
box values 18.665um 90.300um 18.925um 90.620um
paint m1
box values 14.165um 81.000um 14.395um 82.400um
paint m1
box values 14.150um 81.000um 14.410um 81.320um
paint m1
box values 15.455um 81.460um 15.685um 82.400um
paint m1
box values 15.440um 81.460um 15.700um 81.780um
paint m1
box values 16.745um 81.000um 16.975um 82.400um
paint m1
box values 16.730um 81.000um 16.990um 81.320um
paint m1
box values 18.035um 81.460um 18.265um 82.400um
paint m1
box values 18.020um 81.460um 18.280um 81.780um
paint m1
box values 19.325um 81.000um 19.555um 82.400um
paint m1
box values 19.310um 81.000um 19.570um 81.320um
paint m1
box values 20.845um 87.590um 21.105um 89.700um
paint m1
box values 20.845um 89.380um 21.105um 89.700um
paint m1
box values 22.135um 87.590um 22.395um 89.700um
paint m1
box values 22.135um 89.380um 22.395um 89.700um
paint m1
box values 23.425um 87.590um 23.685um 89.700um
paint m1
box values 23.425um 89.380um 23.685um 89.700um
paint m1
box values 24.715um 87.590um 24.975um 89.700um
paint m1
box values 24.715um 89.380um 24.975um 89.700um
paint m1
box values 20.215um 80.080um 20.445um 82.400um
paint m1
box values 20.200um 80.080um 20.460um 80.400um
paint m1
box values 21.505um 80.540um 21.735um 82.400um
paint m1
box values 21.490um 80.540um 21.750um 80.860um
paint m1
box values 22.795um 80.080um 23.025um 82.400um
paint m1
box values 22.780um 80.080um 23.040um 80.400um
paint m1
box values 24.085um 80.540um 24.315um 82.400um
paint m1
box values 24.070um 80.540um 24.330um 80.860um
paint m1
box values 25.375um 80.080um 25.605um 82.400um
paint m1
box values 25.360um 80.080um 25.620um 80.400um
paint m1
box values 26.895um 87.590um 27.155um 89.240um
paint m1
box values 26.895um 88.920um 27.155um 89.240um
paint m1
box values 26.265um 79.620um 26.495um 82.400um
paint m1
box values 26.250um 79.620um 26.510um 79.940um
paint m1
box values 27.555um 79.620um 27.785um 82.400um
paint m1
box values 27.540um 79.620um 27.800um 79.940um
paint m1
box values 33.905um 58.370um 34.165um 61.840um
paint m1
box values 33.905um 58.370um 34.165um 58.690um
paint m1
box values 33.905um 84.920um 34.165um 89.240um
paint m1
box values 33.905um 88.920um 34.165um 89.240um
paint m1
box values 35.915um 58.830um 36.175um 61.840um
paint m1
box values 35.915um 58.830um 36.175um 59.150um
paint m1
box values 35.915um 84.920um 36.175um 90.160um
paint m1
box values 35.915um 89.840um 36.175um 90.160um
paint m1
box values 37.925um 58.830um 38.185um 61.840um
paint m1
box values 37.925um 58.830um 38.185um 59.150um
paint m1
box values 37.925um 84.920um 38.185um 89.700um
paint m1
box values 37.925um 89.380um 38.185um 89.700um
paint m1
box values 39.935um 58.830um 40.195um 61.840um
paint m1
box values 39.935um 58.830um 40.195um 59.150um
paint m1
box values 39.935um 85.260um 40.195um 90.620um
paint m1
box values 39.935um 90.300um 40.195um 90.620um
paint m1
box values 41.945um 59.290um 42.205um 61.840um
paint m1
box values 41.945um 59.290um 42.205um 59.610um
paint m1
box values 41.945um 84.920um 42.205um 89.700um
paint m1
box values 41.945um 89.380um 42.205um 89.700um
paint m1
box values 43.955um 59.290um 44.215um 61.840um
paint m1
box values 43.955um 59.290um 44.215um 59.610um
paint m1
box values 43.955um 84.920um 44.215um 89.700um
paint m1
box values 43.955um 89.380um 44.215um 89.700um
paint m1
box values 45.965um 59.290um 46.225um 61.840um
paint m1
box values 45.965um 59.290um 46.225um 59.610um
paint m1
box values 45.965um 84.920um 46.225um 89.700um
paint m1
box values 45.965um 89.380um 46.225um 89.700um
paint m1
box values 47.975um 58.830um 48.235um 61.840um
paint m1
box values 47.975um 58.830um 48.235um 59.150um
paint m1
box values 47.975um 85.260um 48.235um 89.700um
paint m1
box values 47.975um 89.380um 48.235um 89.700um
paint m1
box values 49.985um 59.290um 50.245um 61.840um
paint m1
box values 49.985um 59.290um 50.245um 59.610um
paint m1
box values 49.985um 84.920um 50.245um 90.160um
paint m1
box values 49.985um 89.840um 50.245um 90.160um
paint m1
box values 51.995um 58.830um 52.255um 61.840um
paint m1
box values 51.995um 58.830um 52.255um 59.150um
paint m1
box values 51.995um 84.920um 52.255um 90.160um
paint m1
box values 51.995um 89.840um 52.255um 90.160um
paint m1
box values 54.005um 59.290um 54.265um 61.840um
paint m1
box values 54.005um 59.290um 54.265um 59.610um
paint m1
box values 54.005um 85.260um 54.265um 89.700um
paint m1
box values 54.005um 89.380um 54.265um 89.700um
paint m1
box values 56.015um 58.830um 56.275um 61.840um
paint m1
box values 56.015um 58.830um 56.275um 59.150um
paint m1
box values 56.015um 84.920um 56.275um 89.700um
paint m1
box values 56.015um 89.380um 56.275um 89.700um
paint m1
box values 58.025um 58.830um 58.285um 61.840um
paint m1
box values 58.025um 58.830um 58.285um 59.150um
paint m1
box values 58.025um 84.920um 58.285um 89.700um
paint m1
box values 58.025um 89.380um 58.285um 89.700um
paint m1
box values 60.035um 58.830um 60.295um 61.840um
paint m1
box values 60.035um 58.830um 60.295um 59.150um
paint m1
box values 60.035um 84.920um 60.295um 89.700um
paint m1
box values 60.035um 89.380um 60.295um 89.700um
paint m1
box values 62.045um 59.290um 62.305um 61.840um
paint m1
box values 62.045um 59.290um 62.305um 59.610um
paint m1
box values 62.045um 85.260um 62.305um 90.160um
paint m1
box values 62.045um 89.840um 62.305um 90.160um
paint m1
box values 64.055um 58.830um 64.315um 61.840um
paint m1
box values 64.055um 58.830um 64.315um 59.150um
paint m1
box values 64.055um 84.920um 64.315um 89.700um
paint m1
box values 64.055um 89.380um 64.315um 89.700um
paint m1
box values 66.065um 58.830um 66.325um 61.840um
paint m1
box values 66.065um 58.830um 66.325um 59.150um
paint m1
box values 66.065um 84.920um 66.325um 89.700um
paint m1
box values 66.065um 89.380um 66.325um 89.700um
paint m1
box values 68.075um 58.830um 68.335um 61.840um
paint m1
box values 68.075um 58.830um 68.335um 59.150um
paint m1
box values 68.075um 84.920um 68.335um 89.700um
paint m1
box values 68.075um 89.380um 68.335um 89.700um
paint m1
box values 70.085um 60.210um 70.345um 61.840um
paint m1
box values 70.085um 60.210um 70.345um 60.530um
paint m1
box values 70.085um 85.260um 70.345um 90.160um
paint m1
box values 70.085um 89.840um 70.345um 90.160um
paint m1
box values 72.095um 58.830um 72.355um 61.840um
paint m1
box values 72.095um 58.830um 72.355um 59.150um
paint m1
box values 72.095um 84.920um 72.355um 89.700um
paint m1
box values 72.095um 89.380um 72.355um 89.700um
paint m1
box values 74.105um 59.750um 74.365um 61.840um
paint m1
box values 74.105um 59.750um 74.365um 60.070um
paint m1
box values 74.105um 84.920um 74.365um 89.700um
paint m1
box values 74.105um 89.380um 74.365um 89.700um
paint m1
box values 76.115um 58.370um 76.375um 61.840um
paint m1
box values 76.115um 58.370um 76.375um 58.690um
paint m1
box values 76.115um 84.920um 76.375um 89.240um
paint m1
box values 76.115um 88.920um 76.375um 89.240um
paint m1
box values 4.460um 100.875um 4.720um 101.750um
paint m1
box values 4.460um 101.430um 4.720um 101.750um
paint m1
box values 2.330um 91.100um 2.560um 95.310um
paint m1
box values 2.315um 91.100um 2.575um 91.420um
paint m1
box values 6.620um 91.100um 6.850um 95.310um
paint m1
box values 6.605um 91.100um 6.865um 91.420um
paint m1
box values 10.000um 100.875um 10.260um 102.210um
paint m1
box values 10.000um 101.890um 10.260um 102.210um
paint m1
box values 14.290um 100.875um 14.550um 102.210um
paint m1
box values 14.290um 101.890um 14.550um 102.210um
paint m1
box values 18.580um 100.875um 18.840um 102.210um
paint m1
box values 18.580um 101.890um 18.840um 102.210um
paint m1
box values 7.870um 91.560um 8.100um 95.310um
paint m1
box values 7.855um 91.560um 8.115um 91.880um
paint m1
box values 12.160um 91.100um 12.390um 95.310um
paint m1
box values 12.145um 91.100um 12.405um 91.420um
paint m1
box values 16.450um 91.560um 16.680um 95.310um
paint m1
box values 16.435um 91.560um 16.695um 91.880um
paint m1
box values 20.740um 91.100um 20.970um 95.310um
paint m1
box values 20.725um 91.100um 20.985um 91.420um
paint m1
box values 24.120um 100.875um 24.380um 102.210um
paint m1
box values 24.120um 101.890um 24.380um 102.210um
paint m1
box values 28.410um 100.875um 28.670um 102.210um
paint m1
box values 28.410um 101.890um 28.670um 102.210um
paint m1
box values 32.700um 100.875um 32.960um 102.210um
paint m1
box values 32.700um 101.890um 32.960um 102.210um
paint m1
box values 21.990um 92.020um 22.220um 95.310um
paint m1
box values 21.975um 92.020um 22.235um 92.340um
paint m1
box values 26.280um 91.100um 26.510um 95.310um
paint m1
box values 26.265um 91.100um 26.525um 91.420um
paint m1
box values 30.570um 92.020um 30.800um 95.310um
paint m1
box values 30.555um 92.020um 30.815um 92.340um
paint m1
box values 34.860um 91.100um 35.090um 95.310um
paint m1
box values 34.845um 91.100um 35.105um 91.420um
paint m1
box values 36.740um 97.545um 37.000um 102.210um
paint m1
box values 36.740um 101.890um 37.000um 102.210um
paint m1
box values 36.110um 91.560um 36.340um 95.310um
paint m1
box values 36.095um 91.560um 36.355um 91.880um
paint m1
box values 37.400um 91.100um 37.630um 95.310um
paint m1
box values 37.385um 91.100um 37.645um 91.420um
paint m1
box values 39.280um 97.545um 39.540um 101.750um
paint m1
box values 39.280um 101.430um 39.540um 101.750um
paint m1
box values 38.650um 91.100um 38.880um 95.310um
paint m1
box values 38.635um 91.100um 38.895um 91.420um
paint m1
box values 39.940um 91.100um 40.170um 95.310um
paint m1
box values 39.925um 91.100um 40.185um 91.420um
paint m1
box values 2.960um 106.965um 3.220um 111.170um
paint m1
box values 2.960um 110.850um 3.220um 111.170um
paint m1
box values 2.330um 102.690um 2.560um 104.730um
paint m1
box values 2.315um 102.690um 2.575um 103.010um
paint m1
box values 3.620um 102.690um 3.850um 104.730um
paint m1
box values 3.605um 102.690um 3.865um 103.010um
paint m1
box values 5.500um 106.965um 5.760um 111.630um
paint m1
box values 5.500um 111.310um 5.760um 111.630um
paint m1
box values 4.870um 103.150um 5.100um 104.730um
paint m1
box values 4.855um 103.150um 5.115um 103.470um
paint m1
box values 6.160um 102.690um 6.390um 104.730um
paint m1
box values 6.145um 102.690um 6.405um 103.010um
paint m1
box values 9.540um 110.295um 9.800um 112.090um
paint m1
box values 9.540um 111.770um 9.800um 112.090um
paint m1
box values 13.830um 110.295um 14.090um 112.090um
paint m1
box values 13.830um 111.770um 14.090um 112.090um
paint m1
box values 18.120um 110.295um 18.380um 112.090um
paint m1
box values 18.120um 111.770um 18.380um 112.090um
paint m1
box values 7.410um 103.610um 7.640um 104.730um
paint m1
box values 7.395um 103.610um 7.655um 103.930um
paint m1
box values 11.700um 102.690um 11.930um 104.730um
paint m1
box values 11.685um 102.690um 11.945um 103.010um
paint m1
box values 15.990um 103.610um 16.220um 104.730um
paint m1
box values 15.975um 103.610um 16.235um 103.930um
paint m1
box values 20.280um 102.690um 20.510um 104.730um
paint m1
box values 20.265um 102.690um 20.525um 103.010um
paint m1
box values 23.660um 110.295um 23.920um 112.090um
paint m1
box values 23.660um 111.770um 23.920um 112.090um
paint m1
box values 27.950um 110.295um 28.210um 112.090um
paint m1
box values 27.950um 111.770um 28.210um 112.090um
paint m1
box values 32.240um 110.295um 32.500um 112.090um
paint m1
box values 32.240um 111.770um 32.500um 112.090um
paint m1
box values 21.530um 103.150um 21.760um 104.730um
paint m1
box values 21.515um 103.150um 21.775um 103.470um
paint m1
box values 25.820um 102.690um 26.050um 104.730um
paint m1
box values 25.805um 102.690um 26.065um 103.010um
paint m1
box values 30.110um 103.150um 30.340um 104.730um
paint m1
box values 30.095um 103.150um 30.355um 103.470um
paint m1
box values 34.400um 102.690um 34.630um 104.730um
paint m1
box values 34.385um 102.690um 34.645um 103.010um
paint m1
box values 37.780um 110.295um 38.040um 111.170um
paint m1
box values 37.780um 110.850um 38.040um 111.170um
paint m1
box values 35.650um 102.690um 35.880um 104.730um
paint m1
box values 35.635um 102.690um 35.895um 103.010um
paint m1
box values 39.940um 102.690um 40.170um 104.730um
paint m1
box values 39.925um 102.690um 40.185um 103.010um
paint m1
box values 4.460um 120.175um 4.720um 121.050um
paint m1
box values 4.460um 120.730um 4.720um 121.050um
paint m1
box values 2.330um 112.570um 2.560um 114.610um
paint m1
box values 2.315um 112.570um 2.575um 112.890um
paint m1
box values 6.620um 112.570um 6.850um 114.610um
paint m1
box values 6.605um 112.570um 6.865um 112.890um
paint m1
box values 10.000um 120.175um 10.260um 121.510um
paint m1
box values 10.000um 121.190um 10.260um 121.510um
paint m1
box values 14.290um 120.175um 14.550um 121.510um
paint m1
box values 14.290um 121.190um 14.550um 121.510um
paint m1
box values 18.580um 120.175um 18.840um 121.510um
paint m1
box values 18.580um 121.190um 18.840um 121.510um
paint m1
box values 7.870um 113.030um 8.100um 114.610um
paint m1
box values 7.855um 113.030um 8.115um 113.350um
paint m1
box values 12.160um 112.570um 12.390um 114.610um
paint m1
box values 12.145um 112.570um 12.405um 112.890um
paint m1
box values 16.450um 113.030um 16.680um 114.610um
paint m1
box values 16.435um 113.030um 16.695um 113.350um
paint m1
box values 20.740um 112.570um 20.970um 114.610um
paint m1
box values 20.725um 112.570um 20.985um 112.890um
paint m1
box values 24.120um 120.175um 24.380um 121.510um
paint m1
box values 24.120um 121.190um 24.380um 121.510um
paint m1
box values 28.410um 120.175um 28.670um 121.510um
paint m1
box values 28.410um 121.190um 28.670um 121.510um
paint m1
box values 32.700um 120.175um 32.960um 121.510um
paint m1
box values 32.700um 121.190um 32.960um 121.510um
paint m1
box values 21.990um 113.490um 22.220um 114.610um
paint m1
box values 21.975um 113.490um 22.235um 113.810um
paint m1
box values 26.280um 112.570um 26.510um 114.610um
paint m1
box values 26.265um 112.570um 26.525um 112.890um
paint m1
box values 30.570um 113.490um 30.800um 114.610um
paint m1
box values 30.555um 113.490um 30.815um 113.810um
paint m1
box values 34.860um 112.570um 35.090um 114.610um
paint m1
box values 34.845um 112.570um 35.105um 112.890um
paint m1
box values 36.740um 116.845um 37.000um 121.510um
paint m1
box values 36.740um 121.190um 37.000um 121.510um
paint m1
box values 36.110um 113.030um 36.340um 114.610um
paint m1
box values 36.095um 113.030um 36.355um 113.350um
paint m1
box values 37.400um 112.570um 37.630um 114.610um
paint m1
box values 37.385um 112.570um 37.645um 112.890um
paint m1
box values 39.280um 116.845um 39.540um 121.050um
paint m1
box values 39.280um 120.730um 39.540um 121.050um
paint m1
box values 38.650um 112.570um 38.880um 114.610um
paint m1
box values 38.635um 112.570um 38.895um 112.890um
paint m1
box values 39.940um 112.570um 40.170um 114.610um
paint m1
box values 39.925um 112.570um 40.185um 112.890um
paint m1
box values 2.960um 126.265um 3.220um 131.260um
paint m1
box values 2.960um 130.940um 3.220um 131.260um
paint m1
box values 2.330um 121.990um 2.560um 124.030um
paint m1
box values 2.315um 121.990um 2.575um 122.310um
paint m1
box values 3.620um 121.990um 3.850um 124.030um
paint m1
box values 3.605um 121.990um 3.865um 122.310um
paint m1
box values 5.500um 126.265um 5.760um 131.720um
paint m1
box values 5.500um 131.400um 5.760um 131.720um
paint m1
box values 4.870um 122.450um 5.100um 124.030um
paint m1
box values 4.855um 122.450um 5.115um 122.770um
paint m1
box values 6.160um 121.990um 6.390um 124.030um
paint m1
box values 6.145um 121.990um 6.405um 122.310um
paint m1
box values 9.540um 129.595um 9.800um 132.180um
paint m1
box values 9.540um 131.860um 9.800um 132.180um
paint m1
box values 13.830um 129.595um 14.090um 132.180um
paint m1
box values 13.830um 131.860um 14.090um 132.180um
paint m1
box values 18.120um 129.595um 18.380um 132.180um
paint m1
box values 18.120um 131.860um 18.380um 132.180um
paint m1
box values 7.410um 122.910um 7.640um 124.030um
paint m1
box values 7.395um 122.910um 7.655um 123.230um
paint m1
box values 11.700um 121.990um 11.930um 124.030um
paint m1
box values 11.685um 121.990um 11.945um 122.310um
paint m1
box values 15.990um 122.910um 16.220um 124.030um
paint m1
box values 15.975um 122.910um 16.235um 123.230um
paint m1
box values 20.280um 121.990um 20.510um 124.030um
paint m1
box values 20.265um 121.990um 20.525um 122.310um
paint m1
box values 23.660um 129.595um 23.920um 132.180um
paint m1
box values 23.660um 131.860um 23.920um 132.180um
paint m1
box values 27.950um 129.595um 28.210um 132.180um
paint m1
box values 27.950um 131.860um 28.210um 132.180um
paint m1
box values 32.240um 129.595um 32.500um 132.180um
paint m1
box values 32.240um 131.860um 32.500um 132.180um
paint m1
box values 21.530um 122.450um 21.760um 124.030um
paint m1
box values 21.515um 122.450um 21.775um 122.770um
paint m1
box values 25.820um 121.990um 26.050um 124.030um
paint m1
box values 25.805um 121.990um 26.065um 122.310um
paint m1
box values 30.110um 122.450um 30.340um 124.030um
paint m1
box values 30.095um 122.450um 30.355um 122.770um
paint m1
box values 34.400um 121.990um 34.630um 124.030um
paint m1
box values 34.385um 121.990um 34.645um 122.310um
paint m1
box values 37.780um 129.595um 38.040um 131.260um
paint m1
box values 37.780um 130.940um 38.040um 131.260um
paint m1
box values 35.650um 121.990um 35.880um 124.030um
paint m1
box values 35.635um 121.990um 35.895um 122.310um
paint m1
box values 39.940um 121.990um 40.170um 124.030um
paint m1
box values 39.925um 121.990um 40.185um 122.310um
paint m1
box values 46.960um 100.875um 47.220um 101.750um
paint m1
box values 46.960um 101.430um 47.220um 101.750um
paint m1
box values 51.250um 100.875um 51.510um 101.750um
paint m1
box values 51.250um 101.430um 51.510um 101.750um
paint m1
box values 55.540um 100.875um 55.800um 101.750um
paint m1
box values 55.540um 101.430um 55.800um 101.750um
paint m1
box values 44.830um 92.480um 45.060um 95.310um
paint m1
box values 44.815um 92.480um 45.075um 92.800um
paint m1
box values 49.120um 91.100um 49.350um 95.310um
paint m1
box values 49.105um 91.100um 49.365um 91.420um
paint m1
box values 53.410um 92.480um 53.640um 95.310um
paint m1
box values 53.395um 92.480um 53.655um 92.800um
paint m1
box values 57.700um 91.100um 57.930um 95.310um
paint m1
box values 57.685um 91.100um 57.945um 91.420um
paint m1
box values 61.080um 100.875um 61.340um 101.750um
paint m1
box values 61.080um 101.430um 61.340um 101.750um
paint m1
box values 65.370um 100.875um 65.630um 101.750um
paint m1
box values 65.370um 101.430um 65.630um 101.750um
paint m1
box values 69.660um 100.875um 69.920um 101.750um
paint m1
box values 69.660um 101.430um 69.920um 101.750um
paint m1
box values 58.950um 93.400um 59.180um 95.310um
paint m1
box values 58.935um 93.400um 59.195um 93.720um
paint m1
box values 63.240um 91.100um 63.470um 95.310um
paint m1
box values 63.225um 91.100um 63.485um 91.420um
paint m1
box values 67.530um 93.400um 67.760um 95.310um
paint m1
box values 67.515um 93.400um 67.775um 93.720um
paint m1
box values 71.820um 91.100um 72.050um 95.310um
paint m1
box values 71.805um 91.100um 72.065um 91.420um
paint m1
box values 54.020um 109.375um 54.280um 110.250um
paint m1
box values 54.020um 109.930um 54.280um 110.250um
paint m1
box values 58.310um 109.375um 58.570um 110.250um
paint m1
box values 58.310um 109.930um 58.570um 110.250um
paint m1
box values 62.600um 109.375um 62.860um 110.250um
paint m1
box values 62.600um 109.930um 62.860um 110.250um
paint m1
box values 51.890um 102.230um 52.120um 103.810um
paint m1
box values 51.875um 102.230um 52.135um 102.550um
paint m1
box values 56.180um 102.690um 56.410um 103.810um
paint m1
box values 56.165um 102.690um 56.425um 103.010um
paint m1
box values 60.470um 102.230um 60.700um 103.810um
paint m1
box values 60.455um 102.230um 60.715um 102.550um
paint m1
box values 64.760um 102.690um 64.990um 103.810um
paint m1
box values 64.745um 102.690um 65.005um 103.010um
paint m1
box values 56.375um 117.545um 56.635um 118.420um
paint m1
box values 56.375um 118.100um 56.635um 118.420um
paint m1
box values 57.665um 117.545um 57.925um 118.420um
paint m1
box values 57.665um 118.100um 57.925um 118.420um
paint m1
box values 58.955um 117.545um 59.215um 118.420um
paint m1
box values 58.955um 118.100um 59.215um 118.420um
paint m1
box values 60.245um 117.545um 60.505um 118.420um
paint m1
box values 60.245um 118.100um 60.505um 118.420um
paint m1
box values 55.745um 110.730um 55.975um 112.310um
paint m1
box values 55.730um 110.730um 55.990um 111.050um
paint m1
box values 57.035um 111.190um 57.265um 112.310um
paint m1
box values 57.020um 111.190um 57.280um 111.510um
paint m1
box values 58.325um 110.730um 58.555um 112.310um
paint m1
box values 58.310um 110.730um 58.570um 111.050um
paint m1
box values 59.615um 111.190um 59.845um 112.310um
paint m1
box values 59.600um 111.190um 59.860um 111.510um
paint m1
box values 60.905um 110.730um 61.135um 112.310um
paint m1
box values 60.890um 110.730um 61.150um 111.050um
paint m1
box values 52.065um 126.175um 52.325um 131.260um
paint m1
box values 52.065um 130.940um 52.325um 131.260um
paint m1
box values 53.355um 126.175um 53.615um 131.260um
paint m1
box values 53.355um 130.940um 53.615um 131.260um
paint m1
box values 54.645um 126.175um 54.905um 131.260um
paint m1
box values 54.645um 130.940um 54.905um 131.260um
paint m1
box values 55.935um 126.175um 56.195um 131.260um
paint m1
box values 55.935um 130.940um 56.195um 131.260um
paint m1
box values 51.435um 118.900um 51.665um 120.940um
paint m1
box values 51.420um 118.900um 51.680um 119.220um
paint m1
box values 52.725um 119.360um 52.955um 120.940um
paint m1
box values 52.710um 119.360um 52.970um 119.680um
paint m1
box values 54.015um 118.900um 54.245um 120.940um
paint m1
box values 54.000um 118.900um 54.260um 119.220um
paint m1
box values 55.305um 119.360um 55.535um 120.940um
paint m1
box values 55.290um 119.360um 55.550um 119.680um
paint m1
box values 56.595um 118.900um 56.825um 120.940um
paint m1
box values 56.580um 118.900um 56.840um 119.220um
paint m1
box values 58.475um 123.175um 58.735um 132.180um
paint m1
box values 58.475um 131.860um 58.735um 132.180um
paint m1
box values 57.845um 118.900um 58.075um 120.940um
paint m1
box values 57.830um 118.900um 58.090um 119.220um
paint m1
box values 59.135um 118.900um 59.365um 120.940um
paint m1
box values 59.120um 118.900um 59.380um 119.220um
paint m1
box values 61.015um 123.175um 61.275um 131.720um
paint m1
box values 61.015um 131.400um 61.275um 131.720um
paint m1
box values 60.385um 119.820um 60.615um 120.940um
paint m1
box values 60.370um 119.820um 60.630um 120.140um
paint m1
box values 61.675um 118.900um 61.905um 120.940um
paint m1
box values 61.660um 118.900um 61.920um 119.220um
paint m1
box values 64.055um 121.975um 64.315um 131.260um
paint m1
box values 64.055um 130.940um 64.315um 131.260um
paint m1
box values 62.925um 119.360um 63.155um 120.940um
paint m1
box values 62.910um 119.360um 63.170um 119.680um
paint m1
box values 65.215um 118.900um 65.445um 120.940um
paint m1
box values 65.200um 118.900um 65.460um 119.220um
paint m1
box values 1.030um 1.390um 1.260um 5.420um
paint m1
box values 1.015um 1.390um 1.275um 1.710um
paint m1
box values 48.180um 1.390um 48.410um 5.420um
paint m1
box values 48.165um 1.390um 48.425um 1.710um
paint m1
box values 50.470um 1.390um 50.700um 5.420um
paint m1
box values 50.455um 1.390um 50.715um 1.710um
paint m1
box values 78.680um 1.390um 78.910um 5.420um
paint m1
box values 78.665um 1.390um 78.925um 1.710um
paint m1
box values 1.030um 58.370um 1.260um 61.020um
paint m1
box values 1.015um 58.370um 1.275um 58.690um
paint m1
box values 30.280um 58.370um 30.510um 61.020um
paint m1
box values 30.265um 58.370um 30.525um 58.690um
paint m1
box values 32.570um 58.370um 32.800um 61.020um
paint m1
box values 32.555um 58.370um 32.815um 58.690um
paint m1
box values 77.480um 58.370um 77.710um 61.020um
paint m1
box values 77.465um 58.370um 77.725um 58.690um
paint m1
box values 1.360um 91.100um 1.590um 94.210um
paint m1
box values 1.345um 91.100um 1.605um 91.420um
paint m1
box values 40.910um 91.100um 41.140um 94.210um
paint m1
box values 40.895um 91.100um 41.155um 91.420um
paint m1
box values 43.860um 91.100um 44.090um 94.210um
paint m1
box values 43.845um 91.100um 44.105um 91.420um
paint m1
box values 72.790um 91.100um 73.020um 94.210um
paint m1
box values 72.775um 91.100um 73.035um 91.420um
paint m1
box values 58.415um 4.160um 63.585um 4.460um
paint m2
box values 17.615um 2.320um 58.380um 2.620um
paint m2
box values 14.415um 2.780um 61.850um 3.080um
paint m2
box values 60.240um 2.320um 63.140um 2.620um
paint m2
box values 56.770um 3.700um 65.185um 4.000um
paint m2
box values 6.955um 1.860um 25.185um 2.160um
paint m2
box values 24.015um 3.240um 42.485um 3.540um
paint m2
box values 11.215um 2.320um 15.585um 2.620um
paint m2
box values 28.015um 1.860um 29.185um 2.160um
paint m2
box values 63.710um 2.320um 72.610um 2.620um
paint m2
box values 60.815um 4.620um 61.985um 4.920um
paint m2
box values 56.015um 3.240um 67.585um 3.540um
paint m2
box values 29.615um 1.860um 69.985um 2.160um
paint m2
box values 0.985um 1.400um 78.955um 1.700um
paint m2
box values 9.100um 12.540um 40.340um 12.840um
paint m2
box values 3.920um 12.080um 45.520um 12.380um
paint m2
box values 65.855um 12.080um 70.465um 12.380um
paint m2
box values 57.415um 12.080um 62.495um 12.380um
paint m2
box values 6.955um 13.800um 25.185um 14.100um
paint m2
box values 24.015um 14.260um 42.485um 14.560um
paint m2
box values 1.775um 13.340um 47.665um 13.640um
paint m2
box values 51.215um 12.880um 64.385um 13.180um
paint m2
box values 60.685um 13.800um 78.165um 14.100um
paint m2
box values 55.505um 13.340um 73.875um 13.640um
paint m2
box values 9.100um 21.390um 40.340um 21.690um
paint m2
box values 3.920um 20.930um 45.520um 21.230um
paint m2
box values 53.360um 20.470um 76.020um 20.770um
paint m2
box values 25.005um 22.650um 42.485um 22.950um
paint m2
box values 6.955um 22.650um 24.435um 22.950um
paint m2
box values 1.775um 22.190um 47.665um 22.490um
paint m2
box values 60.215um 21.730um 70.455um 22.030um
paint m2
box values 57.615um 21.270um 64.405um 21.570um
paint m2
box values 66.265um 21.270um 69.185um 21.570um
paint m2
box values 9.100um 29.780um 40.340um 30.080um
paint m2
box values 3.920um 29.320um 45.520um 29.620um
paint m2
box values 65.620um 28.400um 69.810um 28.700um
paint m2
box values 57.615um 28.400um 63.760um 28.700um
paint m2
box values 18.570um 31.040um 36.050um 31.340um
paint m2
box values 8.210um 30.580um 41.230um 30.880um
paint m2
box values 55.950um 29.200um 73.430um 29.500um
paint m2
box values 60.240um 29.660um 69.185um 29.960um
paint m2
box values 20.715um 38.170um 33.905um 38.470um
paint m2
box values 10.355um 37.710um 39.085um 38.010um
paint m2
box values 58.095um 36.330um 71.285um 36.630um
paint m2
box values 24.815um 39.890um 42.485um 40.190um
paint m2
box values 6.955um 39.430um 24.435um 39.730um
paint m2
box values 1.775um 38.970um 47.665um 39.270um
paint m2
box values 63.215um 37.130um 63.705um 37.430um
paint m2
box values 65.615um 37.130um 65.995um 37.430um
paint m2
box values 9.100um 47.020um 40.340um 47.320um
paint m2
box values 3.920um 46.560um 45.520um 46.860um
paint m2
box values 64.530um 40.800um 65.185um 41.100um
paint m2
box values 24.815um 48.740um 42.485um 49.040um
paint m2
box values 6.955um 48.280um 24.435um 48.580um
paint m2
box values 1.775um 47.820um 47.665um 48.120um
paint m2
box values 61.205um 42.980um 63.585um 43.280um
paint m2
box values 60.315um 42.520um 65.985um 42.820um
paint m2
box values 63.495um 43.440um 66.995um 43.740um
paint m2
box values 58.025um 41.600um 64.705um 41.900um
paint m2
box values 60.015um 42.060um 67.885um 42.360um
paint m2
box values 68.855um 42.060um 70.065um 42.360um
paint m2
box values 68.815um 41.600um 71.355um 41.900um
paint m2
box values 9.100um 56.660um 66.785um 56.960um
paint m2
box values 62.350um 57.580um 62.785um 57.880um
paint m2
box values 60.015um 57.120um 68.530um 57.420um
paint m2
box values 69.615um 56.200um 70.710um 56.500um
paint m2
box values 54.415um 56.200um 65.850um 56.500um
paint m2
box values 3.920um 56.200um 45.520um 56.500um
paint m2
box values 5.890um 58.840um 23.470um 59.140um
paint m2
box values 11.940um 59.760um 17.420um 60.060um
paint m2
box values 39.905um 58.840um 48.265um 59.140um
paint m2
box values 53.975um 59.300um 62.335um 59.600um
paint m2
box values 35.885um 58.840um 38.215um 59.140um
paint m2
box values 64.025um 58.840um 66.355um 59.140um
paint m2
box values 68.045um 58.840um 72.385um 59.140um
paint m2
box values 41.915um 59.300um 44.245um 59.600um
paint m2
box values 45.935um 59.300um 50.275um 59.600um
paint m2
box values 51.965um 58.840um 56.305um 59.140um
paint m2
box values 57.995um 58.840um 60.325um 59.140um
paint m2
box values 7.180um 59.300um 22.180um 59.600um
paint m2
box values 13.230um 60.220um 70.375um 60.520um
paint m2
box values 20.015um 59.760um 74.395um 60.060um
paint m2
box values 0.985um 58.380um 77.755um 58.680um
paint m2
box values 12.585um 68.600um 17.185um 68.900um
paint m2
box values 6.535um 68.140um 22.825um 68.440um
paint m2
box values 4.355um 67.680um 27.185um 67.980um
paint m2
box values 16.055um 70.780um 21.535um 71.080um
paint m2
box values 3.955um 69.860um 27.585um 70.160um
paint m2
box values 5.245um 70.320um 26.295um 70.620um
paint m2
box values 11.295um 70.780um 14.195um 71.080um
paint m2
box values 17.345um 71.240um 20.385um 71.540um
paint m2
box values 1.775um 69.400um 29.765um 69.700um
paint m2
box values 4.600um 78.370um 26.940um 78.670um
paint m2
box values 10.650um 78.830um 14.840um 79.130um
paint m2
box values 2.420um 77.910um 29.120um 78.210um
paint m2
box values 8.070um 80.090um 25.650um 80.390um
paint m2
box values 14.120um 81.010um 19.600um 81.310um
paint m2
box values 9.360um 80.550um 24.360um 80.850um
paint m2
box values 15.410um 81.470um 19.585um 81.770um
paint m2
box values 3.710um 79.630um 27.830um 79.930um
paint m2
box values 14.765um 90.310um 18.955um 90.610um
paint m2
box values 8.715um 89.390um 25.005um 89.690um
paint m2
box values 47.945um 89.390um 54.295um 89.690um
paint m2
box values 62.015um 89.850um 70.375um 90.150um
paint m2
box values 60.005um 89.390um 64.345um 89.690um
paint m2
box values 66.035um 89.390um 68.365um 89.690um
paint m2
box values 72.065um 89.390um 74.395um 89.690um
paint m2
box values 37.895um 89.390um 42.235um 89.690um
paint m2
box values 43.925um 89.390um 46.255um 89.690um
paint m2
box values 49.955um 89.850um 52.285um 90.150um
paint m2
box values 55.985um 89.390um 58.315um 89.690um
paint m2
box values 20.815um 90.310um 40.225um 90.610um
paint m2
box values 11.215um 89.850um 36.205um 90.150um
paint m2
box values 4.355um 88.930um 76.405um 89.230um
paint m2
box values 53.615um 92.950um 62.785um 93.250um
paint m2
box values 57.615um 92.030um 59.585um 92.330um
paint m2
box values 7.825um 91.570um 60.385um 91.870um
paint m2
box values 16.815um 92.030um 55.585um 92.330um
paint m2
box values 61.615um 91.570um 63.585um 91.870um
paint m2
box values 1.315um 91.110um 73.065um 91.410um
paint m2
box values 23.215um 92.490um 57.185um 92.790um
paint m2
box values 54.415um 93.410um 67.805um 93.710um
paint m2
box values 46.930um 101.440um 69.950um 101.740um
paint m2
box values 36.710um 101.900um 37.185um 102.200um
paint m2
box values 4.430um 101.440um 39.570um 101.740um
paint m2
box values 9.970um 101.900um 32.990um 102.200um
paint m2
box values 51.845um 102.240um 61.985um 102.540um
paint m2
box values 56.135um 102.700um 65.035um 103.000um
paint m2
box values 7.365um 103.620um 21.985um 103.920um
paint m2
box values 4.825um 103.160um 30.385um 103.460um
paint m2
box values 2.285um 102.700um 40.215um 103.000um
paint m2
box values 53.990um 109.940um 62.890um 110.240um
paint m2
box values 5.470um 111.320um 37.185um 111.620um
paint m2
box values 2.930um 110.860um 38.070um 111.160um
paint m2
box values 9.510um 111.780um 32.530um 112.080um
paint m2
box values 55.700um 110.740um 61.180um 111.040um
paint m2
box values 56.990um 111.200um 60.385um 111.500um
paint m2
box values 21.615um 113.500um 30.845um 113.800um
paint m2
box values 7.825um 113.040um 36.385um 113.340um
paint m2
box values 2.285um 112.580um 40.215um 112.880um
paint m2
box values 56.345um 118.110um 60.535um 118.410um
paint m2
box values 36.710um 121.200um 37.185um 121.500um
paint m2
box values 4.430um 120.740um 39.570um 121.040um
paint m2
box values 9.970um 121.200um 32.990um 121.500um
paint m2
box values 57.615um 118.910um 58.120um 119.210um
paint m2
box values 51.390um 118.910um 56.870um 119.210um
paint m2
box values 52.680um 119.370um 55.585um 119.670um
paint m2
box values 60.015um 119.830um 60.660um 120.130um
paint m2
box values 59.215um 119.370um 63.200um 119.670um
paint m2
box values 59.090um 118.910um 65.490um 119.210um
paint m2
box values 4.825um 122.460um 30.385um 122.760um
paint m2
box values 7.365um 122.920um 17.185um 123.220um
paint m2
box values 2.285um 122.000um 40.215um 122.300um
paint m2
box values 57.615um 131.870um 58.785um 132.170um
paint m2
box values 5.470um 131.410um 61.305um 131.710um
paint m2
box values 52.035um 130.950um 64.345um 131.250um
paint m2
box values 2.930um 130.950um 38.070um 131.250um
paint m2
box values 9.510um 131.870um 32.530um 132.170um
paint m2
box values 63.200um 4.110um 63.600um 43.330um
paint m3
box values 57.600um 118.860um 58.000um 132.220um
paint m3
box values 58.400um 4.110um 58.800um 132.220um
paint m3
box values 18.400um 58.790um 18.800um 80.440um
paint m3
box values 17.600um 2.270um 18.000um 59.190um
paint m3
box values 15.200um 59.710um 15.600um 81.360um
paint m3
box values 14.400um 2.730um 14.800um 60.110um
paint m3
box values 27.200um 12.490um 27.600um 57.010um
paint m3
box values 66.400um 12.030um 66.800um 57.010um
paint m3
box values 26.400um 0.000um 26.800um 57.010um
paint m3
box values 16.800um 68.550um 17.200um 90.660um
paint m3
box values 16.000um 90.260um 16.400um 133.570um
paint m3
box values 12.800um 68.090um 13.200um 89.740um
paint m3
box values 12.000um 89.340um 12.400um 133.570um
paint m3
box values 53.600um 92.900um 54.000um 119.260um
paint m3
box values 62.400um 0.000um 62.800um 93.300um
paint m3
box values 64.800um 3.650um 65.200um 41.150um
paint m3
box values 57.600um 91.980um 58.000um 111.090um
paint m3
box values 59.200um 0.000um 59.600um 92.380um
paint m3
box values 60.000um 91.520um 60.400um 111.550um
paint m3
box values 21.600um 91.520um 22.000um 122.810um
paint m3
box values 55.200um 91.980um 55.600um 119.720um
paint m3
box values 16.800um 91.980um 17.200um 123.270um
paint m3
box values 24.800um 1.810um 25.200um 49.090um
paint m3
box values 21.600um 59.250um 22.000um 80.900um
paint m3
box values 20.800um 1.810um 21.200um 90.660um
paint m3
box values 24.000um 3.190um 24.400um 48.630um
paint m3
box values 19.200um 60.170um 19.600um 81.820um
paint m3
box values 25.600um 3.190um 26.000um 60.570um
paint m3
box values 15.200um 2.270um 15.600um 23.000um
paint m3
box values 13.600um 70.730um 14.000um 90.200um
paint m3
box values 11.200um 2.270um 11.600um 90.200um
paint m3
box values 28.000um 1.810um 28.400um 31.390um
paint m3
box values 20.000um 59.710um 20.400um 71.590um
paint m3
box values 28.800um 1.810um 29.200um 60.110um
paint m3
box values 65.600um 2.270um 66.000um 42.870um
paint m3
box values 64.000um 12.830um 64.400um 43.790um
paint m3
box values 61.600um 4.570um 62.000um 41.950um
paint m3
box values 60.000um 119.780um 60.400um 131.760um
paint m3
box values 36.800um 101.850um 37.200um 131.760um
paint m3
box values 60.800um 4.570um 61.200um 131.760um
paint m3
box values 60.000um 12.030um 60.400um 57.470um
paint m3
box values 61.600um 91.520um 62.000um 102.590um
paint m3
box values 63.200um 57.070um 63.600um 91.920um
paint m3
box values 69.600um 42.010um 70.000um 56.550um
paint m3
box values 67.200um 3.190um 67.600um 29.550um
paint m3
box values 59.200um 118.060um 59.600um 131.300um
paint m3
box values 56.000um 3.190um 56.400um 131.300um
paint m3
box values 64.000um 91.060um 64.400um 119.260um
paint m3
box values 20.800um 91.060um 21.200um 122.350um
paint m3
box values 37.600um 91.060um 38.000um 133.570um
paint m3
box values 69.600um 1.810um 70.000um 14.150um
paint m3
box values 56.800um 92.440um 57.200um 110.290um
paint m3
box values 23.200um 92.440um 23.600um 121.550um
paint m3
box values 29.600um 1.810um 30.000um 132.220um
paint m3
box values 68.000um 21.680um 68.400um 28.750um
paint m3
box values 57.600um 21.220um 58.000um 56.550um
paint m3
box values 54.400um 56.150um 54.800um 93.760um
paint m3
box values 20.000um 1.350um 20.400um 48.170um
paint m3
box values 68.800um 1.350um 69.200um 41.950um
paint m3
box values 7.200um 58.330um 7.600um 79.980um
paint m3
box values 30.400um 0.000um 30.800um 89.280um
paint m3
box values 1.600um 5.380um 47.840um 5.550um
paint mvpsc
box values 1.600um 55.570um 47.840um 55.740um
paint mvpsc
box values 1.060um 5.920um 1.230um 55.200um
paint mvpsc
box values 48.210um 5.920um 48.380um 55.200um
paint mvpsc
box values 1.060um 5.380um 1.230um 5.550um
paint mcon
box values 48.210um 5.380um 48.380um 5.550um
paint mcon
box values 51.040um 5.380um 78.340um 5.550um
paint mvpsc
box values 51.040um 47.270um 78.340um 47.440um
paint mvpsc
box values 50.500um 5.920um 50.670um 46.900um
paint mvpsc
box values 78.710um 5.920um 78.880um 46.900um
paint mvpsc
box values 50.500um 5.380um 50.670um 5.550um
paint mcon
box values 78.710um 5.380um 78.880um 5.550um
paint mcon
box values 1.600um 60.980um 29.940um 61.150um
paint mvpsc
box values 1.600um 88.300um 29.940um 88.470um
paint mvpsc
box values 1.060um 61.520um 1.230um 87.930um
paint mvpsc
box values 30.310um 61.520um 30.480um 87.930um
paint mvpsc
box values 1.060um 60.980um 1.230um 61.150um
paint mcon
box values 30.310um 60.980um 30.480um 61.150um
paint mcon
box values 33.140um 60.980um 77.140um 61.150um
paint psc
box values 33.140um 85.950um 77.140um 86.120um
paint psc
box values 32.600um 61.520um 32.770um 85.580um
paint psc
box values 77.510um 61.520um 77.680um 85.580um
paint psc
box values 32.600um 60.980um 32.770um 61.150um
paint mcon
box values 77.510um 60.980um 77.680um 61.150um
paint mcon
box values 1.930um 94.170um 40.570um 94.340um
paint mvnsc
box values 1.930um 130.320um 40.570um 130.490um
paint mvnsc
box values 1.390um 94.710um 1.560um 129.950um
paint mvnsc
box values 40.940um 94.710um 41.110um 129.950um
paint mvnsc
box values 1.390um 94.170um 1.560um 94.340um
paint mcon
box values 40.940um 94.170um 41.110um 94.340um
paint mcon
box values 44.430um 94.170um 72.450um 94.340um
paint mvnsc
box values 44.430um 126.900um 72.450um 127.070um
paint mvnsc
box values 43.890um 94.710um 44.060um 126.530um
paint mvnsc
box values 72.820um 94.710um 72.990um 126.530um
paint mvnsc
box values 43.890um 94.170um 44.060um 94.340um
paint mcon
box values 72.820um 94.170um 72.990um 94.340um
paint mcon
box values 1.600um 13.235um 47.840um 13.405um
paint mvpsc
box values 1.600um 21.855um 47.840um 22.025um
paint mvpsc
box values 1.600um 30.245um 47.840um 30.415um
paint mvpsc
box values 1.600um 38.865um 47.840um 39.035um
paint mvpsc
box values 1.600um 47.715um 47.840um 47.885um
paint mvpsc
box values 51.040um 13.005um 78.340um 13.175um
paint mvpsc
box values 51.040um 21.165um 78.340um 21.335um
paint mvpsc
box values 51.040um 29.095um 78.340um 29.265um
paint mvpsc
box values 51.040um 36.795um 78.340um 36.965um
paint mvpsc
box values 51.040um 42.185um 78.340um 42.355um
paint mvpsc
box values 1.600um 69.525um 29.940um 69.695um
paint mvpsc
box values 1.600um 79.755um 29.940um 79.925um
paint mvpsc
box values 1.930um 102.595um 40.570um 102.765um
paint mvnsc
box values 1.930um 112.245um 40.570um 112.415um
paint mvnsc
box values 1.930um 121.895um 40.570um 122.065um
paint mvnsc
box values 44.430um 102.135um 72.450um 102.305um
paint mvnsc
box values 44.430um 110.635um 72.450um 110.805um
paint mvnsc
box values 44.430um 119.035um 72.450um 119.205um
paint mvnsc
box values 3.950um 12.100um 4.210um 12.360um
paint via1
box values 1.805um 1.420um 2.065um 1.680um
paint via1
box values 6.095um 1.420um 6.355um 1.680um
paint via1
box values 9.130um 12.560um 9.390um 12.820um
paint via1
box values 13.420um 12.560um 13.680um 12.820um
paint via1
box values 17.710um 12.560um 17.970um 12.820um
paint via1
box values 22.000um 12.560um 22.260um 12.820um
paint via1
box values 6.985um 1.880um 7.245um 2.140um
paint via1
box values 11.275um 1.420um 11.535um 1.680um
paint via1
box values 15.565um 1.880um 15.825um 2.140um
paint via1
box values 19.855um 1.420um 20.115um 1.680um
paint via1
box values 24.145um 1.880um 24.405um 2.140um
paint via1
box values 27.180um 12.560um 27.440um 12.820um
paint via1
box values 31.470um 12.560um 31.730um 12.820um
paint via1
box values 35.760um 12.560um 36.020um 12.820um
paint via1
box values 40.050um 12.560um 40.310um 12.820um
paint via1
box values 25.035um 3.260um 25.295um 3.520um
paint via1
box values 29.325um 1.420um 29.585um 1.680um
paint via1
box values 33.615um 3.260um 33.875um 3.520um
paint via1
box values 37.905um 1.420um 38.165um 1.680um
paint via1
box values 42.195um 3.260um 42.455um 3.520um
paint via1
box values 45.230um 12.100um 45.490um 12.360um
paint via1
box values 43.085um 1.420um 43.345um 1.680um
paint via1
box values 47.375um 1.420um 47.635um 1.680um
paint via1
box values 3.950um 20.950um 4.210um 21.210um
paint via1
box values 1.805um 13.360um 2.065um 13.620um
paint via1
box values 6.095um 13.360um 6.355um 13.620um
paint via1
box values 9.130um 21.410um 9.390um 21.670um
paint via1
box values 13.420um 21.410um 13.680um 21.670um
paint via1
box values 17.710um 21.410um 17.970um 21.670um
paint via1
box values 22.000um 21.410um 22.260um 21.670um
paint via1
box values 6.985um 13.820um 7.245um 14.080um
paint via1
box values 11.275um 13.360um 11.535um 13.620um
paint via1
box values 15.565um 13.820um 15.825um 14.080um
paint via1
box values 19.855um 13.360um 20.115um 13.620um
paint via1
box values 24.145um 13.820um 24.405um 14.080um
paint via1
box values 27.180um 21.410um 27.440um 21.670um
paint via1
box values 31.470um 21.410um 31.730um 21.670um
paint via1
box values 35.760um 21.410um 36.020um 21.670um
paint via1
box values 40.050um 21.410um 40.310um 21.670um
paint via1
box values 25.035um 14.280um 25.295um 14.540um
paint via1
box values 29.325um 13.360um 29.585um 13.620um
paint via1
box values 33.615um 14.280um 33.875um 14.540um
paint via1
box values 37.905um 13.360um 38.165um 13.620um
paint via1
box values 42.195um 14.280um 42.455um 14.540um
paint via1
box values 45.230um 20.950um 45.490um 21.210um
paint via1
box values 43.085um 13.360um 43.345um 13.620um
paint via1
box values 47.375um 13.360um 47.635um 13.620um
paint via1
box values 3.950um 29.340um 4.210um 29.600um
paint via1
box values 1.805um 22.210um 2.065um 22.470um
paint via1
box values 6.095um 22.210um 6.355um 22.470um
paint via1
box values 9.130um 29.800um 9.390um 30.060um
paint via1
box values 13.420um 29.800um 13.680um 30.060um
paint via1
box values 17.710um 29.800um 17.970um 30.060um
paint via1
box values 22.000um 29.800um 22.260um 30.060um
paint via1
box values 6.985um 22.670um 7.245um 22.930um
paint via1
box values 11.275um 22.210um 11.535um 22.470um
paint via1
box values 15.565um 22.670um 15.825um 22.930um
paint via1
box values 19.855um 22.210um 20.115um 22.470um
paint via1
box values 24.145um 22.670um 24.405um 22.930um
paint via1
box values 27.180um 29.800um 27.440um 30.060um
paint via1
box values 31.470um 29.800um 31.730um 30.060um
paint via1
box values 35.760um 29.800um 36.020um 30.060um
paint via1
box values 40.050um 29.800um 40.310um 30.060um
paint via1
box values 25.035um 22.670um 25.295um 22.930um
paint via1
box values 29.325um 22.210um 29.585um 22.470um
paint via1
box values 33.615um 22.670um 33.875um 22.930um
paint via1
box values 37.905um 22.210um 38.165um 22.470um
paint via1
box values 42.195um 22.670um 42.455um 22.930um
paint via1
box values 45.230um 29.340um 45.490um 29.600um
paint via1
box values 43.085um 22.210um 43.345um 22.470um
paint via1
box values 47.375um 22.210um 47.635um 22.470um
paint via1
box values 10.385um 37.730um 10.645um 37.990um
paint via1
box values 8.240um 30.600um 8.500um 30.860um
paint via1
box values 12.530um 30.600um 12.790um 30.860um
paint via1
box values 15.565um 37.730um 15.825um 37.990um
paint via1
box values 13.420um 30.600um 13.680um 30.860um
paint via1
box values 17.710um 30.600um 17.970um 30.860um
paint via1
box values 20.745um 38.190um 21.005um 38.450um
paint via1
box values 25.035um 38.190um 25.295um 38.450um
paint via1
box values 29.325um 38.190um 29.585um 38.450um
paint via1
box values 33.615um 38.190um 33.875um 38.450um
paint via1
box values 18.600um 31.060um 18.860um 31.320um
paint via1
box values 22.890um 30.600um 23.150um 30.860um
paint via1
box values 27.180um 31.060um 27.440um 31.320um
paint via1
box values 31.470um 30.600um 31.730um 30.860um
paint via1
box values 35.760um 31.060um 36.020um 31.320um
paint via1
box values 38.795um 37.730um 39.055um 37.990um
paint via1
box values 36.650um 30.600um 36.910um 30.860um
paint via1
box values 40.940um 30.600um 41.200um 30.860um
paint via1
box values 3.950um 46.580um 4.210um 46.840um
paint via1
box values 1.805um 38.990um 2.065um 39.250um
paint via1
box values 6.095um 38.990um 6.355um 39.250um
paint via1
box values 9.130um 47.040um 9.390um 47.300um
paint via1
box values 13.420um 47.040um 13.680um 47.300um
paint via1
box values 17.710um 47.040um 17.970um 47.300um
paint via1
box values 22.000um 47.040um 22.260um 47.300um
paint via1
box values 6.985um 39.450um 7.245um 39.710um
paint via1
box values 11.275um 38.990um 11.535um 39.250um
paint via1
box values 15.565um 39.450um 15.825um 39.710um
paint via1
box values 19.855um 38.990um 20.115um 39.250um
paint via1
box values 24.145um 39.450um 24.405um 39.710um
paint via1
box values 27.180um 47.040um 27.440um 47.300um
paint via1
box values 31.470um 47.040um 31.730um 47.300um
paint via1
box values 35.760um 47.040um 36.020um 47.300um
paint via1
box values 40.050um 47.040um 40.310um 47.300um
paint via1
box values 25.035um 39.910um 25.295um 40.170um
paint via1
box values 29.325um 38.990um 29.585um 39.250um
paint via1
box values 33.615um 39.910um 33.875um 40.170um
paint via1
box values 37.905um 38.990um 38.165um 39.250um
paint via1
box values 42.195um 39.910um 42.455um 40.170um
paint via1
box values 45.230um 46.580um 45.490um 46.840um
paint via1
box values 43.085um 38.990um 43.345um 39.250um
paint via1
box values 47.375um 38.990um 47.635um 39.250um
paint via1
box values 3.950um 56.220um 4.210um 56.480um
paint via1
box values 1.805um 47.840um 2.065um 48.100um
paint via1
box values 6.095um 47.840um 6.355um 48.100um
paint via1
box values 9.130um 56.680um 9.390um 56.940um
paint via1
box values 13.420um 56.680um 13.680um 56.940um
paint via1
box values 17.710um 56.680um 17.970um 56.940um
paint via1
box values 22.000um 56.680um 22.260um 56.940um
paint via1
box values 6.985um 48.300um 7.245um 48.560um
paint via1
box values 11.275um 47.840um 11.535um 48.100um
paint via1
box values 15.565um 48.300um 15.825um 48.560um
paint via1
box values 19.855um 47.840um 20.115um 48.100um
paint via1
box values 24.145um 48.300um 24.405um 48.560um
paint via1
box values 27.180um 56.680um 27.440um 56.940um
paint via1
box values 31.470um 56.680um 31.730um 56.940um
paint via1
box values 35.760um 56.680um 36.020um 56.940um
paint via1
box values 40.050um 56.680um 40.310um 56.940um
paint via1
box values 25.035um 48.760um 25.295um 49.020um
paint via1
box values 29.325um 47.840um 29.585um 48.100um
paint via1
box values 33.615um 48.760um 33.875um 49.020um
paint via1
box values 37.905um 47.840um 38.165um 48.100um
paint via1
box values 42.195um 48.760um 42.455um 49.020um
paint via1
box values 45.230um 56.220um 45.490um 56.480um
paint via1
box values 43.085um 47.840um 43.345um 48.100um
paint via1
box values 47.375um 47.840um 47.635um 48.100um
paint via1
box values 57.445um 12.100um 57.705um 12.360um
paint via1
box values 58.735um 12.100um 58.995um 12.360um
paint via1
box values 56.800um 3.720um 57.060um 3.980um
paint via1
box values 58.090um 2.340um 58.350um 2.600um
paint via1
box values 59.380um 3.720um 59.640um 3.980um
paint via1
box values 60.915um 12.100um 61.175um 12.360um
paint via1
box values 62.205um 12.100um 62.465um 12.360um
paint via1
box values 60.270um 2.340um 60.530um 2.600um
paint via1
box values 61.560um 2.800um 61.820um 3.060um
paint via1
box values 62.850um 2.340um 63.110um 2.600um
paint via1
box values 65.885um 12.100um 66.145um 12.360um
paint via1
box values 70.175um 12.100um 70.435um 12.360um
paint via1
box values 63.740um 2.340um 64.000um 2.600um
paint via1
box values 68.030um 1.420um 68.290um 1.680um
paint via1
box values 72.320um 2.340um 72.580um 2.600um
paint via1
box values 53.390um 20.490um 53.650um 20.750um
paint via1
box values 57.680um 20.490um 57.940um 20.750um
paint via1
box values 51.245um 12.900um 51.505um 13.160um
paint via1
box values 55.535um 13.360um 55.795um 13.620um
paint via1
box values 59.825um 12.900um 60.085um 13.160um
paint via1
box values 62.860um 20.490um 63.120um 20.750um
paint via1
box values 67.150um 20.490um 67.410um 20.750um
paint via1
box values 71.440um 20.490um 71.700um 20.750um
paint via1
box values 75.730um 20.490um 75.990um 20.750um
paint via1
box values 60.715um 13.820um 60.975um 14.080um
paint via1
box values 65.005um 13.360um 65.265um 13.620um
paint via1
box values 69.295um 13.820um 69.555um 14.080um
paint via1
box values 73.585um 13.360um 73.845um 13.620um
paint via1
box values 77.875um 13.820um 78.135um 14.080um
paint via1
box values 59.600um 28.420um 59.860um 28.680um
paint via1
box values 60.890um 28.420um 61.150um 28.680um
paint via1
box values 62.180um 28.420um 62.440um 28.680um
paint via1
box values 63.470um 28.420um 63.730um 28.680um
paint via1
box values 58.955um 21.290um 59.215um 21.550um
paint via1
box values 60.245um 21.750um 60.505um 22.010um
paint via1
box values 61.535um 21.290um 61.795um 21.550um
paint via1
box values 62.825um 21.750um 63.085um 22.010um
paint via1
box values 64.115um 21.290um 64.375um 21.550um
paint via1
box values 65.650um 28.420um 65.910um 28.680um
paint via1
box values 66.940um 28.420um 67.200um 28.680um
paint via1
box values 68.230um 28.420um 68.490um 28.680um
paint via1
box values 69.520um 28.420um 69.780um 28.680um
paint via1
box values 65.005um 21.750um 65.265um 22.010um
paint via1
box values 66.295um 21.290um 66.555um 21.550um
paint via1
box values 67.585um 21.750um 67.845um 22.010um
paint via1
box values 68.875um 21.290um 69.135um 21.550um
paint via1
box values 70.165um 21.750um 70.425um 22.010um
paint via1
box values 58.125um 36.350um 58.385um 36.610um
paint via1
box values 62.415um 36.350um 62.675um 36.610um
paint via1
box values 66.705um 36.350um 66.965um 36.610um
paint via1
box values 70.995um 36.350um 71.255um 36.610um
paint via1
box values 55.980um 29.220um 56.240um 29.480um
paint via1
box values 60.270um 29.680um 60.530um 29.940um
paint via1
box values 64.560um 29.220um 64.820um 29.480um
paint via1
box values 68.850um 29.680um 69.110um 29.940um
paint via1
box values 73.140um 29.220um 73.400um 29.480um
paint via1
box values 64.560um 40.820um 64.820um 41.080um
paint via1
box values 63.415um 37.150um 63.675um 37.410um
paint via1
box values 65.705um 37.150um 65.965um 37.410um
paint via1
box values 59.200um 56.220um 59.460um 56.480um
paint via1
box values 58.055um 41.620um 58.315um 41.880um
paint via1
box values 60.345um 42.540um 60.605um 42.800um
paint via1
box values 62.380um 57.600um 62.640um 57.860um
paint via1
box values 61.235um 43.000um 61.495um 43.260um
paint via1
box values 63.525um 43.460um 63.785um 43.720um
paint via1
box values 65.560um 56.220um 65.820um 56.480um
paint via1
box values 64.415um 41.620um 64.675um 41.880um
paint via1
box values 66.705um 43.460um 66.965um 43.720um
paint via1
box values 68.240um 57.140um 68.500um 57.400um
paint via1
box values 67.595um 42.080um 67.855um 42.340um
paint via1
box values 68.885um 42.080um 69.145um 42.340um
paint via1
box values 70.420um 56.220um 70.680um 56.480um
paint via1
box values 69.775um 42.080um 70.035um 42.340um
paint via1
box values 71.065um 41.620um 71.325um 41.880um
paint via1
box values 4.385um 67.700um 4.645um 67.960um
paint via1
box values 3.740um 58.400um 4.000um 58.660um
paint via1
box values 5.030um 58.400um 5.290um 58.660um
paint via1
box values 6.565um 68.160um 6.825um 68.420um
paint via1
box values 7.855um 68.160um 8.115um 68.420um
paint via1
box values 9.145um 68.160um 9.405um 68.420um
paint via1
box values 10.435um 68.160um 10.695um 68.420um
paint via1
box values 5.920um 58.860um 6.180um 59.120um
paint via1
box values 7.210um 59.320um 7.470um 59.580um
paint via1
box values 8.500um 58.860um 8.760um 59.120um
paint via1
box values 9.790um 59.320um 10.050um 59.580um
paint via1
box values 11.080um 58.860um 11.340um 59.120um
paint via1
box values 12.615um 68.620um 12.875um 68.880um
paint via1
box values 13.905um 68.620um 14.165um 68.880um
paint via1
box values 15.195um 68.620um 15.455um 68.880um
paint via1
box values 16.485um 68.620um 16.745um 68.880um
paint via1
box values 11.970um 59.780um 12.230um 60.040um
paint via1
box values 13.260um 60.240um 13.520um 60.500um
paint via1
box values 14.550um 59.780um 14.810um 60.040um
paint via1
box values 15.840um 60.240um 16.100um 60.500um
paint via1
box values 17.130um 59.780um 17.390um 60.040um
paint via1
box values 18.665um 68.160um 18.925um 68.420um
paint via1
box values 19.955um 68.160um 20.215um 68.420um
paint via1
box values 21.245um 68.160um 21.505um 68.420um
paint via1
box values 22.535um 68.160um 22.795um 68.420um
paint via1
box values 18.020um 58.860um 18.280um 59.120um
paint via1
box values 19.310um 59.320um 19.570um 59.580um
paint via1
box values 20.600um 58.860um 20.860um 59.120um
paint via1
box values 21.890um 59.320um 22.150um 59.580um
paint via1
box values 23.180um 58.860um 23.440um 59.120um
paint via1
box values 24.715um 67.700um 24.975um 67.960um
paint via1
box values 24.070um 58.400um 24.330um 58.660um
paint via1
box values 25.360um 58.400um 25.620um 58.660um
paint via1
box values 26.895um 67.700um 27.155um 67.960um
paint via1
box values 26.250um 58.400um 26.510um 58.660um
paint via1
box values 27.540um 58.400um 27.800um 58.660um
paint via1
box values 2.450um 77.930um 2.710um 78.190um
paint via1
box values 1.805um 69.420um 2.065um 69.680um
paint via1
box values 3.095um 69.420um 3.355um 69.680um
paint via1
box values 4.630um 78.390um 4.890um 78.650um
paint via1
box values 5.920um 78.390um 6.180um 78.650um
paint via1
box values 7.210um 78.390um 7.470um 78.650um
paint via1
box values 8.500um 78.390um 8.760um 78.650um
paint via1
box values 3.985um 69.880um 4.245um 70.140um
paint via1
box values 5.275um 70.340um 5.535um 70.600um
paint via1
box values 6.565um 69.880um 6.825um 70.140um
paint via1
box values 7.855um 70.340um 8.115um 70.600um
paint via1
box values 9.145um 69.880um 9.405um 70.140um
paint via1
box values 10.680um 78.850um 10.940um 79.110um
paint via1
box values 11.970um 78.850um 12.230um 79.110um
paint via1
box values 13.260um 78.850um 13.520um 79.110um
paint via1
box values 14.550um 78.850um 14.810um 79.110um
paint via1
box values 10.035um 69.880um 10.295um 70.140um
paint via1
box values 11.325um 70.800um 11.585um 71.060um
paint via1
box values 12.615um 69.880um 12.875um 70.140um
paint via1
box values 13.905um 70.800um 14.165um 71.060um
paint via1
box values 15.195um 69.880um 15.455um 70.140um
paint via1
box values 16.730um 78.390um 16.990um 78.650um
paint via1
box values 18.020um 78.390um 18.280um 78.650um
paint via1
box values 19.310um 78.390um 19.570um 78.650um
paint via1
box values 20.600um 78.390um 20.860um 78.650um
paint via1
box values 16.085um 70.800um 16.345um 71.060um
paint via1
box values 17.375um 71.260um 17.635um 71.520um
paint via1
box values 18.665um 70.800um 18.925um 71.060um
paint via1
box values 19.955um 71.260um 20.215um 71.520um
paint via1
box values 21.245um 70.800um 21.505um 71.060um
paint via1
box values 22.780um 78.390um 23.040um 78.650um
paint via1
box values 24.070um 78.390um 24.330um 78.650um
paint via1
box values 25.360um 78.390um 25.620um 78.650um
paint via1
box values 26.650um 78.390um 26.910um 78.650um
paint via1
box values 22.135um 69.880um 22.395um 70.140um
paint via1
box values 23.425um 70.340um 23.685um 70.600um
paint via1
box values 24.715um 69.880um 24.975um 70.140um
paint via1
box values 26.005um 70.340um 26.265um 70.600um
paint via1
box values 27.295um 69.880um 27.555um 70.140um
paint via1
box values 28.830um 77.930um 29.090um 78.190um
paint via1
box values 28.185um 69.420um 28.445um 69.680um
paint via1
box values 29.475um 69.420um 29.735um 69.680um
paint via1
box values 4.385um 88.950um 4.645um 89.210um
paint via1
box values 3.740um 79.650um 4.000um 79.910um
paint via1
box values 5.030um 79.650um 5.290um 79.910um
paint via1
box values 6.565um 88.950um 6.825um 89.210um
paint via1
box values 5.920um 79.650um 6.180um 79.910um
paint via1
box values 7.210um 79.650um 7.470um 79.910um
paint via1
box values 8.745um 89.410um 9.005um 89.670um
paint via1
box values 10.035um 89.410um 10.295um 89.670um
paint via1
box values 11.325um 89.410um 11.585um 89.670um
paint via1
box values 12.615um 89.410um 12.875um 89.670um
paint via1
box values 8.100um 80.110um 8.360um 80.370um
paint via1
box values 9.390um 80.570um 9.650um 80.830um
paint via1
box values 10.680um 80.110um 10.940um 80.370um
paint via1
box values 11.970um 80.570um 12.230um 80.830um
paint via1
box values 13.260um 80.110um 13.520um 80.370um
paint via1
box values 14.795um 90.330um 15.055um 90.590um
paint via1
box values 16.085um 90.330um 16.345um 90.590um
paint via1
box values 17.375um 90.330um 17.635um 90.590um
paint via1
box values 18.665um 90.330um 18.925um 90.590um
paint via1
box values 14.150um 81.030um 14.410um 81.290um
paint via1
box values 15.440um 81.490um 15.700um 81.750um
paint via1
box values 16.730um 81.030um 16.990um 81.290um
paint via1
box values 18.020um 81.490um 18.280um 81.750um
paint via1
box values 19.310um 81.030um 19.570um 81.290um
paint via1
box values 20.845um 89.410um 21.105um 89.670um
paint via1
box values 22.135um 89.410um 22.395um 89.670um
paint via1
box values 23.425um 89.410um 23.685um 89.670um
paint via1
box values 24.715um 89.410um 24.975um 89.670um
paint via1
box values 20.200um 80.110um 20.460um 80.370um
paint via1
box values 21.490um 80.570um 21.750um 80.830um
paint via1
box values 22.780um 80.110um 23.040um 80.370um
paint via1
box values 24.070um 80.570um 24.330um 80.830um
paint via1
box values 25.360um 80.110um 25.620um 80.370um
paint via1
box values 26.895um 88.950um 27.155um 89.210um
paint via1
box values 26.250um 79.650um 26.510um 79.910um
paint via1
box values 27.540um 79.650um 27.800um 79.910um
paint via1
box values 33.905um 58.400um 34.165um 58.660um
paint via1
box values 33.905um 88.950um 34.165um 89.210um
paint via1
box values 35.915um 58.860um 36.175um 59.120um
paint via1
box values 35.915um 89.870um 36.175um 90.130um
paint via1
box values 37.925um 58.860um 38.185um 59.120um
paint via1
box values 37.925um 89.410um 38.185um 89.670um
paint via1
box values 39.935um 58.860um 40.195um 59.120um
paint via1
box values 39.935um 90.330um 40.195um 90.590um
paint via1
box values 41.945um 59.320um 42.205um 59.580um
paint via1
box values 41.945um 89.410um 42.205um 89.670um
paint via1
box values 43.955um 59.320um 44.215um 59.580um
paint via1
box values 43.955um 89.410um 44.215um 89.670um
paint via1
box values 45.965um 59.320um 46.225um 59.580um
paint via1
box values 45.965um 89.410um 46.225um 89.670um
paint via1
box values 47.975um 58.860um 48.235um 59.120um
paint via1
box values 47.975um 89.410um 48.235um 89.670um
paint via1
box values 49.985um 59.320um 50.245um 59.580um
paint via1
box values 49.985um 89.870um 50.245um 90.130um
paint via1
box values 51.995um 58.860um 52.255um 59.120um
paint via1
box values 51.995um 89.870um 52.255um 90.130um
paint via1
box values 54.005um 59.320um 54.265um 59.580um
paint via1
box values 54.005um 89.410um 54.265um 89.670um
paint via1
box values 56.015um 58.860um 56.275um 59.120um
paint via1
box values 56.015um 89.410um 56.275um 89.670um
paint via1
box values 58.025um 58.860um 58.285um 59.120um
paint via1
box values 58.025um 89.410um 58.285um 89.670um
paint via1
box values 60.035um 58.860um 60.295um 59.120um
paint via1
box values 60.035um 89.410um 60.295um 89.670um
paint via1
box values 62.045um 59.320um 62.305um 59.580um
paint via1
box values 62.045um 89.870um 62.305um 90.130um
paint via1
box values 64.055um 58.860um 64.315um 59.120um
paint via1
box values 64.055um 89.410um 64.315um 89.670um
paint via1
box values 66.065um 58.860um 66.325um 59.120um
paint via1
box values 66.065um 89.410um 66.325um 89.670um
paint via1
box values 68.075um 58.860um 68.335um 59.120um
paint via1
box values 68.075um 89.410um 68.335um 89.670um
paint via1
box values 70.085um 60.240um 70.345um 60.500um
paint via1
box values 70.085um 89.870um 70.345um 90.130um
paint via1
box values 72.095um 58.860um 72.355um 59.120um
paint via1
box values 72.095um 89.410um 72.355um 89.670um
paint via1
box values 74.105um 59.780um 74.365um 60.040um
paint via1
box values 74.105um 89.410um 74.365um 89.670um
paint via1
box values 76.115um 58.400um 76.375um 58.660um
paint via1
box values 76.115um 88.950um 76.375um 89.210um
paint via1
box values 4.460um 101.460um 4.720um 101.720um
paint via1
box values 2.315um 91.130um 2.575um 91.390um
paint via1
box values 6.605um 91.130um 6.865um 91.390um
paint via1
box values 10.000um 101.920um 10.260um 102.180um
paint via1
box values 14.290um 101.920um 14.550um 102.180um
paint via1
box values 18.580um 101.920um 18.840um 102.180um
paint via1
box values 7.855um 91.590um 8.115um 91.850um
paint via1
box values 12.145um 91.130um 12.405um 91.390um
paint via1
box values 16.435um 91.590um 16.695um 91.850um
paint via1
box values 20.725um 91.130um 20.985um 91.390um
paint via1
box values 24.120um 101.920um 24.380um 102.180um
paint via1
box values 28.410um 101.920um 28.670um 102.180um
paint via1
box values 32.700um 101.920um 32.960um 102.180um
paint via1
box values 21.975um 92.050um 22.235um 92.310um
paint via1
box values 26.265um 91.130um 26.525um 91.390um
paint via1
box values 30.555um 92.050um 30.815um 92.310um
paint via1
box values 34.845um 91.130um 35.105um 91.390um
paint via1
box values 36.740um 101.920um 37.000um 102.180um
paint via1
box values 36.095um 91.590um 36.355um 91.850um
paint via1
box values 37.385um 91.130um 37.645um 91.390um
paint via1
box values 39.280um 101.460um 39.540um 101.720um
paint via1
box values 38.635um 91.130um 38.895um 91.390um
paint via1
box values 39.925um 91.130um 40.185um 91.390um
paint via1
box values 2.960um 110.880um 3.220um 111.140um
paint via1
box values 2.315um 102.720um 2.575um 102.980um
paint via1
box values 3.605um 102.720um 3.865um 102.980um
paint via1
box values 5.500um 111.340um 5.760um 111.600um
paint via1
box values 4.855um 103.180um 5.115um 103.440um
paint via1
box values 6.145um 102.720um 6.405um 102.980um
paint via1
box values 9.540um 111.800um 9.800um 112.060um
paint via1
box values 13.830um 111.800um 14.090um 112.060um
paint via1
box values 18.120um 111.800um 18.380um 112.060um
paint via1
box values 7.395um 103.640um 7.655um 103.900um
paint via1
box values 11.685um 102.720um 11.945um 102.980um
paint via1
box values 15.975um 103.640um 16.235um 103.900um
paint via1
box values 20.265um 102.720um 20.525um 102.980um
paint via1
box values 23.660um 111.800um 23.920um 112.060um
paint via1
box values 27.950um 111.800um 28.210um 112.060um
paint via1
box values 32.240um 111.800um 32.500um 112.060um
paint via1
box values 21.515um 103.180um 21.775um 103.440um
paint via1
box values 25.805um 102.720um 26.065um 102.980um
paint via1
box values 30.095um 103.180um 30.355um 103.440um
paint via1
box values 34.385um 102.720um 34.645um 102.980um
paint via1
box values 37.780um 110.880um 38.040um 111.140um
paint via1
box values 35.635um 102.720um 35.895um 102.980um
paint via1
box values 39.925um 102.720um 40.185um 102.980um
paint via1
box values 4.460um 120.760um 4.720um 121.020um
paint via1
box values 2.315um 112.600um 2.575um 112.860um
paint via1
box values 6.605um 112.600um 6.865um 112.860um
paint via1
box values 10.000um 121.220um 10.260um 121.480um
paint via1
box values 14.290um 121.220um 14.550um 121.480um
paint via1
box values 18.580um 121.220um 18.840um 121.480um
paint via1
box values 7.855um 113.060um 8.115um 113.320um
paint via1
box values 12.145um 112.600um 12.405um 112.860um
paint via1
box values 16.435um 113.060um 16.695um 113.320um
paint via1
box values 20.725um 112.600um 20.985um 112.860um
paint via1
box values 24.120um 121.220um 24.380um 121.480um
paint via1
box values 28.410um 121.220um 28.670um 121.480um
paint via1
box values 32.700um 121.220um 32.960um 121.480um
paint via1
box values 21.975um 113.520um 22.235um 113.780um
paint via1
box values 26.265um 112.600um 26.525um 112.860um
paint via1
box values 30.555um 113.520um 30.815um 113.780um
paint via1
box values 34.845um 112.600um 35.105um 112.860um
paint via1
box values 36.740um 121.220um 37.000um 121.480um
paint via1
box values 36.095um 113.060um 36.355um 113.320um
paint via1
box values 37.385um 112.600um 37.645um 112.860um
paint via1
box values 39.280um 120.760um 39.540um 121.020um
paint via1
box values 38.635um 112.600um 38.895um 112.860um
paint via1
box values 39.925um 112.600um 40.185um 112.860um
paint via1
box values 2.960um 130.970um 3.220um 131.230um
paint via1
box values 2.315um 122.020um 2.575um 122.280um
paint via1
box values 3.605um 122.020um 3.865um 122.280um
paint via1
box values 5.500um 131.430um 5.760um 131.690um
paint via1
box values 4.855um 122.480um 5.115um 122.740um
paint via1
box values 6.145um 122.020um 6.405um 122.280um
paint via1
box values 9.540um 131.890um 9.800um 132.150um
paint via1
box values 13.830um 131.890um 14.090um 132.150um
paint via1
box values 18.120um 131.890um 18.380um 132.150um
paint via1
box values 7.395um 122.940um 7.655um 123.200um
paint via1
box values 11.685um 122.020um 11.945um 122.280um
paint via1
box values 15.975um 122.940um 16.235um 123.200um
paint via1
box values 20.265um 122.020um 20.525um 122.280um
paint via1
box values 23.660um 131.890um 23.920um 132.150um
paint via1
box values 27.950um 131.890um 28.210um 132.150um
paint via1
box values 32.240um 131.890um 32.500um 132.150um
paint via1
box values 21.515um 122.480um 21.775um 122.740um
paint via1
box values 25.805um 122.020um 26.065um 122.280um
paint via1
box values 30.095um 122.480um 30.355um 122.740um
paint via1
box values 34.385um 122.020um 34.645um 122.280um
paint via1
box values 37.780um 130.970um 38.040um 131.230um
paint via1
box values 35.635um 122.020um 35.895um 122.280um
paint via1
box values 39.925um 122.020um 40.185um 122.280um
paint via1
box values 46.960um 101.460um 47.220um 101.720um
paint via1
box values 51.250um 101.460um 51.510um 101.720um
paint via1
box values 55.540um 101.460um 55.800um 101.720um
paint via1
box values 44.815um 92.510um 45.075um 92.770um
paint via1
box values 49.105um 91.130um 49.365um 91.390um
paint via1
box values 53.395um 92.510um 53.655um 92.770um
paint via1
box values 57.685um 91.130um 57.945um 91.390um
paint via1
box values 61.080um 101.460um 61.340um 101.720um
paint via1
box values 65.370um 101.460um 65.630um 101.720um
paint via1
box values 69.660um 101.460um 69.920um 101.720um
paint via1
box values 58.935um 93.430um 59.195um 93.690um
paint via1
box values 63.225um 91.130um 63.485um 91.390um
paint via1
box values 67.515um 93.430um 67.775um 93.690um
paint via1
box values 71.805um 91.130um 72.065um 91.390um
paint via1
box values 54.020um 109.960um 54.280um 110.220um
paint via1
box values 58.310um 109.960um 58.570um 110.220um
paint via1
box values 62.600um 109.960um 62.860um 110.220um
paint via1
box values 51.875um 102.260um 52.135um 102.520um
paint via1
box values 56.165um 102.720um 56.425um 102.980um
paint via1
box values 60.455um 102.260um 60.715um 102.520um
paint via1
box values 64.745um 102.720um 65.005um 102.980um
paint via1
box values 56.375um 118.130um 56.635um 118.390um
paint via1
box values 57.665um 118.130um 57.925um 118.390um
paint via1
box values 58.955um 118.130um 59.215um 118.390um
paint via1
box values 60.245um 118.130um 60.505um 118.390um
paint via1
box values 55.730um 110.760um 55.990um 111.020um
paint via1
box values 57.020um 111.220um 57.280um 111.480um
paint via1
box values 58.310um 110.760um 58.570um 111.020um
paint via1
box values 59.600um 111.220um 59.860um 111.480um
paint via1
box values 60.890um 110.760um 61.150um 111.020um
paint via1
box values 52.065um 130.970um 52.325um 131.230um
paint via1
box values 53.355um 130.970um 53.615um 131.230um
paint via1
box values 54.645um 130.970um 54.905um 131.230um
paint via1
box values 55.935um 130.970um 56.195um 131.230um
paint via1
box values 51.420um 118.930um 51.680um 119.190um
paint via1
box values 52.710um 119.390um 52.970um 119.650um
paint via1
box values 54.000um 118.930um 54.260um 119.190um
paint via1
box values 55.290um 119.390um 55.550um 119.650um
paint via1
box values 56.580um 118.930um 56.840um 119.190um
paint via1
box values 58.475um 131.890um 58.735um 132.150um
paint via1
box values 57.830um 118.930um 58.090um 119.190um
paint via1
box values 59.120um 118.930um 59.380um 119.190um
paint via1
box values 61.015um 131.430um 61.275um 131.690um
paint via1
box values 60.370um 119.850um 60.630um 120.110um
paint via1
box values 61.660um 118.930um 61.920um 119.190um
paint via1
box values 64.055um 130.970um 64.315um 131.230um
paint via1
box values 62.910um 119.390um 63.170um 119.650um
paint via1
box values 65.200um 118.930um 65.460um 119.190um
paint via1
box values 1.015um 1.420um 1.275um 1.680um
paint via1
box values 48.165um 1.420um 48.425um 1.680um
paint via1
box values 50.455um 1.420um 50.715um 1.680um
paint via1
box values 78.665um 1.420um 78.925um 1.680um
paint via1
box values 1.015um 58.400um 1.275um 58.660um
paint via1
box values 30.265um 58.400um 30.525um 58.660um
paint via1
box values 32.555um 58.400um 32.815um 58.660um
paint via1
box values 77.465um 58.400um 77.725um 58.660um
paint via1
box values 1.345um 91.130um 1.605um 91.390um
paint via1
box values 40.895um 91.130um 41.155um 91.390um
paint via1
box values 43.845um 91.130um 44.105um 91.390um
paint via1
box values 72.775um 91.130um 73.035um 91.390um
paint via1
box values 63.260um 37.140um 63.540um 37.420um
paint via2
box values 63.260um 42.990um 63.540um 43.270um
paint via2
box values 63.260um 4.170um 63.540um 4.450um
paint via2
box values 57.660um 118.920um 57.940um 119.200um
paint via2
box values 57.660um 131.880um 57.940um 132.160um
paint via2
box values 58.460um 4.170um 58.740um 4.450um
paint via2
box values 58.460um 131.880um 58.740um 132.160um
paint via2
box values 18.460um 70.790um 18.740um 71.070um
paint via2
box values 18.460um 80.100um 18.740um 80.380um
paint via2
box values 18.460um 58.850um 18.740um 59.130um
paint via2
box values 17.660um 2.330um 17.940um 2.610um
paint via2
box values 17.660um 58.850um 17.940um 59.130um
paint via2
box values 15.260um 69.870um 15.540um 70.150um
paint via2
box values 15.260um 81.020um 15.540um 81.300um
paint via2
box values 15.260um 59.770um 15.540um 60.050um
paint via2
box values 14.460um 2.790um 14.740um 3.070um
paint via2
box values 14.460um 59.770um 14.740um 60.050um
paint via2
box values 27.260um 12.550um 27.540um 12.830um
paint via2
box values 27.260um 21.400um 27.540um 21.680um
paint via2
box values 27.260um 22.660um 27.540um 22.940um
paint via2
box values 27.260um 29.790um 27.540um 30.070um
paint via2
box values 27.260um 38.180um 27.540um 38.460um
paint via2
box values 27.260um 47.030um 27.540um 47.310um
paint via2
box values 27.260um 56.670um 27.540um 56.950um
paint via2
box values 66.460um 12.090um 66.740um 12.370um
paint via2
box values 66.460um 20.480um 66.740um 20.760um
paint via2
box values 66.460um 36.340um 66.740um 36.620um
paint via2
box values 66.460um 56.670um 66.740um 56.950um
paint via2
box values 26.460um 56.670um 26.740um 56.950um
paint via2
box values 16.860um 68.610um 17.140um 68.890um
paint via2
box values 16.860um 78.380um 17.140um 78.660um
paint via2
box values 16.860um 90.320um 17.140um 90.600um
paint via2
box values 16.060um 90.320um 16.340um 90.600um
paint via2
box values 12.860um 68.150um 13.140um 68.430um
paint via2
box values 12.860um 78.840um 13.140um 79.120um
paint via2
box values 12.860um 89.400um 13.140um 89.680um
paint via2
box values 12.060um 89.400um 12.340um 89.680um
paint via2
box values 53.660um 118.920um 53.940um 119.200um
paint via2
box values 53.660um 92.960um 53.940um 93.240um
paint via2
box values 62.460um 2.330um 62.740um 2.610um
paint via2
box values 62.460um 57.590um 62.740um 57.870um
paint via2
box values 62.460um 92.960um 62.740um 93.240um
paint via2
box values 64.860um 40.810um 65.140um 41.090um
paint via2
box values 64.860um 3.710um 65.140um 3.990um
paint via2
box values 57.660um 110.750um 57.940um 111.030um
paint via2
box values 57.660um 92.040um 57.940um 92.320um
paint via2
box values 59.260um 3.710um 59.540um 3.990um
paint via2
box values 59.260um 92.040um 59.540um 92.320um
paint via2
box values 60.060um 111.210um 60.340um 111.490um
paint via2
box values 60.060um 91.580um 60.340um 91.860um
paint via2
box values 21.660um 103.630um 21.940um 103.910um
paint via2
box values 21.660um 113.510um 21.940um 113.790um
paint via2
box values 21.660um 122.470um 21.940um 122.750um
paint via2
box values 21.660um 91.580um 21.940um 91.860um
paint via2
box values 55.260um 119.380um 55.540um 119.660um
paint via2
box values 55.260um 92.040um 55.540um 92.320um
paint via2
box values 16.860um 103.170um 17.140um 103.450um
paint via2
box values 16.860um 113.050um 17.140um 113.330um
paint via2
box values 16.860um 122.930um 17.140um 123.210um
paint via2
box values 16.860um 92.040um 17.140um 92.320um
paint via2
box values 24.860um 13.810um 25.140um 14.090um
paint via2
box values 24.860um 39.900um 25.140um 40.180um
paint via2
box values 24.860um 48.750um 25.140um 49.030um
paint via2
box values 24.860um 1.870um 25.140um 2.150um
paint via2
box values 21.660um 80.560um 21.940um 80.840um
paint via2
box values 21.660um 59.310um 21.940um 59.590um
paint via2
box values 20.860um 1.870um 21.140um 2.150um
paint via2
box values 20.860um 59.310um 21.140um 59.590um
paint via2
box values 20.860um 90.320um 21.140um 90.600um
paint via2
box values 24.060um 14.270um 24.340um 14.550um
paint via2
box values 24.060um 39.440um 24.340um 39.720um
paint via2
box values 24.060um 48.290um 24.340um 48.570um
paint via2
box values 24.060um 3.250um 24.340um 3.530um
paint via2
box values 19.260um 70.330um 19.540um 70.610um
paint via2
box values 19.260um 81.480um 19.540um 81.760um
paint via2
box values 19.260um 60.230um 19.540um 60.510um
paint via2
box values 25.660um 3.250um 25.940um 3.530um
paint via2
box values 25.660um 60.230um 25.940um 60.510um
paint via2
box values 15.260um 22.660um 15.540um 22.940um
paint via2
box values 15.260um 2.330um 15.540um 2.610um
paint via2
box values 13.660um 70.790um 13.940um 71.070um
paint via2
box values 13.660um 89.860um 13.940um 90.140um
paint via2
box values 11.260um 2.330um 11.540um 2.610um
paint via2
box values 11.260um 89.860um 11.540um 90.140um
paint via2
box values 28.060um 31.050um 28.340um 31.330um
paint via2
box values 28.060um 1.870um 28.340um 2.150um
paint via2
box values 20.060um 71.250um 20.340um 71.530um
paint via2
box values 20.060um 59.770um 20.340um 60.050um
paint via2
box values 28.860um 1.870um 29.140um 2.150um
paint via2
box values 28.860um 59.770um 29.140um 60.050um
paint via2
box values 65.660um 37.140um 65.940um 37.420um
paint via2
box values 65.660um 42.530um 65.940um 42.810um
paint via2
box values 65.660um 2.330um 65.940um 2.610um
paint via2
box values 64.060um 12.890um 64.340um 13.170um
paint via2
box values 64.060um 43.450um 64.340um 43.730um
paint via2
box values 61.660um 41.610um 61.940um 41.890um
paint via2
box values 61.660um 4.630um 61.940um 4.910um
paint via2
box values 60.060um 119.840um 60.340um 120.120um
paint via2
box values 60.060um 131.420um 60.340um 131.700um
paint via2
box values 36.860um 101.910um 37.140um 102.190um
paint via2
box values 36.860um 111.330um 37.140um 111.610um
paint via2
box values 36.860um 121.210um 37.140um 121.490um
paint via2
box values 36.860um 131.420um 37.140um 131.700um
paint via2
box values 60.860um 4.630um 61.140um 4.910um
paint via2
box values 60.860um 131.420um 61.140um 131.700um
paint via2
box values 60.060um 12.090um 60.340um 12.370um
paint via2
box values 60.060um 42.070um 60.340um 42.350um
paint via2
box values 60.060um 57.130um 60.340um 57.410um
paint via2
box values 61.660um 102.250um 61.940um 102.530um
paint via2
box values 61.660um 91.580um 61.940um 91.860um
paint via2
box values 63.260um 57.130um 63.540um 57.410um
paint via2
box values 63.260um 91.580um 63.540um 91.860um
paint via2
box values 69.660um 42.070um 69.940um 42.350um
paint via2
box values 69.660um 56.210um 69.940um 56.490um
paint via2
box values 67.260um 29.210um 67.540um 29.490um
paint via2
box values 67.260um 3.250um 67.540um 3.530um
paint via2
box values 59.260um 118.120um 59.540um 118.400um
paint via2
box values 59.260um 119.380um 59.540um 119.660um
paint via2
box values 59.260um 130.960um 59.540um 131.240um
paint via2
box values 56.060um 3.250um 56.340um 3.530um
paint via2
box values 56.060um 130.960um 56.340um 131.240um
paint via2
box values 64.060um 102.710um 64.340um 102.990um
paint via2
box values 64.060um 118.920um 64.340um 119.200um
paint via2
box values 64.060um 91.120um 64.340um 91.400um
paint via2
box values 20.860um 101.450um 21.140um 101.730um
paint via2
box values 20.860um 102.710um 21.140um 102.990um
paint via2
box values 20.860um 110.870um 21.140um 111.150um
paint via2
box values 20.860um 112.590um 21.140um 112.870um
paint via2
box values 20.860um 120.750um 21.140um 121.030um
paint via2
box values 20.860um 122.010um 21.140um 122.290um
paint via2
box values 20.860um 91.120um 21.140um 91.400um
paint via2
box values 37.660um 91.120um 37.940um 91.400um
paint via2
box values 37.660um 130.960um 37.940um 131.240um
paint via2
box values 69.660um 13.810um 69.940um 14.090um
paint via2
box values 69.660um 1.870um 69.940um 2.150um
paint via2
box values 56.860um 101.450um 57.140um 101.730um
paint via2
box values 56.860um 109.950um 57.140um 110.230um
paint via2
box values 56.860um 92.500um 57.140um 92.780um
paint via2
box values 23.260um 101.910um 23.540um 102.190um
paint via2
box values 23.260um 111.790um 23.540um 112.070um
paint via2
box values 23.260um 121.210um 23.540um 121.490um
paint via2
box values 23.260um 92.500um 23.540um 92.780um
paint via2
box values 29.660um 1.870um 29.940um 2.150um
paint via2
box values 29.660um 92.500um 29.940um 92.780um
paint via2
box values 29.660um 131.880um 29.940um 132.160um
paint via2
box values 68.060um 21.740um 68.340um 22.020um
paint via2
box values 68.060um 28.410um 68.340um 28.690um
paint via2
box values 57.660um 21.280um 57.940um 21.560um
paint via2
box values 57.660um 28.410um 57.940um 28.690um
paint via2
box values 57.660um 56.210um 57.940um 56.490um
paint via2
box values 54.460um 56.210um 54.740um 56.490um
paint via2
box values 54.460um 93.420um 54.740um 93.700um
paint via2
box values 20.060um 12.090um 20.340um 12.370um
paint via2
box values 20.060um 13.350um 20.340um 13.630um
paint via2
box values 20.060um 20.940um 20.340um 21.220um
paint via2
box values 20.060um 22.200um 20.340um 22.480um
paint via2
box values 20.060um 29.330um 20.340um 29.610um
paint via2
box values 20.060um 30.590um 20.340um 30.870um
paint via2
box values 20.060um 37.720um 20.340um 38.000um
paint via2
box values 20.060um 38.980um 20.340um 39.260um
paint via2
box values 20.060um 46.570um 20.340um 46.850um
paint via2
box values 20.060um 47.830um 20.340um 48.110um
paint via2
box values 20.060um 1.410um 20.340um 1.690um
paint via2
box values 68.860um 13.350um 69.140um 13.630um
paint via2
box values 68.860um 21.280um 69.140um 21.560um
paint via2
box values 68.860um 29.670um 69.140um 29.950um
paint via2
box values 68.860um 41.610um 69.140um 41.890um
paint via2
box values 68.860um 1.410um 69.140um 1.690um
paint via2
box values 7.260um 67.690um 7.540um 67.970um
paint via2
box values 7.260um 69.410um 7.540um 69.690um
paint via2
box values 7.260um 77.920um 7.540um 78.200um
paint via2
box values 7.260um 79.640um 7.540um 79.920um
paint via2
box values 7.260um 58.390um 7.540um 58.670um
paint via2
box values 30.460um 1.410um 30.740um 1.690um
paint via2
box values 30.460um 56.210um 30.740um 56.490um
paint via2
box values 30.460um 58.390um 30.740um 58.670um
paint via2
box values 30.460um 88.940um 30.740um 89.220um
paint via2

box values 26.400um 0.000um 26.800um 0.600um
label ibias c metal3
port make 7
box values 16.000um 132.970um 16.400um 133.570um
label inn c metal3
port make 4
box values 12.000um 132.970um 12.400um 133.570um
label inp c metal3
port make 3
box values 62.400um 0.000um 62.800um 0.600um
label outn c metal3
port make 6
box values 59.200um 0.000um 59.600um 0.600um
label outp c metal3
port make 5
box values 37.600um 132.970um 38.000um 133.570um
label vdda c metal3
port make 1
box values 30.400um 0.000um 30.800um 0.600um
label vss c metal3
port make 2

gds write [file join $root build/gds/vi_converter.gds]
quit -noprompt
