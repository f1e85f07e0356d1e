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
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy0 {*}$params
box values 4.970um 6.110um 4.970um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt1_0 {*}$params
box values 33.340um 6.110um 33.340um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt2_0 {*}$params
box values 61.710um 6.110um 61.710um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy1 {*}$params
box values 1.790um 14.960um 1.790um 14.960um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy2 {*}$params
box values 4.970um 14.960um 4.970um 14.960um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt1_1 {*}$params
box values 33.340um 14.960um 33.340um 14.960um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt2_1 {*}$params
box values 61.710um 14.960um 61.710um 14.960um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy3 {*}$params
box values 1.790um 23.350um 1.790um 23.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy4 {*}$params
box values 4.970um 23.350um 4.970um 23.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt3_0 {*}$params
box values 33.340um 23.350um 33.340um 23.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mb0_0 {*}$params
box values 61.710um 23.350um 61.710um 23.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy5 {*}$params
box values 14.385um 31.740um 14.385um 31.740um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy6 {*}$params
box values 17.565um 31.740um 17.565um 31.740um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy7 {*}$params
box values 20.745um 31.740um 20.745um 31.740um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt4_0 {*}$params
box values 49.115um 31.740um 49.115um 31.740um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy8 {*}$params
box values 1.790um 40.130um 1.790um 40.130um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy9 {*}$params
box values 4.970um 40.130um 4.970um 40.130um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt2_2 {*}$params
box values 33.340um 40.130um 33.340um 40.130um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt1_2 {*}$params
box values 61.710um 40.130um 61.710um 40.130um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy10 {*}$params
box values 1.790um 48.520um 1.790um 48.520um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy11 {*}$params
box values 4.970um 48.520um 4.970um 48.520um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt2_3 {*}$params
box values 33.340um 48.520um 33.340um 48.520um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt1_3 {*}$params
box values 61.710um 48.520um 61.710um 48.520um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy12 {*}$params
box values 71.270um 6.110um 71.270um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mc1 {*}$params
box values 74.740um 6.110um 74.740um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mc2 {*}$params
box values 78.210um 6.110um 78.210um 6.110um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 6
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mta {*}$params
box values 74.740um 14.040um 74.740um 14.040um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 6
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mtb {*}$params
box values 67.870um 21.970um 67.870um 21.970um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mnb {*}$params
box values 76.005um 29.900um 76.005um 29.900um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr1 {*}$params
box values 82.055um 29.900um 82.055um 29.900um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr2 {*}$params
box values 67.870um 37.830um 67.870um 37.830um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 12
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mnp {*}$params
box values 73.515um 46.680um 73.515um 46.680um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 ma1 {*}$params
box values 76.695um 46.680um 76.695um 46.680um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 ma2 {*}$params
box values 79.875um 46.680um 79.875um 46.680um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mb1 {*}$params
box values 83.055um 46.680um 83.055um 46.680um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mb2 {*}$params
box values 86.235um 46.680um 86.235um 46.680um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1.5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mcn1 {*}$params
box values 88.415um 46.680um 88.415um 46.680um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1.5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mcn2 {*}$params
box values 3.725um 60.790um 3.725um 60.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy0 {*}$params
box values 5.905um 60.790um 5.905um 60.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_0 {*}$params
box values 11.955um 60.790um 11.955um 60.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_0 {*}$params
box values 18.005um 60.790um 18.005um 60.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_1 {*}$params
box values 24.055um 60.790um 24.055um 60.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy1 {*}$params
box values 26.235um 60.790um 26.235um 60.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy2 {*}$params
box values 1.790um 71.020um 1.790um 71.020um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy3 {*}$params
box values 3.970um 71.020um 3.970um 71.020um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_1 {*}$params
box values 10.020um 71.020um 10.020um 71.020um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m3_0 {*}$params
box values 16.070um 71.020um 16.070um 71.020um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m4_0 {*}$params
box values 22.120um 71.020um 22.120um 71.020um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_2 {*}$params
box values 28.170um 71.020um 28.170um 71.020um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy4 {*}$params
box values 3.725um 81.250um 3.725um 81.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy5 {*}$params
box values 5.905um 81.250um 5.905um 81.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy6 {*}$params
box values 8.085um 81.250um 8.085um 81.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_2 {*}$params
box values 14.135um 81.250um 14.135um 81.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_3 {*}$params
box values 20.185um 81.250um 20.185um 81.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_3 {*}$params
box values 26.235um 81.250um 26.235um 81.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy7 {*}$params
box values 33.330um 60.790um 33.330um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 degeneration_dummy0 {*}$params
box values 35.340um 60.790um 35.340um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_0 {*}$params
box values 37.350um 60.790um 37.350um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_1 {*}$params
box values 39.360um 60.790um 39.360um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.09
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r1_0 {*}$params
box values 41.370um 60.790um 41.370um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_2 {*}$params
box values 43.380um 60.790um 43.380um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_3 {*}$params
box values 45.390um 60.790um 45.390um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_4 {*}$params
box values 47.400um 60.790um 47.400um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.09
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r1_1 {*}$params
box values 49.410um 60.790um 49.410um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_5 {*}$params
box values 51.420um 60.790um 51.420um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_6 {*}$params
box values 53.430um 60.790um 53.430um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.09
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r1_2 {*}$params
box values 55.440um 60.790um 55.440um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_7 {*}$params
box values 57.450um 60.790um 57.450um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_8 {*}$params
box values 59.460um 60.790um 59.460um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_9 {*}$params
box values 61.470um 60.790um 61.470um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.09
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r1_3 {*}$params
box values 63.480um 60.790um 63.480um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_10 {*}$params
box values 65.490um 60.790um 65.490um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_11 {*}$params
box values 67.500um 60.790um 67.500um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_12 {*}$params
box values 69.510um 60.790um 69.510um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.09
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r1_4 {*}$params
box values 71.520um 60.790um 71.520um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_13 {*}$params
box values 73.530um 60.790um 73.530um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r2_14 {*}$params
box values 75.540um 60.790um 75.540um 60.790um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.03
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 degeneration_dummy1 {*}$params
box values 2.120um 93.520um 2.120um 93.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy0 {*}$params
box values 7.660um 93.520um 7.660um 93.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_0 {*}$params
box values 21.780um 93.520um 21.780um 93.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_0 {*}$params
box values 35.900um 93.520um 35.900um 93.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mq1_0 {*}$params
box values 38.440um 93.520um 38.440um 93.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy1 {*}$params
box values 2.120um 102.940um 2.120um 102.940um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy2 {*}$params
box values 4.660um 102.940um 4.660um 102.940um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mq2_0 {*}$params
box values 7.200um 102.940um 7.200um 102.940um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_1 {*}$params
box values 21.320um 102.940um 21.320um 102.940um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_1 {*}$params
box values 35.440um 102.940um 35.440um 102.940um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy3 {*}$params
box values 2.120um 112.820um 2.120um 112.820um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy4 {*}$params
box values 7.660um 112.820um 7.660um 112.820um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_2 {*}$params
box values 21.780um 112.820um 21.780um 112.820um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_2 {*}$params
box values 35.900um 112.820um 35.900um 112.820um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mq2_1 {*}$params
box values 38.440um 112.820um 38.440um 112.820um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy5 {*}$params
box values 2.120um 122.240um 2.120um 122.240um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy6 {*}$params
box values 4.660um 122.240um 4.660um 122.240um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mq1_1 {*}$params
box values 7.200um 122.240um 7.200um 122.240um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_3 {*}$params
box values 21.320um 122.240um 21.320um 122.240um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_3 {*}$params
box values 35.440um 122.240um 35.440um 122.240um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 sources_dummy7 {*}$params
box values 44.620um 93.520um 44.620um 93.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpb {*}$params
box values 58.740um 93.520um 58.740um 93.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpr {*}$params
box values 51.680um 102.020um 51.680um 102.020um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 4
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpn {*}$params
box values 55.535um 110.520um 55.535um 110.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpc1 {*}$params
box values 51.225um 119.150um 51.225um 119.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 4
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpc2 {*}$params
box values 57.635um 119.150um 57.635um 119.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlx {*}$params
box values 60.175um 119.150um 60.175um 119.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mly {*}$params
box values 62.715um 119.150um 62.715um 119.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.8
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpp {*}$params

