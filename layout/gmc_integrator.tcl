# gmc_integrator layout, written by arrhythmic_sizer
if {[file tail [pwd]] ne "magic"} {
    puts stderr "run this script from build/magic"
    exit 1
}
set root [file normalize ../..]
drc off
load gmc_integrator
box values 0 0 0 0

box values 3.120um 4.270um 3.120um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 loads_dummy0 {*}$params
box values 6.660um 4.270um 6.660um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_0 {*}$params
box values 10.200um 4.270um 10.200um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_0 {*}$params
box values 13.740um 4.270um 13.740um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_1 {*}$params
box values 17.280um 4.270um 17.280um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_1 {*}$params
box values 20.820um 4.270um 20.820um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_2 {*}$params
box values 24.360um 4.270um 24.360um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_2 {*}$params
box values 27.900um 4.270um 27.900um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpr_0 {*}$params
box values 31.440um 4.270um 31.440um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_3 {*}$params
box values 34.980um 4.270um 34.980um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_3 {*}$params
box values 38.520um 4.270um 38.520um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_4 {*}$params
box values 42.060um 4.270um 42.060um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_4 {*}$params
box values 45.600um 4.270um 45.600um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_5 {*}$params
box values 49.140um 4.270um 49.140um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_5 {*}$params
box values 52.680um 4.270um 52.680um 4.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 loads_dummy1 {*}$params
box values 3.120um 13.360um 3.120um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 loads_dummy2 {*}$params
box values 6.660um 13.360um 6.660um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_6 {*}$params
box values 10.200um 13.360um 10.200um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_6 {*}$params
box values 13.740um 13.360um 13.740um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_7 {*}$params
box values 17.280um 13.360um 17.280um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_7 {*}$params
box values 20.820um 13.360um 20.820um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_8 {*}$params
box values 24.360um 13.360um 24.360um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_8 {*}$params
box values 27.900um 13.360um 27.900um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 loads_dummy3 {*}$params
box values 31.440um 13.360um 31.440um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_9 {*}$params
box values 34.980um 13.360um 34.980um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_9 {*}$params
box values 38.520um 13.360um 38.520um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_10 {*}$params
box values 42.060um 13.360um 42.060um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_10 {*}$params
box values 45.600um 13.360um 45.600um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp2_11 {*}$params
box values 49.140um 13.360um 49.140um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mp1_11 {*}$params
box values 52.680um 13.360um 52.680um 13.360um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 loads_dummy4 {*}$params
box values 2.790um 24.490um 2.790um 24.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy0 {*}$params
box values 4.970um 24.490um 4.970um 24.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_0 {*}$params
box values 8.440um 24.490um 8.440um 24.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_0 {*}$params
box values 11.910um 24.490um 11.910um 24.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_1 {*}$params
box values 15.380um 24.490um 15.380um 24.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_1 {*}$params
box values 18.850um 24.490um 18.850um 24.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_2 {*}$params
box values 22.320um 24.490um 22.320um 24.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_2 {*}$params
box values 25.790um 24.490um 25.790um 24.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy1 {*}$params
box values 2.790um 34.260um 2.790um 34.260um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy2 {*}$params
box values 4.970um 34.260um 4.970um 34.260um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_3 {*}$params
box values 8.440um 34.260um 8.440um 34.260um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_3 {*}$params
box values 11.910um 34.260um 11.910um 34.260um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_4 {*}$params
box values 15.380um 34.260um 15.380um 34.260um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_4 {*}$params
box values 18.850um 34.260um 18.850um 34.260um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m2_5 {*}$params
box values 22.320um 34.260um 22.320um 34.260um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 m1_5 {*}$params
box values 25.790um 34.260um 25.790um 34.260um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pair_dummy3 {*}$params
box values 2.790um 45.150um 2.790um 45.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy0 {*}$params
box values 7.970um 45.150um 7.970um 45.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_0 {*}$params
box values 13.150um 45.150um 13.150um 45.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_1 {*}$params
box values 18.330um 45.150um 18.330um 45.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_2 {*}$params
box values 23.510um 45.150um 23.510um 45.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_3 {*}$params
box values 28.690um 45.150um 28.690um 45.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_4 {*}$params
box values 33.870um 45.150um 33.870um 45.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_5 {*}$params
box values 39.050um 45.150um 39.050um 45.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy1 {*}$params
box values 44.230um 45.150um 44.230um 45.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy2 {*}$params
box values 2.790um 54.000um 2.790um 54.000um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy3 {*}$params
box values 7.970um 54.000um 7.970um 54.000um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_6 {*}$params
box values 13.150um 54.000um 13.150um 54.000um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_7 {*}$params
box values 18.330um 54.000um 18.330um 54.000um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_8 {*}$params
box values 23.510um 54.000um 23.510um 54.000um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mb_0 {*}$params
box values 28.690um 54.000um 28.690um 54.000um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_9 {*}$params
box values 33.870um 54.000um 33.870um 54.000um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_10 {*}$params
box values 39.050um 54.000um 39.050um 54.000um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_11 {*}$params
box values 44.230um 54.000um 44.230um 54.000um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy4 {*}$params
box values 2.790um 62.850um 2.790um 62.850um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy5 {*}$params
box values 7.970um 62.850um 7.970um 62.850um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_12 {*}$params
box values 13.150um 62.850um 13.150um 62.850um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_13 {*}$params
box values 18.330um 62.850um 18.330um 62.850um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_14 {*}$params
box values 23.510um 62.850um 23.510um 62.850um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_0 {*}$params
box values 28.690um 62.850um 28.690um 62.850um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_15 {*}$params
box values 33.870um 62.850um 33.870um 62.850um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_16 {*}$params
box values 39.050um 62.850um 39.050um 62.850um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_17 {*}$params
box values 44.230um 62.850um 44.230um 62.850um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy6 {*}$params
box values 2.790um 71.240um 2.790um 71.240um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy7 {*}$params
box values 7.970um 71.240um 7.970um 71.240um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy8 {*}$params
box values 13.150um 71.240um 13.150um 71.240um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_18 {*}$params
box values 18.330um 71.240um 18.330um 71.240um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_19 {*}$params
box values 23.510um 71.240um 23.510um 71.240um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_20 {*}$params
box values 28.690um 71.240um 28.690um 71.240um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_21 {*}$params
box values 33.870um 71.240um 33.870um 71.240um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_22 {*}$params
box values 39.050um 71.240um 39.050um 71.240um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mt_23 {*}$params
box values 44.230um 71.240um 44.230um 71.240um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy9 {*}$params
box values 5.900um 86.160um 5.900um 86.160um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1_0 {*}$params
box values 18.460um 86.160um 18.460um 86.160um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1_1 {*}$params
box values 31.020um 86.160um 31.020um 86.160um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1_2 {*}$params
box values 43.580um 86.160um 43.580um 86.160um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1_3 {*}$params
box values 5.900um 96.260um 5.900um 96.260um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c2_0 {*}$params
box values 18.460um 96.260um 18.460um 96.260um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c2_1 {*}$params
box values 31.020um 96.260um 31.020um 96.260um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c2_2 {*}$params
box values 43.580um 96.260um 43.580um 96.260um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c2_3 {*}$params
box values 5.900um 106.360um 5.900um 106.360um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c2_4 {*}$params
box values 18.460um 106.360um 18.460um 106.360um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c2_5 {*}$params
box values 31.020um 106.360um 31.020um 106.360um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c2_6 {*}$params
box values 43.580um 106.360um 43.580um 106.360um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c2_7 {*}$params
box values 5.900um 116.460um 5.900um 116.460um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1_4 {*}$params
box values 18.460um 116.460um 18.460um 116.460um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1_5 {*}$params
box values 31.020um 116.460um 31.020um 116.460um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1_6 {*}$params
box values 43.580um 116.460um 43.580um 116.460um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 8.7
dict set params l 8.7
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1_7 {*}$params