box values 41.500um 92.400um 43.500um 126.080um
paint nwell
box values 43.500um 92.400um 73.380um 126.080um
paint nwell
box values 1.000um 92.400um 41.500um 129.500um
paint nwell
box values 1.000um 5.320um 65.080um 5.610um
paint mvpsd
box values 1.000um 54.590um 65.080um 54.880um
paint mvpsd
box values 1.000um 5.320um 1.290um 54.880um
paint mvpsd
box values 64.790um 5.320um 65.080um 54.880um
paint mvpsd
box values 1.060um 5.380um 65.020um 5.550um
paint li
box values 1.060um 54.650um 65.020um 54.820um
paint li
box values 1.060um 5.380um 1.230um 54.820um
paint li
box values 64.850um 5.380um 65.020um 54.820um
paint li
box values 1.000um 5.320um 1.290um 5.610um
paint li
box values 1.030um 5.320um 1.260um 5.610um
paint m1
box values 64.790um 5.320um 65.080um 5.610um
paint li
box values 64.820um 5.320um 65.050um 5.610um
paint m1
box values 67.080um 5.320um 96.430um 5.610um
paint mvpsd
box values 67.080um 49.750um 96.430um 50.040um
paint mvpsd
box values 67.080um 5.320um 67.370um 50.040um
paint mvpsd
box values 96.140um 5.320um 96.430um 50.040um
paint mvpsd
box values 67.140um 5.380um 96.370um 5.550um
paint li
box values 67.140um 49.810um 96.370um 49.980um
paint li
box values 67.140um 5.380um 67.310um 49.980um
paint li
box values 96.200um 5.380um 96.370um 49.980um
paint li
box values 67.080um 5.320um 67.370um 5.610um
paint li
box values 67.110um 5.320um 67.340um 5.610um
paint m1
box values 96.140um 5.320um 96.430um 5.610um
paint li
box values 96.170um 5.320um 96.400um 5.610um
paint m1
box values 1.000um 60.000um 30.540um 60.290um
paint mvpsd
box values 1.000um 87.320um 30.540um 87.610um
paint mvpsd
box values 1.000um 60.000um 1.290um 87.610um
paint mvpsd
box values 30.250um 60.000um 30.540um 87.610um
paint mvpsd
box values 1.060um 60.060um 30.480um 60.230um
paint li
box values 1.060um 87.380um 30.480um 87.550um
paint li
box values 1.060um 60.060um 1.230um 87.550um
paint li
box values 30.310um 60.060um 30.480um 87.550um
paint li
box values 1.000um 60.000um 1.290um 60.290um
paint li
box values 1.030um 60.000um 1.260um 60.290um
paint m1
box values 30.250um 60.000um 30.540um 60.290um
paint li
box values 30.280um 60.000um 30.510um 60.290um
paint m1
box values 32.540um 60.000um 77.740um 60.290um
paint psd
box values 32.540um 84.540um 77.740um 84.830um
paint psd
box values 32.540um 60.000um 32.830um 84.830um
paint psd
box values 77.450um 60.000um 77.740um 84.830um
paint psd
box values 32.600um 60.060um 77.680um 60.230um
paint li
box values 32.600um 84.600um 77.680um 84.770um
paint li
box values 32.600um 60.060um 32.770um 84.770um
paint li
box values 77.510um 60.060um 77.680um 84.770um
paint li
box values 32.540um 60.000um 32.830um 60.290um
paint li
box values 32.570um 60.000um 32.800um 60.290um
paint m1
box values 77.450um 60.000um 77.740um 60.290um
paint li
box values 77.480um 60.000um 77.710um 60.290um
paint m1
box values 1.330um 92.730um 41.170um 93.020um
paint mvnsd
box values 1.330um 128.880um 41.170um 129.170um
paint mvnsd
box values 1.330um 92.730um 1.620um 129.170um
paint mvnsd
box values 40.880um 92.730um 41.170um 129.170um
paint mvnsd
box values 1.390um 92.790um 41.110um 92.960um
paint li
box values 1.390um 128.940um 41.110um 129.110um
paint li
box values 1.390um 92.790um 1.560um 129.110um
paint li
box values 40.940um 92.790um 41.110um 129.110um
paint li
box values 1.330um 92.730um 1.620um 93.020um
paint li
box values 1.360um 92.730um 1.590um 93.020um
paint m1
box values 40.880um 92.730um 41.170um 93.020um
paint li
box values 40.910um 92.730um 41.140um 93.020um
paint m1
box values 43.830um 92.730um 73.050um 93.020um
paint mvnsd
box values 43.830um 125.460um 73.050um 125.750um
paint mvnsd
box values 43.830um 92.730um 44.120um 125.750um
paint mvnsd
box values 72.760um 92.730um 73.050um 125.750um
paint mvnsd
box values 43.890um 92.790um 72.990um 92.960um
paint li
box values 43.890um 125.520um 72.990um 125.690um
paint li
box values 43.890um 92.790um 44.060um 125.690um
paint li
box values 72.820um 92.790um 72.990um 125.690um
paint li
box values 43.830um 92.730um 44.120um 93.020um
paint li
box values 43.860um 92.730um 44.090um 93.020um
paint m1
box values 72.760um 92.730um 73.050um 93.020um
paint li
box values 72.790um 92.730um 73.020um 93.020um
paint m1
box values 1.000um 13.175um 65.080um 13.465um
paint mvpsd
box values 1.060um 13.235um 65.020um 13.405um
paint li
box values 1.000um 21.795um 65.080um 22.085um
paint mvpsd
box values 1.060um 21.855um 65.020um 22.025um
paint li
box values 1.000um 30.185um 65.080um 30.475um
paint mvpsd
box values 1.060um 30.245um 65.020um 30.415um
paint li
box values 1.000um 38.575um 65.080um 38.865um
paint mvpsd
box values 1.060um 38.635um 65.020um 38.805um
paint li
box values 1.000um 46.965um 65.080um 47.255um
paint mvpsd
box values 1.060um 47.025um 65.020um 47.195um
paint li
box values 67.080um 12.715um 96.430um 13.005um
paint mvpsd
box values 67.140um 12.775um 96.370um 12.945um
paint li
box values 67.080um 20.645um 96.430um 20.935um
paint mvpsd
box values 67.140um 20.705um 96.370um 20.875um
paint li
box values 67.080um 28.575um 96.430um 28.865um
paint mvpsd
box values 67.140um 28.635um 96.370um 28.805um
paint li
box values 67.080um 36.505um 96.430um 36.795um
paint mvpsd
box values 67.140um 36.565um 96.370um 36.735um
paint li
box values 67.080um 44.895um 96.430um 45.185um
paint mvpsd
box values 67.140um 44.955um 96.370um 45.125um
paint li
box values 1.000um 68.545um 30.540um 68.835um
paint mvpsd
box values 1.060um 68.605um 30.480um 68.775um
paint li
box values 1.000um 78.775um 30.540um 79.065um
paint mvpsd
box values 1.060um 78.835um 30.480um 79.005um
paint li
box values 1.330um 101.155um 41.170um 101.445um
paint mvnsd
box values 1.390um 101.215um 41.110um 101.385um
paint li
box values 1.330um 110.805um 41.170um 111.095um
paint mvnsd
box values 1.390um 110.865um 41.110um 111.035um
paint li
box values 1.330um 120.455um 41.170um 120.745um
paint mvnsd
box values 1.390um 120.515um 41.110um 120.685um
paint li
box values 43.830um 100.695um 73.050um 100.985um
paint mvnsd
box values 43.890um 100.755um 72.990um 100.925um
paint li
box values 43.830um 109.195um 73.050um 109.485um
paint mvnsd
box values 43.890um 109.255um 72.990um 109.425um
paint li
box values 43.830um 117.595um 73.050um 117.885um
paint mvnsd
box values 43.890um 117.655um 72.990um 117.825um
paint li
box values 2.950um 11.530um 3.210um 12.390um
paint m1
box values 2.950um 12.070um 3.210um 12.390um
paint m1
box values 1.820um 1.390um 2.050um 6.340um
paint m1
box values 1.805um 1.390um 2.065um 1.710um
paint m1
box values 4.110um 1.390um 4.340um 6.340um
paint m1
box values 4.095um 1.390um 4.355um 1.710um
paint m1
box values 6.130um 11.530um 6.390um 12.850um
paint m1
box values 6.130um 12.530um 6.390um 12.850um
paint m1
box values 8.420um 11.530um 8.680um 12.850um
paint m1
box values 8.420um 12.530um 8.680um 12.850um
paint m1
box values 10.710um 11.530um 10.970um 12.850um
paint m1
box values 10.710um 12.530um 10.970um 12.850um
paint m1
box values 13.000um 11.530um 13.260um 12.850um
paint m1
box values 13.000um 12.530um 13.260um 12.850um
paint m1
box values 15.290um 11.530um 15.550um 12.850um
paint m1
box values 15.290um 12.530um 15.550um 12.850um
paint m1
box values 17.580um 11.530um 17.840um 12.850um
paint m1
box values 17.580um 12.530um 17.840um 12.850um
paint m1
box values 19.870um 11.530um 20.130um 12.850um
paint m1
box values 19.870um 12.530um 20.130um 12.850um
paint m1
box values 22.160um 11.530um 22.420um 12.850um
paint m1
box values 22.160um 12.530um 22.420um 12.850um
paint m1
box values 24.450um 11.530um 24.710um 12.850um
paint m1
box values 24.450um 12.530um 24.710um 12.850um
paint m1
box values 26.740um 11.530um 27.000um 12.850um
paint m1
box values 26.740um 12.530um 27.000um 12.850um
paint m1
box values 29.030um 11.530um 29.290um 12.850um
paint m1
box values 29.030um 12.530um 29.290um 12.850um
paint m1
box values 31.320um 11.530um 31.580um 12.850um
paint m1
box values 31.320um 12.530um 31.580um 12.850um
paint m1
box values 5.000um 1.850um 5.230um 6.340um
paint m1
box values 4.985um 1.850um 5.245um 2.170um
paint m1
box values 7.290um 1.390um 7.520um 6.340um
paint m1
box values 7.275um 1.390um 7.535um 1.710um
paint m1
box values 9.580um 1.850um 9.810um 6.340um
paint m1
box values 9.565um 1.850um 9.825um 2.170um
paint m1
box values 11.870um 1.390um 12.100um 6.340um
paint m1
box values 11.855um 1.390um 12.115um 1.710um
paint m1
box values 14.160um 1.850um 14.390um 6.340um
paint m1
box values 14.145um 1.850um 14.405um 2.170um
paint m1
box values 16.450um 1.390um 16.680um 6.340um
paint m1
box values 16.435um 1.390um 16.695um 1.710um
paint m1
box values 18.740um 1.850um 18.970um 6.340um
paint m1
box values 18.725um 1.850um 18.985um 2.170um
paint m1
box values 21.030um 1.390um 21.260um 6.340um
paint m1
box values 21.015um 1.390um 21.275um 1.710um
paint m1
box values 23.320um 1.850um 23.550um 6.340um
paint m1
box values 23.305um 1.850um 23.565um 2.170um
paint m1
box values 25.610um 1.390um 25.840um 6.340um
paint m1
box values 25.595um 1.390um 25.855um 1.710um
paint m1
box values 27.900um 1.850um 28.130um 6.340um
paint m1
box values 27.885um 1.850um 28.145um 2.170um
paint m1
box values 30.190um 1.390um 30.420um 6.340um
paint m1
box values 30.175um 1.390um 30.435um 1.710um
paint m1
box values 32.480um 1.850um 32.710um 6.340um
paint m1
box values 32.465um 1.850um 32.725um 2.170um
paint m1
box values 34.500um 11.530um 34.760um 12.850um
paint m1
box values 34.500um 12.530um 34.760um 12.850um
paint m1
box values 36.790um 11.530um 37.050um 12.850um
paint m1
box values 36.790um 12.530um 37.050um 12.850um
paint m1
box values 39.080um 11.530um 39.340um 12.850um
paint m1
box values 39.080um 12.530um 39.340um 12.850um
paint m1
box values 41.370um 11.530um 41.630um 12.850um
paint m1
box values 41.370um 12.530um 41.630um 12.850um
paint m1
box values 43.660um 11.530um 43.920um 12.850um
paint m1
box values 43.660um 12.530um 43.920um 12.850um
paint m1
box values 45.950um 11.530um 46.210um 12.850um
paint m1
box values 45.950um 12.530um 46.210um 12.850um
paint m1
box values 48.240um 11.530um 48.500um 12.850um
paint m1
box values 48.240um 12.530um 48.500um 12.850um
paint m1
box values 50.530um 11.530um 50.790um 12.850um
paint m1
box values 50.530um 12.530um 50.790um 12.850um
paint m1
box values 52.820um 11.530um 53.080um 12.850um
paint m1
box values 52.820um 12.530um 53.080um 12.850um
paint m1
box values 55.110um 11.530um 55.370um 12.850um
paint m1
box values 55.110um 12.530um 55.370um 12.850um
paint m1
box values 57.400um 11.530um 57.660um 12.850um
paint m1
box values 57.400um 12.530um 57.660um 12.850um
paint m1
box values 59.690um 11.530um 59.950um 12.850um
paint m1
box values 59.690um 12.530um 59.950um 12.850um
paint m1
box values 33.370um 3.690um 33.600um 6.340um
paint m1
box values 33.355um 3.690um 33.615um 4.010um
paint m1
box values 35.660um 1.390um 35.890um 6.340um
paint m1
box values 35.645um 1.390um 35.905um 1.710um
paint m1
box values 37.950um 3.690um 38.180um 6.340um
paint m1
box values 37.935um 3.690um 38.195um 4.010um
paint m1
box values 40.240um 1.390um 40.470um 6.340um
paint m1
box values 40.225um 1.390um 40.485um 1.710um
paint m1
box values 42.530um 3.690um 42.760um 6.340um
paint m1
box values 42.515um 3.690um 42.775um 4.010um
paint m1
box values 44.820um 1.390um 45.050um 6.340um
paint m1
box values 44.805um 1.390um 45.065um 1.710um
paint m1
box values 47.110um 3.690um 47.340um 6.340um
paint m1
box values 47.095um 3.690um 47.355um 4.010um
paint m1
box values 49.400um 1.390um 49.630um 6.340um
paint m1
box values 49.385um 1.390um 49.645um 1.710um
paint m1
box values 51.690um 3.690um 51.920um 6.340um
paint m1
box values 51.675um 3.690um 51.935um 4.010um
paint m1
box values 53.980um 1.390um 54.210um 6.340um
paint m1
box values 53.965um 1.390um 54.225um 1.710um
paint m1
box values 56.270um 3.690um 56.500um 6.340um
paint m1
box values 56.255um 3.690um 56.515um 4.010um
paint m1
box values 58.560um 1.390um 58.790um 6.340um
paint m1
box values 58.545um 1.390um 58.805um 1.710um
paint m1
box values 60.850um 3.690um 61.080um 6.340um
paint m1
box values 60.835um 3.690um 61.095um 4.010um
paint m1
box values 62.870um 11.530um 63.130um 12.390um
paint m1
box values 62.870um 12.070um 63.130um 12.390um
paint m1
box values 61.740um 1.390um 61.970um 6.340um
paint m1
box values 61.725um 1.390um 61.985um 1.710um
paint m1
box values 64.030um 1.390um 64.260um 6.340um
paint m1
box values 64.015um 1.390um 64.275um 1.710um
paint m1
box values 2.950um 20.380um 3.210um 21.240um
paint m1
box values 2.950um 20.920um 3.210um 21.240um
paint m1
box values 1.820um 13.330um 2.050um 15.190um
paint m1
box values 1.805um 13.330um 2.065um 13.650um
paint m1
box values 4.110um 13.330um 4.340um 15.190um
paint m1
box values 4.095um 13.330um 4.355um 13.650um
paint m1
box values 6.130um 20.380um 6.390um 21.700um
paint m1
box values 6.130um 21.380um 6.390um 21.700um
paint m1
box values 8.420um 20.380um 8.680um 21.700um
paint m1
box values 8.420um 21.380um 8.680um 21.700um
paint m1
box values 10.710um 20.380um 10.970um 21.700um
paint m1
box values 10.710um 21.380um 10.970um 21.700um
paint m1
box values 13.000um 20.380um 13.260um 21.700um
paint m1
box values 13.000um 21.380um 13.260um 21.700um
paint m1
box values 15.290um 20.380um 15.550um 21.700um
paint m1
box values 15.290um 21.380um 15.550um 21.700um
paint m1
box values 17.580um 20.380um 17.840um 21.700um
paint m1
box values 17.580um 21.380um 17.840um 21.700um
paint m1
box values 19.870um 20.380um 20.130um 21.700um
paint m1
box values 19.870um 21.380um 20.130um 21.700um
paint m1
box values 22.160um 20.380um 22.420um 21.700um
paint m1
box values 22.160um 21.380um 22.420um 21.700um
paint m1
box values 24.450um 20.380um 24.710um 21.700um
paint m1
box values 24.450um 21.380um 24.710um 21.700um
paint m1
box values 26.740um 20.380um 27.000um 21.700um
paint m1
box values 26.740um 21.380um 27.000um 21.700um
paint m1
box values 29.030um 20.380um 29.290um 21.700um
paint m1
box values 29.030um 21.380um 29.290um 21.700um
paint m1
box values 31.320um 20.380um 31.580um 21.700um
paint m1
box values 31.320um 21.380um 31.580um 21.700um
paint m1
box values 5.000um 13.790um 5.230um 15.190um
paint m1
box values 4.985um 13.790um 5.245um 14.110um
paint m1
box values 7.290um 13.330um 7.520um 15.190um
paint m1
box values 7.275um 13.330um 7.535um 13.650um
paint m1
box values 9.580um 13.790um 9.810um 15.190um
paint m1
box values 9.565um 13.790um 9.825um 14.110um
paint m1
box values 11.870um 13.330um 12.100um 15.190um
paint m1
box values 11.855um 13.330um 12.115um 13.650um
paint m1
box values 14.160um 13.790um 14.390um 15.190um
paint m1
box values 14.145um 13.790um 14.405um 14.110um
paint m1
box values 16.450um 13.330um 16.680um 15.190um
paint m1
box values 16.435um 13.330um 16.695um 13.650um
paint m1
box values 18.740um 13.790um 18.970um 15.190um
paint m1
box values 18.725um 13.790um 18.985um 14.110um
paint m1
box values 21.030um 13.330um 21.260um 15.190um
paint m1
box values 21.015um 13.330um 21.275um 13.650um
paint m1
box values 23.320um 13.790um 23.550um 15.190um
paint m1
box values 23.305um 13.790um 23.565um 14.110um
paint m1
box values 25.610um 13.330um 25.840um 15.190um
paint m1
box values 25.595um 13.330um 25.855um 13.650um
paint m1
box values 27.900um 13.790um 28.130um 15.190um
paint m1
box values 27.885um 13.790um 28.145um 14.110um
paint m1
box values 30.190um 13.330um 30.420um 15.190um
paint m1
box values 30.175um 13.330um 30.435um 13.650um
paint m1
box values 32.480um 13.790um 32.710um 15.190um
paint m1
box values 32.465um 13.790um 32.725um 14.110um
paint m1
box values 34.500um 20.380um 34.760um 21.700um
paint m1
box values 34.500um 21.380um 34.760um 21.700um
paint m1
box values 36.790um 20.380um 37.050um 21.700um
paint m1
box values 36.790um 21.380um 37.050um 21.700um
paint m1
box values 39.080um 20.380um 39.340um 21.700um
paint m1
box values 39.080um 21.380um 39.340um 21.700um
paint m1
box values 41.370um 20.380um 41.630um 21.700um
paint m1
box values 41.370um 21.380um 41.630um 21.700um
paint m1
box values 43.660um 20.380um 43.920um 21.700um
paint m1
box values 43.660um 21.380um 43.920um 21.700um
paint m1
box values 45.950um 20.380um 46.210um 21.700um
paint m1
box values 45.950um 21.380um 46.210um 21.700um
paint m1
box values 48.240um 20.380um 48.500um 21.700um
paint m1
box values 48.240um 21.380um 48.500um 21.700um
paint m1
box values 50.530um 20.380um 50.790um 21.700um
paint m1
box values 50.530um 21.380um 50.790um 21.700um
paint m1
box values 52.820um 20.380um 53.080um 21.700um
paint m1
box values 52.820um 21.380um 53.080um 21.700um
paint m1
box values 55.110um 20.380um 55.370um 21.700um
paint m1
box values 55.110um 21.380um 55.370um 21.700um
paint m1
box values 57.400um 20.380um 57.660um 21.700um
paint m1
box values 57.400um 21.380um 57.660um 21.700um
paint m1
box values 59.690um 20.380um 59.950um 21.700um
paint m1
box values 59.690um 21.380um 59.950um 21.700um
paint m1
box values 33.370um 14.250um 33.600um 15.190um
paint m1
box values 33.355um 14.250um 33.615um 14.570um
paint m1
box values 35.660um 13.330um 35.890um 15.190um
paint m1
box values 35.645um 13.330um 35.905um 13.650um
paint m1
box values 37.950um 14.250um 38.180um 15.190um
paint m1
box values 37.935um 14.250um 38.195um 14.570um
paint m1
box values 40.240um 13.330um 40.470um 15.190um
paint m1
box values 40.225um 13.330um 40.485um 13.650um
paint m1
box values 42.530um 14.250um 42.760um 15.190um
paint m1
box values 42.515um 14.250um 42.775um 14.570um
paint m1
box values 44.820um 13.330um 45.050um 15.190um
paint m1
box values 44.805um 13.330um 45.065um 13.650um
paint m1
box values 47.110um 14.250um 47.340um 15.190um
paint m1
box values 47.095um 14.250um 47.355um 14.570um
paint m1
box values 49.400um 13.330um 49.630um 15.190um
paint m1
box values 49.385um 13.330um 49.645um 13.650um
paint m1
box values 51.690um 14.250um 51.920um 15.190um
paint m1
box values 51.675um 14.250um 51.935um 14.570um
paint m1
box values 53.980um 13.330um 54.210um 15.190um
paint m1
box values 53.965um 13.330um 54.225um 13.650um
paint m1
box values 56.270um 14.250um 56.500um 15.190um
paint m1
box values 56.255um 14.250um 56.515um 14.570um
paint m1
box values 58.560um 13.330um 58.790um 15.190um
paint m1
box values 58.545um 13.330um 58.805um 13.650um
paint m1
box values 60.850um 14.250um 61.080um 15.190um
paint m1
box values 60.835um 14.250um 61.095um 14.570um
paint m1
box values 62.870um 20.380um 63.130um 21.240um
paint m1
box values 62.870um 20.920um 63.130um 21.240um
paint m1
box values 61.740um 13.330um 61.970um 15.190um
paint m1
box values 61.725um 13.330um 61.985um 13.650um
paint m1
box values 64.030um 13.330um 64.260um 15.190um
paint m1
box values 64.015um 13.330um 64.275um 13.650um
paint m1
box values 2.950um 28.770um 3.210um 29.630um
paint m1
box values 2.950um 29.310um 3.210um 29.630um
paint m1
box values 1.820um 22.180um 2.050um 23.580um
paint m1
box values 1.805um 22.180um 2.065um 22.500um
paint m1
box values 4.110um 22.180um 4.340um 23.580um
paint m1
box values 4.095um 22.180um 4.355um 22.500um
paint m1
box values 6.130um 28.770um 6.390um 30.090um
paint m1
box values 6.130um 29.770um 6.390um 30.090um
paint m1
box values 8.420um 28.770um 8.680um 30.090um
paint m1
box values 8.420um 29.770um 8.680um 30.090um
paint m1
box values 10.710um 28.770um 10.970um 30.090um
paint m1
box values 10.710um 29.770um 10.970um 30.090um
paint m1
box values 13.000um 28.770um 13.260um 30.090um
paint m1
box values 13.000um 29.770um 13.260um 30.090um
paint m1
box values 15.290um 28.770um 15.550um 30.090um
paint m1
box values 15.290um 29.770um 15.550um 30.090um
paint m1
box values 17.580um 28.770um 17.840um 30.090um
paint m1
box values 17.580um 29.770um 17.840um 30.090um
paint m1
box values 19.870um 28.770um 20.130um 30.090um
paint m1
box values 19.870um 29.770um 20.130um 30.090um
paint m1
box values 22.160um 28.770um 22.420um 30.090um
paint m1
box values 22.160um 29.770um 22.420um 30.090um
paint m1
box values 24.450um 28.770um 24.710um 30.090um
paint m1
box values 24.450um 29.770um 24.710um 30.090um
paint m1
box values 26.740um 28.770um 27.000um 30.090um
paint m1
box values 26.740um 29.770um 27.000um 30.090um
paint m1
box values 29.030um 28.770um 29.290um 30.090um
paint m1
box values 29.030um 29.770um 29.290um 30.090um
paint m1
box values 31.320um 28.770um 31.580um 30.090um
paint m1
box values 31.320um 29.770um 31.580um 30.090um
paint m1
box values 5.000um 22.640um 5.230um 23.580um
paint m1
box values 4.985um 22.640um 5.245um 22.960um
paint m1
box values 7.290um 22.180um 7.520um 23.580um
paint m1
box values 7.275um 22.180um 7.535um 22.500um
paint m1
box values 9.580um 22.640um 9.810um 23.580um
paint m1
box values 9.565um 22.640um 9.825um 22.960um
paint m1
box values 11.870um 22.180um 12.100um 23.580um
paint m1
box values 11.855um 22.180um 12.115um 22.500um
paint m1
box values 14.160um 22.640um 14.390um 23.580um
paint m1
box values 14.145um 22.640um 14.405um 22.960um
paint m1
box values 16.450um 22.180um 16.680um 23.580um
paint m1
box values 16.435um 22.180um 16.695um 22.500um
paint m1
box values 18.740um 22.640um 18.970um 23.580um
paint m1
box values 18.725um 22.640um 18.985um 22.960um
paint m1
box values 21.030um 22.180um 21.260um 23.580um
paint m1
box values 21.015um 22.180um 21.275um 22.500um
paint m1
box values 23.320um 22.640um 23.550um 23.580um
paint m1
box values 23.305um 22.640um 23.565um 22.960um
paint m1
box values 25.610um 22.180um 25.840um 23.580um
paint m1
box values 25.595um 22.180um 25.855um 22.500um
paint m1
box values 27.900um 22.640um 28.130um 23.580um
paint m1
box values 27.885um 22.640um 28.145um 22.960um
paint m1
box values 30.190um 22.180um 30.420um 23.580um
paint m1
box values 30.175um 22.180um 30.435um 22.500um
paint m1
box values 32.480um 22.640um 32.710um 23.580um
paint m1
box values 32.465um 22.640um 32.725um 22.960um
paint m1
box values 34.500um 28.770um 34.760um 30.090um
paint m1
box values 34.500um 29.770um 34.760um 30.090um
paint m1
box values 36.790um 28.770um 37.050um 30.090um
paint m1
box values 36.790um 29.770um 37.050um 30.090um
paint m1
box values 39.080um 28.770um 39.340um 30.090um
paint m1
box values 39.080um 29.770um 39.340um 30.090um
paint m1
box values 41.370um 28.770um 41.630um 30.090um
paint m1
box values 41.370um 29.770um 41.630um 30.090um
paint m1
box values 43.660um 28.770um 43.920um 30.090um
paint m1
box values 43.660um 29.770um 43.920um 30.090um
paint m1
box values 45.950um 28.770um 46.210um 30.090um
paint m1
box values 45.950um 29.770um 46.210um 30.090um
paint m1
box values 48.240um 28.770um 48.500um 30.090um
paint m1
box values 48.240um 29.770um 48.500um 30.090um
paint m1
box values 50.530um 28.770um 50.790um 30.090um
paint m1
box values 50.530um 29.770um 50.790um 30.090um
paint m1
box values 52.820um 28.770um 53.080um 30.090um
paint m1
box values 52.820um 29.770um 53.080um 30.090um
paint m1
box values 55.110um 28.770um 55.370um 30.090um
paint m1
box values 55.110um 29.770um 55.370um 30.090um
paint m1
box values 57.400um 28.770um 57.660um 30.090um
paint m1
box values 57.400um 29.770um 57.660um 30.090um
paint m1
box values 59.690um 28.770um 59.950um 30.090um
paint m1
box values 59.690um 29.770um 59.950um 30.090um
paint m1
box values 33.370um 22.640um 33.600um 23.580um
paint m1
box values 33.355um 22.640um 33.615um 22.960um
paint m1
box values 35.660um 22.180um 35.890um 23.580um
paint m1
box values 35.645um 22.180um 35.905um 22.500um
paint m1
box values 37.950um 22.640um 38.180um 23.580um
paint m1
box values 37.935um 22.640um 38.195um 22.960um
paint m1
box values 40.240um 22.180um 40.470um 23.580um
paint m1
box values 40.225um 22.180um 40.485um 22.500um
paint m1
box values 42.530um 22.640um 42.760um 23.580um
paint m1
box values 42.515um 22.640um 42.775um 22.960um
paint m1
box values 44.820um 22.180um 45.050um 23.580um
paint m1
box values 44.805um 22.180um 45.065um 22.500um
paint m1
box values 47.110um 22.640um 47.340um 23.580um
paint m1
box values 47.095um 22.640um 47.355um 22.960um
paint m1
box values 49.400um 22.180um 49.630um 23.580um
paint m1
box values 49.385um 22.180um 49.645um 22.500um
paint m1
box values 51.690um 22.640um 51.920um 23.580um
paint m1
box values 51.675um 22.640um 51.935um 22.960um
paint m1
box values 53.980um 22.180um 54.210um 23.580um
paint m1
box values 53.965um 22.180um 54.225um 22.500um
paint m1
box values 56.270um 22.640um 56.500um 23.580um
paint m1
box values 56.255um 22.640um 56.515um 22.960um
paint m1
box values 58.560um 22.180um 58.790um 23.580um
paint m1
box values 58.545um 22.180um 58.805um 22.500um
paint m1
box values 60.850um 22.640um 61.080um 23.580um
paint m1
box values 60.835um 22.640um 61.095um 22.960um
paint m1
box values 62.870um 28.770um 63.130um 29.630um
paint m1
box values 62.870um 29.310um 63.130um 29.630um
paint m1
box values 61.740um 22.180um 61.970um 23.580um
paint m1
box values 61.725um 22.180um 61.985um 22.500um
paint m1
box values 64.030um 22.180um 64.260um 23.580um
paint m1
box values 64.015um 22.180um 64.275um 22.500um
paint m1
box values 15.545um 37.160um 15.805um 38.020um
paint m1
box values 15.545um 37.700um 15.805um 38.020um
paint m1
box values 14.415um 30.570um 14.645um 31.970um
paint m1
box values 14.400um 30.570um 14.660um 30.890um
paint m1
box values 16.705um 30.570um 16.935um 31.970um
paint m1
box values 16.690um 30.570um 16.950um 30.890um
paint m1
box values 18.725um 37.160um 18.985um 38.020um
paint m1
box values 18.725um 37.700um 18.985um 38.020um
paint m1
box values 17.595um 30.570um 17.825um 31.970um
paint m1
box values 17.580um 30.570um 17.840um 30.890um
paint m1
box values 19.885um 30.570um 20.115um 31.970um
paint m1
box values 19.870um 30.570um 20.130um 30.890um
paint m1
box values 21.905um 37.160um 22.165um 38.480um
paint m1
box values 21.905um 38.160um 22.165um 38.480um
paint m1
box values 24.195um 37.160um 24.455um 38.480um
paint m1
box values 24.195um 38.160um 24.455um 38.480um
paint m1
box values 26.485um 37.160um 26.745um 38.480um
paint m1
box values 26.485um 38.160um 26.745um 38.480um
paint m1
box values 28.775um 37.160um 29.035um 38.480um
paint m1
box values 28.775um 38.160um 29.035um 38.480um
paint m1
box values 31.065um 37.160um 31.325um 38.480um
paint m1
box values 31.065um 38.160um 31.325um 38.480um
paint m1
box values 33.355um 37.160um 33.615um 38.480um
paint m1
box values 33.355um 38.160um 33.615um 38.480um
paint m1
box values 35.645um 37.160um 35.905um 38.480um
paint m1
box values 35.645um 38.160um 35.905um 38.480um
paint m1
box values 37.935um 37.160um 38.195um 38.480um
paint m1
box values 37.935um 38.160um 38.195um 38.480um
paint m1
box values 40.225um 37.160um 40.485um 38.480um
paint m1
box values 40.225um 38.160um 40.485um 38.480um
paint m1
box values 42.515um 37.160um 42.775um 38.480um
paint m1
box values 42.515um 38.160um 42.775um 38.480um
paint m1
box values 44.805um 37.160um 45.065um 38.480um
paint m1
box values 44.805um 38.160um 45.065um 38.480um
paint m1
box values 47.095um 37.160um 47.355um 38.480um
paint m1
box values 47.095um 38.160um 47.355um 38.480um
paint m1
box values 20.775um 31.030um 21.005um 31.970um
paint m1
box values 20.760um 31.030um 21.020um 31.350um
paint m1
box values 23.065um 30.570um 23.295um 31.970um
paint m1
box values 23.050um 30.570um 23.310um 30.890um
paint m1
box values 25.355um 31.030um 25.585um 31.970um
paint m1
box values 25.340um 31.030um 25.600um 31.350um
paint m1
box values 27.645um 30.570um 27.875um 31.970um
paint m1
box values 27.630um 30.570um 27.890um 30.890um
paint m1
box values 29.935um 31.030um 30.165um 31.970um
paint m1
box values 29.920um 31.030um 30.180um 31.350um
paint m1
box values 32.225um 30.570um 32.455um 31.970um
paint m1
box values 32.210um 30.570um 32.470um 30.890um
paint m1
box values 34.515um 31.030um 34.745um 31.970um
paint m1
box values 34.500um 31.030um 34.760um 31.350um
paint m1
box values 36.805um 30.570um 37.035um 31.970um
paint m1
box values 36.790um 30.570um 37.050um 30.890um
paint m1
box values 39.095um 31.030um 39.325um 31.970um
paint m1
box values 39.080um 31.030um 39.340um 31.350um
paint m1
box values 41.385um 30.570um 41.615um 31.970um
paint m1
box values 41.370um 30.570um 41.630um 30.890um
paint m1
box values 43.675um 31.030um 43.905um 31.970um
paint m1
box values 43.660um 31.030um 43.920um 31.350um
paint m1
box values 45.965um 30.570um 46.195um 31.970um
paint m1
box values 45.950um 30.570um 46.210um 30.890um
paint m1
box values 48.255um 31.030um 48.485um 31.970um
paint m1
box values 48.240um 31.030um 48.500um 31.350um
paint m1
box values 50.275um 37.160um 50.535um 38.020um
paint m1
box values 50.275um 37.700um 50.535um 38.020um
paint m1
box values 49.145um 30.570um 49.375um 31.970um
paint m1
box values 49.130um 30.570um 49.390um 30.890um
paint m1
box values 51.435um 30.570um 51.665um 31.970um
paint m1
box values 51.420um 30.570um 51.680um 30.890um
paint m1
box values 2.950um 45.550um 3.210um 46.410um
paint m1
box values 2.950um 46.090um 3.210um 46.410um
paint m1
box values 1.820um 38.960um 2.050um 40.360um
paint m1
box values 1.805um 38.960um 2.065um 39.280um
paint m1
box values 4.110um 38.960um 4.340um 40.360um
paint m1
box values 4.095um 38.960um 4.355um 39.280um
paint m1
box values 6.130um 45.550um 6.390um 46.870um
paint m1
box values 6.130um 46.550um 6.390um 46.870um
paint m1
box values 8.420um 45.550um 8.680um 46.870um
paint m1
box values 8.420um 46.550um 8.680um 46.870um
paint m1
box values 10.710um 45.550um 10.970um 46.870um
paint m1
box values 10.710um 46.550um 10.970um 46.870um
paint m1
box values 13.000um 45.550um 13.260um 46.870um
paint m1
box values 13.000um 46.550um 13.260um 46.870um
paint m1
box values 15.290um 45.550um 15.550um 46.870um
paint m1
box values 15.290um 46.550um 15.550um 46.870um
paint m1
box values 17.580um 45.550um 17.840um 46.870um
paint m1
box values 17.580um 46.550um 17.840um 46.870um
paint m1
box values 19.870um 45.550um 20.130um 46.870um
paint m1
box values 19.870um 46.550um 20.130um 46.870um
paint m1
box values 22.160um 45.550um 22.420um 46.870um
paint m1
box values 22.160um 46.550um 22.420um 46.870um
paint m1
box values 24.450um 45.550um 24.710um 46.870um
paint m1
box values 24.450um 46.550um 24.710um 46.870um
paint m1
box values 26.740um 45.550um 27.000um 46.870um
paint m1
box values 26.740um 46.550um 27.000um 46.870um
paint m1
box values 29.030um 45.550um 29.290um 46.870um
paint m1
box values 29.030um 46.550um 29.290um 46.870um
paint m1
box values 31.320um 45.550um 31.580um 46.870um
paint m1
box values 31.320um 46.550um 31.580um 46.870um
paint m1
box values 5.000um 39.420um 5.230um 40.360um
paint m1
box values 4.985um 39.420um 5.245um 39.740um
paint m1
box values 7.290um 38.960um 7.520um 40.360um
paint m1
box values 7.275um 38.960um 7.535um 39.280um
paint m1
box values 9.580um 39.420um 9.810um 40.360um
paint m1
box values 9.565um 39.420um 9.825um 39.740um
paint m1
box values 11.870um 38.960um 12.100um 40.360um
paint m1
box values 11.855um 38.960um 12.115um 39.280um
paint m1
box values 14.160um 39.420um 14.390um 40.360um
paint m1
box values 14.145um 39.420um 14.405um 39.740um
paint m1
box values 16.450um 38.960um 16.680um 40.360um
paint m1
box values 16.435um 38.960um 16.695um 39.280um
paint m1
box values 18.740um 39.420um 18.970um 40.360um
paint m1
box values 18.725um 39.420um 18.985um 39.740um
paint m1
box values 21.030um 38.960um 21.260um 40.360um
paint m1
box values 21.015um 38.960um 21.275um 39.280um
paint m1
box values 23.320um 39.420um 23.550um 40.360um
paint m1
box values 23.305um 39.420um 23.565um 39.740um
paint m1
box values 25.610um 38.960um 25.840um 40.360um
paint m1
box values 25.595um 38.960um 25.855um 39.280um
paint m1
box values 27.900um 39.420um 28.130um 40.360um
paint m1
box values 27.885um 39.420um 28.145um 39.740um
paint m1
box values 30.190um 38.960um 30.420um 40.360um
paint m1
box values 30.175um 38.960um 30.435um 39.280um
paint m1
box values 32.480um 39.420um 32.710um 40.360um
paint m1
box values 32.465um 39.420um 32.725um 39.740um
paint m1
box values 34.500um 45.550um 34.760um 46.870um
paint m1
box values 34.500um 46.550um 34.760um 46.870um
paint m1
box values 36.790um 45.550um 37.050um 46.870um
paint m1
box values 36.790um 46.550um 37.050um 46.870um
paint m1
box values 39.080um 45.550um 39.340um 46.870um
paint m1
box values 39.080um 46.550um 39.340um 46.870um
paint m1
box values 41.370um 45.550um 41.630um 46.870um
paint m1
box values 41.370um 46.550um 41.630um 46.870um
paint m1
box values 43.660um 45.550um 43.920um 46.870um
paint m1
box values 43.660um 46.550um 43.920um 46.870um
paint m1
box values 45.950um 45.550um 46.210um 46.870um
paint m1
box values 45.950um 46.550um 46.210um 46.870um
paint m1
box values 48.240um 45.550um 48.500um 46.870um
paint m1
box values 48.240um 46.550um 48.500um 46.870um
paint m1
box values 50.530um 45.550um 50.790um 46.870um
paint m1
box values 50.530um 46.550um 50.790um 46.870um
paint m1
box values 52.820um 45.550um 53.080um 46.870um
paint m1
box values 52.820um 46.550um 53.080um 46.870um
paint m1
box values 55.110um 45.550um 55.370um 46.870um
paint m1
box values 55.110um 46.550um 55.370um 46.870um
paint m1
box values 57.400um 45.550um 57.660um 46.870um
paint m1
box values 57.400um 46.550um 57.660um 46.870um
paint m1
box values 59.690um 45.550um 59.950um 46.870um
paint m1
box values 59.690um 46.550um 59.950um 46.870um
paint m1
box values 33.370um 39.420um 33.600um 40.360um
paint m1
box values 33.355um 39.420um 33.615um 39.740um
paint m1
box values 35.660um 38.960um 35.890um 40.360um
paint m1
box values 35.645um 38.960um 35.905um 39.280um
paint m1
box values 37.950um 39.420um 38.180um 40.360um
paint m1
box values 37.935um 39.420um 38.195um 39.740um
paint m1
box values 40.240um 38.960um 40.470um 40.360um
paint m1
box values 40.225um 38.960um 40.485um 39.280um
paint m1
box values 42.530um 39.420um 42.760um 40.360um
paint m1
box values 42.515um 39.420um 42.775um 39.740um
paint m1
box values 44.820um 38.960um 45.050um 40.360um
paint m1
box values 44.805um 38.960um 45.065um 39.280um
paint m1
box values 47.110um 39.420um 47.340um 40.360um
paint m1
box values 47.095um 39.420um 47.355um 39.740um
paint m1
box values 49.400um 38.960um 49.630um 40.360um
paint m1
box values 49.385um 38.960um 49.645um 39.280um
paint m1
box values 51.690um 39.420um 51.920um 40.360um
paint m1
box values 51.675um 39.420um 51.935um 39.740um
paint m1
box values 53.980um 38.960um 54.210um 40.360um
paint m1
box values 53.965um 38.960um 54.225um 39.280um
paint m1
box values 56.270um 39.420um 56.500um 40.360um
paint m1
box values 56.255um 39.420um 56.515um 39.740um
paint m1
box values 58.560um 38.960um 58.790um 40.360um
paint m1
box values 58.545um 38.960um 58.805um 39.280um
paint m1
box values 60.850um 39.420um 61.080um 40.360um
paint m1
box values 60.835um 39.420um 61.095um 39.740um
paint m1
box values 62.870um 45.550um 63.130um 46.410um
paint m1
box values 62.870um 46.090um 63.130um 46.410um
paint m1
box values 61.740um 38.960um 61.970um 40.360um
paint m1
box values 61.725um 38.960um 61.985um 39.280um
paint m1
box values 64.030um 38.960um 64.260um 40.360um
paint m1
box values 64.015um 38.960um 64.275um 39.280um
paint m1
box values 2.950um 53.940um 3.210um 55.590um
paint m1
box values 2.950um 55.270um 3.210um 55.590um
paint m1
box values 1.820um 47.350um 2.050um 48.750um
paint m1
box values 1.805um 47.350um 2.065um 47.670um
paint m1
box values 4.110um 47.350um 4.340um 48.750um
paint m1
box values 4.095um 47.350um 4.355um 47.670um
paint m1
box values 6.130um 53.940um 6.390um 56.050um
paint m1
box values 6.130um 55.730um 6.390um 56.050um
paint m1
box values 8.420um 53.940um 8.680um 56.050um
paint m1
box values 8.420um 55.730um 8.680um 56.050um
paint m1
box values 10.710um 53.940um 10.970um 56.050um
paint m1
box values 10.710um 55.730um 10.970um 56.050um
paint m1
box values 13.000um 53.940um 13.260um 56.050um
paint m1
box values 13.000um 55.730um 13.260um 56.050um
paint m1
box values 15.290um 53.940um 15.550um 56.050um
paint m1
box values 15.290um 55.730um 15.550um 56.050um
paint m1
box values 17.580um 53.940um 17.840um 56.050um
paint m1
box values 17.580um 55.730um 17.840um 56.050um
paint m1
box values 19.870um 53.940um 20.130um 56.050um
paint m1
box values 19.870um 55.730um 20.130um 56.050um
paint m1
box values 22.160um 53.940um 22.420um 56.050um
paint m1
box values 22.160um 55.730um 22.420um 56.050um
paint m1
box values 24.450um 53.940um 24.710um 56.050um
paint m1
box values 24.450um 55.730um 24.710um 56.050um
paint m1
box values 26.740um 53.940um 27.000um 56.050um
paint m1
box values 26.740um 55.730um 27.000um 56.050um
paint m1
box values 29.030um 53.940um 29.290um 56.050um
paint m1
box values 29.030um 55.730um 29.290um 56.050um
paint m1
box values 31.320um 53.940um 31.580um 56.050um
paint m1
box values 31.320um 55.730um 31.580um 56.050um
paint m1
box values 5.000um 47.810um 5.230um 48.750um
paint m1
box values 4.985um 47.810um 5.245um 48.130um
paint m1
box values 7.290um 47.350um 7.520um 48.750um
paint m1
box values 7.275um 47.350um 7.535um 47.670um
paint m1
box values 9.580um 47.810um 9.810um 48.750um
paint m1
box values 9.565um 47.810um 9.825um 48.130um
paint m1
box values 11.870um 47.350um 12.100um 48.750um
paint m1
box values 11.855um 47.350um 12.115um 47.670um
paint m1
box values 14.160um 47.810um 14.390um 48.750um
paint m1
box values 14.145um 47.810um 14.405um 48.130um
paint m1
box values 16.450um 47.350um 16.680um 48.750um
paint m1
box values 16.435um 47.350um 16.695um 47.670um
paint m1
box values 18.740um 47.810um 18.970um 48.750um
paint m1
box values 18.725um 47.810um 18.985um 48.130um
paint m1
box values 21.030um 47.350um 21.260um 48.750um
paint m1
box values 21.015um 47.350um 21.275um 47.670um
paint m1
box values 23.320um 47.810um 23.550um 48.750um
paint m1
box values 23.305um 47.810um 23.565um 48.130um
paint m1
box values 25.610um 47.350um 25.840um 48.750um
paint m1
box values 25.595um 47.350um 25.855um 47.670um
paint m1
box values 27.900um 47.810um 28.130um 48.750um
paint m1
box values 27.885um 47.810um 28.145um 48.130um
paint m1
box values 30.190um 47.350um 30.420um 48.750um
paint m1
box values 30.175um 47.350um 30.435um 47.670um
paint m1
box values 32.480um 47.810um 32.710um 48.750um
paint m1
box values 32.465um 47.810um 32.725um 48.130um
paint m1
box values 34.500um 53.940um 34.760um 56.050um
paint m1
box values 34.500um 55.730um 34.760um 56.050um
paint m1
box values 36.790um 53.940um 37.050um 56.050um
paint m1
box values 36.790um 55.730um 37.050um 56.050um
paint m1
box values 39.080um 53.940um 39.340um 56.050um
paint m1
box values 39.080um 55.730um 39.340um 56.050um
paint m1
box values 41.370um 53.940um 41.630um 56.050um
paint m1
box values 41.370um 55.730um 41.630um 56.050um
paint m1
box values 43.660um 53.940um 43.920um 56.050um
paint m1
box values 43.660um 55.730um 43.920um 56.050um
paint m1
box values 45.950um 53.940um 46.210um 56.050um
paint m1
box values 45.950um 55.730um 46.210um 56.050um
paint m1
box values 48.240um 53.940um 48.500um 56.050um
paint m1
box values 48.240um 55.730um 48.500um 56.050um
paint m1
box values 50.530um 53.940um 50.790um 56.050um
paint m1
box values 50.530um 55.730um 50.790um 56.050um
paint m1
box values 52.820um 53.940um 53.080um 56.050um
paint m1
box values 52.820um 55.730um 53.080um 56.050um
paint m1
box values 55.110um 53.940um 55.370um 56.050um
paint m1
box values 55.110um 55.730um 55.370um 56.050um
paint m1
box values 57.400um 53.940um 57.660um 56.050um
paint m1
box values 57.400um 55.730um 57.660um 56.050um
paint m1
box values 59.690um 53.940um 59.950um 56.050um
paint m1
box values 59.690um 55.730um 59.950um 56.050um
paint m1
box values 33.370um 47.810um 33.600um 48.750um
paint m1
box values 33.355um 47.810um 33.615um 48.130um
paint m1
box values 35.660um 47.350um 35.890um 48.750um
paint m1
box values 35.645um 47.350um 35.905um 47.670um
paint m1
box values 37.950um 47.810um 38.180um 48.750um
paint m1
box values 37.935um 47.810um 38.195um 48.130um
paint m1
box values 40.240um 47.350um 40.470um 48.750um
paint m1
box values 40.225um 47.350um 40.485um 47.670um
paint m1
box values 42.530um 47.810um 42.760um 48.750um
paint m1
box values 42.515um 47.810um 42.775um 48.130um
paint m1
box values 44.820um 47.350um 45.050um 48.750um
paint m1
box values 44.805um 47.350um 45.065um 47.670um
paint m1
box values 47.110um 47.810um 47.340um 48.750um
paint m1
box values 47.095um 47.810um 47.355um 48.130um
paint m1
box values 49.400um 47.350um 49.630um 48.750um
paint m1
box values 49.385um 47.350um 49.645um 47.670um
paint m1
box values 51.690um 47.810um 51.920um 48.750um
paint m1
box values 51.675um 47.810um 51.935um 48.130um
paint m1
box values 53.980um 47.350um 54.210um 48.750um
paint m1
box values 53.965um 47.350um 54.225um 47.670um
paint m1
box values 56.270um 47.810um 56.500um 48.750um
paint m1
box values 56.255um 47.810um 56.515um 48.130um
paint m1
box values 58.560um 47.350um 58.790um 48.750um
paint m1
box values 58.545um 47.350um 58.805um 47.670um
paint m1
box values 60.850um 47.810um 61.080um 48.750um
paint m1
box values 60.835um 47.810um 61.095um 48.130um
paint m1
box values 62.870um 53.940um 63.130um 55.590um
paint m1
box values 62.870um 55.270um 63.130um 55.590um
paint m1
box values 61.740um 47.350um 61.970um 48.750um
paint m1
box values 61.725um 47.350um 61.985um 47.670um
paint m1
box values 64.030um 47.350um 64.260um 48.750um
paint m1
box values 64.015um 47.350um 64.275um 47.670um
paint m1
box values 71.930um 11.530um 72.190um 12.390um
paint m1
box values 71.930um 12.070um 72.190um 12.390um
paint m1
box values 73.220um 11.530um 73.480um 12.390um
paint m1
box values 73.220um 12.070um 73.480um 12.390um
paint m1
box values 71.300um 3.690um 71.530um 6.340um
paint m1
box values 71.285um 3.690um 71.545um 4.010um
paint m1
box values 72.590um 2.770um 72.820um 6.340um
paint m1
box values 72.575um 2.770um 72.835um 3.090um
paint m1
box values 73.880um 3.690um 74.110um 6.340um
paint m1
box values 73.865um 3.690um 74.125um 4.010um
paint m1
box values 75.400um 11.530um 75.660um 12.390um
paint m1
box values 75.400um 12.070um 75.660um 12.390um
paint m1
box values 76.690um 11.530um 76.950um 12.390um
paint m1
box values 76.690um 12.070um 76.950um 12.390um
paint m1
box values 74.770um 2.770um 75.000um 6.340um
paint m1
box values 74.755um 2.770um 75.015um 3.090um
paint m1
box values 76.060um 2.310um 76.290um 6.340um
paint m1
box values 76.045um 2.310um 76.305um 2.630um
paint m1
box values 77.350um 2.770um 77.580um 6.340um
paint m1
box values 77.335um 2.770um 77.595um 3.090um
paint m1
box values 79.370um 11.530um 79.630um 12.390um
paint m1
box values 79.370um 12.070um 79.630um 12.390um
paint m1
box values 81.660um 11.530um 81.920um 12.390um
paint m1
box values 81.660um 12.070um 81.920um 12.390um
paint m1
box values 83.950um 11.530um 84.210um 12.390um
paint m1
box values 83.950um 12.070um 84.210um 12.390um
paint m1
box values 86.240um 11.530um 86.500um 12.390um
paint m1
box values 86.240um 12.070um 86.500um 12.390um
paint m1
box values 88.530um 11.530um 88.790um 12.390um
paint m1
box values 88.530um 12.070um 88.790um 12.390um
paint m1
box values 90.820um 11.530um 91.080um 12.390um
paint m1
box values 90.820um 12.070um 91.080um 12.390um
paint m1
box values 78.240um 2.310um 78.470um 6.340um
paint m1
box values 78.225um 2.310um 78.485um 2.630um
paint m1
box values 80.530um 1.390um 80.760um 6.340um
paint m1
box values 80.515um 1.390um 80.775um 1.710um
paint m1
box values 82.820um 2.310um 83.050um 6.340um
paint m1
box values 82.805um 2.310um 83.065um 2.630um
paint m1
box values 85.110um 1.390um 85.340um 6.340um
paint m1
box values 85.095um 1.390um 85.355um 1.710um
paint m1
box values 87.400um 2.310um 87.630um 6.340um
paint m1
box values 87.385um 2.310um 87.645um 2.630um
paint m1
box values 89.690um 1.390um 89.920um 6.340um
paint m1
box values 89.675um 1.390um 89.935um 1.710um
paint m1
box values 91.980um 2.310um 92.210um 6.340um
paint m1
box values 91.965um 2.310um 92.225um 2.630um
paint m1
box values 75.900um 19.460um 76.160um 20.320um
paint m1
box values 75.900um 20.000um 76.160um 20.320um
paint m1
box values 78.190um 19.460um 78.450um 20.320um
paint m1
box values 78.190um 20.000um 78.450um 20.320um
paint m1
box values 80.480um 19.460um 80.740um 20.320um
paint m1
box values 80.480um 20.000um 80.740um 20.320um
paint m1
box values 82.770um 19.460um 83.030um 20.320um
paint m1
box values 82.770um 20.000um 83.030um 20.320um
paint m1
box values 85.060um 19.460um 85.320um 20.320um
paint m1
box values 85.060um 20.000um 85.320um 20.320um
paint m1
box values 87.350um 19.460um 87.610um 20.320um
paint m1
box values 87.350um 20.000um 87.610um 20.320um
paint m1
box values 74.770um 12.870um 75.000um 14.270um
paint m1
box values 74.755um 12.870um 75.015um 13.190um
paint m1
box values 77.060um 13.330um 77.290um 14.270um
paint m1
box values 77.045um 13.330um 77.305um 13.650um
paint m1
box values 79.350um 12.870um 79.580um 14.270um
paint m1
box values 79.335um 12.870um 79.595um 13.190um
paint m1
box values 81.640um 13.330um 81.870um 14.270um
paint m1
box values 81.625um 13.330um 81.885um 13.650um
paint m1
box values 83.930um 12.870um 84.160um 14.270um
paint m1
box values 83.915um 12.870um 84.175um 13.190um
paint m1
box values 86.220um 13.330um 86.450um 14.270um
paint m1
box values 86.205um 13.330um 86.465um 13.650um
paint m1
box values 88.510um 12.870um 88.740um 14.270um
paint m1
box values 88.495um 12.870um 88.755um 13.190um
paint m1
box values 69.030um 27.390um 69.290um 28.250um
paint m1
box values 69.030um 27.930um 69.290um 28.250um
paint m1
box values 71.320um 27.390um 71.580um 28.250um
paint m1
box values 71.320um 27.930um 71.580um 28.250um
paint m1
box values 73.610um 27.390um 73.870um 28.250um
paint m1
box values 73.610um 27.930um 73.870um 28.250um
paint m1
box values 75.900um 27.390um 76.160um 28.250um
paint m1
box values 75.900um 27.930um 76.160um 28.250um
paint m1
box values 78.190um 27.390um 78.450um 28.250um
paint m1
box values 78.190um 27.930um 78.450um 28.250um
paint m1
box values 80.480um 27.390um 80.740um 28.250um
paint m1
box values 80.480um 27.930um 80.740um 28.250um
paint m1
box values 82.770um 27.390um 83.030um 28.250um
paint m1
box values 82.770um 27.930um 83.030um 28.250um
paint m1
box values 85.060um 27.390um 85.320um 28.250um
paint m1
box values 85.060um 27.930um 85.320um 28.250um
paint m1
box values 87.350um 27.390um 87.610um 28.250um
paint m1
box values 87.350um 27.930um 87.610um 28.250um
paint m1
box values 89.640um 27.390um 89.900um 28.250um
paint m1
box values 89.640um 27.930um 89.900um 28.250um
paint m1
box values 91.930um 27.390um 92.190um 28.250um
paint m1
box values 91.930um 27.930um 92.190um 28.250um
paint m1
box values 94.220um 27.390um 94.480um 28.250um
paint m1
box values 94.220um 27.930um 94.480um 28.250um
paint m1
box values 67.900um 20.800um 68.130um 22.200um
paint m1
box values 67.885um 20.800um 68.145um 21.120um
paint m1
box values 70.190um 21.260um 70.420um 22.200um
paint m1
box values 70.175um 21.260um 70.435um 21.580um
paint m1
box values 72.480um 20.800um 72.710um 22.200um
paint m1
box values 72.465um 20.800um 72.725um 21.120um
paint m1
box values 74.770um 21.260um 75.000um 22.200um
paint m1
box values 74.755um 21.260um 75.015um 21.580um
paint m1
box values 77.060um 20.800um 77.290um 22.200um
paint m1
box values 77.045um 20.800um 77.305um 21.120um
paint m1
box values 79.350um 21.260um 79.580um 22.200um
paint m1
box values 79.335um 21.260um 79.595um 21.580um
paint m1
box values 81.640um 20.800um 81.870um 22.200um
paint m1
box values 81.625um 20.800um 81.885um 21.120um
paint m1
box values 83.930um 21.260um 84.160um 22.200um
paint m1
box values 83.915um 21.260um 84.175um 21.580um
paint m1
box values 86.220um 20.800um 86.450um 22.200um
paint m1
box values 86.205um 20.800um 86.465um 21.120um
paint m1
box values 88.510um 21.260um 88.740um 22.200um
paint m1
box values 88.495um 21.260um 88.755um 21.580um
paint m1
box values 90.800um 20.800um 91.030um 22.200um
paint m1
box values 90.785um 20.800um 91.045um 21.120um
paint m1
box values 93.090um 21.260um 93.320um 22.200um
paint m1
box values 93.075um 21.260um 93.335um 21.580um
paint m1
box values 95.380um 20.800um 95.610um 22.200um
paint m1
box values 95.365um 20.800um 95.625um 21.120um
paint m1
box values 76.665um 35.320um 76.925um 36.180um
paint m1
box values 76.665um 35.860um 76.925um 36.180um
paint m1
box values 77.955um 35.320um 78.215um 36.180um
paint m1
box values 77.955um 35.860um 78.215um 36.180um
paint m1
box values 79.245um 35.320um 79.505um 36.180um
paint m1
box values 79.245um 35.860um 79.505um 36.180um
paint m1
box values 80.535um 35.320um 80.795um 36.180um
paint m1
box values 80.535um 35.860um 80.795um 36.180um
paint m1
box values 76.035um 28.730um 76.265um 30.130um
paint m1
box values 76.020um 28.730um 76.280um 29.050um
paint m1
box values 77.325um 29.190um 77.555um 30.130um
paint m1
box values 77.310um 29.190um 77.570um 29.510um
paint m1
box values 78.615um 28.730um 78.845um 30.130um
paint m1
box values 78.600um 28.730um 78.860um 29.050um
paint m1
box values 79.905um 29.190um 80.135um 30.130um
paint m1
box values 79.890um 29.190um 80.150um 29.510um
paint m1
box values 81.195um 28.730um 81.425um 30.130um
paint m1
box values 81.180um 28.730um 81.440um 29.050um
paint m1
box values 82.715um 35.320um 82.975um 36.180um
paint m1
box values 82.715um 35.860um 82.975um 36.180um
paint m1
box values 84.005um 35.320um 84.265um 36.180um
paint m1
box values 84.005um 35.860um 84.265um 36.180um
paint m1
box values 85.295um 35.320um 85.555um 36.180um
paint m1
box values 85.295um 35.860um 85.555um 36.180um
paint m1
box values 86.585um 35.320um 86.845um 36.180um
paint m1
box values 86.585um 35.860um 86.845um 36.180um
paint m1
box values 82.085um 29.190um 82.315um 30.130um
paint m1
box values 82.070um 29.190um 82.330um 29.510um
paint m1
box values 83.375um 28.730um 83.605um 30.130um
paint m1
box values 83.360um 28.730um 83.620um 29.050um
paint m1
box values 84.665um 29.190um 84.895um 30.130um
paint m1
box values 84.650um 29.190um 84.910um 29.510um
paint m1
box values 85.955um 28.730um 86.185um 30.130um
paint m1
box values 85.940um 28.730um 86.200um 29.050um
paint m1
box values 87.245um 29.190um 87.475um 30.130um
paint m1
box values 87.230um 29.190um 87.490um 29.510um
paint m1
box values 69.030um 43.250um 69.290um 44.110um
paint m1
box values 69.030um 43.790um 69.290um 44.110um
paint m1
box values 71.320um 43.250um 71.580um 44.110um
paint m1
box values 71.320um 43.790um 71.580um 44.110um
paint m1
box values 73.610um 43.250um 73.870um 44.110um
paint m1
box values 73.610um 43.790um 73.870um 44.110um
paint m1
box values 75.900um 43.250um 76.160um 44.110um
paint m1
box values 75.900um 43.790um 76.160um 44.110um
paint m1
box values 78.190um 43.250um 78.450um 44.110um
paint m1
box values 78.190um 43.790um 78.450um 44.110um
paint m1
box values 80.480um 43.250um 80.740um 44.110um
paint m1
box values 80.480um 43.790um 80.740um 44.110um
paint m1
box values 82.770um 43.250um 83.030um 44.110um
paint m1
box values 82.770um 43.790um 83.030um 44.110um
paint m1
box values 85.060um 43.250um 85.320um 44.110um
paint m1
box values 85.060um 43.790um 85.320um 44.110um
paint m1
box values 87.350um 43.250um 87.610um 44.110um
paint m1
box values 87.350um 43.790um 87.610um 44.110um
paint m1
box values 89.640um 43.250um 89.900um 44.110um
paint m1
box values 89.640um 43.790um 89.900um 44.110um
paint m1
box values 91.930um 43.250um 92.190um 44.110um
paint m1
box values 91.930um 43.790um 92.190um 44.110um
paint m1
box values 94.220um 43.250um 94.480um 44.110um
paint m1
box values 94.220um 43.790um 94.480um 44.110um
paint m1
box values 67.900um 36.660um 68.130um 38.060um
paint m1
box values 67.885um 36.660um 68.145um 36.980um
paint m1
box values 70.190um 37.120um 70.420um 38.060um
paint m1
box values 70.175um 37.120um 70.435um 37.440um
paint m1
box values 72.480um 36.660um 72.710um 38.060um
paint m1
box values 72.465um 36.660um 72.725um 36.980um
paint m1
box values 74.770um 37.120um 75.000um 38.060um
paint m1
box values 74.755um 37.120um 75.015um 37.440um
paint m1
box values 77.060um 36.660um 77.290um 38.060um
paint m1
box values 77.045um 36.660um 77.305um 36.980um
paint m1
box values 79.350um 37.120um 79.580um 38.060um
paint m1
box values 79.335um 37.120um 79.595um 37.440um
paint m1
box values 81.640um 36.660um 81.870um 38.060um
paint m1
box values 81.625um 36.660um 81.885um 36.980um
paint m1
box values 83.930um 37.120um 84.160um 38.060um
paint m1
box values 83.915um 37.120um 84.175um 37.440um
paint m1
box values 86.220um 36.660um 86.450um 38.060um
paint m1
box values 86.205um 36.660um 86.465um 36.980um
paint m1
box values 88.510um 37.120um 88.740um 38.060um
paint m1
box values 88.495um 37.120um 88.755um 37.440um
paint m1
box values 90.800um 36.660um 91.030um 38.060um
paint m1
box values 90.785um 36.660um 91.045um 36.980um
paint m1
box values 93.090um 37.120um 93.320um 38.060um
paint m1
box values 93.075um 37.120um 93.335um 37.440um
paint m1
box values 95.380um 36.660um 95.610um 38.060um
paint m1
box values 95.365um 36.660um 95.625um 36.980um
paint m1
box values 74.675um 49.100um 74.935um 55.590um
paint m1
box values 74.675um 55.270um 74.935um 55.590um
paint m1
box values 73.545um 44.590um 73.775um 46.910um
paint m1
box values 73.530um 44.590um 73.790um 44.910um
paint m1
box values 75.835um 45.510um 76.065um 46.910um
paint m1
box values 75.820um 45.510um 76.080um 45.830um
paint m1
box values 77.855um 49.100um 78.115um 55.590um
paint m1
box values 77.855um 55.270um 78.115um 55.590um
paint m1
box values 76.725um 45.970um 76.955um 46.910um
paint m1
box values 76.710um 45.970um 76.970um 46.290um
paint m1
box values 79.015um 45.510um 79.245um 46.910um
paint m1
box values 79.000um 45.510um 79.260um 45.830um
paint m1
box values 81.035um 49.100um 81.295um 56.970um
paint m1
box values 81.035um 56.650um 81.295um 56.970um
paint m1
box values 79.905um 44.590um 80.135um 46.910um
paint m1
box values 79.890um 44.590um 80.150um 44.910um
paint m1
box values 82.195um 44.590um 82.425um 46.910um
paint m1
box values 82.180um 44.590um 82.440um 44.910um
paint m1
box values 84.215um 49.100um 84.475um 55.590um
paint m1
box values 84.215um 55.270um 84.475um 55.590um
paint m1
box values 83.085um 45.970um 83.315um 46.910um
paint m1
box values 83.070um 45.970um 83.330um 46.290um
paint m1
box values 85.375um 44.590um 85.605um 46.910um
paint m1
box values 85.360um 44.590um 85.620um 44.910um
paint m1
box values 86.895um 48.600um 87.155um 56.510um
paint m1
box values 86.895um 56.190um 87.155um 56.510um
paint m1
box values 86.265um 45.050um 86.495um 46.910um
paint m1
box values 86.250um 45.050um 86.510um 45.370um
paint m1
box values 87.555um 44.590um 87.785um 46.910um
paint m1
box values 87.540um 44.590um 87.800um 44.910um
paint m1
box values 89.075um 48.600um 89.335um 55.590um
paint m1
box values 89.075um 55.270um 89.335um 55.590um
paint m1
box values 88.445um 44.590um 88.675um 46.910um
paint m1
box values 88.430um 44.590um 88.690um 44.910um
paint m1
box values 89.735um 45.510um 89.965um 46.910um
paint m1
box values 89.720um 45.510um 89.980um 45.830um
paint m1
box values 4.385um 66.210um 4.645um 67.070um
paint m1
box values 4.385um 66.750um 4.645um 67.070um
paint m1
box values 3.755um 57.450um 3.985um 61.020um
paint m1
box values 3.740um 57.450um 4.000um 57.770um
paint m1
box values 5.045um 57.450um 5.275um 61.020um
paint m1
box values 5.030um 57.450um 5.290um 57.770um
paint m1
box values 6.565um 66.210um 6.825um 67.530um
paint m1
box values 6.565um 67.210um 6.825um 67.530um
paint m1
box values 7.855um 66.210um 8.115um 67.530um
paint m1
box values 7.855um 67.210um 8.115um 67.530um
paint m1
box values 9.145um 66.210um 9.405um 67.530um
paint m1
box values 9.145um 67.210um 9.405um 67.530um
paint m1
box values 10.435um 66.210um 10.695um 67.530um
paint m1
box values 10.435um 67.210um 10.695um 67.530um
paint m1
box values 5.935um 57.910um 6.165um 61.020um
paint m1
box values 5.920um 57.910um 6.180um 58.230um
paint m1
box values 7.225um 58.370um 7.455um 61.020um
paint m1
box values 7.210um 58.370um 7.470um 58.690um
paint m1
box values 8.515um 57.910um 8.745um 61.020um
paint m1
box values 8.500um 57.910um 8.760um 58.230um
paint m1
box values 9.805um 58.370um 10.035um 61.020um
paint m1
box values 9.790um 58.370um 10.050um 58.690um
paint m1
box values 11.095um 57.910um 11.325um 61.020um
paint m1
box values 11.080um 57.910um 11.340um 58.230um
paint m1
box values 12.615um 66.210um 12.875um 67.990um
paint m1
box values 12.615um 67.670um 12.875um 67.990um
paint m1
box values 13.905um 66.210um 14.165um 67.990um
paint m1
box values 13.905um 67.670um 14.165um 67.990um
paint m1
box values 15.195um 66.210um 15.455um 67.990um
paint m1
box values 15.195um 67.670um 15.455um 67.990um
paint m1
box values 16.485um 66.210um 16.745um 67.990um
paint m1
box values 16.485um 67.670um 16.745um 67.990um
paint m1
box values 11.985um 58.830um 12.215um 61.020um
paint m1
box values 11.970um 58.830um 12.230um 59.150um
paint m1
box values 13.275um 59.290um 13.505um 61.020um
paint m1
box values 13.260um 59.290um 13.520um 59.610um
paint m1
box values 14.565um 58.830um 14.795um 61.020um
paint m1
box values 14.550um 58.830um 14.810um 59.150um
paint m1
box values 15.855um 59.290um 16.085um 61.020um
paint m1
box values 15.840um 59.290um 16.100um 59.610um
paint m1
box values 17.145um 58.830um 17.375um 61.020um
paint m1
box values 17.130um 58.830um 17.390um 59.150um
paint m1
box values 18.665um 66.210um 18.925um 67.530um
paint m1
box values 18.665um 67.210um 18.925um 67.530um
paint m1
box values 19.955um 66.210um 20.215um 67.530um
paint m1
box values 19.955um 67.210um 20.215um 67.530um
paint m1
box values 21.245um 66.210um 21.505um 67.530um
paint m1
box values 21.245um 67.210um 21.505um 67.530um
paint m1
box values 22.535um 66.210um 22.795um 67.530um
paint m1
box values 22.535um 67.210um 22.795um 67.530um
paint m1
box values 18.035um 57.910um 18.265um 61.020um
paint m1
box values 18.020um 57.910um 18.280um 58.230um
paint m1
box values 19.325um 58.370um 19.555um 61.020um
paint m1
box values 19.310um 58.370um 19.570um 58.690um
paint m1
box values 20.615um 57.910um 20.845um 61.020um
paint m1
box values 20.600um 57.910um 20.860um 58.230um
paint m1
box values 21.905um 58.370um 22.135um 61.020um
paint m1
box values 21.890um 58.370um 22.150um 58.690um
paint m1
box values 23.195um 57.910um 23.425um 61.020um
paint m1
box values 23.180um 57.910um 23.440um 58.230um
paint m1
box values 24.715um 66.210um 24.975um 67.070um
paint m1
box values 24.715um 66.750um 24.975um 67.070um
paint m1
box values 24.085um 57.450um 24.315um 61.020um
paint m1
box values 24.070um 57.450um 24.330um 57.770um
paint m1
box values 25.375um 57.450um 25.605um 61.020um
paint m1
box values 25.360um 57.450um 25.620um 57.770um
paint m1
box values 26.895um 66.210um 27.155um 67.070um
paint m1
box values 26.895um 66.750um 27.155um 67.070um
paint m1
box values 26.265um 57.450um 26.495um 61.020um
paint m1
box values 26.250um 57.450um 26.510um 57.770um
paint m1
box values 27.555um 57.450um 27.785um 61.020um
paint m1
box values 27.540um 57.450um 27.800um 57.770um
paint m1
box values 2.450um 76.440um 2.710um 77.300um
paint m1
box values 2.450um 76.980um 2.710um 77.300um
paint m1
box values 1.820um 68.470um 2.050um 71.250um
paint m1
box values 1.805um 68.470um 2.065um 68.790um
paint m1
box values 3.110um 68.470um 3.340um 71.250um
paint m1
box values 3.095um 68.470um 3.355um 68.790um
paint m1
box values 4.630um 76.440um 4.890um 77.760um
paint m1
box values 4.630um 77.440um 4.890um 77.760um
paint m1
box values 5.920um 76.440um 6.180um 77.760um
paint m1
box values 5.920um 77.440um 6.180um 77.760um
paint m1
box values 7.210um 76.440um 7.470um 77.760um
paint m1
box values 7.210um 77.440um 7.470um 77.760um
paint m1
box values 8.500um 76.440um 8.760um 77.760um
paint m1
box values 8.500um 77.440um 8.760um 77.760um
paint m1
box values 4.000um 68.930um 4.230um 71.250um
paint m1
box values 3.985um 68.930um 4.245um 69.250um
paint m1
box values 5.290um 69.390um 5.520um 71.250um
paint m1
box values 5.275um 69.390um 5.535um 69.710um
paint m1
box values 6.580um 68.930um 6.810um 71.250um
paint m1
box values 6.565um 68.930um 6.825um 69.250um
paint m1
box values 7.870um 69.390um 8.100um 71.250um
paint m1
box values 7.855um 69.390um 8.115um 69.710um
paint m1
box values 9.160um 68.930um 9.390um 71.250um
paint m1
box values 9.145um 68.930um 9.405um 69.250um
paint m1
box values 10.680um 76.440um 10.940um 78.220um
paint m1
box values 10.680um 77.900um 10.940um 78.220um
paint m1
box values 11.970um 76.440um 12.230um 78.220um
paint m1
box values 11.970um 77.900um 12.230um 78.220um
paint m1
box values 13.260um 76.440um 13.520um 78.220um
paint m1
box values 13.260um 77.900um 13.520um 78.220um
paint m1
box values 14.550um 76.440um 14.810um 78.220um
paint m1
box values 14.550um 77.900um 14.810um 78.220um
paint m1
box values 10.050um 68.930um 10.280um 71.250um
paint m1
box values 10.035um 68.930um 10.295um 69.250um
paint m1
box values 11.340um 69.850um 11.570um 71.250um
paint m1
box values 11.325um 69.850um 11.585um 70.170um
paint m1
box values 12.630um 68.930um 12.860um 71.250um
paint m1
box values 12.615um 68.930um 12.875um 69.250um
paint m1
box values 13.920um 69.850um 14.150um 71.250um
paint m1
box values 13.905um 69.850um 14.165um 70.170um
paint m1
box values 15.210um 68.930um 15.440um 71.250um
paint m1
box values 15.195um 68.930um 15.455um 69.250um
paint m1
box values 16.730um 76.440um 16.990um 77.760um
paint m1
box values 16.730um 77.440um 16.990um 77.760um
paint m1
box values 18.020um 76.440um 18.280um 77.760um
paint m1
box values 18.020um 77.440um 18.280um 77.760um
paint m1
box values 19.310um 76.440um 19.570um 77.760um
paint m1
box values 19.310um 77.440um 19.570um 77.760um
paint m1
box values 20.600um 76.440um 20.860um 77.760um
paint m1
box values 20.600um 77.440um 20.860um 77.760um
paint m1
box values 16.100um 69.850um 16.330um 71.250um
paint m1
box values 16.085um 69.850um 16.345um 70.170um
paint m1
box values 17.390um 70.310um 17.620um 71.250um
paint m1
box values 17.375um 70.310um 17.635um 70.630um
paint m1
box values 18.680um 69.850um 18.910um 71.250um
paint m1
box values 18.665um 69.850um 18.925um 70.170um
paint m1
box values 19.970um 70.310um 20.200um 71.250um
paint m1
box values 19.955um 70.310um 20.215um 70.630um
paint m1
box values 21.260um 69.850um 21.490um 71.250um
paint m1
box values 21.245um 69.850um 21.505um 70.170um
paint m1
box values 22.780um 76.440um 23.040um 77.760um
paint m1
box values 22.780um 77.440um 23.040um 77.760um
paint m1
box values 24.070um 76.440um 24.330um 77.760um
paint m1
box values 24.070um 77.440um 24.330um 77.760um
paint m1
box values 25.360um 76.440um 25.620um 77.760um
paint m1
box values 25.360um 77.440um 25.620um 77.760um
paint m1
box values 26.650um 76.440um 26.910um 77.760um
paint m1
box values 26.650um 77.440um 26.910um 77.760um
paint m1
box values 22.150um 68.930um 22.380um 71.250um
paint m1
box values 22.135um 68.930um 22.395um 69.250um
paint m1
box values 23.440um 69.390um 23.670um 71.250um
paint m1
box values 23.425um 69.390um 23.685um 69.710um
paint m1
box values 24.730um 68.930um 24.960um 71.250um
paint m1
box values 24.715um 68.930um 24.975um 69.250um
paint m1
box values 26.020um 69.390um 26.250um 71.250um
paint m1
box values 26.005um 69.390um 26.265um 69.710um
paint m1
box values 27.310um 68.930um 27.540um 71.250um
paint m1
box values 27.295um 68.930um 27.555um 69.250um
paint m1
box values 28.830um 76.440um 29.090um 77.300um
paint m1
box values 28.830um 76.980um 29.090um 77.300um
paint m1
box values 28.200um 68.470um 28.430um 71.250um
paint m1
box values 28.185um 68.470um 28.445um 68.790um
paint m1
box values 29.490um 68.470um 29.720um 71.250um
paint m1
box values 29.475um 68.470um 29.735um 68.790um
paint m1
box values 4.385um 86.670um 4.645um 88.320um
paint m1
box values 4.385um 88.000um 4.645um 88.320um
paint m1
box values 3.755um 78.700um 3.985um 81.480um
paint m1
box values 3.740um 78.700um 4.000um 79.020um
paint m1
box values 5.045um 78.700um 5.275um 81.480um
paint m1
box values 5.030um 78.700um 5.290um 79.020um
paint m1
box values 6.565um 86.670um 6.825um 88.320um
paint m1
box values 6.565um 88.000um 6.825um 88.320um
paint m1
box values 5.935um 78.700um 6.165um 81.480um
paint m1
box values 5.920um 78.700um 6.180um 79.020um
paint m1
box values 7.225um 78.700um 7.455um 81.480um
paint m1
box values 7.210um 78.700um 7.470um 79.020um
paint m1
box values 8.745um 86.670um 9.005um 88.780um
paint m1
box values 8.745um 88.460um 9.005um 88.780um
paint m1
box values 10.035um 86.670um 10.295um 88.780um
paint m1
box values 10.035um 88.460um 10.295um 88.780um
paint m1
box values 11.325um 86.670um 11.585um 88.780um
paint m1
box values 11.325um 88.460um 11.585um 88.780um
paint m1
box values 12.615um 86.670um 12.875um 88.780um
paint m1
box values 12.615um 88.460um 12.875um 88.780um
paint m1
box values 8.115um 79.160um 8.345um 81.480um
paint m1
box values 8.100um 79.160um 8.360um 79.480um
paint m1
box values 9.405um 79.620um 9.635um 81.480um
paint m1
box values 9.390um 79.620um 9.650um 79.940um
paint m1
box values 10.695um 79.160um 10.925um 81.480um
paint m1
box values 10.680um 79.160um 10.940um 79.480um
paint m1
box values 11.985um 79.620um 12.215um 81.480um
paint m1
box values 11.970um 79.620um 12.230um 79.940um
paint m1
box values 13.275um 79.160um 13.505um 81.480um
paint m1
box values 13.260um 79.160um 13.520um 79.480um
paint m1
box values 14.795um 86.670um 15.055um 89.700um
paint m1
box values 14.795um 89.380um 15.055um 89.700um
paint m1
box values 16.085um 86.670um 16.345um 89.700um
paint m1
box values 16.085um 89.380um 16.345um 89.700um
paint m1
box values 17.375um 86.670um 17.635um 89.700um
paint m1
box values 17.375um 89.380um 17.635um 89.700um
paint m1
box values 18.665um 86.670um 18.925um 89.700um
paint m1
box values 18.665um 89.380um 18.925um 89.700um
paint m1
box values 14.165um 80.080um 14.395um 81.480um
paint m1
box values 14.150um 80.080um 14.410um 80.400um
paint m1
box values 15.455um 80.540um 15.685um 81.480um
paint m1
box values 15.440um 80.540um 15.700um 80.860um
paint m1
box values 16.745um 80.080um 16.975um 81.480um
paint m1
box values 16.730um 80.080um 16.990um 80.400um
paint m1
box values 18.035um 80.540um 18.265um 81.480um
paint m1
box values 18.020um 80.540um 18.280um 80.860um
paint m1
box values 19.325um 80.080um 19.555um 81.480um
paint m1
box values 19.310um 80.080um 19.570um 80.400um
paint m1
box values 20.845um 86.670um 21.105um 88.780um
paint m1
box values 20.845um 88.460um 21.105um 88.780um
paint m1
box values 22.135um 86.670um 22.395um 88.780um
paint m1
box values 22.135um 88.460um 22.395um 88.780um
paint m1
box values 23.425um 86.670um 23.685um 88.780um
paint m1
box values 23.425um 88.460um 23.685um 88.780um
paint m1
box values 24.715um 86.670um 24.975um 88.780um
paint m1
box values 24.715um 88.460um 24.975um 88.780um
paint m1
box values 20.215um 79.160um 20.445um 81.480um
paint m1
box values 20.200um 79.160um 20.460um 79.480um
paint m1
box values 21.505um 79.620um 21.735um 81.480um
paint m1
box values 21.490um 79.620um 21.750um 79.940um
paint m1
box values 22.795um 79.160um 23.025um 81.480um
paint m1
box values 22.780um 79.160um 23.040um 79.480um
paint m1
box values 24.085um 79.620um 24.315um 81.480um
paint m1
box values 24.070um 79.620um 24.330um 79.940um
paint m1
box values 25.375um 79.160um 25.605um 81.480um
paint m1
box values 25.360um 79.160um 25.620um 79.480um
paint m1
box values 26.895um 86.670um 27.155um 88.320um
paint m1
box values 26.895um 88.000um 27.155um 88.320um
paint m1
box values 26.265um 78.700um 26.495um 81.480um
paint m1
box values 26.250um 78.700um 26.510um 79.020um
paint m1
box values 27.555um 78.700um 27.785um 81.480um
paint m1
box values 27.540um 78.700um 27.800um 79.020um
paint m1
box values 33.905um 57.450um 34.165um 60.920um
paint m1
box values 33.905um 57.450um 34.165um 57.770um
paint m1
box values 33.905um 82.850um 34.165um 88.320um
paint m1
box values 33.905um 88.000um 34.165um 88.320um
paint m1
box values 35.915um 57.910um 36.175um 60.920um
paint m1
box values 35.915um 57.910um 36.175um 58.230um
paint m1
box values 35.915um 82.850um 36.175um 89.240um
paint m1
box values 35.915um 88.920um 36.175um 89.240um
paint m1
box values 37.925um 57.910um 38.185um 60.920um
paint m1
box values 37.925um 57.910um 38.185um 58.230um
paint m1
box values 37.925um 82.850um 38.185um 88.780um
paint m1
box values 37.925um 88.460um 38.185um 88.780um
paint m1
box values 39.935um 57.910um 40.195um 60.920um
paint m1
box values 39.935um 57.910um 40.195um 58.230um
paint m1
box values 39.935um 83.910um 40.195um 89.700um
paint m1
box values 39.935um 89.380um 40.195um 89.700um
paint m1
box values 41.945um 58.370um 42.205um 60.920um
paint m1
box values 41.945um 58.370um 42.205um 58.690um
paint m1
box values 41.945um 82.850um 42.205um 88.780um
paint m1
box values 41.945um 88.460um 42.205um 88.780um
paint m1
box values 43.955um 58.370um 44.215um 60.920um
paint m1
box values 43.955um 58.370um 44.215um 58.690um
paint m1
box values 43.955um 82.850um 44.215um 88.780um
paint m1
box values 43.955um 88.460um 44.215um 88.780um
paint m1
box values 45.965um 58.370um 46.225um 60.920um
paint m1
box values 45.965um 58.370um 46.225um 58.690um
paint m1
box values 45.965um 82.850um 46.225um 88.780um
paint m1
box values 45.965um 88.460um 46.225um 88.780um
paint m1
box values 47.975um 57.910um 48.235um 60.920um
paint m1
box values 47.975um 57.910um 48.235um 58.230um
paint m1
box values 47.975um 83.910um 48.235um 88.780um
paint m1
box values 47.975um 88.460um 48.235um 88.780um
paint m1
box values 49.985um 58.370um 50.245um 60.920um
paint m1
box values 49.985um 58.370um 50.245um 58.690um
paint m1
box values 49.985um 82.850um 50.245um 89.240um
paint m1
box values 49.985um 88.920um 50.245um 89.240um
paint m1
box values 51.995um 57.910um 52.255um 60.920um
paint m1
box values 51.995um 57.910um 52.255um 58.230um
paint m1
box values 51.995um 82.850um 52.255um 89.240um
paint m1
box values 51.995um 88.920um 52.255um 89.240um
paint m1
box values 54.005um 58.370um 54.265um 60.920um
paint m1
box values 54.005um 58.370um 54.265um 58.690um
paint m1
box values 54.005um 83.910um 54.265um 88.780um
paint m1
box values 54.005um 88.460um 54.265um 88.780um
paint m1
box values 56.015um 57.910um 56.275um 60.920um
paint m1
box values 56.015um 57.910um 56.275um 58.230um
paint m1
box values 56.015um 82.850um 56.275um 88.780um
paint m1
box values 56.015um 88.460um 56.275um 88.780um
paint m1
box values 58.025um 57.910um 58.285um 60.920um
paint m1
box values 58.025um 57.910um 58.285um 58.230um
paint m1
box values 58.025um 82.850um 58.285um 88.780um
paint m1
box values 58.025um 88.460um 58.285um 88.780um
paint m1
box values 60.035um 57.910um 60.295um 60.920um
paint m1
box values 60.035um 57.910um 60.295um 58.230um
paint m1
box values 60.035um 82.850um 60.295um 88.780um
paint m1
box values 60.035um 88.460um 60.295um 88.780um
paint m1
box values 62.045um 58.370um 62.305um 60.920um
paint m1
box values 62.045um 58.370um 62.305um 58.690um
paint m1
box values 62.045um 83.910um 62.305um 89.240um
paint m1
box values 62.045um 88.920um 62.305um 89.240um
paint m1
box values 64.055um 57.910um 64.315um 60.920um
paint m1
box values 64.055um 57.910um 64.315um 58.230um
paint m1
box values 64.055um 82.850um 64.315um 88.780um
paint m1
box values 64.055um 88.460um 64.315um 88.780um
paint m1
box values 66.065um 57.910um 66.325um 60.920um
paint m1
box values 66.065um 57.910um 66.325um 58.230um
paint m1
box values 66.065um 82.850um 66.325um 88.780um
paint m1
box values 66.065um 88.460um 66.325um 88.780um
paint m1
box values 68.075um 57.910um 68.335um 60.920um
paint m1
box values 68.075um 57.910um 68.335um 58.230um
paint m1
box values 68.075um 82.850um 68.335um 88.780um
paint m1
box values 68.075um 88.460um 68.335um 88.780um
paint m1
box values 70.085um 59.290um 70.345um 60.920um
paint m1
box values 70.085um 59.290um 70.345um 59.610um
paint m1
box values 70.085um 83.910um 70.345um 89.240um
paint m1
box values 70.085um 88.920um 70.345um 89.240um
paint m1
box values 72.095um 57.910um 72.355um 60.920um
paint m1
box values 72.095um 57.910um 72.355um 58.230um
paint m1
box values 72.095um 82.850um 72.355um 88.780um
paint m1
box values 72.095um 88.460um 72.355um 88.780um
paint m1
box values 74.105um 58.830um 74.365um 60.920um
paint m1
box values 74.105um 58.830um 74.365um 59.150um
paint m1
box values 74.105um 82.850um 74.365um 88.780um
paint m1
box values 74.105um 88.460um 74.365um 88.780um
paint m1
box values 76.115um 57.450um 76.375um 60.920um
paint m1
box values 76.115um 57.450um 76.375um 57.770um
paint m1
box values 76.115um 82.850um 76.375um 88.320um
paint m1
box values 76.115um 88.000um 76.375um 88.320um
paint m1
box values 4.460um 99.495um 4.720um 100.370um
paint m1
box values 4.460um 100.050um 4.720um 100.370um
paint m1
box values 2.330um 90.180um 2.560um 93.930um
paint m1
box values 2.315um 90.180um 2.575um 90.500um
paint m1
box values 6.620um 90.180um 6.850um 93.930um
paint m1
box values 6.605um 90.180um 6.865um 90.500um
paint m1
box values 10.000um 99.495um 10.260um 100.830um
paint m1
box values 10.000um 100.510um 10.260um 100.830um
paint m1
box values 14.290um 99.495um 14.550um 100.830um
paint m1
box values 14.290um 100.510um 14.550um 100.830um
paint m1
box values 18.580um 99.495um 18.840um 100.830um
paint m1
box values 18.580um 100.510um 18.840um 100.830um
paint m1
box values 7.870um 90.640um 8.100um 93.930um
paint m1
box values 7.855um 90.640um 8.115um 90.960um
paint m1
box values 12.160um 90.180um 12.390um 93.930um
paint m1
box values 12.145um 90.180um 12.405um 90.500um
paint m1
box values 16.450um 90.640um 16.680um 93.930um
paint m1
box values 16.435um 90.640um 16.695um 90.960um
paint m1
box values 20.740um 90.180um 20.970um 93.930um
paint m1
box values 20.725um 90.180um 20.985um 90.500um
paint m1
box values 24.120um 99.495um 24.380um 100.830um
paint m1
box values 24.120um 100.510um 24.380um 100.830um
paint m1
box values 28.410um 99.495um 28.670um 100.830um
paint m1
box values 28.410um 100.510um 28.670um 100.830um
paint m1
box values 32.700um 99.495um 32.960um 100.830um
paint m1
box values 32.700um 100.510um 32.960um 100.830um
paint m1
box values 21.990um 91.100um 22.220um 93.930um
paint m1
box values 21.975um 91.100um 22.235um 91.420um
paint m1
box values 26.280um 90.180um 26.510um 93.930um
paint m1
box values 26.265um 90.180um 26.525um 90.500um
paint m1
box values 30.570um 91.100um 30.800um 93.930um
paint m1
box values 30.555um 91.100um 30.815um 91.420um
paint m1
box values 34.860um 90.180um 35.090um 93.930um
paint m1
box values 34.845um 90.180um 35.105um 90.500um
paint m1
box values 36.740um 96.165um 37.000um 100.830um
paint m1
box values 36.740um 100.510um 37.000um 100.830um
paint m1
box values 36.110um 90.640um 36.340um 93.930um
paint m1
box values 36.095um 90.640um 36.355um 90.960um
paint m1
box values 37.400um 90.180um 37.630um 93.930um
paint m1
box values 37.385um 90.180um 37.645um 90.500um
paint m1
box values 39.280um 96.165um 39.540um 100.370um
paint m1
box values 39.280um 100.050um 39.540um 100.370um
paint m1
box values 38.650um 90.180um 38.880um 93.930um
paint m1
box values 38.635um 90.180um 38.895um 90.500um
paint m1
box values 39.940um 90.180um 40.170um 93.930um
paint m1
box values 39.925um 90.180um 40.185um 90.500um
paint m1
box values 2.960um 105.585um 3.220um 109.790um
paint m1
box values 2.960um 109.470um 3.220um 109.790um
paint m1
box values 2.330um 101.310um 2.560um 103.350um
paint m1
box values 2.315um 101.310um 2.575um 101.630um
paint m1
box values 3.620um 101.310um 3.850um 103.350um
paint m1
box values 3.605um 101.310um 3.865um 101.630um
paint m1
box values 5.500um 105.585um 5.760um 110.250um
paint m1
box values 5.500um 109.930um 5.760um 110.250um
paint m1
box values 4.870um 101.770um 5.100um 103.350um
paint m1
box values 4.855um 101.770um 5.115um 102.090um
paint m1
box values 6.160um 101.310um 6.390um 103.350um
paint m1
box values 6.145um 101.310um 6.405um 101.630um
paint m1
box values 9.540um 108.915um 9.800um 110.710um
paint m1
box values 9.540um 110.390um 9.800um 110.710um
paint m1
box values 13.830um 108.915um 14.090um 110.710um
paint m1
box values 13.830um 110.390um 14.090um 110.710um
paint m1
box values 18.120um 108.915um 18.380um 110.710um
paint m1
box values 18.120um 110.390um 18.380um 110.710um
paint m1
box values 7.410um 102.230um 7.640um 103.350um
paint m1
box values 7.395um 102.230um 7.655um 102.550um
paint m1
box values 11.700um 101.310um 11.930um 103.350um
paint m1
box values 11.685um 101.310um 11.945um 101.630um
paint m1
box values 15.990um 102.230um 16.220um 103.350um
paint m1
box values 15.975um 102.230um 16.235um 102.550um
paint m1
box values 20.280um 101.310um 20.510um 103.350um
paint m1
box values 20.265um 101.310um 20.525um 101.630um
paint m1
box values 23.660um 108.915um 23.920um 110.710um
paint m1
box values 23.660um 110.390um 23.920um 110.710um
paint m1
box values 27.950um 108.915um 28.210um 110.710um
paint m1
box values 27.950um 110.390um 28.210um 110.710um
paint m1
box values 32.240um 108.915um 32.500um 110.710um
paint m1
box values 32.240um 110.390um 32.500um 110.710um
paint m1
box values 21.530um 101.770um 21.760um 103.350um
paint m1
box values 21.515um 101.770um 21.775um 102.090um
paint m1
box values 25.820um 101.310um 26.050um 103.350um
paint m1
box values 25.805um 101.310um 26.065um 101.630um
paint m1
box values 30.110um 101.770um 30.340um 103.350um
paint m1
box values 30.095um 101.770um 30.355um 102.090um
paint m1
box values 34.400um 101.310um 34.630um 103.350um
paint m1
box values 34.385um 101.310um 34.645um 101.630um
paint m1
box values 37.780um 108.915um 38.040um 109.790um
paint m1
box values 37.780um 109.470um 38.040um 109.790um
paint m1
box values 35.650um 101.310um 35.880um 103.350um
paint m1
box values 35.635um 101.310um 35.895um 101.630um
paint m1
box values 39.940um 101.310um 40.170um 103.350um
paint m1
box values 39.925um 101.310um 40.185um 101.630um
paint m1
box values 4.460um 118.795um 4.720um 119.670um
paint m1
box values 4.460um 119.350um 4.720um 119.670um
paint m1
box values 2.330um 111.190um 2.560um 113.230um
paint m1
box values 2.315um 111.190um 2.575um 111.510um
paint m1
box values 6.620um 111.190um 6.850um 113.230um
paint m1
box values 6.605um 111.190um 6.865um 111.510um
paint m1
box values 10.000um 118.795um 10.260um 120.130um
paint m1
box values 10.000um 119.810um 10.260um 120.130um
paint m1
box values 14.290um 118.795um 14.550um 120.130um
paint m1
box values 14.290um 119.810um 14.550um 120.130um
paint m1
box values 18.580um 118.795um 18.840um 120.130um
paint m1
box values 18.580um 119.810um 18.840um 120.130um
paint m1
box values 7.870um 111.650um 8.100um 113.230um
paint m1
box values 7.855um 111.650um 8.115um 111.970um
paint m1
box values 12.160um 111.190um 12.390um 113.230um
paint m1
box values 12.145um 111.190um 12.405um 111.510um
paint m1
box values 16.450um 111.650um 16.680um 113.230um
paint m1
box values 16.435um 111.650um 16.695um 111.970um
paint m1
box values 20.740um 111.190um 20.970um 113.230um
paint m1
box values 20.725um 111.190um 20.985um 111.510um
paint m1
box values 24.120um 118.795um 24.380um 120.130um
paint m1
box values 24.120um 119.810um 24.380um 120.130um
paint m1
box values 28.410um 118.795um 28.670um 120.130um
paint m1
box values 28.410um 119.810um 28.670um 120.130um
paint m1
box values 32.700um 118.795um 32.960um 120.130um
paint m1
box values 32.700um 119.810um 32.960um 120.130um
paint m1
box values 21.990um 112.110um 22.220um 113.230um
paint m1
box values 21.975um 112.110um 22.235um 112.430um
paint m1
box values 26.280um 111.190um 26.510um 113.230um
paint m1
box values 26.265um 111.190um 26.525um 111.510um
paint m1
box values 30.570um 112.110um 30.800um 113.230um
paint m1
box values 30.555um 112.110um 30.815um 112.430um
paint m1
box values 34.860um 111.190um 35.090um 113.230um
paint m1
box values 34.845um 111.190um 35.105um 111.510um
paint m1
box values 36.740um 115.465um 37.000um 120.130um
paint m1
box values 36.740um 119.810um 37.000um 120.130um
paint m1
box values 36.110um 111.650um 36.340um 113.230um
paint m1
box values 36.095um 111.650um 36.355um 111.970um
paint m1
box values 37.400um 111.190um 37.630um 113.230um
paint m1
box values 37.385um 111.190um 37.645um 111.510um
paint m1
box values 39.280um 115.465um 39.540um 119.670um
paint m1
box values 39.280um 119.350um 39.540um 119.670um
paint m1
box values 38.650um 111.190um 38.880um 113.230um
paint m1
box values 38.635um 111.190um 38.895um 111.510um
paint m1
box values 39.940um 111.190um 40.170um 113.230um
paint m1
box values 39.925um 111.190um 40.185um 111.510um
paint m1
box values 2.960um 124.885um 3.220um 129.880um
paint m1
box values 2.960um 129.560um 3.220um 129.880um
paint m1
box values 2.330um 120.610um 2.560um 122.650um
paint m1
box values 2.315um 120.610um 2.575um 120.930um
paint m1
box values 3.620um 120.610um 3.850um 122.650um
paint m1
box values 3.605um 120.610um 3.865um 120.930um
paint m1
box values 5.500um 124.885um 5.760um 130.340um
paint m1
box values 5.500um 130.020um 5.760um 130.340um
paint m1
box values 4.870um 121.070um 5.100um 122.650um
paint m1
box values 4.855um 121.070um 5.115um 121.390um
paint m1
box values 6.160um 120.610um 6.390um 122.650um
paint m1
box values 6.145um 120.610um 6.405um 120.930um
paint m1
box values 9.540um 128.215um 9.800um 130.800um
paint m1
box values 9.540um 130.480um 9.800um 130.800um
paint m1
box values 13.830um 128.215um 14.090um 130.800um
paint m1
box values 13.830um 130.480um 14.090um 130.800um
paint m1
box values 18.120um 128.215um 18.380um 130.800um
paint m1
box values 18.120um 130.480um 18.380um 130.800um
paint m1
box values 7.410um 121.530um 7.640um 122.650um
paint m1
box values 7.395um 121.530um 7.655um 121.850um
paint m1
box values 11.700um 120.610um 11.930um 122.650um
paint m1
box values 11.685um 120.610um 11.945um 120.930um
paint m1
box values 15.990um 121.530um 16.220um 122.650um
paint m1
box values 15.975um 121.530um 16.235um 121.850um
paint m1
box values 20.280um 120.610um 20.510um 122.650um
paint m1
box values 20.265um 120.610um 20.525um 120.930um
paint m1
box values 23.660um 128.215um 23.920um 130.800um
paint m1
box values 23.660um 130.480um 23.920um 130.800um
paint m1
box values 27.950um 128.215um 28.210um 130.800um
paint m1
box values 27.950um 130.480um 28.210um 130.800um
paint m1
box values 32.240um 128.215um 32.500um 130.800um
paint m1
box values 32.240um 130.480um 32.500um 130.800um
paint m1
box values 21.530um 121.070um 21.760um 122.650um
paint m1
box values 21.515um 121.070um 21.775um 121.390um
paint m1
box values 25.820um 120.610um 26.050um 122.650um
paint m1
box values 25.805um 120.610um 26.065um 120.930um
paint m1
box values 30.110um 121.070um 30.340um 122.650um
paint m1
box values 30.095um 121.070um 30.355um 121.390um
paint m1
box values 34.400um 120.610um 34.630um 122.650um
paint m1
box values 34.385um 120.610um 34.645um 120.930um
paint m1
box values 37.780um 128.215um 38.040um 129.880um
paint m1
box values 37.780um 129.560um 38.040um 129.880um
paint m1
box values 35.650um 120.610um 35.880um 122.650um
paint m1
box values 35.635um 120.610um 35.895um 120.930um
paint m1
box values 39.940um 120.610um 40.170um 122.650um
paint m1
box values 39.925um 120.610um 40.185um 120.930um
paint m1
box values 46.960um 99.495um 47.220um 100.370um
paint m1
box values 46.960um 100.050um 47.220um 100.370um
paint m1
box values 51.250um 99.495um 51.510um 100.370um
paint m1
box values 51.250um 100.050um 51.510um 100.370um
paint m1
box values 55.540um 99.495um 55.800um 100.370um
paint m1
box values 55.540um 100.050um 55.800um 100.370um
paint m1
box values 44.830um 91.560um 45.060um 93.930um
paint m1
box values 44.815um 91.560um 45.075um 91.880um
paint m1
box values 49.120um 90.180um 49.350um 93.930um
paint m1
box values 49.105um 90.180um 49.365um 90.500um
paint m1
box values 53.410um 91.560um 53.640um 93.930um
paint m1
box values 53.395um 91.560um 53.655um 91.880um
paint m1
box values 57.700um 90.180um 57.930um 93.930um
paint m1
box values 57.685um 90.180um 57.945um 90.500um
paint m1
box values 61.080um 99.495um 61.340um 100.370um
paint m1
box values 61.080um 100.050um 61.340um 100.370um
paint m1
box values 65.370um 99.495um 65.630um 100.370um
paint m1
box values 65.370um 100.050um 65.630um 100.370um
paint m1
box values 69.660um 99.495um 69.920um 100.370um
paint m1
box values 69.660um 100.050um 69.920um 100.370um
paint m1
box values 58.950um 91.560um 59.180um 93.930um
paint m1
box values 58.935um 91.560um 59.195um 91.880um
paint m1
box values 63.240um 90.180um 63.470um 93.930um
paint m1
box values 63.225um 90.180um 63.485um 90.500um
paint m1
box values 67.530um 91.560um 67.760um 93.930um
paint m1
box values 67.515um 91.560um 67.775um 91.880um
paint m1
box values 71.820um 90.180um 72.050um 93.930um
paint m1
box values 71.805um 90.180um 72.065um 90.500um
paint m1
box values 54.020um 107.995um 54.280um 108.870um
paint m1
box values 54.020um 108.550um 54.280um 108.870um
paint m1
box values 58.310um 107.995um 58.570um 108.870um
paint m1
box values 58.310um 108.550um 58.570um 108.870um
paint m1
box values 62.600um 107.995um 62.860um 108.870um
paint m1
box values 62.600um 108.550um 62.860um 108.870um
paint m1
box values 51.890um 100.850um 52.120um 102.430um
paint m1
box values 51.875um 100.850um 52.135um 101.170um
paint m1
box values 56.180um 101.310um 56.410um 102.430um
paint m1
box values 56.165um 101.310um 56.425um 101.630um
paint m1
box values 60.470um 100.850um 60.700um 102.430um
paint m1
box values 60.455um 100.850um 60.715um 101.170um
paint m1
box values 64.760um 101.310um 64.990um 102.430um
paint m1
box values 64.745um 101.310um 65.005um 101.630um
paint m1
box values 56.375um 116.165um 56.635um 117.040um
paint m1
box values 56.375um 116.720um 56.635um 117.040um
paint m1
box values 57.665um 116.165um 57.925um 117.040um
paint m1
box values 57.665um 116.720um 57.925um 117.040um
paint m1
box values 58.955um 116.165um 59.215um 117.040um
paint m1
box values 58.955um 116.720um 59.215um 117.040um
paint m1
box values 60.245um 116.165um 60.505um 117.040um
paint m1
box values 60.245um 116.720um 60.505um 117.040um
paint m1
box values 55.745um 109.350um 55.975um 110.930um
paint m1
box values 55.730um 109.350um 55.990um 109.670um
paint m1
box values 57.035um 109.810um 57.265um 110.930um
paint m1
box values 57.020um 109.810um 57.280um 110.130um
paint m1
box values 58.325um 109.350um 58.555um 110.930um
paint m1
box values 58.310um 109.350um 58.570um 109.670um
paint m1
box values 59.615um 109.810um 59.845um 110.930um
paint m1
box values 59.600um 109.810um 59.860um 110.130um
paint m1
box values 60.905um 109.350um 61.135um 110.930um
paint m1
box values 60.890um 109.350um 61.150um 109.670um
paint m1
box values 52.065um 124.795um 52.325um 129.880um
paint m1
box values 52.065um 129.560um 52.325um 129.880um
paint m1
box values 53.355um 124.795um 53.615um 129.880um
paint m1
box values 53.355um 129.560um 53.615um 129.880um
paint m1
box values 54.645um 124.795um 54.905um 129.880um
paint m1
box values 54.645um 129.560um 54.905um 129.880um
paint m1
box values 55.935um 124.795um 56.195um 129.880um
paint m1
box values 55.935um 129.560um 56.195um 129.880um
paint m1
box values 51.435um 117.520um 51.665um 119.560um
paint m1
box values 51.420um 117.520um 51.680um 117.840um
paint m1
box values 52.725um 117.980um 52.955um 119.560um
paint m1
box values 52.710um 117.980um 52.970um 118.300um
paint m1
box values 54.015um 117.520um 54.245um 119.560um
paint m1
box values 54.000um 117.520um 54.260um 117.840um
paint m1
box values 55.305um 117.980um 55.535um 119.560um
paint m1
box values 55.290um 117.980um 55.550um 118.300um
paint m1
box values 56.595um 117.520um 56.825um 119.560um
paint m1
box values 56.580um 117.520um 56.840um 117.840um
paint m1
box values 58.475um 121.795um 58.735um 130.800um
paint m1
box values 58.475um 130.480um 58.735um 130.800um
paint m1
box values 57.845um 117.520um 58.075um 119.560um
paint m1
box values 57.830um 117.520um 58.090um 117.840um
paint m1
box values 59.135um 117.520um 59.365um 119.560um
paint m1
box values 59.120um 117.520um 59.380um 117.840um
paint m1
box values 61.015um 121.795um 61.275um 130.340um
paint m1
box values 61.015um 130.020um 61.275um 130.340um
paint m1
box values 60.385um 118.440um 60.615um 119.560um
paint m1
box values 60.370um 118.440um 60.630um 118.760um
paint m1
box values 61.675um 117.520um 61.905um 119.560um
paint m1
box values 61.660um 117.520um 61.920um 117.840um
paint m1
box values 64.055um 120.595um 64.315um 129.880um
paint m1
box values 64.055um 129.560um 64.315um 129.880um
paint m1
box values 62.925um 117.980um 63.155um 119.560um
paint m1
box values 62.910um 117.980um 63.170um 118.300um
paint m1
box values 65.215um 117.520um 65.445um 119.560um
paint m1
box values 65.200um 117.520um 65.460um 117.840um
paint m1
box values 1.030um 1.390um 1.260um 5.420um
paint m1
box values 1.015um 1.390um 1.275um 1.710um
paint m1
box values 64.820um 1.390um 65.050um 5.420um
paint m1
box values 64.805um 1.390um 65.065um 1.710um
paint m1
box values 67.110um 1.390um 67.340um 5.420um
paint m1
box values 67.095um 1.390um 67.355um 1.710um
paint m1
box values 96.170um 1.390um 96.400um 5.420um
paint m1
box values 96.155um 1.390um 96.415um 1.710um
paint m1
box values 1.030um 57.450um 1.260um 60.100um
paint m1
box values 1.015um 57.450um 1.275um 57.770um
paint m1
box values 30.280um 57.450um 30.510um 60.100um
paint m1
box values 30.265um 57.450um 30.525um 57.770um
paint m1
box values 32.570um 57.450um 32.800um 60.100um
paint m1
box values 32.555um 57.450um 32.815um 57.770um
paint m1
box values 77.480um 57.450um 77.710um 60.100um
paint m1
box values 77.465um 57.450um 77.725um 57.770um
paint m1
box values 1.360um 90.180um 1.590um 92.830um
paint m1
box values 1.345um 90.180um 1.605um 90.500um
paint m1
box values 40.910um 90.180um 41.140um 92.830um
paint m1
box values 40.895um 90.180um 41.155um 90.500um
paint m1
box values 43.860um 90.180um 44.090um 92.830um
paint m1
box values 43.845um 90.180um 44.105um 90.500um
paint m1
box values 72.790um 90.180um 73.020um 92.830um
paint m1
box values 72.775um 90.180um 73.035um 90.500um
paint m1
box values 58.415um 4.160um 80.385um 4.460um
paint m2
box values 17.615um 2.780um 72.865um 3.080um
paint m2
box values 14.415um 2.320um 76.335um 2.620um
paint m2
box values 74.725um 2.780um 77.985um 3.080um
paint m2
box values 71.255um 3.700um 74.155um 4.000um
paint m2
box values 4.955um 1.860um 37.985um 2.160um
paint m2
box values 28.015um 3.700um 61.125um 4.000um
paint m2
box values 18.415um 3.240um 20.385um 3.540um
paint m2
box values 32.815um 4.160um 33.985um 4.460um
paint m2
box values 78.195um 2.320um 92.255um 2.620um
paint m2
box values 60.815um 4.620um 83.585um 4.920um
paint m2
box values 56.015um 1.860um 81.985um 2.160um
paint m2
box values 27.215um 3.240um 81.185um 3.540um
paint m2
box values 0.985um 1.400um 96.445um 1.700um
paint m2
box values 6.100um 12.540um 59.980um 12.840um
paint m2
box values 2.920um 12.080um 63.160um 12.380um
paint m2
box values 79.340um 12.080um 91.110um 12.380um
paint m2
box values 71.900um 12.080um 76.980um 12.380um
paint m2
box values 4.955um 13.800um 37.985um 14.100um
paint m2
box values 28.015um 14.260um 61.125um 14.560um
paint m2
box values 1.775um 13.340um 64.305um 13.640um
paint m2
box values 74.725um 12.880um 88.785um 13.180um
paint m2
box values 77.015um 13.340um 86.495um 13.640um
paint m2
box values 6.100um 21.390um 59.980um 21.690um
paint m2
box values 2.920um 20.930um 63.160um 21.230um
paint m2
box values 75.870um 20.010um 87.640um 20.310um
paint m2
box values 33.325um 22.650um 61.125um 22.950um
paint m2
box values 4.955um 22.650um 32.755um 22.950um
paint m2
box values 1.775um 22.190um 64.305um 22.490um
paint m2
box values 67.855um 20.810um 95.655um 21.110um
paint m2
box values 70.145um 21.270um 93.365um 21.570um
paint m2
box values 6.100um 29.780um 59.980um 30.080um
paint m2
box values 2.920um 29.320um 63.160um 29.620um
paint m2
box values 69.000um 27.940um 94.510um 28.240um
paint m2
box values 20.730um 31.040um 48.530um 31.340um
paint m2
box values 14.370um 30.580um 51.710um 30.880um
paint m2
box values 77.280um 29.200um 87.520um 29.500um
paint m2
box values 75.990um 28.740um 81.470um 29.040um
paint m2
box values 83.330um 28.740um 86.230um 29.040um
paint m2
box values 21.875um 38.170um 47.385um 38.470um
paint m2
box values 15.515um 37.710um 50.565um 38.010um
paint m2
box values 82.685um 35.870um 86.875um 36.170um
paint m2
box values 76.635um 35.870um 80.825um 36.170um
paint m2
box values 33.325um 39.430um 61.125um 39.730um
paint m2
box values 4.955um 39.430um 32.755um 39.730um
paint m2
box values 1.775um 38.970um 64.305um 39.270um
paint m2
box values 67.855um 36.670um 95.655um 36.970um
paint m2
box values 70.145um 37.130um 93.365um 37.430um
paint m2
box values 6.100um 46.560um 59.980um 46.860um
paint m2
box values 2.920um 46.100um 63.160um 46.400um
paint m2
box values 69.000um 43.800um 94.510um 44.100um
paint m2
box values 33.325um 47.820um 61.125um 48.120um
paint m2
box values 4.955um 47.820um 32.755um 48.120um
paint m2
box values 1.775um 47.360um 64.305um 47.660um
paint m2
box values 73.500um 44.600um 80.385um 44.900um
paint m2
box values 75.790um 45.520um 79.585um 45.820um
paint m2
box values 82.150um 44.600um 85.650um 44.900um
paint m2
box values 76.680um 45.980um 83.585um 46.280um
paint m2
box values 75.215um 45.060um 86.540um 45.360um
paint m2
box values 87.510um 44.600um 88.720um 44.900um
paint m2
box values 85.615um 45.520um 90.010um 45.820um
paint m2
box values 6.100um 55.740um 82.785um 56.040um
paint m2
box values 77.615um 56.660um 81.325um 56.960um
paint m2
box values 73.615um 55.280um 74.965um 55.580um
paint m2
box values 74.415um 56.200um 87.185um 56.500um
paint m2
box values 88.015um 55.280um 89.365um 55.580um
paint m2
box values 76.815um 55.280um 84.505um 55.580um
paint m2
box values 2.920um 55.280um 63.160um 55.580um
paint m2
box values 5.890um 57.920um 23.470um 58.220um
paint m2
box values 11.940um 58.840um 17.420um 59.140um
paint m2
box values 39.905um 57.920um 48.265um 58.220um
paint m2
box values 53.975um 58.380um 62.335um 58.680um
paint m2
box values 35.885um 57.920um 38.215um 58.220um
paint m2
box values 64.025um 57.920um 66.355um 58.220um
paint m2
box values 68.045um 57.920um 72.385um 58.220um
paint m2
box values 41.915um 58.380um 44.245um 58.680um
paint m2
box values 45.935um 58.380um 50.275um 58.680um
paint m2
box values 51.965um 57.920um 56.305um 58.220um
paint m2
box values 57.995um 57.920um 60.325um 58.220um
paint m2
box values 7.180um 58.380um 22.180um 58.680um
paint m2
box values 13.230um 59.300um 70.375um 59.600um
paint m2
box values 22.415um 58.840um 74.395um 59.140um
paint m2
box values 0.985um 57.460um 77.755um 57.760um
paint m2
box values 12.585um 67.680um 17.185um 67.980um
paint m2
box values 6.535um 67.220um 22.825um 67.520um
paint m2
box values 4.355um 66.760um 27.185um 67.060um
paint m2
box values 16.055um 69.860um 21.535um 70.160um
paint m2
box values 3.955um 68.940um 27.585um 69.240um
paint m2
box values 5.245um 69.400um 26.295um 69.700um
paint m2
box values 11.295um 69.860um 14.195um 70.160um
paint m2
box values 17.345um 70.320um 22.785um 70.620um
paint m2
box values 1.775um 68.480um 29.765um 68.780um
paint m2
box values 4.600um 77.450um 26.940um 77.750um
paint m2
box values 10.650um 77.910um 14.840um 78.210um
paint m2
box values 2.420um 76.990um 29.120um 77.290um
paint m2
box values 8.070um 79.170um 25.650um 79.470um
paint m2
box values 14.120um 80.090um 19.600um 80.390um
paint m2
box values 9.360um 79.630um 24.360um 79.930um
paint m2
box values 15.410um 80.550um 19.585um 80.850um
paint m2
box values 3.710um 78.710um 27.830um 79.010um
paint m2
box values 14.765um 89.390um 18.955um 89.690um
paint m2
box values 8.715um 88.470um 25.005um 88.770um
paint m2
box values 47.945um 88.470um 54.295um 88.770um
paint m2
box values 62.015um 88.930um 70.375um 89.230um
paint m2
box values 60.005um 88.470um 64.345um 88.770um
paint m2
box values 66.035um 88.470um 68.365um 88.770um
paint m2
box values 72.065um 88.470um 74.395um 88.770um
paint m2
box values 37.895um 88.470um 42.235um 88.770um
paint m2
box values 43.925um 88.470um 46.255um 88.770um
paint m2
box values 49.955um 88.930um 52.285um 89.230um
paint m2
box values 55.985um 88.470um 58.315um 88.770um
paint m2
box values 20.815um 89.390um 40.225um 89.690um
paint m2
box values 13.615um 88.930um 36.205um 89.230um
paint m2
box values 4.355um 88.010um 76.405um 88.310um
paint m2
box values 53.615um 92.030um 77.985um 92.330um
paint m2
box values 57.615um 91.110um 73.985um 91.410um
paint m2
box values 7.825um 90.650um 59.585um 90.950um
paint m2
box values 16.815um 91.110um 55.585um 91.410um
paint m2
box values 60.015um 90.650um 74.785um 90.950um
paint m2
box values 1.315um 90.190um 73.065um 90.490um
paint m2
box values 23.215um 91.570um 57.185um 91.870um
paint m2
box values 58.905um 91.570um 77.185um 91.870um
paint m2
box values 46.930um 100.060um 69.950um 100.360um
paint m2
box values 36.710um 100.520um 37.185um 100.820um
paint m2
box values 4.430um 100.060um 39.570um 100.360um
paint m2
box values 9.970um 100.520um 32.990um 100.820um
paint m2
box values 51.845um 100.860um 60.745um 101.160um
paint m2
box values 56.135um 101.320um 65.035um 101.620um
paint m2
box values 7.365um 102.240um 21.985um 102.540um
paint m2
box values 4.825um 101.780um 30.385um 102.080um
paint m2
box values 2.285um 101.320um 40.215um 101.620um
paint m2
box values 53.990um 108.560um 62.890um 108.860um
paint m2
box values 5.470um 109.940um 37.185um 110.240um
paint m2
box values 2.930um 109.480um 38.070um 109.780um
paint m2
box values 9.510um 110.400um 32.530um 110.700um
paint m2
box values 55.700um 109.360um 61.180um 109.660um
paint m2
box values 56.990um 109.820um 59.890um 110.120um
paint m2
box values 21.615um 112.120um 30.845um 112.420um
paint m2
box values 7.825um 111.660um 36.385um 111.960um
paint m2
box values 2.285um 111.200um 40.215um 111.500um
paint m2
box values 56.345um 116.730um 60.535um 117.030um
paint m2
box values 36.710um 119.820um 37.185um 120.120um
paint m2
box values 4.430um 119.360um 39.570um 119.660um
paint m2
box values 9.970um 119.820um 32.990um 120.120um
paint m2
box values 57.615um 117.530um 58.120um 117.830um
paint m2
box values 51.390um 117.530um 56.870um 117.830um
paint m2
box values 52.680um 117.990um 55.585um 118.290um
paint m2
box values 60.015um 118.450um 60.660um 118.750um
paint m2
box values 59.215um 117.990um 63.200um 118.290um
paint m2
box values 59.090um 117.530um 65.490um 117.830um
paint m2
box values 4.825um 121.080um 30.385um 121.380um
paint m2
box values 7.365um 121.540um 17.185um 121.840um
paint m2
box values 2.285um 120.620um 40.215um 120.920um
paint m2
box values 57.615um 130.490um 58.785um 130.790um
paint m2
box values 5.470um 130.030um 61.305um 130.330um
paint m2
box values 52.035um 129.570um 64.345um 129.870um
paint m2
box values 2.930um 129.570um 38.070um 129.870um
paint m2
box values 9.510um 130.490um 32.530um 130.790um
paint m2
box values 80.000um 4.110um 80.400um 44.950um
paint m3
box values 57.600um 117.480um 58.000um 130.840um
paint m3
box values 58.400um 4.110um 58.800um 130.840um
paint m3
box values 18.400um 57.870um 18.800um 79.520um
paint m3
box values 17.600um 2.730um 18.000um 58.270um
paint m3
box values 15.200um 58.790um 15.600um 80.440um
paint m3
box values 14.400um 2.270um 14.800um 59.190um
paint m3
box values 34.400um 12.490um 34.800um 56.090um
paint m3
box values 82.400um 12.030um 82.800um 56.090um
paint m3
box values 35.200um 0.000um 35.600um 56.090um
paint m3
box values 16.800um 67.630um 17.200um 89.740um
paint m3
box values 16.000um 89.340um 16.400um 132.190um
paint m3
box values 12.800um 67.170um 13.200um 88.820um
paint m3
box values 12.000um 88.420um 12.400um 132.190um
paint m3
box values 53.600um 91.980um 54.000um 117.880um
paint m3
box values 77.600um 0.000um 78.000um 92.380um
paint m3
box values 57.600um 91.060um 58.000um 109.710um
paint m3
box values 73.600um 0.000um 74.000um 91.460um
paint m3
box values 59.200um 90.600um 59.600um 110.170um
paint m3
box values 21.600um 90.600um 22.000um 121.430um
paint m3
box values 55.200um 91.060um 55.600um 118.340um
paint m3
box values 16.800um 91.060um 17.200um 121.890um
paint m3
box values 37.600um 1.810um 38.000um 48.170um
paint m3
box values 21.600um 58.330um 22.000um 79.980um
paint m3
box values 20.800um 1.810um 21.200um 89.740um
paint m3
box values 28.000um 3.650um 28.400um 48.170um
paint m3
box values 19.200um 59.250um 19.600um 80.900um
paint m3
box values 42.400um 3.650um 42.800um 59.650um
paint m3
box values 18.400um 3.190um 18.800um 23.000um
paint m3
box values 13.600um 69.810um 14.000um 89.280um
paint m3
box values 20.000um 3.190um 20.400um 89.280um
paint m3
box values 33.600um 4.110um 34.000um 31.390um
paint m3
box values 22.400um 58.790um 22.800um 70.670um
paint m3
box values 32.800um 4.110um 33.200um 59.190um
paint m3
box values 79.200um 2.270um 79.600um 45.870um
paint m3
box values 84.000um 12.830um 84.400um 44.950um
paint m3
box values 83.200um 4.570um 83.600um 46.330um
paint m3
box values 60.000um 118.400um 60.400um 130.380um
paint m3
box values 36.800um 100.470um 37.200um 130.380um
paint m3
box values 60.800um 4.570um 61.200um 130.380um
paint m3
box values 75.200um 12.030um 75.600um 56.550um
paint m3
box values 60.000um 90.600um 60.400um 101.210um
paint m3
box values 74.400um 56.150um 74.800um 91.000um
paint m3
box values 88.000um 44.550um 88.400um 55.630um
paint m3
box values 81.600um 1.810um 82.000um 37.020um
paint m3
box values 59.200um 116.680um 59.600um 129.920um
paint m3
box values 56.000um 1.810um 56.400um 129.920um
paint m3
box values 61.600um 90.140um 62.000um 117.880um
paint m3
box values 20.800um 90.140um 21.200um 120.970um
paint m3
box values 37.600um 90.140um 38.000um 132.190um
paint m3
box values 80.800um 3.190um 81.200um 21.160um
paint m3
box values 56.800um 91.520um 57.200um 108.910um
paint m3
box values 23.200um 91.520um 23.600um 120.170um
paint m3
box values 27.200um 3.190um 27.600um 130.840um
paint m3
box values 84.800um 29.150um 85.200um 36.220um
paint m3
box values 78.400um 28.690um 78.800um 55.630um
paint m3
box values 76.800um 55.230um 77.200um 91.920um
paint m3
box values 30.400um 1.350um 30.800um 47.710um
paint m3
box values 85.600um 1.350um 86.000um 45.870um
paint m3
box values 7.200um 57.410um 7.600um 79.060um
paint m3
box values 29.600um 0.000um 30.000um 88.360um
paint m3
box values 1.600um 5.380um 64.480um 5.550um
paint mvpsc
box values 1.600um 54.650um 64.480um 54.820um
paint mvpsc
box values 1.060um 5.920um 1.230um 54.280um
paint mvpsc
box values 64.850um 5.920um 65.020um 54.280um
paint mvpsc
box values 1.060um 5.380um 1.230um 5.550um
paint mcon
box values 64.850um 5.380um 65.020um 5.550um
paint mcon
box values 67.680um 5.380um 95.830um 5.550um
paint mvpsc
box values 67.680um 49.810um 95.830um 49.980um
paint mvpsc
box values 67.140um 5.920um 67.310um 49.440um
paint mvpsc
box values 96.200um 5.920um 96.370um 49.440um
paint mvpsc
box values 67.140um 5.380um 67.310um 5.550um
paint mcon
box values 96.200um 5.380um 96.370um 5.550um
paint mcon
box values 1.600um 60.060um 29.940um 60.230um
paint mvpsc
box values 1.600um 87.380um 29.940um 87.550um
paint mvpsc
box values 1.060um 60.600um 1.230um 87.010um
paint mvpsc
box values 30.310um 60.600um 30.480um 87.010um
paint mvpsc
box values 1.060um 60.060um 1.230um 60.230um
paint mcon
box values 30.310um 60.060um 30.480um 60.230um
paint mcon
box values 33.140um 60.060um 77.140um 60.230um
paint psc
box values 33.140um 84.600um 77.140um 84.770um
paint psc
box values 32.600um 60.600um 32.770um 84.230um
paint psc
box values 77.510um 60.600um 77.680um 84.230um
paint psc
box values 32.600um 60.060um 32.770um 60.230um
paint mcon
box values 77.510um 60.060um 77.680um 60.230um
paint mcon
box values 1.930um 92.790um 40.570um 92.960um
paint mvnsc
box values 1.930um 128.940um 40.570um 129.110um
paint mvnsc
box values 1.390um 93.330um 1.560um 128.570um
paint mvnsc
box values 40.940um 93.330um 41.110um 128.570um
paint mvnsc
box values 1.390um 92.790um 1.560um 92.960um
paint mcon
box values 40.940um 92.790um 41.110um 92.960um
paint mcon
box values 44.430um 92.790um 72.450um 92.960um
paint mvnsc
box values 44.430um 125.520um 72.450um 125.690um
paint mvnsc
box values 43.890um 93.330um 44.060um 125.150um
paint mvnsc
box values 72.820um 93.330um 72.990um 125.150um
paint mvnsc
box values 43.890um 92.790um 44.060um 92.960um
paint mcon
box values 72.820um 92.790um 72.990um 92.960um
paint mcon
box values 1.600um 13.235um 64.480um 13.405um
paint mvpsc
box values 1.600um 21.855um 64.480um 22.025um
paint mvpsc
box values 1.600um 30.245um 64.480um 30.415um
paint mvpsc
box values 1.600um 38.635um 64.480um 38.805um
paint mvpsc
box values 1.600um 47.025um 64.480um 47.195um
paint mvpsc
box values 67.680um 12.775um 95.830um 12.945um
paint mvpsc
box values 67.680um 20.705um 95.830um 20.875um
paint mvpsc
box values 67.680um 28.635um 95.830um 28.805um
paint mvpsc
box values 67.680um 36.565um 95.830um 36.735um
paint mvpsc
box values 67.680um 44.955um 95.830um 45.125um
paint mvpsc
box values 1.600um 68.605um 29.940um 68.775um
paint mvpsc
box values 1.600um 78.835um 29.940um 79.005um
paint mvpsc
box values 1.930um 101.215um 40.570um 101.385um
paint mvnsc
box values 1.930um 110.865um 40.570um 111.035um
paint mvnsc
box values 1.930um 120.515um 40.570um 120.685um
paint mvnsc
box values 44.430um 100.755um 72.450um 100.925um
paint mvnsc
box values 44.430um 109.255um 72.450um 109.425um
paint mvnsc
box values 44.430um 117.655um 72.450um 117.825um
paint mvnsc
box values 2.950um 12.100um 3.210um 12.360um
paint via1
box values 1.805um 1.420um 2.065um 1.680um
paint via1
box values 4.095um 1.420um 4.355um 1.680um
paint via1
box values 6.130um 12.560um 6.390um 12.820um
paint via1
box values 8.420um 12.560um 8.680um 12.820um
paint via1
box values 10.710um 12.560um 10.970um 12.820um
paint via1
box values 13.000um 12.560um 13.260um 12.820um
paint via1
box values 15.290um 12.560um 15.550um 12.820um
paint via1
box values 17.580um 12.560um 17.840um 12.820um
paint via1
box values 19.870um 12.560um 20.130um 12.820um
paint via1
box values 22.160um 12.560um 22.420um 12.820um
paint via1
box values 24.450um 12.560um 24.710um 12.820um
paint via1
box values 26.740um 12.560um 27.000um 12.820um
paint via1
box values 29.030um 12.560um 29.290um 12.820um
paint via1
box values 31.320um 12.560um 31.580um 12.820um
paint via1
box values 4.985um 1.880um 5.245um 2.140um
paint via1
box values 7.275um 1.420um 7.535um 1.680um
paint via1
box values 9.565um 1.880um 9.825um 2.140um
paint via1
box values 11.855um 1.420um 12.115um 1.680um
paint via1
box values 14.145um 1.880um 14.405um 2.140um
paint via1
box values 16.435um 1.420um 16.695um 1.680um
paint via1
box values 18.725um 1.880um 18.985um 2.140um
paint via1
box values 21.015um 1.420um 21.275um 1.680um
paint via1
box values 23.305um 1.880um 23.565um 2.140um
paint via1
box values 25.595um 1.420um 25.855um 1.680um
paint via1
box values 27.885um 1.880um 28.145um 2.140um
paint via1
box values 30.175um 1.420um 30.435um 1.680um
paint via1
box values 32.465um 1.880um 32.725um 2.140um
paint via1
box values 34.500um 12.560um 34.760um 12.820um
paint via1
box values 36.790um 12.560um 37.050um 12.820um
paint via1
box values 39.080um 12.560um 39.340um 12.820um
paint via1
box values 41.370um 12.560um 41.630um 12.820um
paint via1
box values 43.660um 12.560um 43.920um 12.820um
paint via1
box values 45.950um 12.560um 46.210um 12.820um
paint via1
box values 48.240um 12.560um 48.500um 12.820um
paint via1
box values 50.530um 12.560um 50.790um 12.820um
paint via1
box values 52.820um 12.560um 53.080um 12.820um
paint via1
box values 55.110um 12.560um 55.370um 12.820um
paint via1
box values 57.400um 12.560um 57.660um 12.820um
paint via1
box values 59.690um 12.560um 59.950um 12.820um
paint via1
box values 33.355um 3.720um 33.615um 3.980um
paint via1
box values 35.645um 1.420um 35.905um 1.680um
paint via1
box values 37.935um 3.720um 38.195um 3.980um
paint via1
box values 40.225um 1.420um 40.485um 1.680um
paint via1
box values 42.515um 3.720um 42.775um 3.980um
paint via1
box values 44.805um 1.420um 45.065um 1.680um
paint via1
box values 47.095um 3.720um 47.355um 3.980um
paint via1
box values 49.385um 1.420um 49.645um 1.680um
paint via1
box values 51.675um 3.720um 51.935um 3.980um
paint via1
box values 53.965um 1.420um 54.225um 1.680um
paint via1
box values 56.255um 3.720um 56.515um 3.980um
paint via1
box values 58.545um 1.420um 58.805um 1.680um
paint via1
box values 60.835um 3.720um 61.095um 3.980um
paint via1
box values 62.870um 12.100um 63.130um 12.360um
paint via1
box values 61.725um 1.420um 61.985um 1.680um
paint via1
box values 64.015um 1.420um 64.275um 1.680um
paint via1
box values 2.950um 20.950um 3.210um 21.210um
paint via1
box values 1.805um 13.360um 2.065um 13.620um
paint via1
box values 4.095um 13.360um 4.355um 13.620um
paint via1
box values 6.130um 21.410um 6.390um 21.670um
paint via1
box values 8.420um 21.410um 8.680um 21.670um
paint via1
box values 10.710um 21.410um 10.970um 21.670um
paint via1
box values 13.000um 21.410um 13.260um 21.670um
paint via1
box values 15.290um 21.410um 15.550um 21.670um
paint via1
box values 17.580um 21.410um 17.840um 21.670um
paint via1
box values 19.870um 21.410um 20.130um 21.670um
paint via1
box values 22.160um 21.410um 22.420um 21.670um
paint via1
box values 24.450um 21.410um 24.710um 21.670um
paint via1
box values 26.740um 21.410um 27.000um 21.670um
paint via1
box values 29.030um 21.410um 29.290um 21.670um
paint via1
box values 31.320um 21.410um 31.580um 21.670um
paint via1
box values 4.985um 13.820um 5.245um 14.080um
paint via1
box values 7.275um 13.360um 7.535um 13.620um
paint via1
box values 9.565um 13.820um 9.825um 14.080um
paint via1
box values 11.855um 13.360um 12.115um 13.620um
paint via1
box values 14.145um 13.820um 14.405um 14.080um
paint via1
box values 16.435um 13.360um 16.695um 13.620um
paint via1
box values 18.725um 13.820um 18.985um 14.080um
paint via1
box values 21.015um 13.360um 21.275um 13.620um
paint via1
box values 23.305um 13.820um 23.565um 14.080um
paint via1
box values 25.595um 13.360um 25.855um 13.620um
paint via1
box values 27.885um 13.820um 28.145um 14.080um
paint via1
box values 30.175um 13.360um 30.435um 13.620um
paint via1
box values 32.465um 13.820um 32.725um 14.080um
paint via1
box values 34.500um 21.410um 34.760um 21.670um
paint via1
box values 36.790um 21.410um 37.050um 21.670um
paint via1
box values 39.080um 21.410um 39.340um 21.670um
paint via1
box values 41.370um 21.410um 41.630um 21.670um
paint via1
box values 43.660um 21.410um 43.920um 21.670um
paint via1
box values 45.950um 21.410um 46.210um 21.670um
paint via1
box values 48.240um 21.410um 48.500um 21.670um
paint via1
box values 50.530um 21.410um 50.790um 21.670um
paint via1
box values 52.820um 21.410um 53.080um 21.670um
paint via1
box values 55.110um 21.410um 55.370um 21.670um
paint via1
box values 57.400um 21.410um 57.660um 21.670um
paint via1
box values 59.690um 21.410um 59.950um 21.670um
paint via1
box values 33.355um 14.280um 33.615um 14.540um
paint via1
box values 35.645um 13.360um 35.905um 13.620um
paint via1
box values 37.935um 14.280um 38.195um 14.540um
paint via1
box values 40.225um 13.360um 40.485um 13.620um
paint via1
box values 42.515um 14.280um 42.775um 14.540um
paint via1
box values 44.805um 13.360um 45.065um 13.620um
paint via1
box values 47.095um 14.280um 47.355um 14.540um
paint via1
box values 49.385um 13.360um 49.645um 13.620um
paint via1
box values 51.675um 14.280um 51.935um 14.540um
paint via1
box values 53.965um 13.360um 54.225um 13.620um
paint via1
box values 56.255um 14.280um 56.515um 14.540um
paint via1
box values 58.545um 13.360um 58.805um 13.620um
paint via1
box values 60.835um 14.280um 61.095um 14.540um
paint via1
box values 62.870um 20.950um 63.130um 21.210um
paint via1
box values 61.725um 13.360um 61.985um 13.620um
paint via1
box values 64.015um 13.360um 64.275um 13.620um
paint via1
box values 2.950um 29.340um 3.210um 29.600um
paint via1
box values 1.805um 22.210um 2.065um 22.470um
paint via1
box values 4.095um 22.210um 4.355um 22.470um
paint via1
box values 6.130um 29.800um 6.390um 30.060um
paint via1
box values 8.420um 29.800um 8.680um 30.060um
paint via1
box values 10.710um 29.800um 10.970um 30.060um
paint via1
box values 13.000um 29.800um 13.260um 30.060um
paint via1
box values 15.290um 29.800um 15.550um 30.060um
paint via1
box values 17.580um 29.800um 17.840um 30.060um
paint via1
box values 19.870um 29.800um 20.130um 30.060um
paint via1
box values 22.160um 29.800um 22.420um 30.060um
paint via1
box values 24.450um 29.800um 24.710um 30.060um
paint via1
box values 26.740um 29.800um 27.000um 30.060um
paint via1
box values 29.030um 29.800um 29.290um 30.060um
paint via1
box values 31.320um 29.800um 31.580um 30.060um
paint via1
box values 4.985um 22.670um 5.245um 22.930um
paint via1
box values 7.275um 22.210um 7.535um 22.470um
paint via1
box values 9.565um 22.670um 9.825um 22.930um
paint via1
box values 11.855um 22.210um 12.115um 22.470um
paint via1
box values 14.145um 22.670um 14.405um 22.930um
paint via1
box values 16.435um 22.210um 16.695um 22.470um
paint via1
box values 18.725um 22.670um 18.985um 22.930um
paint via1
box values 21.015um 22.210um 21.275um 22.470um
paint via1
box values 23.305um 22.670um 23.565um 22.930um
paint via1
box values 25.595um 22.210um 25.855um 22.470um
paint via1
box values 27.885um 22.670um 28.145um 22.930um
paint via1
box values 30.175um 22.210um 30.435um 22.470um
paint via1
box values 32.465um 22.670um 32.725um 22.930um
paint via1
box values 34.500um 29.800um 34.760um 30.060um
paint via1
box values 36.790um 29.800um 37.050um 30.060um
paint via1
box values 39.080um 29.800um 39.340um 30.060um
paint via1
box values 41.370um 29.800um 41.630um 30.060um
paint via1
box values 43.660um 29.800um 43.920um 30.060um
paint via1
box values 45.950um 29.800um 46.210um 30.060um
paint via1
box values 48.240um 29.800um 48.500um 30.060um
paint via1
box values 50.530um 29.800um 50.790um 30.060um
paint via1
box values 52.820um 29.800um 53.080um 30.060um
paint via1
box values 55.110um 29.800um 55.370um 30.060um
paint via1
box values 57.400um 29.800um 57.660um 30.060um
paint via1
box values 59.690um 29.800um 59.950um 30.060um
paint via1
box values 33.355um 22.670um 33.615um 22.930um
paint via1
box values 35.645um 22.210um 35.905um 22.470um
paint via1
box values 37.935um 22.670um 38.195um 22.930um
paint via1
box values 40.225um 22.210um 40.485um 22.470um
paint via1
box values 42.515um 22.670um 42.775um 22.930um
paint via1
box values 44.805um 22.210um 45.065um 22.470um
paint via1
box values 47.095um 22.670um 47.355um 22.930um
paint via1
box values 49.385um 22.210um 49.645um 22.470um
paint via1
box values 51.675um 22.670um 51.935um 22.930um
paint via1
box values 53.965um 22.210um 54.225um 22.470um
paint via1
box values 56.255um 22.670um 56.515um 22.930um
paint via1
box values 58.545um 22.210um 58.805um 22.470um
paint via1
box values 60.835um 22.670um 61.095um 22.930um
paint via1
box values 62.870um 29.340um 63.130um 29.600um
paint via1
box values 61.725um 22.210um 61.985um 22.470um
paint via1
box values 64.015um 22.210um 64.275um 22.470um
paint via1
box values 15.545um 37.730um 15.805um 37.990um
paint via1
box values 14.400um 30.600um 14.660um 30.860um
paint via1
box values 16.690um 30.600um 16.950um 30.860um
paint via1
box values 18.725um 37.730um 18.985um 37.990um
paint via1
box values 17.580um 30.600um 17.840um 30.860um
paint via1
box values 19.870um 30.600um 20.130um 30.860um
paint via1
box values 21.905um 38.190um 22.165um 38.450um
paint via1
box values 24.195um 38.190um 24.455um 38.450um
paint via1
box values 26.485um 38.190um 26.745um 38.450um
paint via1
box values 28.775um 38.190um 29.035um 38.450um
paint via1
box values 31.065um 38.190um 31.325um 38.450um
paint via1
box values 33.355um 38.190um 33.615um 38.450um
paint via1
box values 35.645um 38.190um 35.905um 38.450um
paint via1
box values 37.935um 38.190um 38.195um 38.450um
paint via1
box values 40.225um 38.190um 40.485um 38.450um
paint via1
box values 42.515um 38.190um 42.775um 38.450um
paint via1
box values 44.805um 38.190um 45.065um 38.450um
paint via1
box values 47.095um 38.190um 47.355um 38.450um
paint via1
box values 20.760um 31.060um 21.020um 31.320um
paint via1
box values 23.050um 30.600um 23.310um 30.860um
paint via1
box values 25.340um 31.060um 25.600um 31.320um
paint via1
box values 27.630um 30.600um 27.890um 30.860um
paint via1
box values 29.920um 31.060um 30.180um 31.320um
paint via1
box values 32.210um 30.600um 32.470um 30.860um
paint via1
box values 34.500um 31.060um 34.760um 31.320um
paint via1
box values 36.790um 30.600um 37.050um 30.860um
paint via1
box values 39.080um 31.060um 39.340um 31.320um
paint via1
box values 41.370um 30.600um 41.630um 30.860um
paint via1
box values 43.660um 31.060um 43.920um 31.320um
paint via1
box values 45.950um 30.600um 46.210um 30.860um
paint via1
box values 48.240um 31.060um 48.500um 31.320um
paint via1
box values 50.275um 37.730um 50.535um 37.990um
paint via1
box values 49.130um 30.600um 49.390um 30.860um
paint via1
box values 51.420um 30.600um 51.680um 30.860um
paint via1
box values 2.950um 46.120um 3.210um 46.380um
paint via1
box values 1.805um 38.990um 2.065um 39.250um
paint via1
box values 4.095um 38.990um 4.355um 39.250um
paint via1
box values 6.130um 46.580um 6.390um 46.840um
paint via1
box values 8.420um 46.580um 8.680um 46.840um
paint via1
box values 10.710um 46.580um 10.970um 46.840um
paint via1
box values 13.000um 46.580um 13.260um 46.840um
paint via1
box values 15.290um 46.580um 15.550um 46.840um
paint via1
box values 17.580um 46.580um 17.840um 46.840um
paint via1
box values 19.870um 46.580um 20.130um 46.840um
paint via1
box values 22.160um 46.580um 22.420um 46.840um
paint via1
box values 24.450um 46.580um 24.710um 46.840um
paint via1
box values 26.740um 46.580um 27.000um 46.840um
paint via1
box values 29.030um 46.580um 29.290um 46.840um
paint via1
box values 31.320um 46.580um 31.580um 46.840um
paint via1
box values 4.985um 39.450um 5.245um 39.710um
paint via1
box values 7.275um 38.990um 7.535um 39.250um
paint via1
box values 9.565um 39.450um 9.825um 39.710um
paint via1
box values 11.855um 38.990um 12.115um 39.250um
paint via1
box values 14.145um 39.450um 14.405um 39.710um
paint via1
box values 16.435um 38.990um 16.695um 39.250um
paint via1
box values 18.725um 39.450um 18.985um 39.710um
paint via1
box values 21.015um 38.990um 21.275um 39.250um
paint via1
box values 23.305um 39.450um 23.565um 39.710um
paint via1
box values 25.595um 38.990um 25.855um 39.250um
paint via1
box values 27.885um 39.450um 28.145um 39.710um
paint via1
box values 30.175um 38.990um 30.435um 39.250um
paint via1
box values 32.465um 39.450um 32.725um 39.710um
paint via1
box values 34.500um 46.580um 34.760um 46.840um
paint via1
box values 36.790um 46.580um 37.050um 46.840um
paint via1
box values 39.080um 46.580um 39.340um 46.840um
paint via1
box values 41.370um 46.580um 41.630um 46.840um
paint via1
box values 43.660um 46.580um 43.920um 46.840um
paint via1
box values 45.950um 46.580um 46.210um 46.840um
paint via1
box values 48.240um 46.580um 48.500um 46.840um
paint via1
box values 50.530um 46.580um 50.790um 46.840um
paint via1
box values 52.820um 46.580um 53.080um 46.840um
paint via1
box values 55.110um 46.580um 55.370um 46.840um
paint via1
box values 57.400um 46.580um 57.660um 46.840um
paint via1
box values 59.690um 46.580um 59.950um 46.840um
paint via1
box values 33.355um 39.450um 33.615um 39.710um
paint via1
box values 35.645um 38.990um 35.905um 39.250um
paint via1
box values 37.935um 39.450um 38.195um 39.710um
paint via1
box values 40.225um 38.990um 40.485um 39.250um
paint via1
box values 42.515um 39.450um 42.775um 39.710um
paint via1
box values 44.805um 38.990um 45.065um 39.250um
paint via1
box values 47.095um 39.450um 47.355um 39.710um
paint via1
box values 49.385um 38.990um 49.645um 39.250um
paint via1
box values 51.675um 39.450um 51.935um 39.710um
paint via1
box values 53.965um 38.990um 54.225um 39.250um
paint via1
box values 56.255um 39.450um 56.515um 39.710um
paint via1
box values 58.545um 38.990um 58.805um 39.250um
paint via1
box values 60.835um 39.450um 61.095um 39.710um
paint via1
box values 62.870um 46.120um 63.130um 46.380um
paint via1
box values 61.725um 38.990um 61.985um 39.250um
paint via1
box values 64.015um 38.990um 64.275um 39.250um
paint via1
box values 2.950um 55.300um 3.210um 55.560um
paint via1
box values 1.805um 47.380um 2.065um 47.640um
paint via1
box values 4.095um 47.380um 4.355um 47.640um
paint via1
box values 6.130um 55.760um 6.390um 56.020um
paint via1
box values 8.420um 55.760um 8.680um 56.020um
paint via1
box values 10.710um 55.760um 10.970um 56.020um
paint via1
box values 13.000um 55.760um 13.260um 56.020um
paint via1
box values 15.290um 55.760um 15.550um 56.020um
paint via1
box values 17.580um 55.760um 17.840um 56.020um
paint via1
box values 19.870um 55.760um 20.130um 56.020um
paint via1
box values 22.160um 55.760um 22.420um 56.020um
paint via1
box values 24.450um 55.760um 24.710um 56.020um
paint via1
box values 26.740um 55.760um 27.000um 56.020um
paint via1
box values 29.030um 55.760um 29.290um 56.020um
paint via1
box values 31.320um 55.760um 31.580um 56.020um
paint via1
box values 4.985um 47.840um 5.245um 48.100um
paint via1
box values 7.275um 47.380um 7.535um 47.640um
paint via1
box values 9.565um 47.840um 9.825um 48.100um
paint via1
box values 11.855um 47.380um 12.115um 47.640um
paint via1
box values 14.145um 47.840um 14.405um 48.100um
paint via1
box values 16.435um 47.380um 16.695um 47.640um
paint via1
box values 18.725um 47.840um 18.985um 48.100um
paint via1
box values 21.015um 47.380um 21.275um 47.640um
paint via1
box values 23.305um 47.840um 23.565um 48.100um
paint via1
box values 25.595um 47.380um 25.855um 47.640um
paint via1
box values 27.885um 47.840um 28.145um 48.100um
paint via1
box values 30.175um 47.380um 30.435um 47.640um
paint via1
box values 32.465um 47.840um 32.725um 48.100um
paint via1
box values 34.500um 55.760um 34.760um 56.020um
paint via1
box values 36.790um 55.760um 37.050um 56.020um
paint via1
box values 39.080um 55.760um 39.340um 56.020um
paint via1
box values 41.370um 55.760um 41.630um 56.020um
paint via1
box values 43.660um 55.760um 43.920um 56.020um
paint via1
box values 45.950um 55.760um 46.210um 56.020um
paint via1
box values 48.240um 55.760um 48.500um 56.020um
paint via1
box values 50.530um 55.760um 50.790um 56.020um
paint via1
box values 52.820um 55.760um 53.080um 56.020um
paint via1
box values 55.110um 55.760um 55.370um 56.020um
paint via1
box values 57.400um 55.760um 57.660um 56.020um
paint via1
box values 59.690um 55.760um 59.950um 56.020um
paint via1
box values 33.355um 47.840um 33.615um 48.100um
paint via1
box values 35.645um 47.380um 35.905um 47.640um
paint via1
box values 37.935um 47.840um 38.195um 48.100um
paint via1
box values 40.225um 47.380um 40.485um 47.640um
paint via1
box values 42.515um 47.840um 42.775um 48.100um
paint via1
box values 44.805um 47.380um 45.065um 47.640um
paint via1
box values 47.095um 47.840um 47.355um 48.100um
paint via1
box values 49.385um 47.380um 49.645um 47.640um
paint via1
box values 51.675um 47.840um 51.935um 48.100um
paint via1
box values 53.965um 47.380um 54.225um 47.640um
paint via1
box values 56.255um 47.840um 56.515um 48.100um
paint via1
box values 58.545um 47.380um 58.805um 47.640um
paint via1
box values 60.835um 47.840um 61.095um 48.100um
paint via1
box values 62.870um 55.300um 63.130um 55.560um
paint via1
box values 61.725um 47.380um 61.985um 47.640um
paint via1
box values 64.015um 47.380um 64.275um 47.640um
paint via1
box values 71.930um 12.100um 72.190um 12.360um
paint via1
box values 73.220um 12.100um 73.480um 12.360um
paint via1
box values 71.285um 3.720um 71.545um 3.980um
paint via1
box values 72.575um 2.800um 72.835um 3.060um
paint via1
box values 73.865um 3.720um 74.125um 3.980um
paint via1
box values 75.400um 12.100um 75.660um 12.360um
paint via1
box values 76.690um 12.100um 76.950um 12.360um
paint via1
box values 74.755um 2.800um 75.015um 3.060um
paint via1
box values 76.045um 2.340um 76.305um 2.600um
paint via1
box values 77.335um 2.800um 77.595um 3.060um
paint via1
box values 79.370um 12.100um 79.630um 12.360um
paint via1
box values 81.660um 12.100um 81.920um 12.360um
paint via1
box values 83.950um 12.100um 84.210um 12.360um
paint via1
box values 86.240um 12.100um 86.500um 12.360um
paint via1
box values 88.530um 12.100um 88.790um 12.360um
paint via1
box values 90.820um 12.100um 91.080um 12.360um
paint via1
box values 78.225um 2.340um 78.485um 2.600um
paint via1
box values 80.515um 1.420um 80.775um 1.680um
paint via1
box values 82.805um 2.340um 83.065um 2.600um
paint via1
box values 85.095um 1.420um 85.355um 1.680um
paint via1
box values 87.385um 2.340um 87.645um 2.600um
paint via1
box values 89.675um 1.420um 89.935um 1.680um
paint via1
box values 91.965um 2.340um 92.225um 2.600um
paint via1
box values 75.900um 20.030um 76.160um 20.290um
paint via1
box values 78.190um 20.030um 78.450um 20.290um
paint via1
box values 80.480um 20.030um 80.740um 20.290um
paint via1
box values 82.770um 20.030um 83.030um 20.290um
paint via1
box values 85.060um 20.030um 85.320um 20.290um
paint via1
box values 87.350um 20.030um 87.610um 20.290um
paint via1
box values 74.755um 12.900um 75.015um 13.160um
paint via1
box values 77.045um 13.360um 77.305um 13.620um
paint via1
box values 79.335um 12.900um 79.595um 13.160um
paint via1
box values 81.625um 13.360um 81.885um 13.620um
paint via1
box values 83.915um 12.900um 84.175um 13.160um
paint via1
box values 86.205um 13.360um 86.465um 13.620um
paint via1
box values 88.495um 12.900um 88.755um 13.160um
paint via1
box values 69.030um 27.960um 69.290um 28.220um
paint via1
box values 71.320um 27.960um 71.580um 28.220um
paint via1
box values 73.610um 27.960um 73.870um 28.220um
paint via1
box values 75.900um 27.960um 76.160um 28.220um
paint via1
box values 78.190um 27.960um 78.450um 28.220um
paint via1
box values 80.480um 27.960um 80.740um 28.220um
paint via1
box values 82.770um 27.960um 83.030um 28.220um
paint via1
box values 85.060um 27.960um 85.320um 28.220um
paint via1
box values 87.350um 27.960um 87.610um 28.220um
paint via1
box values 89.640um 27.960um 89.900um 28.220um
paint via1
box values 91.930um 27.960um 92.190um 28.220um
paint via1
box values 94.220um 27.960um 94.480um 28.220um
paint via1
box values 67.885um 20.830um 68.145um 21.090um
paint via1
box values 70.175um 21.290um 70.435um 21.550um
paint via1
box values 72.465um 20.830um 72.725um 21.090um
paint via1
box values 74.755um 21.290um 75.015um 21.550um
paint via1
box values 77.045um 20.830um 77.305um 21.090um
paint via1
box values 79.335um 21.290um 79.595um 21.550um
paint via1
box values 81.625um 20.830um 81.885um 21.090um
paint via1
box values 83.915um 21.290um 84.175um 21.550um
paint via1
box values 86.205um 20.830um 86.465um 21.090um
paint via1
box values 88.495um 21.290um 88.755um 21.550um
paint via1
box values 90.785um 20.830um 91.045um 21.090um
paint via1
box values 93.075um 21.290um 93.335um 21.550um
paint via1
box values 95.365um 20.830um 95.625um 21.090um
paint via1
box values 76.665um 35.890um 76.925um 36.150um
paint via1
box values 77.955um 35.890um 78.215um 36.150um
paint via1
box values 79.245um 35.890um 79.505um 36.150um
paint via1
box values 80.535um 35.890um 80.795um 36.150um
paint via1
box values 76.020um 28.760um 76.280um 29.020um
paint via1
box values 77.310um 29.220um 77.570um 29.480um
paint via1
box values 78.600um 28.760um 78.860um 29.020um
paint via1
box values 79.890um 29.220um 80.150um 29.480um
paint via1
box values 81.180um 28.760um 81.440um 29.020um
paint via1
box values 82.715um 35.890um 82.975um 36.150um
paint via1
box values 84.005um 35.890um 84.265um 36.150um
paint via1
box values 85.295um 35.890um 85.555um 36.150um
paint via1
box values 86.585um 35.890um 86.845um 36.150um
paint via1
box values 82.070um 29.220um 82.330um 29.480um
paint via1
box values 83.360um 28.760um 83.620um 29.020um
paint via1
box values 84.650um 29.220um 84.910um 29.480um
paint via1
box values 85.940um 28.760um 86.200um 29.020um
paint via1
box values 87.230um 29.220um 87.490um 29.480um
paint via1
box values 69.030um 43.820um 69.290um 44.080um
paint via1
box values 71.320um 43.820um 71.580um 44.080um
paint via1
box values 73.610um 43.820um 73.870um 44.080um
paint via1
box values 75.900um 43.820um 76.160um 44.080um
paint via1
box values 78.190um 43.820um 78.450um 44.080um
paint via1
box values 80.480um 43.820um 80.740um 44.080um
paint via1
box values 82.770um 43.820um 83.030um 44.080um
paint via1
box values 85.060um 43.820um 85.320um 44.080um
paint via1
box values 87.350um 43.820um 87.610um 44.080um
paint via1
box values 89.640um 43.820um 89.900um 44.080um
paint via1
box values 91.930um 43.820um 92.190um 44.080um
paint via1
box values 94.220um 43.820um 94.480um 44.080um
paint via1
box values 67.885um 36.690um 68.145um 36.950um
paint via1
box values 70.175um 37.150um 70.435um 37.410um
paint via1
box values 72.465um 36.690um 72.725um 36.950um
paint via1
box values 74.755um 37.150um 75.015um 37.410um
paint via1
box values 77.045um 36.690um 77.305um 36.950um
paint via1
box values 79.335um 37.150um 79.595um 37.410um
paint via1
box values 81.625um 36.690um 81.885um 36.950um
paint via1
box values 83.915um 37.150um 84.175um 37.410um
paint via1
box values 86.205um 36.690um 86.465um 36.950um
paint via1
box values 88.495um 37.150um 88.755um 37.410um
paint via1
box values 90.785um 36.690um 91.045um 36.950um
paint via1
box values 93.075um 37.150um 93.335um 37.410um
paint via1
box values 95.365um 36.690um 95.625um 36.950um
paint via1
box values 74.675um 55.300um 74.935um 55.560um
paint via1
box values 73.530um 44.620um 73.790um 44.880um
paint via1
box values 75.820um 45.540um 76.080um 45.800um
paint via1
box values 77.855um 55.300um 78.115um 55.560um
paint via1
box values 76.710um 46.000um 76.970um 46.260um
paint via1
box values 79.000um 45.540um 79.260um 45.800um
paint via1
box values 81.035um 56.680um 81.295um 56.940um
paint via1
box values 79.890um 44.620um 80.150um 44.880um
paint via1
box values 82.180um 44.620um 82.440um 44.880um
paint via1
box values 84.215um 55.300um 84.475um 55.560um
paint via1
box values 83.070um 46.000um 83.330um 46.260um
paint via1
box values 85.360um 44.620um 85.620um 44.880um
paint via1
box values 86.895um 56.220um 87.155um 56.480um
paint via1
box values 86.250um 45.080um 86.510um 45.340um
paint via1
box values 87.540um 44.620um 87.800um 44.880um
paint via1
box values 89.075um 55.300um 89.335um 55.560um
paint via1
box values 88.430um 44.620um 88.690um 44.880um
paint via1
box values 89.720um 45.540um 89.980um 45.800um
paint via1
box values 4.385um 66.780um 4.645um 67.040um
paint via1
box values 3.740um 57.480um 4.000um 57.740um
paint via1
box values 5.030um 57.480um 5.290um 57.740um
paint via1
box values 6.565um 67.240um 6.825um 67.500um
paint via1
box values 7.855um 67.240um 8.115um 67.500um
paint via1
box values 9.145um 67.240um 9.405um 67.500um
paint via1
box values 10.435um 67.240um 10.695um 67.500um
paint via1
box values 5.920um 57.940um 6.180um 58.200um
paint via1
box values 7.210um 58.400um 7.470um 58.660um
paint via1
box values 8.500um 57.940um 8.760um 58.200um
paint via1
box values 9.790um 58.400um 10.050um 58.660um
paint via1
box values 11.080um 57.940um 11.340um 58.200um
paint via1
box values 12.615um 67.700um 12.875um 67.960um
paint via1
box values 13.905um 67.700um 14.165um 67.960um
paint via1
box values 15.195um 67.700um 15.455um 67.960um
paint via1
box values 16.485um 67.700um 16.745um 67.960um
paint via1
box values 11.970um 58.860um 12.230um 59.120um
paint via1
box values 13.260um 59.320um 13.520um 59.580um
paint via1
box values 14.550um 58.860um 14.810um 59.120um
paint via1
box values 15.840um 59.320um 16.100um 59.580um
paint via1
box values 17.130um 58.860um 17.390um 59.120um
paint via1
box values 18.665um 67.240um 18.925um 67.500um
paint via1
box values 19.955um 67.240um 20.215um 67.500um
paint via1
box values 21.245um 67.240um 21.505um 67.500um
paint via1
box values 22.535um 67.240um 22.795um 67.500um
paint via1
box values 18.020um 57.940um 18.280um 58.200um
paint via1
box values 19.310um 58.400um 19.570um 58.660um
paint via1
box values 20.600um 57.940um 20.860um 58.200um
paint via1
box values 21.890um 58.400um 22.150um 58.660um
paint via1
box values 23.180um 57.940um 23.440um 58.200um
paint via1
box values 24.715um 66.780um 24.975um 67.040um
paint via1
box values 24.070um 57.480um 24.330um 57.740um
paint via1
box values 25.360um 57.480um 25.620um 57.740um
paint via1
box values 26.895um 66.780um 27.155um 67.040um
paint via1
box values 26.250um 57.480um 26.510um 57.740um
paint via1
box values 27.540um 57.480um 27.800um 57.740um
paint via1
box values 2.450um 77.010um 2.710um 77.270um
paint via1
box values 1.805um 68.500um 2.065um 68.760um
paint via1
box values 3.095um 68.500um 3.355um 68.760um
paint via1
box values 4.630um 77.470um 4.890um 77.730um
paint via1
box values 5.920um 77.470um 6.180um 77.730um
paint via1
box values 7.210um 77.470um 7.470um 77.730um
paint via1
box values 8.500um 77.470um 8.760um 77.730um
paint via1
box values 3.985um 68.960um 4.245um 69.220um
paint via1
box values 5.275um 69.420um 5.535um 69.680um
paint via1
box values 6.565um 68.960um 6.825um 69.220um
paint via1
box values 7.855um 69.420um 8.115um 69.680um
paint via1
box values 9.145um 68.960um 9.405um 69.220um
paint via1
box values 10.680um 77.930um 10.940um 78.190um
paint via1
box values 11.970um 77.930um 12.230um 78.190um
paint via1
box values 13.260um 77.930um 13.520um 78.190um
paint via1
box values 14.550um 77.930um 14.810um 78.190um
paint via1
box values 10.035um 68.960um 10.295um 69.220um
paint via1
box values 11.325um 69.880um 11.585um 70.140um
paint via1
box values 12.615um 68.960um 12.875um 69.220um
paint via1
box values 13.905um 69.880um 14.165um 70.140um
paint via1
box values 15.195um 68.960um 15.455um 69.220um
paint via1
box values 16.730um 77.470um 16.990um 77.730um
paint via1
box values 18.020um 77.470um 18.280um 77.730um
paint via1
box values 19.310um 77.470um 19.570um 77.730um
paint via1
box values 20.600um 77.470um 20.860um 77.730um
paint via1
box values 16.085um 69.880um 16.345um 70.140um
paint via1
box values 17.375um 70.340um 17.635um 70.600um
paint via1
box values 18.665um 69.880um 18.925um 70.140um
paint via1
box values 19.955um 70.340um 20.215um 70.600um
paint via1
box values 21.245um 69.880um 21.505um 70.140um
paint via1
box values 22.780um 77.470um 23.040um 77.730um
paint via1
box values 24.070um 77.470um 24.330um 77.730um
paint via1
box values 25.360um 77.470um 25.620um 77.730um
paint via1
box values 26.650um 77.470um 26.910um 77.730um
paint via1
box values 22.135um 68.960um 22.395um 69.220um
paint via1
box values 23.425um 69.420um 23.685um 69.680um
paint via1
box values 24.715um 68.960um 24.975um 69.220um
paint via1
box values 26.005um 69.420um 26.265um 69.680um
paint via1
box values 27.295um 68.960um 27.555um 69.220um
paint via1
box values 28.830um 77.010um 29.090um 77.270um
paint via1
box values 28.185um 68.500um 28.445um 68.760um
paint via1
box values 29.475um 68.500um 29.735um 68.760um
paint via1
box values 4.385um 88.030um 4.645um 88.290um
paint via1
box values 3.740um 78.730um 4.000um 78.990um
paint via1
box values 5.030um 78.730um 5.290um 78.990um
paint via1
box values 6.565um 88.030um 6.825um 88.290um
paint via1
box values 5.920um 78.730um 6.180um 78.990um
paint via1
box values 7.210um 78.730um 7.470um 78.990um
paint via1
box values 8.745um 88.490um 9.005um 88.750um
paint via1
box values 10.035um 88.490um 10.295um 88.750um
paint via1
box values 11.325um 88.490um 11.585um 88.750um
paint via1
box values 12.615um 88.490um 12.875um 88.750um
paint via1
box values 8.100um 79.190um 8.360um 79.450um
paint via1
box values 9.390um 79.650um 9.650um 79.910um
paint via1
box values 10.680um 79.190um 10.940um 79.450um
paint via1
box values 11.970um 79.650um 12.230um 79.910um
paint via1
box values 13.260um 79.190um 13.520um 79.450um
paint via1
box values 14.795um 89.410um 15.055um 89.670um
paint via1
box values 16.085um 89.410um 16.345um 89.670um
paint via1
box values 17.375um 89.410um 17.635um 89.670um
paint via1
box values 18.665um 89.410um 18.925um 89.670um
paint via1
box values 14.150um 80.110um 14.410um 80.370um
paint via1
box values 15.440um 80.570um 15.700um 80.830um
paint via1
box values 16.730um 80.110um 16.990um 80.370um
paint via1
box values 18.020um 80.570um 18.280um 80.830um
paint via1
box values 19.310um 80.110um 19.570um 80.370um
paint via1
box values 20.845um 88.490um 21.105um 88.750um
paint via1
box values 22.135um 88.490um 22.395um 88.750um
paint via1
box values 23.425um 88.490um 23.685um 88.750um
paint via1
box values 24.715um 88.490um 24.975um 88.750um
paint via1
box values 20.200um 79.190um 20.460um 79.450um
paint via1
box values 21.490um 79.650um 21.750um 79.910um
paint via1
box values 22.780um 79.190um 23.040um 79.450um
paint via1
box values 24.070um 79.650um 24.330um 79.910um
paint via1
box values 25.360um 79.190um 25.620um 79.450um
paint via1
box values 26.895um 88.030um 27.155um 88.290um
paint via1
box values 26.250um 78.730um 26.510um 78.990um
paint via1
box values 27.540um 78.730um 27.800um 78.990um
paint via1
box values 33.905um 57.480um 34.165um 57.740um
paint via1
box values 33.905um 88.030um 34.165um 88.290um
paint via1
box values 35.915um 57.940um 36.175um 58.200um
paint via1
box values 35.915um 88.950um 36.175um 89.210um
paint via1
box values 37.925um 57.940um 38.185um 58.200um
paint via1
box values 37.925um 88.490um 38.185um 88.750um
paint via1
box values 39.935um 57.940um 40.195um 58.200um
paint via1
box values 39.935um 89.410um 40.195um 89.670um
paint via1
box values 41.945um 58.400um 42.205um 58.660um
paint via1
box values 41.945um 88.490um 42.205um 88.750um
paint via1
box values 43.955um 58.400um 44.215um 58.660um
paint via1
box values 43.955um 88.490um 44.215um 88.750um
paint via1
box values 45.965um 58.400um 46.225um 58.660um
paint via1
box values 45.965um 88.490um 46.225um 88.750um
paint via1
box values 47.975um 57.940um 48.235um 58.200um
paint via1
box values 47.975um 88.490um 48.235um 88.750um
paint via1
box values 49.985um 58.400um 50.245um 58.660um
paint via1
box values 49.985um 88.950um 50.245um 89.210um
paint via1
box values 51.995um 57.940um 52.255um 58.200um
paint via1
box values 51.995um 88.950um 52.255um 89.210um
paint via1
box values 54.005um 58.400um 54.265um 58.660um
paint via1
box values 54.005um 88.490um 54.265um 88.750um
paint via1
box values 56.015um 57.940um 56.275um 58.200um
paint via1
box values 56.015um 88.490um 56.275um 88.750um
paint via1
box values 58.025um 57.940um 58.285um 58.200um
paint via1
box values 58.025um 88.490um 58.285um 88.750um
paint via1
box values 60.035um 57.940um 60.295um 58.200um
paint via1
box values 60.035um 88.490um 60.295um 88.750um
paint via1
box values 62.045um 58.400um 62.305um 58.660um
paint via1
box values 62.045um 88.950um 62.305um 89.210um
paint via1
box values 64.055um 57.940um 64.315um 58.200um
paint via1
box values 64.055um 88.490um 64.315um 88.750um
paint via1
box values 66.065um 57.940um 66.325um 58.200um
paint via1
box values 66.065um 88.490um 66.325um 88.750um
paint via1
box values 68.075um 57.940um 68.335um 58.200um
paint via1
box values 68.075um 88.490um 68.335um 88.750um
paint via1
box values 70.085um 59.320um 70.345um 59.580um
paint via1
box values 70.085um 88.950um 70.345um 89.210um
paint via1
box values 72.095um 57.940um 72.355um 58.200um
paint via1
box values 72.095um 88.490um 72.355um 88.750um
paint via1
box values 74.105um 58.860um 74.365um 59.120um
paint via1
box values 74.105um 88.490um 74.365um 88.750um
paint via1
box values 76.115um 57.480um 76.375um 57.740um
paint via1
box values 76.115um 88.030um 76.375um 88.290um
paint via1
box values 4.460um 100.080um 4.720um 100.340um
paint via1
box values 2.315um 90.210um 2.575um 90.470um
paint via1
box values 6.605um 90.210um 6.865um 90.470um
paint via1
box values 10.000um 100.540um 10.260um 100.800um
paint via1
box values 14.290um 100.540um 14.550um 100.800um
paint via1
box values 18.580um 100.540um 18.840um 100.800um
paint via1
box values 7.855um 90.670um 8.115um 90.930um
paint via1
box values 12.145um 90.210um 12.405um 90.470um
paint via1
box values 16.435um 90.670um 16.695um 90.930um
paint via1
box values 20.725um 90.210um 20.985um 90.470um
paint via1
box values 24.120um 100.540um 24.380um 100.800um
paint via1
box values 28.410um 100.540um 28.670um 100.800um
paint via1
box values 32.700um 100.540um 32.960um 100.800um
paint via1
box values 21.975um 91.130um 22.235um 91.390um
paint via1
box values 26.265um 90.210um 26.525um 90.470um
paint via1
box values 30.555um 91.130um 30.815um 91.390um
paint via1
box values 34.845um 90.210um 35.105um 90.470um
paint via1
box values 36.740um 100.540um 37.000um 100.800um
paint via1
box values 36.095um 90.670um 36.355um 90.930um
paint via1
box values 37.385um 90.210um 37.645um 90.470um
paint via1
box values 39.280um 100.080um 39.540um 100.340um
paint via1
box values 38.635um 90.210um 38.895um 90.470um
paint via1
box values 39.925um 90.210um 40.185um 90.470um
paint via1
box values 2.960um 109.500um 3.220um 109.760um
paint via1
box values 2.315um 101.340um 2.575um 101.600um
paint via1
box values 3.605um 101.340um 3.865um 101.600um
paint via1
box values 5.500um 109.960um 5.760um 110.220um
paint via1
box values 4.855um 101.800um 5.115um 102.060um
paint via1
box values 6.145um 101.340um 6.405um 101.600um
paint via1
box values 9.540um 110.420um 9.800um 110.680um
paint via1
box values 13.830um 110.420um 14.090um 110.680um
paint via1
box values 18.120um 110.420um 18.380um 110.680um
paint via1
box values 7.395um 102.260um 7.655um 102.520um
paint via1
box values 11.685um 101.340um 11.945um 101.600um
paint via1
box values 15.975um 102.260um 16.235um 102.520um
paint via1
box values 20.265um 101.340um 20.525um 101.600um
paint via1
box values 23.660um 110.420um 23.920um 110.680um
paint via1
box values 27.950um 110.420um 28.210um 110.680um
paint via1
box values 32.240um 110.420um 32.500um 110.680um
paint via1
box values 21.515um 101.800um 21.775um 102.060um
paint via1
box values 25.805um 101.340um 26.065um 101.600um
paint via1
box values 30.095um 101.800um 30.355um 102.060um
paint via1
box values 34.385um 101.340um 34.645um 101.600um
paint via1
box values 37.780um 109.500um 38.040um 109.760um
paint via1
box values 35.635um 101.340um 35.895um 101.600um
paint via1
box values 39.925um 101.340um 40.185um 101.600um
paint via1
box values 4.460um 119.380um 4.720um 119.640um
paint via1
box values 2.315um 111.220um 2.575um 111.480um
paint via1
box values 6.605um 111.220um 6.865um 111.480um
paint via1
box values 10.000um 119.840um 10.260um 120.100um
paint via1
box values 14.290um 119.840um 14.550um 120.100um
paint via1
box values 18.580um 119.840um 18.840um 120.100um
paint via1
box values 7.855um 111.680um 8.115um 111.940um
paint via1
box values 12.145um 111.220um 12.405um 111.480um
paint via1
box values 16.435um 111.680um 16.695um 111.940um
paint via1
box values 20.725um 111.220um 20.985um 111.480um
paint via1
box values 24.120um 119.840um 24.380um 120.100um
paint via1
box values 28.410um 119.840um 28.670um 120.100um
paint via1
box values 32.700um 119.840um 32.960um 120.100um
paint via1
box values 21.975um 112.140um 22.235um 112.400um
paint via1
box values 26.265um 111.220um 26.525um 111.480um
paint via1
box values 30.555um 112.140um 30.815um 112.400um
paint via1
box values 34.845um 111.220um 35.105um 111.480um
paint via1
box values 36.740um 119.840um 37.000um 120.100um
paint via1
box values 36.095um 111.680um 36.355um 111.940um
paint via1
box values 37.385um 111.220um 37.645um 111.480um
paint via1
box values 39.280um 119.380um 39.540um 119.640um
paint via1
box values 38.635um 111.220um 38.895um 111.480um
paint via1
box values 39.925um 111.220um 40.185um 111.480um
paint via1
box values 2.960um 129.590um 3.220um 129.850um
paint via1
box values 2.315um 120.640um 2.575um 120.900um
paint via1
box values 3.605um 120.640um 3.865um 120.900um
paint via1
box values 5.500um 130.050um 5.760um 130.310um
paint via1
box values 4.855um 121.100um 5.115um 121.360um
paint via1
box values 6.145um 120.640um 6.405um 120.900um
paint via1
box values 9.540um 130.510um 9.800um 130.770um
paint via1
box values 13.830um 130.510um 14.090um 130.770um
paint via1
box values 18.120um 130.510um 18.380um 130.770um
paint via1
box values 7.395um 121.560um 7.655um 121.820um
paint via1
box values 11.685um 120.640um 11.945um 120.900um
paint via1
box values 15.975um 121.560um 16.235um 121.820um
paint via1
box values 20.265um 120.640um 20.525um 120.900um
paint via1
box values 23.660um 130.510um 23.920um 130.770um
paint via1
box values 27.950um 130.510um 28.210um 130.770um
paint via1
box values 32.240um 130.510um 32.500um 130.770um
paint via1
box values 21.515um 121.100um 21.775um 121.360um
paint via1
box values 25.805um 120.640um 26.065um 120.900um
paint via1
box values 30.095um 121.100um 30.355um 121.360um
paint via1
box values 34.385um 120.640um 34.645um 120.900um
paint via1
box values 37.780um 129.590um 38.040um 129.850um
paint via1
box values 35.635um 120.640um 35.895um 120.900um
paint via1
box values 39.925um 120.640um 40.185um 120.900um
paint via1
box values 46.960um 100.080um 47.220um 100.340um
paint via1
box values 51.250um 100.080um 51.510um 100.340um
paint via1
box values 55.540um 100.080um 55.800um 100.340um
paint via1
box values 44.815um 91.590um 45.075um 91.850um
paint via1
box values 49.105um 90.210um 49.365um 90.470um
paint via1
box values 53.395um 91.590um 53.655um 91.850um
paint via1
box values 57.685um 90.210um 57.945um 90.470um
paint via1
box values 61.080um 100.080um 61.340um 100.340um
paint via1
box values 65.370um 100.080um 65.630um 100.340um
paint via1
box values 69.660um 100.080um 69.920um 100.340um
paint via1
box values 58.935um 91.590um 59.195um 91.850um
paint via1
box values 63.225um 90.210um 63.485um 90.470um
paint via1
box values 67.515um 91.590um 67.775um 91.850um
paint via1
box values 71.805um 90.210um 72.065um 90.470um
paint via1
box values 54.020um 108.580um 54.280um 108.840um
paint via1
box values 58.310um 108.580um 58.570um 108.840um
paint via1
box values 62.600um 108.580um 62.860um 108.840um
paint via1
box values 51.875um 100.880um 52.135um 101.140um
paint via1
box values 56.165um 101.340um 56.425um 101.600um
paint via1
box values 60.455um 100.880um 60.715um 101.140um
paint via1
box values 64.745um 101.340um 65.005um 101.600um
paint via1
box values 56.375um 116.750um 56.635um 117.010um
paint via1
box values 57.665um 116.750um 57.925um 117.010um
paint via1
box values 58.955um 116.750um 59.215um 117.010um
paint via1
box values 60.245um 116.750um 60.505um 117.010um
paint via1
box values 55.730um 109.380um 55.990um 109.640um
paint via1
box values 57.020um 109.840um 57.280um 110.100um
paint via1
box values 58.310um 109.380um 58.570um 109.640um
paint via1
box values 59.600um 109.840um 59.860um 110.100um
paint via1
box values 60.890um 109.380um 61.150um 109.640um
paint via1
box values 52.065um 129.590um 52.325um 129.850um
paint via1
box values 53.355um 129.590um 53.615um 129.850um
paint via1
box values 54.645um 129.590um 54.905um 129.850um
paint via1
box values 55.935um 129.590um 56.195um 129.850um
paint via1
box values 51.420um 117.550um 51.680um 117.810um
paint via1
box values 52.710um 118.010um 52.970um 118.270um
paint via1
box values 54.000um 117.550um 54.260um 117.810um
paint via1
box values 55.290um 118.010um 55.550um 118.270um
paint via1
box values 56.580um 117.550um 56.840um 117.810um
paint via1
box values 58.475um 130.510um 58.735um 130.770um
paint via1
box values 57.830um 117.550um 58.090um 117.810um
paint via1
box values 59.120um 117.550um 59.380um 117.810um
paint via1
box values 61.015um 130.050um 61.275um 130.310um
paint via1
box values 60.370um 118.470um 60.630um 118.730um
paint via1
box values 61.660um 117.550um 61.920um 117.810um
paint via1
box values 64.055um 129.590um 64.315um 129.850um
paint via1
box values 62.910um 118.010um 63.170um 118.270um
paint via1
box values 65.200um 117.550um 65.460um 117.810um
paint via1
box values 1.015um 1.420um 1.275um 1.680um
paint via1
box values 64.805um 1.420um 65.065um 1.680um
paint via1
box values 67.095um 1.420um 67.355um 1.680um
paint via1
box values 96.155um 1.420um 96.415um 1.680um
paint via1
box values 1.015um 57.480um 1.275um 57.740um
paint via1
box values 30.265um 57.480um 30.525um 57.740um
paint via1
box values 32.555um 57.480um 32.815um 57.740um
paint via1
box values 77.465um 57.480um 77.725um 57.740um
paint via1
box values 1.345um 90.210um 1.605um 90.470um
paint via1
box values 40.895um 90.210um 41.155um 90.470um
paint via1
box values 43.845um 90.210um 44.105um 90.470um
paint via1
box values 72.775um 90.210um 73.035um 90.470um
paint via1
box values 80.060um 44.610um 80.340um 44.890um
paint via2
box values 80.060um 4.170um 80.340um 4.450um
paint via2
box values 57.660um 117.540um 57.940um 117.820um
paint via2
box values 57.660um 130.500um 57.940um 130.780um
paint via2
box values 58.460um 4.170um 58.740um 4.450um
paint via2
box values 58.460um 130.500um 58.740um 130.780um
paint via2
box values 18.460um 69.870um 18.740um 70.150um
paint via2
box values 18.460um 79.180um 18.740um 79.460um
paint via2
box values 18.460um 57.930um 18.740um 58.210um
paint via2
box values 17.660um 2.790um 17.940um 3.070um
paint via2
box values 17.660um 57.930um 17.940um 58.210um
paint via2
box values 15.260um 68.950um 15.540um 69.230um
paint via2
box values 15.260um 80.100um 15.540um 80.380um
paint via2
box values 15.260um 58.850um 15.540um 59.130um
paint via2
box values 14.460um 2.330um 14.740um 2.610um
paint via2
box values 14.460um 58.850um 14.740um 59.130um
paint via2
box values 34.460um 12.550um 34.740um 12.830um
paint via2
box values 34.460um 21.400um 34.740um 21.680um
paint via2
box values 34.460um 22.660um 34.740um 22.940um
paint via2
box values 34.460um 29.790um 34.740um 30.070um
paint via2
box values 34.460um 38.180um 34.740um 38.460um
paint via2
box values 34.460um 46.570um 34.740um 46.850um
paint via2
box values 34.460um 55.750um 34.740um 56.030um
paint via2
box values 82.460um 12.090um 82.740um 12.370um
paint via2
box values 82.460um 20.020um 82.740um 20.300um
paint via2
box values 82.460um 27.950um 82.740um 28.230um
paint via2
box values 82.460um 43.810um 82.740um 44.090um
paint via2
box values 82.460um 55.750um 82.740um 56.030um
paint via2
box values 35.260um 55.750um 35.540um 56.030um
paint via2
box values 16.860um 67.690um 17.140um 67.970um
paint via2
box values 16.860um 77.460um 17.140um 77.740um
paint via2
box values 16.860um 89.400um 17.140um 89.680um
paint via2
box values 16.060um 89.400um 16.340um 89.680um
paint via2
box values 12.860um 67.230um 13.140um 67.510um
paint via2
box values 12.860um 77.920um 13.140um 78.200um
paint via2
box values 12.860um 88.480um 13.140um 88.760um
paint via2
box values 12.060um 88.480um 12.340um 88.760um
paint via2
box values 53.660um 117.540um 53.940um 117.820um
paint via2
box values 53.660um 92.040um 53.940um 92.320um
paint via2
box values 77.660um 2.790um 77.940um 3.070um
paint via2
box values 77.660um 56.670um 77.940um 56.950um
paint via2
box values 77.660um 92.040um 77.940um 92.320um
paint via2
box values 57.660um 109.370um 57.940um 109.650um
paint via2
box values 57.660um 91.120um 57.940um 91.400um
paint via2
box values 73.660um 3.710um 73.940um 3.990um
paint via2
box values 73.660um 55.290um 73.940um 55.570um
paint via2
box values 73.660um 91.120um 73.940um 91.400um
paint via2
box values 59.260um 109.830um 59.540um 110.110um
paint via2
box values 59.260um 90.660um 59.540um 90.940um
paint via2
box values 21.660um 102.250um 21.940um 102.530um
paint via2
box values 21.660um 112.130um 21.940um 112.410um
paint via2
box values 21.660um 121.090um 21.940um 121.370um
paint via2
box values 21.660um 90.660um 21.940um 90.940um
paint via2
box values 55.260um 118.000um 55.540um 118.280um
paint via2
box values 55.260um 91.120um 55.540um 91.400um
paint via2
box values 16.860um 101.790um 17.140um 102.070um
paint via2
box values 16.860um 111.670um 17.140um 111.950um
paint via2
box values 16.860um 121.550um 17.140um 121.830um
paint via2
box values 16.860um 91.120um 17.140um 91.400um
paint via2
box values 37.660um 13.810um 37.940um 14.090um
paint via2
box values 37.660um 39.440um 37.940um 39.720um
paint via2
box values 37.660um 47.830um 37.940um 48.110um
paint via2
box values 37.660um 1.870um 37.940um 2.150um
paint via2
box values 21.660um 79.640um 21.940um 79.920um
paint via2
box values 21.660um 58.390um 21.940um 58.670um
paint via2
box values 20.860um 1.870um 21.140um 2.150um
paint via2
box values 20.860um 58.390um 21.140um 58.670um
paint via2
box values 20.860um 89.400um 21.140um 89.680um
paint via2
box values 28.060um 14.270um 28.340um 14.550um
paint via2
box values 28.060um 39.440um 28.340um 39.720um
paint via2
box values 28.060um 47.830um 28.340um 48.110um
paint via2
box values 28.060um 3.710um 28.340um 3.990um
paint via2
box values 19.260um 69.410um 19.540um 69.690um
paint via2
box values 19.260um 80.560um 19.540um 80.840um
paint via2
box values 19.260um 59.310um 19.540um 59.590um
paint via2
box values 42.460um 3.710um 42.740um 3.990um
paint via2
box values 42.460um 59.310um 42.740um 59.590um
paint via2
box values 18.460um 22.660um 18.740um 22.940um
paint via2
box values 18.460um 3.250um 18.740um 3.530um
paint via2
box values 13.660um 69.870um 13.940um 70.150um
paint via2
box values 13.660um 88.940um 13.940um 89.220um
paint via2
box values 20.060um 3.250um 20.340um 3.530um
paint via2
box values 20.060um 88.940um 20.340um 89.220um
paint via2
box values 33.660um 31.050um 33.940um 31.330um
paint via2
box values 33.660um 4.170um 33.940um 4.450um
paint via2
box values 22.460um 70.330um 22.740um 70.610um
paint via2
box values 22.460um 58.850um 22.740um 59.130um
paint via2
box values 32.860um 4.170um 33.140um 4.450um
paint via2
box values 32.860um 58.850um 33.140um 59.130um
paint via2
box values 79.260um 45.530um 79.540um 45.810um
paint via2
box values 79.260um 2.330um 79.540um 2.610um
paint via2
box values 84.060um 12.890um 84.340um 13.170um
paint via2
box values 84.060um 44.610um 84.340um 44.890um
paint via2
box values 83.260um 45.990um 83.540um 46.270um
paint via2
box values 83.260um 4.630um 83.540um 4.910um
paint via2
box values 60.060um 118.460um 60.340um 118.740um
paint via2
box values 60.060um 130.040um 60.340um 130.320um
paint via2
box values 36.860um 100.530um 37.140um 100.810um
paint via2
box values 36.860um 109.950um 37.140um 110.230um
paint via2
box values 36.860um 119.830um 37.140um 120.110um
paint via2
box values 36.860um 130.040um 37.140um 130.320um
paint via2
box values 60.860um 4.630um 61.140um 4.910um
paint via2
box values 60.860um 130.040um 61.140um 130.320um
paint via2
box values 75.260um 12.090um 75.540um 12.370um
paint via2
box values 75.260um 45.070um 75.540um 45.350um
paint via2
box values 75.260um 56.210um 75.540um 56.490um
paint via2
box values 60.060um 100.870um 60.340um 101.150um
paint via2
box values 60.060um 90.660um 60.340um 90.940um
paint via2
box values 74.460um 56.210um 74.740um 56.490um
paint via2
box values 74.460um 90.660um 74.740um 90.940um
paint via2
box values 88.060um 44.610um 88.340um 44.890um
paint via2
box values 88.060um 55.290um 88.340um 55.570um
paint via2
box values 81.660um 36.680um 81.940um 36.960um
paint via2
box values 81.660um 1.870um 81.940um 2.150um
paint via2
box values 59.260um 116.740um 59.540um 117.020um
paint via2
box values 59.260um 118.000um 59.540um 118.280um
paint via2
box values 59.260um 129.580um 59.540um 129.860um
paint via2
box values 56.060um 1.870um 56.340um 2.150um
paint via2
box values 56.060um 129.580um 56.340um 129.860um
paint via2
box values 61.660um 101.330um 61.940um 101.610um
paint via2
box values 61.660um 117.540um 61.940um 117.820um
paint via2
box values 61.660um 90.200um 61.940um 90.480um
paint via2
box values 20.860um 100.070um 21.140um 100.350um
paint via2
box values 20.860um 101.330um 21.140um 101.610um
paint via2
box values 20.860um 109.490um 21.140um 109.770um
paint via2
box values 20.860um 111.210um 21.140um 111.490um
paint via2
box values 20.860um 119.370um 21.140um 119.650um
paint via2
box values 20.860um 120.630um 21.140um 120.910um
paint via2
box values 20.860um 90.200um 21.140um 90.480um
paint via2
box values 37.660um 90.200um 37.940um 90.480um
paint via2
box values 37.660um 129.580um 37.940um 129.860um
paint via2
box values 80.860um 20.820um 81.140um 21.100um
paint via2
box values 80.860um 3.250um 81.140um 3.530um
paint via2
box values 56.860um 100.070um 57.140um 100.350um
paint via2
box values 56.860um 108.570um 57.140um 108.850um
paint via2
box values 56.860um 91.580um 57.140um 91.860um
paint via2
box values 23.260um 100.530um 23.540um 100.810um
paint via2
box values 23.260um 110.410um 23.540um 110.690um
paint via2
box values 23.260um 119.830um 23.540um 120.110um
paint via2
box values 23.260um 91.580um 23.540um 91.860um
paint via2
box values 27.260um 3.250um 27.540um 3.530um
paint via2
box values 27.260um 91.580um 27.540um 91.860um
paint via2
box values 27.260um 130.500um 27.540um 130.780um
paint via2
box values 84.860um 29.210um 85.140um 29.490um
paint via2
box values 84.860um 35.880um 85.140um 36.160um
paint via2
box values 78.460um 28.750um 78.740um 29.030um
paint via2
box values 78.460um 35.880um 78.740um 36.160um
paint via2
box values 78.460um 55.290um 78.740um 55.570um
paint via2
box values 76.860um 55.290um 77.140um 55.570um
paint via2
box values 76.860um 91.580um 77.140um 91.860um
paint via2
box values 30.460um 12.090um 30.740um 12.370um
paint via2
box values 30.460um 13.350um 30.740um 13.630um
paint via2
box values 30.460um 20.940um 30.740um 21.220um
paint via2
box values 30.460um 22.200um 30.740um 22.480um
paint via2
box values 30.460um 29.330um 30.740um 29.610um
paint via2
box values 30.460um 30.590um 30.740um 30.870um
paint via2
box values 30.460um 37.720um 30.740um 38.000um
paint via2
box values 30.460um 38.980um 30.740um 39.260um
paint via2
box values 30.460um 46.110um 30.740um 46.390um
paint via2
box values 30.460um 47.370um 30.740um 47.650um
paint via2
box values 30.460um 1.410um 30.740um 1.690um
paint via2
box values 85.660um 13.350um 85.940um 13.630um
paint via2
box values 85.660um 21.280um 85.940um 21.560um
paint via2
box values 85.660um 28.750um 85.940um 29.030um
paint via2
box values 85.660um 37.140um 85.940um 37.420um
paint via2
box values 85.660um 45.530um 85.940um 45.810um
paint via2
box values 85.660um 1.410um 85.940um 1.690um
paint via2
box values 7.260um 66.770um 7.540um 67.050um
paint via2
box values 7.260um 68.490um 7.540um 68.770um
paint via2
box values 7.260um 77.000um 7.540um 77.280um
paint via2
box values 7.260um 78.720um 7.540um 79.000um
paint via2
box values 7.260um 57.470um 7.540um 57.750um
paint via2
box values 29.660um 1.410um 29.940um 1.690um
paint via2
box values 29.660um 55.290um 29.940um 55.570um
paint via2
box values 29.660um 57.470um 29.940um 57.750um
paint via2
box values 29.660um 88.020um 29.940um 88.300um
paint via2

box values 35.200um 0.000um 35.600um 0.600um
label ibias c metal3
port make 7
box values 16.000um 131.590um 16.400um 132.190um
label inn c metal3
port make 4
box values 12.000um 131.590um 12.400um 132.190um
label inp c metal3
port make 3
box values 77.600um 0.000um 78.000um 0.600um
label outn c metal3
port make 6
box values 73.600um 0.000um 74.000um 0.600um
label outp c metal3
port make 5
box values 37.600um 131.590um 38.000um 132.190um
label vdda c metal3
port make 1
box values 29.600um 0.000um 30.000um 0.600um
label vss c metal3
port make 2

gds write [file join $root build/gds/vi_converter.gds]
quit -noprompt