box values 2.000um 3.150um 56.740um 20.290um
paint nwell
box values 2.330um 3.480um 56.410um 3.770um
paint mvnsd
box values 2.330um 19.670um 56.410um 19.960um
paint mvnsd
box values 2.330um 3.480um 2.620um 19.960um
paint mvnsd
box values 56.120um 3.480um 56.410um 19.960um
paint mvnsd
box values 2.390um 3.540um 56.350um 3.710um
paint li
box values 2.390um 19.730um 56.350um 19.900um
paint li
box values 2.390um 3.540um 2.560um 19.900um
paint li
box values 56.180um 3.540um 56.350um 19.900um
paint li
box values 2.330um 3.480um 2.620um 3.770um
paint li
box values 2.360um 3.480um 2.590um 3.770um
paint m1
box values 56.120um 3.480um 56.410um 3.770um
paint li
box values 56.150um 3.480um 56.380um 3.770um
paint m1
box values 2.000um 23.700um 28.160um 23.990um
paint mvpsd
box values 2.000um 40.330um 28.160um 40.620um
paint mvpsd
box values 2.000um 23.700um 2.290um 40.620um
paint mvpsd
box values 27.870um 23.700um 28.160um 40.620um
paint mvpsd
box values 2.060um 23.760um 28.100um 23.930um
paint li
box values 2.060um 40.390um 28.100um 40.560um
paint li
box values 2.060um 23.760um 2.230um 40.560um
paint li
box values 27.930um 23.760um 28.100um 40.560um
paint li
box values 2.000um 23.700um 2.290um 23.990um
paint li
box values 2.030um 23.700um 2.260um 23.990um
paint m1
box values 27.870um 23.700um 28.160um 23.990um
paint li
box values 27.900um 23.700um 28.130um 23.990um
paint m1
box values 2.000um 44.360um 49.600um 44.650um
paint mvpsd
box values 2.000um 77.310um 49.600um 77.600um
paint mvpsd
box values 2.000um 44.360um 2.290um 77.600um
paint mvpsd
box values 49.310um 44.360um 49.600um 77.600um
paint mvpsd
box values 2.060um 44.420um 49.540um 44.590um
paint li
box values 2.060um 77.370um 49.540um 77.540um
paint li
box values 2.060um 44.420um 2.230um 77.540um
paint li
box values 49.370um 44.420um 49.540um 77.540um
paint li
box values 2.000um 44.360um 2.290um 44.650um
paint li
box values 2.030um 44.360um 2.260um 44.650um
paint m1
box values 49.310um 44.360um 49.600um 44.650um
paint li
box values 49.340um 44.360um 49.570um 44.650um
paint m1
box values 2.330um 11.575um 56.410um 11.865um
paint mvnsd
box values 2.390um 11.635um 56.350um 11.805um
paint li
box values 2.000um 32.015um 28.160um 32.305um
paint mvpsd
box values 2.060um 32.075um 28.100um 32.245um
paint li
box values 2.000um 52.215um 49.600um 52.505um
paint mvpsd
box values 2.060um 52.275um 49.540um 52.445um
paint li
box values 2.000um 61.065um 49.600um 61.355um
paint mvpsd
box values 2.060um 61.125um 49.540um 61.295um
paint li
box values 2.000um 69.685um 49.600um 69.975um
paint mvpsd
box values 2.060um 69.745um 49.540um 69.915um
paint li
box values 4.460um 9.915um 4.720um 10.790um
paint m1
box values 4.460um 10.470um 4.720um 10.790um
paint m1
box values 3.330um 1.390um 3.560um 4.680um
paint m1
box values 3.315um 1.390um 3.575um 1.710um
paint m1
box values 5.620um 1.390um 5.850um 4.680um
paint m1
box values 5.605um 1.390um 5.865um 1.710um
paint m1
box values 8.000um 9.915um 8.260um 11.250um
paint m1
box values 8.000um 10.930um 8.260um 11.250um
paint m1
box values 6.870um 1.850um 7.100um 4.680um
paint m1
box values 6.855um 1.850um 7.115um 2.170um
paint m1
box values 9.160um 1.390um 9.390um 4.680um
paint m1
box values 9.145um 1.390um 9.405um 1.710um
paint m1
box values 11.540um 9.915um 11.800um 11.250um
paint m1
box values 11.540um 10.930um 11.800um 11.250um
paint m1
box values 10.410um 2.310um 10.640um 4.680um
paint m1
box values 10.395um 2.310um 10.655um 2.630um
paint m1
box values 12.700um 1.390um 12.930um 4.680um
paint m1
box values 12.685um 1.390um 12.945um 1.710um
paint m1
box values 15.080um 9.915um 15.340um 11.250um
paint m1
box values 15.080um 10.930um 15.340um 11.250um
paint m1
box values 13.950um 1.850um 14.180um 4.680um
paint m1
box values 13.935um 1.850um 14.195um 2.170um
paint m1
box values 16.240um 1.390um 16.470um 4.680um
paint m1
box values 16.225um 1.390um 16.485um 1.710um
paint m1
box values 18.620um 9.915um 18.880um 11.250um
paint m1
box values 18.620um 10.930um 18.880um 11.250um
paint m1
box values 17.490um 2.310um 17.720um 4.680um
paint m1
box values 17.475um 2.310um 17.735um 2.630um
paint m1
box values 19.780um 1.390um 20.010um 4.680um
paint m1
box values 19.765um 1.390um 20.025um 1.710um
paint m1
box values 22.160um 9.915um 22.420um 11.250um
paint m1
box values 22.160um 10.930um 22.420um 11.250um
paint m1
box values 21.030um 1.850um 21.260um 4.680um
paint m1
box values 21.015um 1.850um 21.275um 2.170um
paint m1
box values 23.320um 1.390um 23.550um 4.680um
paint m1
box values 23.305um 1.390um 23.565um 1.710um
paint m1
box values 25.700um 9.915um 25.960um 11.250um
paint m1
box values 25.700um 10.930um 25.960um 11.250um
paint m1
box values 24.570um 2.310um 24.800um 4.680um
paint m1
box values 24.555um 2.310um 24.815um 2.630um
paint m1
box values 26.860um 1.390um 27.090um 4.680um
paint m1
box values 26.845um 1.390um 27.105um 1.710um
paint m1
box values 29.240um 9.915um 29.500um 11.250um
paint m1
box values 29.240um 10.930um 29.500um 11.250um
paint m1
box values 28.110um 2.770um 28.340um 4.680um
paint m1
box values 28.095um 2.770um 28.355um 3.090um
paint m1
box values 30.400um 1.390um 30.630um 4.680um
paint m1
box values 30.385um 1.390um 30.645um 1.710um
paint m1
box values 32.780um 9.915um 33.040um 11.250um
paint m1
box values 32.780um 10.930um 33.040um 11.250um
paint m1
box values 31.650um 1.850um 31.880um 4.680um
paint m1
box values 31.635um 1.850um 31.895um 2.170um
paint m1
box values 33.940um 1.390um 34.170um 4.680um
paint m1
box values 33.925um 1.390um 34.185um 1.710um
paint m1
box values 36.320um 9.915um 36.580um 11.250um
paint m1
box values 36.320um 10.930um 36.580um 11.250um
paint m1
box values 35.190um 2.310um 35.420um 4.680um
paint m1
box values 35.175um 2.310um 35.435um 2.630um
paint m1
box values 37.480um 1.390um 37.710um 4.680um
paint m1
box values 37.465um 1.390um 37.725um 1.710um
paint m1
box values 39.860um 9.915um 40.120um 11.250um
paint m1
box values 39.860um 10.930um 40.120um 11.250um
paint m1
box values 38.730um 1.850um 38.960um 4.680um
paint m1
box values 38.715um 1.850um 38.975um 2.170um
paint m1
box values 41.020um 1.390um 41.250um 4.680um
paint m1
box values 41.005um 1.390um 41.265um 1.710um
paint m1
box values 43.400um 9.915um 43.660um 11.250um
paint m1
box values 43.400um 10.930um 43.660um 11.250um
paint m1
box values 42.270um 2.310um 42.500um 4.680um
paint m1
box values 42.255um 2.310um 42.515um 2.630um
paint m1
box values 44.560um 1.390um 44.790um 4.680um
paint m1
box values 44.545um 1.390um 44.805um 1.710um
paint m1
box values 46.940um 9.915um 47.200um 11.250um
paint m1
box values 46.940um 10.930um 47.200um 11.250um
paint m1
box values 45.810um 1.850um 46.040um 4.680um
paint m1
box values 45.795um 1.850um 46.055um 2.170um
paint m1
box values 48.100um 1.390um 48.330um 4.680um
paint m1
box values 48.085um 1.390um 48.345um 1.710um
paint m1
box values 50.480um 9.915um 50.740um 11.250um
paint m1
box values 50.480um 10.930um 50.740um 11.250um
paint m1
box values 49.350um 2.310um 49.580um 4.680um
paint m1
box values 49.335um 2.310um 49.595um 2.630um
paint m1
box values 51.640um 1.390um 51.870um 4.680um
paint m1
box values 51.625um 1.390um 51.885um 1.710um
paint m1
box values 54.020um 9.915um 54.280um 10.790um
paint m1
box values 54.020um 10.470um 54.280um 10.790um
paint m1
box values 52.890um 1.390um 53.120um 4.680um
paint m1
box values 52.875um 1.390um 53.135um 1.710um
paint m1
box values 55.180um 1.390um 55.410um 4.680um
paint m1
box values 55.165um 1.390um 55.425um 1.710um
paint m1
box values 4.460um 19.005um 4.720um 20.670um
paint m1
box values 4.460um 20.350um 4.720um 20.670um
paint m1
box values 3.330um 11.730um 3.560um 13.770um
paint m1
box values 3.315um 11.730um 3.575um 12.050um
paint m1
box values 5.620um 11.730um 5.850um 13.770um
paint m1
box values 5.605um 11.730um 5.865um 12.050um
paint m1
box values 8.000um 19.005um 8.260um 21.130um
paint m1
box values 8.000um 20.810um 8.260um 21.130um
paint m1
box values 6.870um 12.190um 7.100um 13.770um
paint m1
box values 6.855um 12.190um 7.115um 12.510um
paint m1
box values 9.160um 11.730um 9.390um 13.770um
paint m1
box values 9.145um 11.730um 9.405um 12.050um
paint m1
box values 11.540um 19.005um 11.800um 21.130um
paint m1
box values 11.540um 20.810um 11.800um 21.130um
paint m1
box values 10.410um 12.650um 10.640um 13.770um
paint m1
box values 10.395um 12.650um 10.655um 12.970um
paint m1
box values 12.700um 11.730um 12.930um 13.770um
paint m1
box values 12.685um 11.730um 12.945um 12.050um
paint m1
box values 15.080um 19.005um 15.340um 21.130um
paint m1
box values 15.080um 20.810um 15.340um 21.130um
paint m1
box values 13.950um 12.190um 14.180um 13.770um
paint m1
box values 13.935um 12.190um 14.195um 12.510um
paint m1
box values 16.240um 11.730um 16.470um 13.770um
paint m1
box values 16.225um 11.730um 16.485um 12.050um
paint m1
box values 18.620um 19.005um 18.880um 21.130um
paint m1
box values 18.620um 20.810um 18.880um 21.130um
paint m1
box values 17.490um 12.650um 17.720um 13.770um
paint m1
box values 17.475um 12.650um 17.735um 12.970um
paint m1
box values 19.780um 11.730um 20.010um 13.770um
paint m1
box values 19.765um 11.730um 20.025um 12.050um
paint m1
box values 22.160um 19.005um 22.420um 21.130um
paint m1
box values 22.160um 20.810um 22.420um 21.130um
paint m1
box values 21.030um 12.190um 21.260um 13.770um
paint m1
box values 21.015um 12.190um 21.275um 12.510um
paint m1
box values 23.320um 11.730um 23.550um 13.770um
paint m1
box values 23.305um 11.730um 23.565um 12.050um
paint m1
box values 25.700um 19.005um 25.960um 21.130um
paint m1
box values 25.700um 20.810um 25.960um 21.130um
paint m1
box values 24.570um 12.650um 24.800um 13.770um
paint m1
box values 24.555um 12.650um 24.815um 12.970um
paint m1
box values 26.860um 11.730um 27.090um 13.770um
paint m1
box values 26.845um 11.730um 27.105um 12.050um
paint m1
box values 29.240um 19.005um 29.500um 20.670um
paint m1
box values 29.240um 20.350um 29.500um 20.670um
paint m1
box values 28.110um 11.730um 28.340um 13.770um
paint m1
box values 28.095um 11.730um 28.355um 12.050um
paint m1
box values 30.400um 11.730um 30.630um 13.770um
paint m1
box values 30.385um 11.730um 30.645um 12.050um
paint m1
box values 32.780um 19.005um 33.040um 21.130um
paint m1
box values 32.780um 20.810um 33.040um 21.130um
paint m1
box values 31.650um 12.190um 31.880um 13.770um
paint m1
box values 31.635um 12.190um 31.895um 12.510um
paint m1
box values 33.940um 11.730um 34.170um 13.770um
paint m1
box values 33.925um 11.730um 34.185um 12.050um
paint m1
box values 36.320um 19.005um 36.580um 21.130um
paint m1
box values 36.320um 20.810um 36.580um 21.130um
paint m1
box values 35.190um 12.650um 35.420um 13.770um
paint m1
box values 35.175um 12.650um 35.435um 12.970um
paint m1
box values 37.480um 11.730um 37.710um 13.770um
paint m1
box values 37.465um 11.730um 37.725um 12.050um
paint m1
box values 39.860um 19.005um 40.120um 21.130um
paint m1
box values 39.860um 20.810um 40.120um 21.130um
paint m1
box values 38.730um 12.190um 38.960um 13.770um
paint m1
box values 38.715um 12.190um 38.975um 12.510um
paint m1
box values 41.020um 11.730um 41.250um 13.770um
paint m1
box values 41.005um 11.730um 41.265um 12.050um
paint m1
box values 43.400um 19.005um 43.660um 21.130um
paint m1
box values 43.400um 20.810um 43.660um 21.130um
paint m1
box values 42.270um 12.650um 42.500um 13.770um
paint m1
box values 42.255um 12.650um 42.515um 12.970um
paint m1
box values 44.560um 11.730um 44.790um 13.770um
paint m1
box values 44.545um 11.730um 44.805um 12.050um
paint m1
box values 46.940um 19.005um 47.200um 21.130um
paint m1
box values 46.940um 20.810um 47.200um 21.130um
paint m1
box values 45.810um 12.190um 46.040um 13.770um
paint m1
box values 45.795um 12.190um 46.055um 12.510um
paint m1
box values 48.100um 11.730um 48.330um 13.770um
paint m1
box values 48.085um 11.730um 48.345um 12.050um
paint m1
box values 50.480um 19.005um 50.740um 21.130um
paint m1
box values 50.480um 20.810um 50.740um 21.130um
paint m1
box values 49.350um 12.650um 49.580um 13.770um
paint m1
box values 49.335um 12.650um 49.595um 12.970um
paint m1
box values 51.640um 11.730um 51.870um 13.770um
paint m1
box values 51.625um 11.730um 51.885um 12.050um
paint m1
box values 54.020um 19.005um 54.280um 20.670um
paint m1
box values 54.020um 20.350um 54.280um 20.670um
paint m1
box values 52.890um 11.730um 53.120um 13.770um
paint m1
box values 52.875um 11.730um 53.135um 12.050um
paint m1
box values 55.180um 11.730um 55.410um 13.770um
paint m1
box values 55.165um 11.730um 55.425um 12.050um
paint m1
box values 3.450um 29.910um 3.710um 30.770um
paint m1
box values 3.450um 30.450um 3.710um 30.770um
paint m1
box values 2.820um 21.610um 3.050um 24.720um
paint m1
box values 2.805um 21.610um 3.065um 21.930um
paint m1
box values 4.110um 21.610um 4.340um 24.720um
paint m1
box values 4.095um 21.610um 4.355um 21.930um
paint m1
box values 5.630um 29.910um 5.890um 31.230um
paint m1
box values 5.630um 30.910um 5.890um 31.230um
paint m1
box values 6.920um 29.910um 7.180um 31.230um
paint m1
box values 6.920um 30.910um 7.180um 31.230um
paint m1
box values 5.000um 22.070um 5.230um 24.720um
paint m1
box values 4.985um 22.070um 5.245um 22.390um
paint m1
box values 6.290um 22.530um 6.520um 24.720um
paint m1
box values 6.275um 22.530um 6.535um 22.850um
paint m1
box values 7.580um 22.070um 7.810um 24.720um
paint m1
box values 7.565um 22.070um 7.825um 22.390um
paint m1
box values 9.100um 29.910um 9.360um 31.690um
paint m1
box values 9.100um 31.370um 9.360um 31.690um
paint m1
box values 10.390um 29.910um 10.650um 31.690um
paint m1
box values 10.390um 31.370um 10.650um 31.690um
paint m1
box values 8.470um 22.990um 8.700um 24.720um
paint m1
box values 8.455um 22.990um 8.715um 23.310um
paint m1
box values 9.760um 22.530um 9.990um 24.720um
paint m1
box values 9.745um 22.530um 10.005um 22.850um
paint m1
box values 11.050um 22.990um 11.280um 24.720um
paint m1
box values 11.035um 22.990um 11.295um 23.310um
paint m1
box values 12.570um 29.910um 12.830um 31.230um
paint m1
box values 12.570um 30.910um 12.830um 31.230um
paint m1
box values 13.860um 29.910um 14.120um 31.230um
paint m1
box values 13.860um 30.910um 14.120um 31.230um
paint m1
box values 11.940um 22.070um 12.170um 24.720um
paint m1
box values 11.925um 22.070um 12.185um 22.390um
paint m1
box values 13.230um 22.530um 13.460um 24.720um
paint m1
box values 13.215um 22.530um 13.475um 22.850um
paint m1
box values 14.520um 22.070um 14.750um 24.720um
paint m1
box values 14.505um 22.070um 14.765um 22.390um
paint m1
box values 16.040um 29.910um 16.300um 31.690um
paint m1
box values 16.040um 31.370um 16.300um 31.690um
paint m1
box values 17.330um 29.910um 17.590um 31.690um
paint m1
box values 17.330um 31.370um 17.590um 31.690um
paint m1
box values 15.410um 22.990um 15.640um 24.720um
paint m1
box values 15.395um 22.990um 15.655um 23.310um
paint m1
box values 16.700um 22.530um 16.930um 24.720um
paint m1
box values 16.685um 22.530um 16.945um 22.850um
paint m1
box values 17.990um 22.990um 18.220um 24.720um
paint m1
box values 17.975um 22.990um 18.235um 23.310um
paint m1
box values 19.510um 29.910um 19.770um 31.230um
paint m1
box values 19.510um 30.910um 19.770um 31.230um
paint m1
box values 20.800um 29.910um 21.060um 31.230um
paint m1
box values 20.800um 30.910um 21.060um 31.230um
paint m1
box values 18.880um 22.070um 19.110um 24.720um
paint m1
box values 18.865um 22.070um 19.125um 22.390um
paint m1
box values 20.170um 22.530um 20.400um 24.720um
paint m1
box values 20.155um 22.530um 20.415um 22.850um
paint m1
box values 21.460um 22.070um 21.690um 24.720um
paint m1
box values 21.445um 22.070um 21.705um 22.390um
paint m1
box values 22.980um 29.910um 23.240um 31.690um
paint m1
box values 22.980um 31.370um 23.240um 31.690um
paint m1
box values 24.270um 29.910um 24.530um 31.690um
paint m1
box values 24.270um 31.370um 24.530um 31.690um
paint m1
box values 22.350um 22.990um 22.580um 24.720um
paint m1
box values 22.335um 22.990um 22.595um 23.310um
paint m1
box values 23.640um 22.530um 23.870um 24.720um
paint m1
box values 23.625um 22.530um 23.885um 22.850um
paint m1
box values 24.930um 22.990um 25.160um 24.720um
paint m1
box values 24.915um 22.990um 25.175um 23.310um
paint m1
box values 26.450um 29.910um 26.710um 30.770um
paint m1
box values 26.450um 30.450um 26.710um 30.770um
paint m1
box values 25.820um 21.610um 26.050um 24.720um
paint m1
box values 25.805um 21.610um 26.065um 21.930um
paint m1
box values 27.110um 21.610um 27.340um 24.720um
paint m1
box values 27.095um 21.610um 27.355um 21.930um
paint m1
box values 3.450um 39.680um 3.710um 41.330um
paint m1
box values 3.450um 41.010um 3.710um 41.330um
paint m1
box values 2.820um 32.170um 3.050um 34.490um
paint m1
box values 2.805um 32.170um 3.065um 32.490um
paint m1
box values 4.110um 32.170um 4.340um 34.490um
paint m1
box values 4.095um 32.170um 4.355um 32.490um
paint m1
box values 5.630um 39.680um 5.890um 41.790um
paint m1
box values 5.630um 41.470um 5.890um 41.790um
paint m1
box values 6.920um 39.680um 7.180um 41.790um
paint m1
box values 6.920um 41.470um 7.180um 41.790um
paint m1
box values 5.000um 32.630um 5.230um 34.490um
paint m1
box values 4.985um 32.630um 5.245um 32.950um
paint m1
box values 6.290um 33.090um 6.520um 34.490um
paint m1
box values 6.275um 33.090um 6.535um 33.410um
paint m1
box values 7.580um 32.630um 7.810um 34.490um
paint m1
box values 7.565um 32.630um 7.825um 32.950um
paint m1
box values 9.100um 39.680um 9.360um 42.250um
paint m1
box values 9.100um 41.930um 9.360um 42.250um
paint m1
box values 10.390um 39.680um 10.650um 42.250um
paint m1
box values 10.390um 41.930um 10.650um 42.250um
paint m1
box values 8.470um 33.550um 8.700um 34.490um
paint m1
box values 8.455um 33.550um 8.715um 33.870um
paint m1
box values 9.760um 33.090um 9.990um 34.490um
paint m1
box values 9.745um 33.090um 10.005um 33.410um
paint m1
box values 11.050um 33.550um 11.280um 34.490um
paint m1
box values 11.035um 33.550um 11.295um 33.870um
paint m1
box values 12.570um 39.680um 12.830um 41.790um
paint m1
box values 12.570um 41.470um 12.830um 41.790um
paint m1
box values 13.860um 39.680um 14.120um 41.790um
paint m1
box values 13.860um 41.470um 14.120um 41.790um
paint m1
box values 11.940um 32.630um 12.170um 34.490um
paint m1
box values 11.925um 32.630um 12.185um 32.950um
paint m1
box values 13.230um 33.090um 13.460um 34.490um
paint m1
box values 13.215um 33.090um 13.475um 33.410um
paint m1
box values 14.520um 32.630um 14.750um 34.490um
paint m1
box values 14.505um 32.630um 14.765um 32.950um
paint m1
box values 16.040um 39.680um 16.300um 42.250um
paint m1
box values 16.040um 41.930um 16.300um 42.250um
paint m1
box values 17.330um 39.680um 17.590um 42.250um
paint m1
box values 17.330um 41.930um 17.590um 42.250um
paint m1
box values 15.410um 33.550um 15.640um 34.490um
paint m1
box values 15.395um 33.550um 15.655um 33.870um
paint m1
box values 16.700um 33.090um 16.930um 34.490um
paint m1
box values 16.685um 33.090um 16.945um 33.410um
paint m1
box values 17.990um 33.550um 18.220um 34.490um
paint m1
box values 17.975um 33.550um 18.235um 33.870um
paint m1
box values 19.510um 39.680um 19.770um 41.790um
paint m1
box values 19.510um 41.470um 19.770um 41.790um
paint m1
box values 20.800um 39.680um 21.060um 41.790um
paint m1
box values 20.800um 41.470um 21.060um 41.790um
paint m1
box values 18.880um 32.630um 19.110um 34.490um
paint m1
box values 18.865um 32.630um 19.125um 32.950um
paint m1
box values 20.170um 33.090um 20.400um 34.490um
paint m1
box values 20.155um 33.090um 20.415um 33.410um
paint m1
box values 21.460um 32.630um 21.690um 34.490um
paint m1
box values 21.445um 32.630um 21.705um 32.950um
paint m1
box values 22.980um 39.680um 23.240um 42.250um
paint m1
box values 22.980um 41.930um 23.240um 42.250um
paint m1
box values 24.270um 39.680um 24.530um 42.250um
paint m1
box values 24.270um 41.930um 24.530um 42.250um
paint m1
box values 22.350um 33.550um 22.580um 34.490um
paint m1
box values 22.335um 33.550um 22.595um 33.870um
paint m1
box values 23.640um 33.090um 23.870um 34.490um
paint m1
box values 23.625um 33.090um 23.885um 33.410um
paint m1
box values 24.930um 33.550um 25.160um 34.490um
paint m1
box values 24.915um 33.550um 25.175um 33.870um
paint m1
box values 26.450um 39.680um 26.710um 41.330um
paint m1
box values 26.450um 41.010um 26.710um 41.330um
paint m1
box values 25.820um 32.170um 26.050um 34.490um
paint m1
box values 25.805um 32.170um 26.065um 32.490um
paint m1
box values 27.110um 32.170um 27.340um 34.490um
paint m1
box values 27.095um 32.170um 27.355um 32.490um
paint m1
box values 4.950um 50.570um 5.210um 51.430um
paint m1
box values 4.950um 51.110um 5.210um 51.430um
paint m1
box values 2.820um 42.730um 3.050um 45.380um
paint m1
box values 2.805um 42.730um 3.065um 43.050um
paint m1
box values 7.110um 42.730um 7.340um 45.380um
paint m1
box values 7.095um 42.730um 7.355um 43.050um
paint m1
box values 10.130um 50.570um 10.390um 51.890um
paint m1
box values 10.130um 51.570um 10.390um 51.890um
paint m1
box values 8.000um 43.190um 8.230um 45.380um
paint m1
box values 7.985um 43.190um 8.245um 43.510um
paint m1
box values 12.290um 42.730um 12.520um 45.380um
paint m1
box values 12.275um 42.730um 12.535um 43.050um
paint m1
box values 15.310um 50.570um 15.570um 51.890um
paint m1
box values 15.310um 51.570um 15.570um 51.890um
paint m1
box values 13.180um 43.190um 13.410um 45.380um
paint m1
box values 13.165um 43.190um 13.425um 43.510um
paint m1
box values 17.470um 42.730um 17.700um 45.380um
paint m1
box values 17.455um 42.730um 17.715um 43.050um
paint m1
box values 20.490um 50.570um 20.750um 51.890um
paint m1
box values 20.490um 51.570um 20.750um 51.890um
paint m1
box values 18.360um 43.190um 18.590um 45.380um
paint m1
box values 18.345um 43.190um 18.605um 43.510um
paint m1
box values 22.650um 42.730um 22.880um 45.380um
paint m1
box values 22.635um 42.730um 22.895um 43.050um
paint m1
box values 25.670um 50.570um 25.930um 51.890um
paint m1
box values 25.670um 51.570um 25.930um 51.890um
paint m1
box values 23.540um 43.190um 23.770um 45.380um
paint m1
box values 23.525um 43.190um 23.785um 43.510um
paint m1
box values 27.830um 42.730um 28.060um 45.380um
paint m1
box values 27.815um 42.730um 28.075um 43.050um
paint m1
box values 30.850um 50.570um 31.110um 51.890um
paint m1
box values 30.850um 51.570um 31.110um 51.890um
paint m1
box values 28.720um 43.190um 28.950um 45.380um
paint m1
box values 28.705um 43.190um 28.965um 43.510um
paint m1
box values 33.010um 42.730um 33.240um 45.380um
paint m1
box values 32.995um 42.730um 33.255um 43.050um
paint m1
box values 36.030um 50.570um 36.290um 51.890um
paint m1
box values 36.030um 51.570um 36.290um 51.890um
paint m1
box values 33.900um 43.190um 34.130um 45.380um
paint m1
box values 33.885um 43.190um 34.145um 43.510um
paint m1
box values 38.190um 42.730um 38.420um 45.380um
paint m1
box values 38.175um 42.730um 38.435um 43.050um
paint m1
box values 41.210um 50.570um 41.470um 51.430um
paint m1
box values 41.210um 51.110um 41.470um 51.430um
paint m1
box values 39.080um 42.730um 39.310um 45.380um
paint m1
box values 39.065um 42.730um 39.325um 43.050um
paint m1
box values 43.370um 42.730um 43.600um 45.380um
paint m1
box values 43.355um 42.730um 43.615um 43.050um
paint m1
box values 46.390um 50.570um 46.650um 51.430um
paint m1
box values 46.390um 51.110um 46.650um 51.430um
paint m1
box values 44.260um 42.730um 44.490um 45.380um
paint m1
box values 44.245um 42.730um 44.505um 43.050um
paint m1
box values 48.550um 42.730um 48.780um 45.380um
paint m1
box values 48.535um 42.730um 48.795um 43.050um
paint m1
box values 4.950um 59.420um 5.210um 60.280um
paint m1
box values 4.950um 59.960um 5.210um 60.280um
paint m1
box values 2.820um 52.370um 3.050um 54.230um
paint m1
box values 2.805um 52.370um 3.065um 52.690um
paint m1
box values 7.110um 52.370um 7.340um 54.230um
paint m1
box values 7.095um 52.370um 7.355um 52.690um
paint m1
box values 10.130um 59.420um 10.390um 60.740um
paint m1
box values 10.130um 60.420um 10.390um 60.740um
paint m1
box values 8.000um 52.830um 8.230um 54.230um
paint m1
box values 7.985um 52.830um 8.245um 53.150um
paint m1
box values 12.290um 52.370um 12.520um 54.230um
paint m1
box values 12.275um 52.370um 12.535um 52.690um
paint m1
box values 15.310um 59.420um 15.570um 60.740um
paint m1
box values 15.310um 60.420um 15.570um 60.740um
paint m1
box values 13.180um 52.830um 13.410um 54.230um
paint m1
box values 13.165um 52.830um 13.425um 53.150um
paint m1
box values 17.470um 52.370um 17.700um 54.230um
paint m1
box values 17.455um 52.370um 17.715um 52.690um
paint m1
box values 20.490um 59.420um 20.750um 60.740um
paint m1
box values 20.490um 60.420um 20.750um 60.740um
paint m1
box values 18.360um 52.830um 18.590um 54.230um
paint m1
box values 18.345um 52.830um 18.605um 53.150um
paint m1
box values 22.650um 52.370um 22.880um 54.230um
paint m1
box values 22.635um 52.370um 22.895um 52.690um
paint m1
box values 25.670um 59.420um 25.930um 60.740um
paint m1
box values 25.670um 60.420um 25.930um 60.740um
paint m1
box values 23.540um 53.290um 23.770um 54.230um
paint m1
box values 23.525um 53.290um 23.785um 53.610um
paint m1
box values 27.830um 52.370um 28.060um 54.230um
paint m1
box values 27.815um 52.370um 28.075um 52.690um
paint m1
box values 30.850um 59.420um 31.110um 60.740um
paint m1
box values 30.850um 60.420um 31.110um 60.740um
paint m1
box values 28.720um 52.830um 28.950um 54.230um
paint m1
box values 28.705um 52.830um 28.965um 53.150um
paint m1
box values 33.010um 52.370um 33.240um 54.230um
paint m1
box values 32.995um 52.370um 33.255um 52.690um
paint m1
box values 36.030um 59.420um 36.290um 60.740um
paint m1
box values 36.030um 60.420um 36.290um 60.740um
paint m1
box values 33.900um 52.830um 34.130um 54.230um
paint m1
box values 33.885um 52.830um 34.145um 53.150um
paint m1
box values 38.190um 52.370um 38.420um 54.230um
paint m1
box values 38.175um 52.370um 38.435um 52.690um
paint m1
box values 41.210um 59.420um 41.470um 60.740um
paint m1
box values 41.210um 60.420um 41.470um 60.740um
paint m1
box values 39.080um 52.830um 39.310um 54.230um
paint m1
box values 39.065um 52.830um 39.325um 53.150um
paint m1
box values 43.370um 52.370um 43.600um 54.230um
paint m1
box values 43.355um 52.370um 43.615um 52.690um
paint m1
box values 46.390um 59.420um 46.650um 60.280um
paint m1
box values 46.390um 59.960um 46.650um 60.280um
paint m1
box values 44.260um 52.370um 44.490um 54.230um
paint m1
box values 44.245um 52.370um 44.505um 52.690um
paint m1
box values 48.550um 52.370um 48.780um 54.230um
paint m1
box values 48.535um 52.370um 48.795um 52.690um
paint m1
box values 4.950um 68.270um 5.210um 69.130um
paint m1
box values 4.950um 68.810um 5.210um 69.130um
paint m1
box values 2.820um 61.220um 3.050um 63.080um
paint m1
box values 2.805um 61.220um 3.065um 61.540um
paint m1
box values 7.110um 61.220um 7.340um 63.080um
paint m1
box values 7.095um 61.220um 7.355um 61.540um
paint m1
box values 10.130um 68.270um 10.390um 69.590um
paint m1
box values 10.130um 69.270um 10.390um 69.590um
paint m1
box values 8.000um 61.680um 8.230um 63.080um
paint m1
box values 7.985um 61.680um 8.245um 62.000um
paint m1
box values 12.290um 61.220um 12.520um 63.080um
paint m1
box values 12.275um 61.220um 12.535um 61.540um
paint m1
box values 15.310um 68.270um 15.570um 69.590um
paint m1
box values 15.310um 69.270um 15.570um 69.590um
paint m1
box values 13.180um 61.680um 13.410um 63.080um
paint m1
box values 13.165um 61.680um 13.425um 62.000um
paint m1
box values 17.470um 61.220um 17.700um 63.080um
paint m1
box values 17.455um 61.220um 17.715um 61.540um
paint m1
box values 20.490um 68.270um 20.750um 69.590um
paint m1
box values 20.490um 69.270um 20.750um 69.590um
paint m1
box values 18.360um 61.680um 18.590um 63.080um
paint m1
box values 18.345um 61.680um 18.605um 62.000um
paint m1
box values 22.650um 61.220um 22.880um 63.080um
paint m1
box values 22.635um 61.220um 22.895um 61.540um
paint m1
box values 25.670um 68.270um 25.930um 69.590um
paint m1
box values 25.670um 69.270um 25.930um 69.590um
paint m1
box values 23.540um 62.140um 23.770um 63.080um
paint m1
box values 23.525um 62.140um 23.785um 62.460um
paint m1
box values 27.830um 61.220um 28.060um 63.080um
paint m1
box values 27.815um 61.220um 28.075um 61.540um
paint m1
box values 30.850um 68.270um 31.110um 69.590um
paint m1
box values 30.850um 69.270um 31.110um 69.590um
paint m1
box values 28.720um 61.680um 28.950um 63.080um
paint m1
box values 28.705um 61.680um 28.965um 62.000um
paint m1
box values 33.010um 61.220um 33.240um 63.080um
paint m1
box values 32.995um 61.220um 33.255um 61.540um
paint m1
box values 36.030um 68.270um 36.290um 69.590um
paint m1
box values 36.030um 69.270um 36.290um 69.590um
paint m1
box values 33.900um 61.680um 34.130um 63.080um
paint m1
box values 33.885um 61.680um 34.145um 62.000um
paint m1
box values 38.190um 61.220um 38.420um 63.080um
paint m1
box values 38.175um 61.220um 38.435um 61.540um
paint m1
box values 41.210um 68.270um 41.470um 69.590um
paint m1
box values 41.210um 69.270um 41.470um 69.590um
paint m1
box values 39.080um 61.680um 39.310um 63.080um
paint m1
box values 39.065um 61.680um 39.325um 62.000um
paint m1
box values 43.370um 61.220um 43.600um 63.080um
paint m1
box values 43.355um 61.220um 43.615um 61.540um
paint m1
box values 46.390um 68.270um 46.650um 69.130um
paint m1
box values 46.390um 68.810um 46.650um 69.130um
paint m1
box values 44.260um 61.220um 44.490um 63.080um
paint m1
box values 44.245um 61.220um 44.505um 61.540um
paint m1
box values 48.550um 61.220um 48.780um 63.080um
paint m1
box values 48.535um 61.220um 48.795um 61.540um
paint m1
box values 4.950um 76.660um 5.210um 78.310um
paint m1
box values 4.950um 77.990um 5.210um 78.310um
paint m1
box values 2.820um 70.070um 3.050um 71.470um
paint m1
box values 2.805um 70.070um 3.065um 70.390um
paint m1
box values 7.110um 70.070um 7.340um 71.470um
paint m1
box values 7.095um 70.070um 7.355um 70.390um
paint m1
box values 10.130um 76.660um 10.390um 78.310um
paint m1
box values 10.130um 77.990um 10.390um 78.310um
paint m1
box values 8.000um 70.070um 8.230um 71.470um
paint m1
box values 7.985um 70.070um 8.245um 70.390um
paint m1
box values 12.290um 70.070um 12.520um 71.470um
paint m1
box values 12.275um 70.070um 12.535um 70.390um
paint m1
box values 15.310um 76.660um 15.570um 78.770um
paint m1
box values 15.310um 78.450um 15.570um 78.770um
paint m1
box values 13.180um 70.530um 13.410um 71.470um
paint m1
box values 13.165um 70.530um 13.425um 70.850um
paint m1
box values 17.470um 70.070um 17.700um 71.470um
paint m1
box values 17.455um 70.070um 17.715um 70.390um
paint m1
box values 20.490um 76.660um 20.750um 78.770um
paint m1
box values 20.490um 78.450um 20.750um 78.770um
paint m1
box values 18.360um 70.530um 18.590um 71.470um
paint m1
box values 18.345um 70.530um 18.605um 70.850um
paint m1
box values 22.650um 70.070um 22.880um 71.470um
paint m1
box values 22.635um 70.070um 22.895um 70.390um
paint m1
box values 25.670um 76.660um 25.930um 78.770um
paint m1
box values 25.670um 78.450um 25.930um 78.770um
paint m1
box values 23.540um 70.530um 23.770um 71.470um
paint m1
box values 23.525um 70.530um 23.785um 70.850um
paint m1
box values 27.830um 70.070um 28.060um 71.470um
paint m1
box values 27.815um 70.070um 28.075um 70.390um
paint m1
box values 30.850um 76.660um 31.110um 78.770um
paint m1
box values 30.850um 78.450um 31.110um 78.770um
paint m1
box values 28.720um 70.530um 28.950um 71.470um
paint m1
box values 28.705um 70.530um 28.965um 70.850um
paint m1
box values 33.010um 70.070um 33.240um 71.470um
paint m1
box values 32.995um 70.070um 33.255um 70.390um
paint m1
box values 36.030um 76.660um 36.290um 78.770um
paint m1
box values 36.030um 78.450um 36.290um 78.770um
paint m1
box values 33.900um 70.530um 34.130um 71.470um
paint m1
box values 33.885um 70.530um 34.145um 70.850um
paint m1
box values 38.190um 70.070um 38.420um 71.470um
paint m1
box values 38.175um 70.070um 38.435um 70.390um
paint m1
box values 41.210um 76.660um 41.470um 78.770um
paint m1
box values 41.210um 78.450um 41.470um 78.770um
paint m1
box values 39.080um 70.530um 39.310um 71.470um
paint m1
box values 39.065um 70.530um 39.325um 70.850um
paint m1
box values 43.370um 70.070um 43.600um 71.470um
paint m1
box values 43.355um 70.070um 43.615um 70.390um
paint m1
box values 46.390um 76.660um 46.650um 78.310um
paint m1
box values 46.390um 77.990um 46.650um 78.310um
paint m1
box values 44.260um 70.070um 44.490um 71.470um
paint m1
box values 44.245um 70.070um 44.505um 70.390um
paint m1
box values 48.550um 70.070um 48.780um 71.470um
paint m1
box values 48.535um 70.070um 48.795um 70.390um
paint m1
box values 2.360um 1.390um 2.590um 3.580um
paint m1
box values 2.345um 1.390um 2.605um 1.710um
paint m1
box values 56.150um 1.390um 56.380um 3.580um
paint m1
box values 56.135um 1.390um 56.395um 1.710um
paint m1
box values 2.030um 21.610um 2.260um 23.800um
paint m1
box values 2.015um 21.610um 2.275um 21.930um
paint m1
box values 27.900um 21.610um 28.130um 23.800um
paint m1
box values 27.885um 21.610um 28.145um 21.930um
paint m1
box values 2.030um 42.730um 2.260um 44.460um
paint m1
box values 2.015um 42.730um 2.275um 43.050um
paint m1
box values 49.340um 42.730um 49.570um 44.460um
paint m1
box values 49.325um 42.730um 49.585um 43.050um
paint m1
box values 6.825um 1.860um 46.085um 2.160um
paint m2
box values 10.365um 2.320um 49.625um 2.620um
paint m2
box values 2.315um 1.400um 56.425um 1.700um
paint m2
box values 28.015um 2.780um 29.185um 3.080um
paint m2
box values 4.430um 10.480um 54.310um 10.780um
paint m2
box values 7.970um 10.940um 50.770um 11.240um
paint m2
box values 10.365um 12.660um 49.625um 12.960um
paint m2
box values 6.825um 12.200um 46.085um 12.500um
paint m2
box values 3.285um 11.740um 55.455um 12.040um
paint m2
box values 4.430um 20.360um 54.310um 20.660um
paint m2
box values 7.970um 20.820um 50.770um 21.120um
paint m2
box values 4.955um 22.080um 21.735um 22.380um
paint m2
box values 8.425um 23.000um 25.205um 23.300um
paint m2
box values 6.245um 22.540um 23.915um 22.840um
paint m2
box values 1.985um 21.620um 28.175um 21.920um
paint m2
box values 9.070um 31.380um 24.560um 31.680um
paint m2
box values 5.600um 30.920um 21.090um 31.220um
paint m2
box values 3.420um 30.460um 26.740um 30.760um
paint m2
box values 8.425um 33.560um 25.205um 33.860um
paint m2
box values 4.955um 32.640um 21.735um 32.940um
paint m2
box values 6.245um 33.100um 23.915um 33.400um
paint m2
box values 2.775um 32.180um 27.385um 32.480um
paint m2
box values 5.600um 41.480um 21.090um 41.780um
paint m2
box values 9.070um 41.940um 24.560um 42.240um
paint m2
box values 3.420um 41.020um 26.785um 41.320um
paint m2
box values 7.955um 43.200um 34.175um 43.500um
paint m2
box values 23.215um 43.660um 28.385um 43.960um
paint m2
box values 1.985um 42.740um 49.615um 43.040um
paint m2
box values 10.100um 51.580um 36.320um 51.880um
paint m2
box values 4.920um 51.120um 46.680um 51.420um
paint m2
box values 23.495um 53.300um 25.985um 53.600um
paint m2
box values 7.955um 52.840um 39.355um 53.140um
paint m2
box values 2.775um 52.380um 48.825um 52.680um
paint m2
box values 10.100um 60.430um 41.500um 60.730um
paint m2
box values 4.920um 59.970um 46.680um 60.270um
paint m2
box values 7.955um 61.690um 39.355um 61.990um
paint m2
box values 23.215um 62.150um 23.815um 62.450um
paint m2
box values 2.775um 61.230um 48.825um 61.530um
paint m2
box values 10.100um 69.280um 41.500um 69.580um
paint m2
box values 4.920um 68.820um 46.680um 69.120um
paint m2
box values 13.135um 70.540um 39.355um 70.840um
paint m2
box values 2.775um 70.080um 48.825um 70.380um
paint m2
box values 15.280um 78.460um 41.500um 78.760um
paint m2
box values 4.920um 78.000um 46.680um 78.300um
paint m2
box values 25.600um 51.530um 26.000um 78.810um
paint m3
box values 24.800um 0.000um 25.200um 78.810um
paint m3
box values 35.200um 1.810um 35.600um 13.010um
paint m3
box values 17.600um 22.030um 18.000um 33.910um
paint m3
box values 18.400um 0.000um 18.800um 22.430um
paint m3
box values 31.200um 2.270um 31.600um 12.550um
paint m3
box values 14.400um 22.950um 14.800um 32.990um
paint m3
box values 22.400um 0.000um 22.800um 23.350um
paint m3
box values 16.800um 31.330um 17.200um 41.830um
paint m3
box values 13.600um 41.430um 14.000um 80.160um
paint m3
box values 12.800um 30.870um 13.200um 42.290um
paint m3
box values 16.000um 41.890um 16.400um 80.160um
paint m3
box values 28.800um 43.150um 29.200um 70.890um
paint m3
box values 16.000um 22.490um 16.400um 33.450um
paint m3
box values 19.200um 22.490um 19.600um 43.550um
paint m3
box values 30.400um 1.350um 30.800um 12.090um
paint m3
box values 29.600um 0.000um 30.000um 20.710um
paint m3
box values 28.800um 2.730um 29.200um 11.290um
paint m3
box values 23.200um 43.610um 23.600um 62.500um
paint m3
box values 28.000um 2.730um 28.400um 44.010um
paint m3
box values 27.200um 42.690um 27.600um 70.430um
paint m3
box values 25.600um 21.570um 26.000um 32.530um
paint m3
box values 26.400um 21.570um 26.800um 80.160um
paint m3
box values 2.930um 3.540um 55.810um 3.710um
paint mvnsc
box values 2.930um 19.730um 55.810um 19.900um
paint mvnsc
box values 2.390um 4.080um 2.560um 19.360um
paint mvnsc
box values 56.180um 4.080um 56.350um 19.360um
paint mvnsc
box values 2.390um 3.540um 2.560um 3.710um
paint mcon
box values 56.180um 3.540um 56.350um 3.710um
paint mcon
box values 2.600um 23.760um 27.560um 23.930um
paint mvpsc
box values 2.600um 40.390um 27.560um 40.560um
paint mvpsc
box values 2.060um 24.300um 2.230um 40.020um
paint mvpsc
box values 27.930um 24.300um 28.100um 40.020um
paint mvpsc
box values 2.060um 23.760um 2.230um 23.930um
paint mcon
box values 27.930um 23.760um 28.100um 23.930um
paint mcon
box values 2.600um 44.420um 49.000um 44.590um
paint mvpsc
box values 2.600um 77.370um 49.000um 77.540um
paint mvpsc
box values 2.060um 44.960um 2.230um 77.000um
paint mvpsc
box values 49.370um 44.960um 49.540um 77.000um
paint mvpsc
box values 2.060um 44.420um 2.230um 44.590um
paint mcon
box values 49.370um 44.420um 49.540um 44.590um
paint mcon
box values 2.930um 11.635um 55.810um 11.805um
paint mvnsc
box values 2.600um 32.075um 27.560um 32.245um
paint mvpsc
box values 2.600um 52.275um 49.000um 52.445um
paint mvpsc
box values 2.600um 61.125um 49.000um 61.295um
paint mvpsc
box values 2.600um 69.745um 49.000um 69.915um
paint mvpsc
box values 4.460um 10.500um 4.720um 10.760um
paint via1
box values 3.315um 1.420um 3.575um 1.680um
paint via1
box values 5.605um 1.420um 5.865um 1.680um
paint via1
box values 8.000um 10.960um 8.260um 11.220um
paint via1
box values 6.855um 1.880um 7.115um 2.140um
paint via1
box values 9.145um 1.420um 9.405um 1.680um
paint via1
box values 11.540um 10.960um 11.800um 11.220um
paint via1
box values 10.395um 2.340um 10.655um 2.600um
paint via1
box values 12.685um 1.420um 12.945um 1.680um
paint via1
box values 15.080um 10.960um 15.340um 11.220um
paint via1
box values 13.935um 1.880um 14.195um 2.140um
paint via1
box values 16.225um 1.420um 16.485um 1.680um
paint via1
box values 18.620um 10.960um 18.880um 11.220um
paint via1
box values 17.475um 2.340um 17.735um 2.600um
paint via1
box values 19.765um 1.420um 20.025um 1.680um
paint via1
box values 22.160um 10.960um 22.420um 11.220um
paint via1
box values 21.015um 1.880um 21.275um 2.140um
paint via1
box values 23.305um 1.420um 23.565um 1.680um
paint via1
box values 25.700um 10.960um 25.960um 11.220um
paint via1
box values 24.555um 2.340um 24.815um 2.600um
paint via1
box values 26.845um 1.420um 27.105um 1.680um
paint via1
box values 29.240um 10.960um 29.500um 11.220um
paint via1
box values 28.095um 2.800um 28.355um 3.060um
paint via1
box values 30.385um 1.420um 30.645um 1.680um
paint via1
box values 32.780um 10.960um 33.040um 11.220um
paint via1
box values 31.635um 1.880um 31.895um 2.140um
paint via1
box values 33.925um 1.420um 34.185um 1.680um
paint via1
box values 36.320um 10.960um 36.580um 11.220um
paint via1
box values 35.175um 2.340um 35.435um 2.600um
paint via1
box values 37.465um 1.420um 37.725um 1.680um
paint via1
box values 39.860um 10.960um 40.120um 11.220um
paint via1
box values 38.715um 1.880um 38.975um 2.140um
paint via1
box values 41.005um 1.420um 41.265um 1.680um
paint via1
box values 43.400um 10.960um 43.660um 11.220um
paint via1
box values 42.255um 2.340um 42.515um 2.600um
paint via1
box values 44.545um 1.420um 44.805um 1.680um
paint via1
box values 46.940um 10.960um 47.200um 11.220um
paint via1
box values 45.795um 1.880um 46.055um 2.140um
paint via1
box values 48.085um 1.420um 48.345um 1.680um
paint via1
box values 50.480um 10.960um 50.740um 11.220um
paint via1
box values 49.335um 2.340um 49.595um 2.600um
paint via1
box values 51.625um 1.420um 51.885um 1.680um
paint via1
box values 54.020um 10.500um 54.280um 10.760um
paint via1
box values 52.875um 1.420um 53.135um 1.680um
paint via1
box values 55.165um 1.420um 55.425um 1.680um
paint via1
box values 4.460um 20.380um 4.720um 20.640um
paint via1
box values 3.315um 11.760um 3.575um 12.020um
paint via1
box values 5.605um 11.760um 5.865um 12.020um
paint via1
box values 8.000um 20.840um 8.260um 21.100um
paint via1
box values 6.855um 12.220um 7.115um 12.480um
paint via1
box values 9.145um 11.760um 9.405um 12.020um
paint via1
box values 11.540um 20.840um 11.800um 21.100um
paint via1
box values 10.395um 12.680um 10.655um 12.940um
paint via1
box values 12.685um 11.760um 12.945um 12.020um
paint via1
box values 15.080um 20.840um 15.340um 21.100um
paint via1
box values 13.935um 12.220um 14.195um 12.480um
paint via1
box values 16.225um 11.760um 16.485um 12.020um
paint via1
box values 18.620um 20.840um 18.880um 21.100um
paint via1
box values 17.475um 12.680um 17.735um 12.940um
paint via1
box values 19.765um 11.760um 20.025um 12.020um
paint via1
box values 22.160um 20.840um 22.420um 21.100um
paint via1
box values 21.015um 12.220um 21.275um 12.480um
paint via1
box values 23.305um 11.760um 23.565um 12.020um
paint via1
box values 25.700um 20.840um 25.960um 21.100um
paint via1
box values 24.555um 12.680um 24.815um 12.940um
paint via1
box values 26.845um 11.760um 27.105um 12.020um
paint via1
box values 29.240um 20.380um 29.500um 20.640um
paint via1
box values 28.095um 11.760um 28.355um 12.020um
paint via1
box values 30.385um 11.760um 30.645um 12.020um
paint via1
box values 32.780um 20.840um 33.040um 21.100um
paint via1
box values 31.635um 12.220um 31.895um 12.480um
paint via1
box values 33.925um 11.760um 34.185um 12.020um
paint via1
box values 36.320um 20.840um 36.580um 21.100um
paint via1
box values 35.175um 12.680um 35.435um 12.940um
paint via1
box values 37.465um 11.760um 37.725um 12.020um
paint via1
box values 39.860um 20.840um 40.120um 21.100um
paint via1
box values 38.715um 12.220um 38.975um 12.480um
paint via1
box values 41.005um 11.760um 41.265um 12.020um
paint via1
box values 43.400um 20.840um 43.660um 21.100um
paint via1
box values 42.255um 12.680um 42.515um 12.940um
paint via1
box values 44.545um 11.760um 44.805um 12.020um
paint via1
box values 46.940um 20.840um 47.200um 21.100um
paint via1
box values 45.795um 12.220um 46.055um 12.480um
paint via1
box values 48.085um 11.760um 48.345um 12.020um
paint via1
box values 50.480um 20.840um 50.740um 21.100um
paint via1
box values 49.335um 12.680um 49.595um 12.940um
paint via1
box values 51.625um 11.760um 51.885um 12.020um
paint via1
box values 54.020um 20.380um 54.280um 20.640um
paint via1
box values 52.875um 11.760um 53.135um 12.020um
paint via1
box values 55.165um 11.760um 55.425um 12.020um
paint via1
box values 3.450um 30.480um 3.710um 30.740um
paint via1
box values 2.805um 21.640um 3.065um 21.900um
paint via1
box values 4.095um 21.640um 4.355um 21.900um
paint via1
box values 5.630um 30.940um 5.890um 31.200um
paint via1
box values 6.920um 30.940um 7.180um 31.200um
paint via1
box values 4.985um 22.100um 5.245um 22.360um
paint via1
box values 6.275um 22.560um 6.535um 22.820um
paint via1
box values 7.565um 22.100um 7.825um 22.360um
paint via1
box values 9.100um 31.400um 9.360um 31.660um
paint via1
box values 10.390um 31.400um 10.650um 31.660um
paint via1
box values 8.455um 23.020um 8.715um 23.280um
paint via1
box values 9.745um 22.560um 10.005um 22.820um
paint via1
box values 11.035um 23.020um 11.295um 23.280um
paint via1
box values 12.570um 30.940um 12.830um 31.200um
paint via1
box values 13.860um 30.940um 14.120um 31.200um
paint via1
box values 11.925um 22.100um 12.185um 22.360um
paint via1
box values 13.215um 22.560um 13.475um 22.820um
paint via1
box values 14.505um 22.100um 14.765um 22.360um
paint via1
box values 16.040um 31.400um 16.300um 31.660um
paint via1
box values 17.330um 31.400um 17.590um 31.660um
paint via1
box values 15.395um 23.020um 15.655um 23.280um
paint via1
box values 16.685um 22.560um 16.945um 22.820um
paint via1
box values 17.975um 23.020um 18.235um 23.280um
paint via1
box values 19.510um 30.940um 19.770um 31.200um
paint via1
box values 20.800um 30.940um 21.060um 31.200um
paint via1
box values 18.865um 22.100um 19.125um 22.360um
paint via1
box values 20.155um 22.560um 20.415um 22.820um
paint via1
box values 21.445um 22.100um 21.705um 22.360um
paint via1
box values 22.980um 31.400um 23.240um 31.660um
paint via1
box values 24.270um 31.400um 24.530um 31.660um
paint via1
box values 22.335um 23.020um 22.595um 23.280um
paint via1
box values 23.625um 22.560um 23.885um 22.820um
paint via1
box values 24.915um 23.020um 25.175um 23.280um
paint via1
box values 26.450um 30.480um 26.710um 30.740um
paint via1
box values 25.805um 21.640um 26.065um 21.900um
paint via1
box values 27.095um 21.640um 27.355um 21.900um
paint via1
box values 3.450um 41.040um 3.710um 41.300um
paint via1
box values 2.805um 32.200um 3.065um 32.460um
paint via1
box values 4.095um 32.200um 4.355um 32.460um
paint via1
box values 5.630um 41.500um 5.890um 41.760um
paint via1
box values 6.920um 41.500um 7.180um 41.760um
paint via1
box values 4.985um 32.660um 5.245um 32.920um
paint via1
box values 6.275um 33.120um 6.535um 33.380um
paint via1
box values 7.565um 32.660um 7.825um 32.920um
paint via1
box values 9.100um 41.960um 9.360um 42.220um
paint via1
box values 10.390um 41.960um 10.650um 42.220um
paint via1
box values 8.455um 33.580um 8.715um 33.840um
paint via1
box values 9.745um 33.120um 10.005um 33.380um
paint via1
box values 11.035um 33.580um 11.295um 33.840um
paint via1
box values 12.570um 41.500um 12.830um 41.760um
paint via1
box values 13.860um 41.500um 14.120um 41.760um
paint via1
box values 11.925um 32.660um 12.185um 32.920um
paint via1
box values 13.215um 33.120um 13.475um 33.380um
paint via1
box values 14.505um 32.660um 14.765um 32.920um
paint via1
box values 16.040um 41.960um 16.300um 42.220um
paint via1
box values 17.330um 41.960um 17.590um 42.220um
paint via1
box values 15.395um 33.580um 15.655um 33.840um
paint via1
box values 16.685um 33.120um 16.945um 33.380um
paint via1
box values 17.975um 33.580um 18.235um 33.840um
paint via1
box values 19.510um 41.500um 19.770um 41.760um
paint via1
box values 20.800um 41.500um 21.060um 41.760um
paint via1
box values 18.865um 32.660um 19.125um 32.920um
paint via1
box values 20.155um 33.120um 20.415um 33.380um
paint via1
box values 21.445um 32.660um 21.705um 32.920um
paint via1
box values 22.980um 41.960um 23.240um 42.220um
paint via1
box values 24.270um 41.960um 24.530um 42.220um
paint via1
box values 22.335um 33.580um 22.595um 33.840um
paint via1
box values 23.625um 33.120um 23.885um 33.380um
paint via1
box values 24.915um 33.580um 25.175um 33.840um
paint via1
box values 26.450um 41.040um 26.710um 41.300um
paint via1
box values 25.805um 32.200um 26.065um 32.460um
paint via1
box values 27.095um 32.200um 27.355um 32.460um
paint via1
box values 4.950um 51.140um 5.210um 51.400um
paint via1
box values 2.805um 42.760um 3.065um 43.020um
paint via1
box values 7.095um 42.760um 7.355um 43.020um
paint via1
box values 10.130um 51.600um 10.390um 51.860um
paint via1
box values 7.985um 43.220um 8.245um 43.480um
paint via1
box values 12.275um 42.760um 12.535um 43.020um
paint via1
box values 15.310um 51.600um 15.570um 51.860um
paint via1
box values 13.165um 43.220um 13.425um 43.480um
paint via1
box values 17.455um 42.760um 17.715um 43.020um
paint via1
box values 20.490um 51.600um 20.750um 51.860um
paint via1
box values 18.345um 43.220um 18.605um 43.480um
paint via1
box values 22.635um 42.760um 22.895um 43.020um
paint via1
box values 25.670um 51.600um 25.930um 51.860um
paint via1
box values 23.525um 43.220um 23.785um 43.480um
paint via1
box values 27.815um 42.760um 28.075um 43.020um
paint via1
box values 30.850um 51.600um 31.110um 51.860um
paint via1
box values 28.705um 43.220um 28.965um 43.480um
paint via1
box values 32.995um 42.760um 33.255um 43.020um
paint via1
box values 36.030um 51.600um 36.290um 51.860um
paint via1
box values 33.885um 43.220um 34.145um 43.480um
paint via1
box values 38.175um 42.760um 38.435um 43.020um
paint via1
box values 41.210um 51.140um 41.470um 51.400um
paint via1
box values 39.065um 42.760um 39.325um 43.020um
paint via1
box values 43.355um 42.760um 43.615um 43.020um
paint via1
box values 46.390um 51.140um 46.650um 51.400um
paint via1
box values 44.245um 42.760um 44.505um 43.020um
paint via1
box values 48.535um 42.760um 48.795um 43.020um
paint via1
box values 4.950um 59.990um 5.210um 60.250um
paint via1
box values 2.805um 52.400um 3.065um 52.660um
paint via1
box values 7.095um 52.400um 7.355um 52.660um
paint via1
box values 10.130um 60.450um 10.390um 60.710um
paint via1
box values 7.985um 52.860um 8.245um 53.120um
paint via1
box values 12.275um 52.400um 12.535um 52.660um
paint via1
box values 15.310um 60.450um 15.570um 60.710um
paint via1
box values 13.165um 52.860um 13.425um 53.120um
paint via1
box values 17.455um 52.400um 17.715um 52.660um
paint via1
box values 20.490um 60.450um 20.750um 60.710um
paint via1
box values 18.345um 52.860um 18.605um 53.120um
paint via1
box values 22.635um 52.400um 22.895um 52.660um
paint via1
box values 25.670um 60.450um 25.930um 60.710um
paint via1
box values 23.525um 53.320um 23.785um 53.580um
paint via1
box values 27.815um 52.400um 28.075um 52.660um
paint via1
box values 30.850um 60.450um 31.110um 60.710um
paint via1
box values 28.705um 52.860um 28.965um 53.120um
paint via1
box values 32.995um 52.400um 33.255um 52.660um
paint via1
box values 36.030um 60.450um 36.290um 60.710um
paint via1
box values 33.885um 52.860um 34.145um 53.120um
paint via1
box values 38.175um 52.400um 38.435um 52.660um
paint via1
box values 41.210um 60.450um 41.470um 60.710um
paint via1
box values 39.065um 52.860um 39.325um 53.120um
paint via1
box values 43.355um 52.400um 43.615um 52.660um
paint via1
box values 46.390um 59.990um 46.650um 60.250um
paint via1
box values 44.245um 52.400um 44.505um 52.660um
paint via1
box values 48.535um 52.400um 48.795um 52.660um
paint via1
box values 4.950um 68.840um 5.210um 69.100um
paint via1
box values 2.805um 61.250um 3.065um 61.510um
paint via1
box values 7.095um 61.250um 7.355um 61.510um
paint via1
box values 10.130um 69.300um 10.390um 69.560um
paint via1
box values 7.985um 61.710um 8.245um 61.970um
paint via1
box values 12.275um 61.250um 12.535um 61.510um
paint via1
box values 15.310um 69.300um 15.570um 69.560um
paint via1
box values 13.165um 61.710um 13.425um 61.970um
paint via1
box values 17.455um 61.250um 17.715um 61.510um
paint via1
box values 20.490um 69.300um 20.750um 69.560um
paint via1
box values 18.345um 61.710um 18.605um 61.970um
paint via1
box values 22.635um 61.250um 22.895um 61.510um
paint via1
box values 25.670um 69.300um 25.930um 69.560um
paint via1
box values 23.525um 62.170um 23.785um 62.430um
paint via1
box values 27.815um 61.250um 28.075um 61.510um
paint via1
box values 30.850um 69.300um 31.110um 69.560um
paint via1
box values 28.705um 61.710um 28.965um 61.970um
paint via1
box values 32.995um 61.250um 33.255um 61.510um
paint via1
box values 36.030um 69.300um 36.290um 69.560um
paint via1
box values 33.885um 61.710um 34.145um 61.970um
paint via1
box values 38.175um 61.250um 38.435um 61.510um
paint via1
box values 41.210um 69.300um 41.470um 69.560um
paint via1
box values 39.065um 61.710um 39.325um 61.970um
paint via1
box values 43.355um 61.250um 43.615um 61.510um
paint via1
box values 46.390um 68.840um 46.650um 69.100um
paint via1
box values 44.245um 61.250um 44.505um 61.510um
paint via1
box values 48.535um 61.250um 48.795um 61.510um
paint via1
box values 4.950um 78.020um 5.210um 78.280um
paint via1
box values 2.805um 70.100um 3.065um 70.360um
paint via1
box values 7.095um 70.100um 7.355um 70.360um
paint via1
box values 10.130um 78.020um 10.390um 78.280um
paint via1
box values 7.985um 70.100um 8.245um 70.360um
paint via1
box values 12.275um 70.100um 12.535um 70.360um
paint via1
box values 15.310um 78.480um 15.570um 78.740um
paint via1
box values 13.165um 70.560um 13.425um 70.820um
paint via1
box values 17.455um 70.100um 17.715um 70.360um
paint via1
box values 20.490um 78.480um 20.750um 78.740um
paint via1
box values 18.345um 70.560um 18.605um 70.820um
paint via1
box values 22.635um 70.100um 22.895um 70.360um
paint via1
box values 25.670um 78.480um 25.930um 78.740um
paint via1
box values 23.525um 70.560um 23.785um 70.820um
paint via1
box values 27.815um 70.100um 28.075um 70.360um
paint via1
box values 30.850um 78.480um 31.110um 78.740um
paint via1
box values 28.705um 70.560um 28.965um 70.820um
paint via1
box values 32.995um 70.100um 33.255um 70.360um
paint via1
box values 36.030um 78.480um 36.290um 78.740um
paint via1
box values 33.885um 70.560um 34.145um 70.820um
paint via1
box values 38.175um 70.100um 38.435um 70.360um
paint via1
box values 41.210um 78.480um 41.470um 78.740um
paint via1
box values 39.065um 70.560um 39.325um 70.820um
paint via1
box values 43.355um 70.100um 43.615um 70.360um
paint via1
box values 46.390um 78.020um 46.650um 78.280um
paint via1
box values 44.245um 70.100um 44.505um 70.360um
paint via1
box values 48.535um 70.100um 48.795um 70.360um
paint via1
box values 2.345um 1.420um 2.605um 1.680um
paint via1
box values 56.135um 1.420um 56.395um 1.680um
paint via1
box values 2.015um 21.640um 2.275um 21.900um
paint via1
box values 27.885um 21.640um 28.145um 21.900um
paint via1
box values 2.015um 42.760um 2.275um 43.020um
paint via1
box values 49.325um 42.760um 49.585um 43.020um
paint via1
box values 25.660um 51.590um 25.940um 51.870um
paint via2
box values 25.660um 53.310um 25.940um 53.590um
paint via2
box values 25.660um 60.440um 25.940um 60.720um
paint via2
box values 25.660um 69.290um 25.940um 69.570um
paint via2
box values 25.660um 78.470um 25.940um 78.750um
paint via2
box values 24.860um 78.470um 25.140um 78.750um
paint via2
box values 35.260um 12.670um 35.540um 12.950um
paint via2
box values 35.260um 1.870um 35.540um 2.150um
paint via2
box values 17.660um 33.570um 17.940um 33.850um
paint via2
box values 17.660um 22.090um 17.940um 22.370um
paint via2
box values 18.460um 1.870um 18.740um 2.150um
paint via2
box values 18.460um 22.090um 18.740um 22.370um
paint via2
box values 31.260um 12.210um 31.540um 12.490um
paint via2
box values 31.260um 2.330um 31.540um 2.610um
paint via2
box values 14.460um 32.650um 14.740um 32.930um
paint via2
box values 14.460um 23.010um 14.740um 23.290um
paint via2
box values 22.460um 2.330um 22.740um 2.610um
paint via2
box values 22.460um 23.010um 22.740um 23.290um
paint via2
box values 16.860um 31.390um 17.140um 31.670um
paint via2
box values 16.860um 41.490um 17.140um 41.770um
paint via2
box values 13.660um 41.490um 13.940um 41.770um
paint via2
box values 12.860um 30.930um 13.140um 31.210um
paint via2
box values 12.860um 41.950um 13.140um 42.230um
paint via2
box values 16.060um 41.950um 16.340um 42.230um
paint via2
box values 28.860um 52.850um 29.140um 53.130um
paint via2
box values 28.860um 61.700um 29.140um 61.980um
paint via2
box values 28.860um 70.550um 29.140um 70.830um
paint via2
box values 28.860um 43.210um 29.140um 43.490um
paint via2
box values 16.060um 33.110um 16.340um 33.390um
paint via2
box values 16.060um 22.550um 16.340um 22.830um
paint via2
box values 19.260um 22.550um 19.540um 22.830um
paint via2
box values 19.260um 43.210um 19.540um 43.490um
paint via2
box values 30.460um 10.490um 30.740um 10.770um
paint via2
box values 30.460um 11.750um 30.740um 12.030um
paint via2
box values 30.460um 1.410um 30.740um 1.690um
paint via2
box values 29.660um 1.410um 29.940um 1.690um
paint via2
box values 29.660um 20.370um 29.940um 20.650um
paint via2
box values 28.860um 10.950um 29.140um 11.230um
paint via2
box values 28.860um 2.790um 29.140um 3.070um
paint via2
box values 23.260um 62.160um 23.540um 62.440um
paint via2
box values 23.260um 43.670um 23.540um 43.950um
paint via2
box values 28.060um 2.790um 28.340um 3.070um
paint via2
box values 28.060um 20.830um 28.340um 21.110um
paint via2
box values 28.060um 43.670um 28.340um 43.950um
paint via2
box values 27.260um 51.130um 27.540um 51.410um
paint via2
box values 27.260um 52.390um 27.540um 52.670um
paint via2
box values 27.260um 59.980um 27.540um 60.260um
paint via2
box values 27.260um 61.240um 27.540um 61.520um
paint via2
box values 27.260um 68.830um 27.540um 69.110um
paint via2
box values 27.260um 70.090um 27.540um 70.370um
paint via2
box values 27.260um 42.750um 27.540um 43.030um
paint via2
box values 25.660um 30.470um 25.940um 30.750um
paint via2
box values 25.660um 32.190um 25.940um 32.470um
paint via2
box values 25.660um 21.630um 25.940um 21.910um
paint via2
box values 26.460um 21.630um 26.740um 21.910um
paint via2
box values 26.460um 41.030um 26.740um 41.310um
paint via2
box values 26.460um 42.750um 26.740um 43.030um
paint via2
box values 26.460um 78.010um 26.740um 78.290um
paint via2
box values 4.720um 90.120um 6.395um 91.300um
paint m4
box values 17.280um 90.120um 18.955um 91.300um
paint m4
box values 29.840um 90.120um 31.515um 91.300um
paint m4
box values 42.400um 90.120um 44.075um 91.300um
paint m4
box values 4.720um 100.220um 6.395um 101.400um
paint m4
box values 17.280um 100.220um 18.955um 101.400um
paint m4
box values 29.840um 100.220um 31.515um 101.400um
paint m4
box values 42.400um 100.220um 44.075um 101.400um
paint m4
box values 4.720um 110.320um 6.395um 111.500um
paint m4
box values 17.280um 110.320um 18.955um 111.500um
paint m4
box values 29.840um 110.320um 31.515um 111.500um
paint m4
box values 42.400um 110.320um 44.075um 111.500um
paint m4
box values 4.720um 120.420um 6.395um 121.600um
paint m4
box values 17.280um 120.420um 18.955um 121.600um
paint m4
box values 29.840um 120.420um 31.515um 121.600um
paint m4
box values 42.400um 120.420um 44.075um 121.600um
paint m4
box values 4.600um 89.910um 57.740um 91.510um
paint m5
box values 1.000um 100.010um 43.700um 101.610um
paint m5
box values 1.000um 110.110um 43.700um 111.710um
paint m5
box values 4.600um 120.210um 57.740um 121.810um
paint m5
box values 1.000um 80.450um 2.600um 127.060um
paint m5
box values 56.140um 82.450um 57.740um 127.060um
paint m5
box values 5.400um 85.660um 54.640um 86.260um
paint m3
box values 5.400um 125.460um 54.640um 126.060um
paint m3
box values 5.400um 95.160um 54.640um 96.360um
paint m3
box values 5.400um 105.260um 54.640um 106.460um
paint m3
box values 5.400um 115.360um 54.640um 116.560um
paint m3
box values 5.400um 86.160um 6.000um 125.560um
paint m3
box values 16.360um 86.160um 18.560um 125.560um
paint m3
box values 28.920um 86.160um 31.120um 125.560um
paint m3
box values 41.480um 86.160um 43.680um 125.560um
paint m3
box values 54.040um 86.160um 54.640um 125.560um
paint m3
box values 26.400um 80.160um 26.800um 86.160um
paint m3
box values 13.600um 80.160um 14.000um 81.360um
paint m3
box values 1.550um 80.910um 14.050um 81.410um
paint m4
box values 16.000um 80.160um 16.400um 83.360um
paint m3
box values 15.950um 82.910um 57.190um 83.410um
paint m4
box values 29.820um 125.560um 30.220um 127.060um
paint m3
box values 4.720um 90.120um 5.900um 91.300um
paint via4
box values 17.280um 90.120um 18.460um 91.300um
paint via4
box values 29.840um 90.120um 31.020um 91.300um
paint via4
box values 42.400um 90.120um 43.580um 91.300um
paint via4
box values 4.720um 100.220um 5.900um 101.400um
paint via4
box values 17.280um 100.220um 18.460um 101.400um
paint via4
box values 29.840um 100.220um 31.020um 101.400um
paint via4
box values 42.400um 100.220um 43.580um 101.400um
paint via4
box values 4.720um 110.320um 5.900um 111.500um
paint via4
box values 17.280um 110.320um 18.460um 111.500um
paint via4
box values 29.840um 110.320um 31.020um 111.500um
paint via4
box values 42.400um 110.320um 43.580um 111.500um
paint via4
box values 4.720um 120.420um 5.900um 121.600um
paint via4
box values 17.280um 120.420um 18.460um 121.600um
paint via4
box values 29.840um 120.420um 31.020um 121.600um
paint via4
box values 42.400um 120.420um 43.580um 121.600um
paint via4
box values 13.640um 81.000um 13.960um 81.320um
paint via3
box values 1.210um 80.570um 2.390um 81.750um
paint via4
box values 16.040um 83.000um 16.360um 83.320um
paint via3
box values 56.350um 82.570um 57.530um 83.750um
paint via4

box values 24.800um 0.000um 25.200um 0.600um
label ibias c metal3
port make 7
box values 18.400um 0.000um 18.800um 0.600um
label outn c metal3
port make 6
box values 22.400um 0.000um 22.800um 0.600um
label outp c metal3
port make 5
box values 29.600um 0.000um 30.000um 0.600um
label vdda c metal3
port make 1
box values 1.000um 126.460um 2.600um 127.060um
label sumn c metal5
port make 4
box values 56.140um 126.460um 57.740um 127.060um
label sump c metal5
port make 3
box values 29.820um 126.460um 30.220um 127.060um
label vss c metal3
port make 2

gds write [file join $root build/gds/gmc_integrator.gds]
quit -noprompt
