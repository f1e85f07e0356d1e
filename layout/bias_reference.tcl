# bias_reference layout, written by arrhythmic_sizer
if {[file tail [pwd]] ne "magic"} {
    puts stderr "run this script from build/magic"
    exit 1
}
set root [file normalize ../..]
drc off
load bias_reference
box values 0 0 0 0

box values 1.790um 3.810um 1.790um 3.810um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 core_dummy0 {*}$params
box values 6.970um 3.810um 6.970um 3.810um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mk_0 {*}$params
box values 12.150um 3.810um 12.150um 3.810um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mk_1 {*}$params
box values 17.330um 3.810um 17.330um 3.810um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 core_dummy1 {*}$params
box values 1.790um 12.200um 1.790um 12.200um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 core_dummy2 {*}$params
box values 6.970um 12.200um 6.970um 12.200um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mn_0 {*}$params
box values 12.150um 12.200um 12.150um 12.200um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 core_dummy3 {*}$params
box values 17.330um 12.200um 17.330um 12.200um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 core_dummy4 {*}$params
box values 1.790um 21.050um 1.790um 21.050um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 core_dummy5 {*}$params
box values 6.970um 21.050um 6.970um 21.050um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mk_2 {*}$params
box values 12.150um 21.050um 12.150um 21.050um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mk_3 {*}$params
box values 17.330um 21.050um 17.330um 21.050um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 core_dummy6 {*}$params
box values 25.490um 3.810um 25.490um 3.810um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.06
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chain_dummy0 {*}$params
box values 27.500um 3.810um 27.500um 3.810um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.06
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rs_0 {*}$params
box values 29.510um 3.810um 29.510um 3.810um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.06
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rs_1 {*}$params
box values 31.520um 3.810um 31.520um 3.810um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.06
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rs_2 {*}$params
box values 33.530um 3.810um 33.530um 3.810um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.06
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rs_3 {*}$params
box values 35.540um 3.810um 35.540um 3.810um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.06
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rs_4 {*}$params
box values 37.550um 3.810um 37.550um 3.810um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 18.06
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chain_dummy1 {*}$params
box values 42.540um 3.810um 42.540um 3.810um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 6.27
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mvr {*}$params
box values 44.685um 12.550um 44.685um 12.550um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mse {*}$params
box values 46.185um 20.020um 46.185um 20.020um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 msu {*}$params
box values 2.120um 32.860um 2.120um 32.860um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mirror_dummy0 {*}$params
box values 7.660um 32.860um 7.660um 32.860um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mov_0 {*}$params
box values 13.200um 32.860um 13.200um 32.860um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpn_0 {*}$params
box values 18.740um 32.860um 18.740um 32.860um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mog_0 {*}$params
box values 24.280um 32.860um 24.280um 32.860um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mirror_dummy1 {*}$params
box values 2.120um 41.950um 2.120um 41.950um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mirror_dummy2 {*}$params
box values 7.660um 41.950um 7.660um 41.950um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 moc_0 {*}$params
box values 13.200um 41.950um 13.200um 41.950um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_0 {*}$params
box values 18.740um 41.950um 18.740um 41.950um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 moc_1 {*}$params
box values 24.280um 41.950um 24.280um 41.950um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mirror_dummy3 {*}$params
box values 2.120um 50.580um 2.120um 50.580um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mirror_dummy4 {*}$params
box values 7.660um 50.580um 7.660um 50.580um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mog_1 {*}$params
box values 13.200um 50.580um 13.200um 50.580um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mor_0 {*}$params
box values 18.740um 50.580um 18.740um 50.580um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mov_1 {*}$params
box values 24.280um 50.580um 24.280um 50.580um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mirror_dummy5 {*}$params
box values 33.460um 32.860um 33.460um 32.860um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 msp_0 {*}$params
box values 33.460um 35.990um 33.460um 35.990um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 msp_1 {*}$params
box values 33.460um 39.580um 33.460um 39.580um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 msp_2 {*}$params
box values 33.460um 43.170um 33.460um 43.170um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 msp_3 {*}$params

box values 30.340um 31.740um 32.340um 45.520um
paint nwell
box values 32.340um 31.740um 40.520um 45.520um
paint nwell
box values 1.000um 31.740um 30.340um 57.510um
paint nwell
box values 1.000um 3.020um 22.700um 3.310um
paint mvpsd
box values 1.000um 27.120um 22.700um 27.410um
paint mvpsd
box values 1.000um 3.020um 1.290um 27.410um
paint mvpsd
box values 22.410um 3.020um 22.700um 27.410um
paint mvpsd
box values 1.060um 3.080um 22.640um 3.250um
paint li
box values 1.060um 27.180um 22.640um 27.350um
paint li
box values 1.060um 3.080um 1.230um 27.350um
paint li
box values 22.470um 3.080um 22.640um 27.350um
paint li
box values 1.000um 3.020um 1.290um 3.310um
paint li
box values 1.030um 3.020um 1.260um 3.310um
paint m1
box values 22.410um 3.020um 22.700um 3.310um
paint li
box values 22.440um 3.020um 22.670um 3.310um
paint m1
box values 24.700um 3.020um 39.750um 3.310um
paint psd
box values 24.700um 26.530um 39.750um 26.820um
paint psd
box values 24.700um 3.020um 24.990um 26.820um
paint psd
box values 39.460um 3.020um 39.750um 26.820um
paint psd
box values 24.760um 3.080um 39.690um 3.250um
paint li
box values 24.760um 26.590um 39.690um 26.760um
paint li
box values 24.760um 3.080um 24.930um 26.760um
paint li
box values 39.520um 3.080um 39.690um 26.760um
paint li
box values 24.700um 3.020um 24.990um 3.310um
paint li
box values 24.730um 3.020um 24.960um 3.310um
paint m1
box values 39.460um 3.020um 39.750um 3.310um
paint li
box values 39.490um 3.020um 39.720um 3.310um
paint m1
box values 41.750um 3.020um 52.200um 3.310um
paint mvpsd
box values 41.750um 22.090um 52.200um 22.380um
paint mvpsd
box values 41.750um 3.020um 42.040um 22.380um
paint mvpsd
box values 51.910um 3.020um 52.200um 22.380um
paint mvpsd
box values 41.810um 3.080um 52.140um 3.250um
paint li
box values 41.810um 22.150um 52.140um 22.320um
paint li
box values 41.810um 3.080um 41.980um 22.320um
paint li
box values 51.970um 3.080um 52.140um 22.320um
paint li
box values 41.750um 3.020um 42.040um 3.310um
paint li
box values 41.780um 3.020um 42.010um 3.310um
paint m1
box values 51.910um 3.020um 52.200um 3.310um
paint li
box values 51.940um 3.020um 52.170um 3.310um
paint m1
box values 1.330um 32.070um 30.010um 32.360um
paint mvnsd
box values 1.330um 56.890um 30.010um 57.180um
paint mvnsd
box values 1.330um 32.070um 1.620um 57.180um
paint mvnsd
box values 29.720um 32.070um 30.010um 57.180um
paint mvnsd
box values 1.390um 32.130um 29.950um 32.300um
paint li
box values 1.390um 56.950um 29.950um 57.120um
paint li
box values 1.390um 32.130um 1.560um 57.120um
paint li
box values 29.780um 32.130um 29.950um 57.120um
paint li
box values 1.330um 32.070um 1.620um 32.360um
paint li
box values 1.360um 32.070um 1.590um 32.360um
paint m1
box values 29.720um 32.070um 30.010um 32.360um
paint li
box values 29.750um 32.070um 29.980um 32.360um
paint m1
box values 32.670um 32.070um 40.190um 32.360um
paint mvnsd
box values 32.670um 44.900um 40.190um 45.190um
paint mvnsd
box values 32.670um 32.070um 32.960um 45.190um
paint mvnsd
box values 39.900um 32.070um 40.190um 45.190um
paint mvnsd
box values 32.730um 32.130um 40.130um 32.300um
paint li
box values 32.730um 44.960um 40.130um 45.130um
paint li
box values 32.730um 32.130um 32.900um 45.130um
paint li
box values 39.960um 32.130um 40.130um 45.130um
paint li
box values 32.670um 32.070um 32.960um 32.360um
paint li
box values 32.700um 32.070um 32.930um 32.360um
paint m1
box values 39.900um 32.070um 40.190um 32.360um
paint li
box values 39.930um 32.070um 40.160um 32.360um
paint m1
box values 1.000um 10.645um 22.700um 10.935um
paint mvpsd
box values 1.060um 10.705um 22.640um 10.875um
paint li
box values 1.000um 19.265um 22.700um 19.555um
paint mvpsd
box values 1.060um 19.325um 22.640um 19.495um
paint li
box values 41.750um 11.455um 52.200um 11.745um
paint mvpsd
box values 41.810um 11.515um 52.140um 11.685um
paint li
box values 41.750um 18.925um 52.200um 19.215um
paint mvpsd
box values 41.810um 18.985um 52.140um 19.155um
paint li
box values 1.330um 40.165um 30.010um 40.455um
paint mvnsd
box values 1.390um 40.225um 29.950um 40.395um
paint li
box values 1.330um 49.025um 30.010um 49.315um
paint mvnsd
box values 1.390um 49.085um 29.950um 49.255um
paint li
box values 32.670um 34.895um 40.190um 35.185um
paint mvnsd
box values 32.730um 34.955um 40.130um 35.125um
paint li
box values 32.670um 38.255um 40.190um 38.545um
paint mvnsd
box values 32.730um 38.315um 40.130um 38.485um
paint li
box values 32.670um 41.845um 40.190um 42.135um
paint mvnsd
box values 32.730um 41.905um 40.130um 42.075um
paint li
box values 3.950um 9.230um 4.210um 10.090um
paint m1
box values 3.950um 9.770um 4.210um 10.090um
paint m1
box values 1.820um 1.390um 2.050um 4.040um
paint m1
box values 1.805um 1.390um 2.065um 1.710um
paint m1
box values 6.110um 1.390um 6.340um 4.040um
paint m1
box values 6.095um 1.390um 6.355um 1.710um
paint m1
box values 9.130um 9.230um 9.390um 10.550um
paint m1
box values 9.130um 10.230um 9.390um 10.550um
paint m1
box values 7.000um 1.850um 7.230um 4.040um
paint m1
box values 6.985um 1.850um 7.245um 2.170um
paint m1
box values 11.290um 2.310um 11.520um 4.040um
paint m1
box values 11.275um 2.310um 11.535um 2.630um
paint m1
box values 14.310um 9.230um 14.570um 10.550um
paint m1
box values 14.310um 10.230um 14.570um 10.550um
paint m1
box values 12.180um 1.850um 12.410um 4.040um
paint m1
box values 12.165um 1.850um 12.425um 2.170um
paint m1
box values 16.470um 2.310um 16.700um 4.040um
paint m1
box values 16.455um 2.310um 16.715um 2.630um
paint m1
box values 19.490um 9.230um 19.750um 10.090um
paint m1
box values 19.490um 9.770um 19.750um 10.090um
paint m1
box values 17.360um 1.390um 17.590um 4.040um
paint m1
box values 17.345um 1.390um 17.605um 1.710um
paint m1
box values 21.650um 1.390um 21.880um 4.040um
paint m1
box values 21.635um 1.390um 21.895um 1.710um
paint m1
box values 3.950um 17.620um 4.210um 18.480um
paint m1
box values 3.950um 18.160um 4.210um 18.480um
paint m1
box values 1.820um 11.030um 2.050um 12.430um
paint m1
box values 1.805um 11.030um 2.065um 11.350um
paint m1
box values 6.110um 11.030um 6.340um 12.430um
paint m1
box values 6.095um 11.030um 6.355um 11.350um
paint m1
box values 9.130um 17.620um 9.390um 18.940um
paint m1
box values 9.130um 18.620um 9.390um 18.940um
paint m1
box values 7.000um 11.490um 7.230um 12.430um
paint m1
box values 6.985um 11.490um 7.245um 11.810um
paint m1
box values 11.290um 11.030um 11.520um 12.430um
paint m1
box values 11.275um 11.030um 11.535um 11.350um
paint m1
box values 14.310um 17.620um 14.570um 18.480um
paint m1
box values 14.310um 18.160um 14.570um 18.480um
paint m1
box values 12.180um 11.030um 12.410um 12.430um
paint m1
box values 12.165um 11.030um 12.425um 11.350um
paint m1
box values 16.470um 11.030um 16.700um 12.430um
paint m1
box values 16.455um 11.030um 16.715um 11.350um
paint m1
box values 19.490um 17.620um 19.750um 18.480um
paint m1
box values 19.490um 18.160um 19.750um 18.480um
paint m1
box values 17.360um 11.030um 17.590um 12.430um
paint m1
box values 17.345um 11.030um 17.605um 11.350um
paint m1
box values 21.650um 11.030um 21.880um 12.430um
paint m1
box values 21.635um 11.030um 21.895um 11.350um
paint m1
box values 3.950um 26.470um 4.210um 28.120um
paint m1
box values 3.950um 27.800um 4.210um 28.120um
paint m1
box values 1.820um 19.420um 2.050um 21.280um
paint m1
box values 1.805um 19.420um 2.065um 19.740um
paint m1
box values 6.110um 19.420um 6.340um 21.280um
paint m1
box values 6.095um 19.420um 6.355um 19.740um
paint m1
box values 9.130um 26.470um 9.390um 28.580um
paint m1
box values 9.130um 28.260um 9.390um 28.580um
paint m1
box values 7.000um 19.880um 7.230um 21.280um
paint m1
box values 6.985um 19.880um 7.245um 20.200um
paint m1
box values 11.290um 20.340um 11.520um 21.280um
paint m1
box values 11.275um 20.340um 11.535um 20.660um
paint m1
box values 14.310um 26.470um 14.570um 28.580um
paint m1
box values 14.310um 28.260um 14.570um 28.580um
paint m1
box values 12.180um 19.880um 12.410um 21.280um
paint m1
box values 12.165um 19.880um 12.425um 20.200um
paint m1
box values 16.470um 20.340um 16.700um 21.280um
paint m1
box values 16.455um 20.340um 16.715um 20.660um
paint m1
box values 19.490um 26.470um 19.750um 28.120um
paint m1
box values 19.490um 27.800um 19.750um 28.120um
paint m1
box values 17.360um 19.420um 17.590um 21.280um
paint m1
box values 17.345um 19.420um 17.605um 19.740um
paint m1
box values 21.650um 19.420um 21.880um 21.280um
paint m1
box values 21.635um 19.420um 21.895um 19.740um
paint m1
box values 26.065um 1.390um 26.325um 3.940um
paint m1
box values 26.065um 1.390um 26.325um 1.710um
paint m1
box values 26.065um 25.900um 26.325um 28.120um
paint m1
box values 26.065um 27.800um 26.325um 28.120um
paint m1
box values 28.075um 2.310um 28.335um 3.940um
paint m1
box values 28.075um 2.310um 28.335um 2.630um
paint m1
box values 28.075um 25.900um 28.335um 29.040um
paint m1
box values 28.075um 28.720um 28.335um 29.040um
paint m1
box values 30.085um 2.310um 30.345um 3.940um
paint m1
box values 30.085um 2.310um 30.345um 2.630um
paint m1
box values 30.085um 25.900um 30.345um 29.040um
paint m1
box values 30.085um 28.720um 30.345um 29.040um
paint m1
box values 32.095um 2.310um 32.355um 3.940um
paint m1
box values 32.095um 2.310um 32.355um 2.630um
paint m1
box values 32.095um 25.900um 32.355um 29.040um
paint m1
box values 32.095um 28.720um 32.355um 29.040um
paint m1
box values 34.105um 2.310um 34.365um 3.940um
paint m1
box values 34.105um 2.310um 34.365um 2.630um
paint m1
box values 34.105um 25.900um 34.365um 29.040um
paint m1
box values 34.105um 28.720um 34.365um 29.040um
paint m1
box values 36.115um 1.390um 36.375um 3.940um
paint m1
box values 36.115um 1.390um 36.375um 1.710um
paint m1
box values 36.115um 25.900um 36.375um 29.040um
paint m1
box values 36.115um 28.720um 36.375um 29.040um
paint m1
box values 38.125um 1.390um 38.385um 3.940um
paint m1
box values 38.125um 1.390um 38.385um 1.710um
paint m1
box values 38.125um 25.900um 38.385um 28.120um
paint m1
box values 38.125um 27.800um 38.385um 28.120um
paint m1
box values 44.700um 10.500um 44.960um 11.360um
paint m1
box values 44.700um 11.040um 44.960um 11.360um
paint m1
box values 48.990um 10.500um 49.250um 11.360um
paint m1
box values 48.990um 11.040um 49.250um 11.360um
paint m1
box values 42.570um 2.310um 42.800um 4.040um
paint m1
box values 42.555um 2.310um 42.815um 2.630um
paint m1
box values 46.860um 1.390um 47.090um 4.040um
paint m1
box values 46.845um 1.390um 47.105um 1.710um
paint m1
box values 51.150um 2.310um 51.380um 4.040um
paint m1
box values 51.135um 2.310um 51.395um 2.630um
paint m1
box values 46.845um 17.970um 47.105um 18.830um
paint m1
box values 46.845um 18.510um 47.105um 18.830um
paint m1
box values 44.715um 11.840um 44.945um 12.780um
paint m1
box values 44.700um 11.840um 44.960um 12.160um
paint m1
box values 49.005um 11.840um 49.235um 12.780um
paint m1
box values 48.990um 11.840um 49.250um 12.160um
paint m1
box values 46.845um 21.440um 47.105um 28.120um
paint m1
box values 46.845um 27.800um 47.105um 28.120um
paint m1
box values 46.215um 19.310um 46.445um 20.250um
paint m1
box values 46.200um 19.310um 46.460um 19.630um
paint m1
box values 47.505um 19.310um 47.735um 20.250um
paint m1
box values 47.490um 19.310um 47.750um 19.630um
paint m1
box values 4.460um 38.505um 4.720um 39.380um
paint m1
box values 4.460um 39.060um 4.720um 39.380um
paint m1
box values 2.330um 29.520um 2.560um 33.270um
paint m1
box values 2.315um 29.520um 2.575um 29.840um
paint m1
box values 6.620um 29.520um 6.850um 33.270um
paint m1
box values 6.605um 29.520um 6.865um 29.840um
paint m1
box values 10.000um 38.505um 10.260um 39.840um
paint m1
box values 10.000um 39.520um 10.260um 39.840um
paint m1
box values 7.870um 29.980um 8.100um 33.270um
paint m1
box values 7.855um 29.980um 8.115um 30.300um
paint m1
box values 12.160um 29.520um 12.390um 33.270um
paint m1
box values 12.145um 29.520um 12.405um 29.840um
paint m1
box values 15.540um 38.505um 15.800um 39.840um
paint m1
box values 15.540um 39.520um 15.800um 39.840um
paint m1
box values 13.410um 31.360um 13.640um 33.270um
paint m1
box values 13.395um 31.360um 13.655um 31.680um
paint m1
box values 17.700um 29.520um 17.930um 33.270um
paint m1
box values 17.685um 29.520um 17.945um 29.840um
paint m1
box values 21.080um 38.505um 21.340um 39.840um
paint m1
box values 21.080um 39.520um 21.340um 39.840um
paint m1
box values 18.950um 30.440um 19.180um 33.270um
paint m1
box values 18.935um 30.440um 19.195um 30.760um
paint m1
box values 23.240um 29.520um 23.470um 33.270um
paint m1
box values 23.225um 29.520um 23.485um 29.840um
paint m1
box values 26.620um 38.505um 26.880um 39.380um
paint m1
box values 26.620um 39.060um 26.880um 39.380um
paint m1
box values 24.490um 29.520um 24.720um 33.270um
paint m1
box values 24.475um 29.520um 24.735um 29.840um
paint m1
box values 28.780um 29.520um 29.010um 33.270um
paint m1
box values 28.765um 29.520um 29.025um 29.840um
paint m1
box values 4.460um 47.595um 4.720um 48.470um
paint m1
box values 4.460um 48.150um 4.720um 48.470um
paint m1
box values 2.330um 40.320um 2.560um 42.360um
paint m1
box values 2.315um 40.320um 2.575um 40.640um
paint m1
box values 6.620um 40.320um 6.850um 42.360um
paint m1
box values 6.605um 40.320um 6.865um 40.640um
paint m1
box values 10.000um 47.595um 10.260um 48.930um
paint m1
box values 10.000um 48.610um 10.260um 48.930um
paint m1
box values 7.870um 40.780um 8.100um 42.360um
paint m1
box values 7.855um 40.780um 8.115um 41.100um
paint m1
box values 12.160um 40.320um 12.390um 42.360um
paint m1
box values 12.145um 40.320um 12.405um 40.640um
paint m1
box values 15.540um 47.595um 15.800um 48.930um
paint m1
box values 15.540um 48.610um 15.800um 48.930um
paint m1
box values 13.410um 41.240um 13.640um 42.360um
paint m1
box values 13.395um 41.240um 13.655um 41.560um
paint m1
box values 17.700um 40.320um 17.930um 42.360um
paint m1
box values 17.685um 40.320um 17.945um 40.640um
paint m1
box values 21.080um 47.595um 21.340um 48.930um
paint m1
box values 21.080um 48.610um 21.340um 48.930um
paint m1
box values 18.950um 40.780um 19.180um 42.360um
paint m1
box values 18.935um 40.780um 19.195um 41.100um
paint m1
box values 23.240um 40.320um 23.470um 42.360um
paint m1
box values 23.225um 40.320um 23.485um 40.640um
paint m1
box values 26.620um 47.595um 26.880um 48.470um
paint m1
box values 26.620um 48.150um 26.880um 48.470um
paint m1
box values 24.490um 40.320um 24.720um 42.360um
paint m1
box values 24.475um 40.320um 24.735um 40.640um
paint m1
box values 28.780um 40.320um 29.010um 42.360um
paint m1
box values 28.765um 40.320um 29.025um 40.640um
paint m1
box values 4.460um 56.225um 4.720um 57.890um
paint m1
box values 4.460um 57.570um 4.720um 57.890um
paint m1
box values 2.330um 49.410um 2.560um 50.990um
paint m1
box values 2.315um 49.410um 2.575um 49.730um
paint m1
box values 6.620um 49.410um 6.850um 50.990um
paint m1
box values 6.605um 49.410um 6.865um 49.730um
paint m1
box values 10.000um 56.225um 10.260um 58.350um
paint m1
box values 10.000um 58.030um 10.260um 58.350um
paint m1
box values 7.870um 49.870um 8.100um 50.990um
paint m1
box values 7.855um 49.870um 8.115um 50.190um
paint m1
box values 12.160um 49.410um 12.390um 50.990um
paint m1
box values 12.145um 49.410um 12.405um 49.730um
paint m1
box values 15.540um 56.225um 15.800um 58.350um
paint m1
box values 15.540um 58.030um 15.800um 58.350um
paint m1
box values 13.410um 49.870um 13.640um 50.990um
paint m1
box values 13.395um 49.870um 13.655um 50.190um
paint m1
box values 17.700um 49.410um 17.930um 50.990um
paint m1
box values 17.685um 49.410um 17.945um 49.730um
paint m1
box values 21.080um 56.225um 21.340um 58.350um
paint m1
box values 21.080um 58.030um 21.340um 58.350um
paint m1
box values 18.950um 49.870um 19.180um 50.990um
paint m1
box values 18.935um 49.870um 19.195um 50.190um
paint m1
box values 23.240um 49.410um 23.470um 50.990um
paint m1
box values 23.225um 49.410um 23.485um 49.730um
paint m1
box values 26.620um 56.225um 26.880um 57.890um
paint m1
box values 26.620um 57.570um 26.880um 57.890um
paint m1
box values 24.490um 49.410um 24.720um 50.990um
paint m1
box values 24.475um 49.410um 24.735um 49.730um
paint m1
box values 28.780um 49.410um 29.010um 50.990um
paint m1
box values 28.765um 49.410um 29.025um 49.730um
paint m1
box values 36.300um 33.925um 36.560um 34.800um
paint m1
box values 36.300um 34.480um 36.560um 34.800um
paint m1
box values 33.670um 30.440um 33.900um 33.270um
paint m1
box values 33.655um 30.440um 33.915um 30.760um
paint m1
box values 38.960um 29.980um 39.190um 33.270um
paint m1
box values 38.945um 29.980um 39.205um 30.300um
paint m1
box values 36.300um 37.055um 36.560um 37.930um
paint m1
box values 36.300um 37.610um 36.560um 37.930um
paint m1
box values 33.670um 35.280um 33.900um 36.400um
paint m1
box values 33.655um 35.280um 33.915um 35.600um
paint m1
box values 38.960um 35.280um 39.190um 36.400um
paint m1
box values 38.945um 35.280um 39.205um 35.600um
paint m1
box values 36.300um 40.645um 36.560um 41.520um
paint m1
box values 36.300um 41.200um 36.560um 41.520um
paint m1
box values 33.670um 38.410um 33.900um 39.990um
paint m1
box values 33.655um 38.410um 33.915um 38.730um
paint m1
box values 38.960um 38.870um 39.190um 39.990um
paint m1
box values 38.945um 38.870um 39.205um 39.190um
paint m1
box values 36.300um 44.235um 36.560um 58.350um
paint m1
box values 36.300um 58.030um 36.560um 58.350um
paint m1
box values 33.670um 42.000um 33.900um 43.580um
paint m1
box values 33.655um 42.000um 33.915um 42.320um
paint m1
box values 38.960um 42.460um 39.190um 43.580um
paint m1
box values 38.945um 42.460um 39.205um 42.780um
paint m1
box values 1.030um 1.390um 1.260um 3.120um
paint m1
box values 1.015um 1.390um 1.275um 1.710um
paint m1
box values 22.440um 1.390um 22.670um 3.120um
paint m1
box values 22.425um 1.390um 22.685um 1.710um
paint m1
box values 24.730um 1.390um 24.960um 3.120um
paint m1
box values 24.715um 1.390um 24.975um 1.710um
paint m1
box values 39.490um 1.390um 39.720um 3.120um
paint m1
box values 39.475um 1.390um 39.735um 1.710um
paint m1
box values 41.780um 1.390um 42.010um 3.120um
paint m1
box values 41.765um 1.390um 42.025um 1.710um
paint m1
box values 51.940um 1.390um 52.170um 3.120um
paint m1
box values 51.925um 1.390um 52.185um 1.710um
paint m1
box values 1.360um 29.520um 1.590um 32.170um
paint m1
box values 1.345um 29.520um 1.605um 29.840um
paint m1
box values 29.750um 29.520um 29.980um 32.170um
paint m1
box values 29.735um 29.520um 29.995um 29.840um
paint m1
box values 32.700um 29.520um 32.930um 32.170um
paint m1
box values 32.685um 29.520um 32.945um 29.840um
paint m1
box values 39.930um 29.520um 40.160um 32.170um
paint m1
box values 39.915um 29.520um 40.175um 29.840um
paint m1
box values 11.245um 2.320um 16.745um 2.620um
paint m2
box values 28.045um 2.320um 30.375um 2.620um
paint m2
box values 32.065um 2.320um 34.395um 2.620um
paint m2
box values 6.955um 1.860um 46.785um 2.160um
paint m2
box values 42.525um 2.320um 51.425um 2.620um
paint m2
box values 0.985um 1.400um 52.215um 1.700um
paint m2
box values 8.815um 10.240um 14.600um 10.540um
paint m2
box values 3.920um 9.780um 19.780um 10.080um
paint m2
box values 44.670um 11.050um 49.280um 11.350um
paint m2
box values 6.955um 11.500um 9.185um 11.800um
paint m2
box values 1.775um 11.040um 21.925um 11.340um
paint m2
box values 44.670um 11.850um 45.185um 12.150um
paint m2
box values 48.960um 11.850um 49.985um 12.150um
paint m2
box values 8.815um 18.630um 9.420um 18.930um
paint m2
box values 3.920um 18.170um 19.780um 18.470um
paint m2
box values 46.815um 18.520um 47.585um 18.820um
paint m2
box values 11.245um 20.350um 16.745um 20.650um
paint m2
box values 6.955um 19.890um 12.455um 20.190um
paint m2
box values 1.775um 19.430um 21.925um 19.730um
paint m2
box values 47.215um 19.320um 47.780um 19.620um
paint m2
box values 46.170um 19.320um 46.785um 19.620um
paint m2
box values 15.215um 28.730um 28.365um 29.030um
paint m2
box values 30.055um 28.730um 32.385um 29.030um
paint m2
box values 34.075um 28.730um 36.405um 29.030um
paint m2
box values 44.015um 27.810um 47.135um 28.110um
paint m2
box values 8.815um 28.270um 47.585um 28.570um
paint m2
box values 3.920um 27.810um 38.415um 28.110um
paint m2
box values 18.415um 29.990um 19.585um 30.290um
paint m2
box values 8.015um 30.450um 20.385um 30.750um
paint m2
box values 7.825um 29.990um 17.985um 30.290um
paint m2
box values 33.615um 29.990um 39.235um 30.290um
paint m2
box values 33.625um 30.450um 44.385um 30.750um
paint m2
box values 13.365um 31.370um 13.985um 31.670um
paint m2
box values 1.315um 29.530um 40.205um 29.830um
paint m2
box values 12.815um 30.910um 48.385um 31.210um
paint m2
box values 9.970um 39.530um 21.370um 39.830um
paint m2
box values 4.430um 39.070um 26.910um 39.370um
paint m2
box values 36.015um 34.490um 36.590um 34.790um
paint m2
box values 7.825um 40.790um 19.585um 41.090um
paint m2
box values 13.365um 41.250um 15.585um 41.550um
paint m2
box values 2.285um 40.330um 29.055um 40.630um
paint m2
box values 33.615um 35.290um 33.985um 35.590um
paint m2
box values 38.915um 35.290um 39.585um 35.590um
paint m2
box values 9.970um 48.620um 21.370um 48.920um
paint m2
box values 4.430um 48.160um 26.910um 48.460um
paint m2
box values 36.015um 37.620um 36.590um 37.920um
paint m2
box values 7.825um 49.880um 8.385um 50.180um
paint m2
box values 17.615um 49.880um 19.225um 50.180um
paint m2
box values 2.285um 49.420um 29.055um 49.720um
paint m2
box values 12.815um 49.880um 13.685um 50.180um
paint m2
box values 33.625um 38.420um 39.585um 38.720um
paint m2
box values 38.415um 38.880um 39.235um 39.180um
paint m2
box values 36.015um 41.210um 36.590um 41.510um
paint m2
box values 33.625um 42.010um 38.785um 42.310um
paint m2
box values 37.615um 42.470um 39.235um 42.770um
paint m2
box values 9.970um 58.040um 21.370um 58.340um
paint m2
box values 4.430um 57.580um 26.910um 57.880um
paint m2
box values 25.615um 58.040um 36.590um 58.340um
paint m2
box values 19.200um 29.940um 19.600um 41.140um
paint m3
box values 18.400um 0.000um 18.800um 30.340um
paint m3
box values 8.000um 30.400um 8.400um 50.230um
paint m3
box values 20.000um 0.000um 20.400um 30.800um
paint m3
box values 17.600um 29.940um 18.000um 50.230um
paint m3
box values 16.800um 0.000um 17.200um 30.340um
paint m3
box values 16.000um 2.270um 16.400um 20.700um
paint m3
box values 15.200um 2.270um 15.600um 29.080um
paint m3
box values 33.600um 29.940um 34.000um 35.640um
paint m3
box values 39.200um 35.240um 39.600um 38.770um
paint m3
box values 38.400um 38.830um 38.800um 42.360um
paint m3
box values 44.800um 11.800um 45.200um 28.160um
paint m3
box values 44.000um 27.760um 44.400um 30.800um
paint m3
box values 8.800um 10.190um 9.200um 28.620um
paint m3
box values 47.200um 18.470um 47.600um 28.620um
paint m3
box values 13.600um 28.220um 14.000um 31.720um
paint m3
box values 12.000um 1.810um 12.400um 20.240um
paint m3
box values 15.200um 39.480um 15.600um 58.390um
paint m3
box values 46.400um 1.810um 46.800um 19.670um
paint m3
box values 14.400um 1.810um 14.800um 58.390um
paint m3
box values 16.000um 29.480um 16.400um 49.770um
paint m3
box values 37.600um 29.480um 38.000um 42.820um
paint m3
box values 23.200um 29.480um 23.600um 59.740um
paint m3
box values 12.800um 30.860um 13.200um 50.230um
paint m3
box values 48.800um 2.270um 49.200um 11.400um
paint m3
box values 48.000um 0.000um 48.400um 31.260um
paint m3
box values 13.600um 1.350um 14.000um 19.780um
paint m3
box values 49.600um 1.350um 50.000um 12.200um
paint m3
box values 36.000um 34.440um 36.400um 58.390um
paint m3
box values 25.600um 0.000um 26.000um 58.390um
paint m3
box values 1.600um 3.080um 22.100um 3.250um
paint mvpsc
box values 1.600um 27.180um 22.100um 27.350um
paint mvpsc
box values 1.060um 3.620um 1.230um 26.810um
paint mvpsc
box values 22.470um 3.620um 22.640um 26.810um
paint mvpsc
box values 1.060um 3.080um 1.230um 3.250um
paint mcon
box values 22.470um 3.080um 22.640um 3.250um
paint mcon
box values 25.300um 3.080um 39.150um 3.250um
paint psc
box values 25.300um 26.590um 39.150um 26.760um
paint psc
box values 24.760um 3.620um 24.930um 26.220um
paint psc
box values 39.520um 3.620um 39.690um 26.220um
paint psc
box values 24.760um 3.080um 24.930um 3.250um
paint mcon
box values 39.520um 3.080um 39.690um 3.250um
paint mcon
box values 42.350um 3.080um 51.600um 3.250um
paint mvpsc
box values 42.350um 22.150um 51.600um 22.320um
paint mvpsc
box values 41.810um 3.620um 41.980um 21.780um
paint mvpsc
box values 51.970um 3.620um 52.140um 21.780um
paint mvpsc
box values 41.810um 3.080um 41.980um 3.250um
paint mcon
box values 51.970um 3.080um 52.140um 3.250um
paint mcon
box values 1.930um 32.130um 29.410um 32.300um
paint mvnsc
box values 1.930um 56.950um 29.410um 57.120um
paint mvnsc
box values 1.390um 32.670um 1.560um 56.580um
paint mvnsc
box values 29.780um 32.670um 29.950um 56.580um
paint mvnsc
box values 1.390um 32.130um 1.560um 32.300um
paint mcon
box values 29.780um 32.130um 29.950um 32.300um
paint mcon
box values 33.270um 32.130um 39.590um 32.300um
paint mvnsc
box values 33.270um 44.960um 39.590um 45.130um
paint mvnsc
box values 32.730um 32.670um 32.900um 44.590um
paint mvnsc
box values 39.960um 32.670um 40.130um 44.590um
paint mvnsc
box values 32.730um 32.130um 32.900um 32.300um
paint mcon
box values 39.960um 32.130um 40.130um 32.300um
paint mcon
box values 1.600um 10.705um 22.100um 10.875um
paint mvpsc
box values 1.600um 19.325um 22.100um 19.495um
paint mvpsc
box values 42.350um 11.515um 51.600um 11.685um
paint mvpsc
box values 42.350um 18.985um 51.600um 19.155um
paint mvpsc
box values 1.930um 40.225um 29.410um 40.395um
paint mvnsc
box values 1.930um 49.085um 29.410um 49.255um
paint mvnsc
box values 33.270um 34.955um 39.590um 35.125um
paint mvnsc
box values 33.270um 38.315um 39.590um 38.485um
paint mvnsc
box values 33.270um 41.905um 39.590um 42.075um
paint mvnsc
box values 3.950um 9.800um 4.210um 10.060um
paint via1
box values 1.805um 1.420um 2.065um 1.680um
paint via1
box values 6.095um 1.420um 6.355um 1.680um
paint via1
box values 9.130um 10.260um 9.390um 10.520um
paint via1
box values 6.985um 1.880um 7.245um 2.140um
paint via1
box values 11.275um 2.340um 11.535um 2.600um
paint via1
box values 14.310um 10.260um 14.570um 10.520um
paint via1
box values 12.165um 1.880um 12.425um 2.140um
paint via1
box values 16.455um 2.340um 16.715um 2.600um
paint via1
box values 19.490um 9.800um 19.750um 10.060um
paint via1
box values 17.345um 1.420um 17.605um 1.680um
paint via1
box values 21.635um 1.420um 21.895um 1.680um
paint via1
box values 3.950um 18.190um 4.210um 18.450um
paint via1
box values 1.805um 11.060um 2.065um 11.320um
paint via1
box values 6.095um 11.060um 6.355um 11.320um
paint via1
box values 9.130um 18.650um 9.390um 18.910um
paint via1
box values 6.985um 11.520um 7.245um 11.780um
paint via1
box values 11.275um 11.060um 11.535um 11.320um
paint via1
box values 14.310um 18.190um 14.570um 18.450um
paint via1
box values 12.165um 11.060um 12.425um 11.320um
paint via1
box values 16.455um 11.060um 16.715um 11.320um
paint via1
box values 19.490um 18.190um 19.750um 18.450um
paint via1
box values 17.345um 11.060um 17.605um 11.320um
paint via1
box values 21.635um 11.060um 21.895um 11.320um
paint via1
box values 3.950um 27.830um 4.210um 28.090um
paint via1
box values 1.805um 19.450um 2.065um 19.710um
paint via1
box values 6.095um 19.450um 6.355um 19.710um
paint via1
box values 9.130um 28.290um 9.390um 28.550um
paint via1
box values 6.985um 19.910um 7.245um 20.170um
paint via1
box values 11.275um 20.370um 11.535um 20.630um
paint via1
box values 14.310um 28.290um 14.570um 28.550um
paint via1
box values 12.165um 19.910um 12.425um 20.170um
paint via1
box values 16.455um 20.370um 16.715um 20.630um
paint via1
box values 19.490um 27.830um 19.750um 28.090um
paint via1
box values 17.345um 19.450um 17.605um 19.710um
paint via1
box values 21.635um 19.450um 21.895um 19.710um
paint via1
box values 26.065um 1.420um 26.325um 1.680um
paint via1
box values 26.065um 27.830um 26.325um 28.090um
paint via1
box values 28.075um 2.340um 28.335um 2.600um
paint via1
box values 28.075um 28.750um 28.335um 29.010um
paint via1
box values 30.085um 2.340um 30.345um 2.600um
paint via1
box values 30.085um 28.750um 30.345um 29.010um
paint via1
box values 32.095um 2.340um 32.355um 2.600um
paint via1
box values 32.095um 28.750um 32.355um 29.010um
paint via1
box values 34.105um 2.340um 34.365um 2.600um
paint via1
box values 34.105um 28.750um 34.365um 29.010um
paint via1
box values 36.115um 1.420um 36.375um 1.680um
paint via1
box values 36.115um 28.750um 36.375um 29.010um
paint via1
box values 38.125um 1.420um 38.385um 1.680um
paint via1
box values 38.125um 27.830um 38.385um 28.090um
paint via1
box values 44.700um 11.070um 44.960um 11.330um
paint via1
box values 48.990um 11.070um 49.250um 11.330um
paint via1
box values 42.555um 2.340um 42.815um 2.600um
paint via1
box values 46.845um 1.420um 47.105um 1.680um
paint via1
box values 51.135um 2.340um 51.395um 2.600um
paint via1
box values 46.845um 18.540um 47.105um 18.800um
paint via1
box values 44.700um 11.870um 44.960um 12.130um
paint via1
box values 48.990um 11.870um 49.250um 12.130um
paint via1
box values 46.845um 27.830um 47.105um 28.090um
paint via1
box values 46.200um 19.340um 46.460um 19.600um
paint via1
box values 47.490um 19.340um 47.750um 19.600um
paint via1
box values 4.460um 39.090um 4.720um 39.350um
paint via1
box values 2.315um 29.550um 2.575um 29.810um
paint via1
box values 6.605um 29.550um 6.865um 29.810um
paint via1
box values 10.000um 39.550um 10.260um 39.810um
paint via1
box values 7.855um 30.010um 8.115um 30.270um
paint via1
box values 12.145um 29.550um 12.405um 29.810um
paint via1
box values 15.540um 39.550um 15.800um 39.810um
paint via1
box values 13.395um 31.390um 13.655um 31.650um
paint via1
box values 17.685um 29.550um 17.945um 29.810um
paint via1
box values 21.080um 39.550um 21.340um 39.810um
paint via1
box values 18.935um 30.470um 19.195um 30.730um
paint via1
box values 23.225um 29.550um 23.485um 29.810um
paint via1
box values 26.620um 39.090um 26.880um 39.350um
paint via1
box values 24.475um 29.550um 24.735um 29.810um
paint via1
box values 28.765um 29.550um 29.025um 29.810um
paint via1
box values 4.460um 48.180um 4.720um 48.440um
paint via1
box values 2.315um 40.350um 2.575um 40.610um
paint via1
box values 6.605um 40.350um 6.865um 40.610um
paint via1
box values 10.000um 48.640um 10.260um 48.900um
paint via1
box values 7.855um 40.810um 8.115um 41.070um
paint via1
box values 12.145um 40.350um 12.405um 40.610um
paint via1
box values 15.540um 48.640um 15.800um 48.900um
paint via1
box values 13.395um 41.270um 13.655um 41.530um
paint via1
box values 17.685um 40.350um 17.945um 40.610um
paint via1
box values 21.080um 48.640um 21.340um 48.900um
paint via1
box values 18.935um 40.810um 19.195um 41.070um
paint via1
box values 23.225um 40.350um 23.485um 40.610um
paint via1
box values 26.620um 48.180um 26.880um 48.440um
paint via1
box values 24.475um 40.350um 24.735um 40.610um
paint via1
box values 28.765um 40.350um 29.025um 40.610um
paint via1
box values 4.460um 57.600um 4.720um 57.860um
paint via1
box values 2.315um 49.440um 2.575um 49.700um
paint via1
box values 6.605um 49.440um 6.865um 49.700um
paint via1
box values 10.000um 58.060um 10.260um 58.320um
paint via1
box values 7.855um 49.900um 8.115um 50.160um
paint via1
box values 12.145um 49.440um 12.405um 49.700um
paint via1
box values 15.540um 58.060um 15.800um 58.320um
paint via1
box values 13.395um 49.900um 13.655um 50.160um
paint via1
box values 17.685um 49.440um 17.945um 49.700um
paint via1
box values 21.080um 58.060um 21.340um 58.320um
paint via1
box values 18.935um 49.900um 19.195um 50.160um
paint via1
box values 23.225um 49.440um 23.485um 49.700um
paint via1
box values 26.620um 57.600um 26.880um 57.860um
paint via1
box values 24.475um 49.440um 24.735um 49.700um
paint via1
box values 28.765um 49.440um 29.025um 49.700um
paint via1
box values 36.300um 34.510um 36.560um 34.770um
paint via1
box values 33.655um 30.470um 33.915um 30.730um
paint via1
box values 38.945um 30.010um 39.205um 30.270um
paint via1
box values 36.300um 37.640um 36.560um 37.900um
paint via1
box values 33.655um 35.310um 33.915um 35.570um
paint via1
box values 38.945um 35.310um 39.205um 35.570um
paint via1
box values 36.300um 41.230um 36.560um 41.490um
paint via1
box values 33.655um 38.440um 33.915um 38.700um
paint via1
box values 38.945um 38.900um 39.205um 39.160um
paint via1
box values 36.300um 58.060um 36.560um 58.320um
paint via1
box values 33.655um 42.030um 33.915um 42.290um
paint via1
box values 38.945um 42.490um 39.205um 42.750um
paint via1
box values 1.015um 1.420um 1.275um 1.680um
paint via1
box values 22.425um 1.420um 22.685um 1.680um
paint via1
box values 24.715um 1.420um 24.975um 1.680um
paint via1
box values 39.475um 1.420um 39.735um 1.680um
paint via1
box values 41.765um 1.420um 42.025um 1.680um
paint via1
box values 51.925um 1.420um 52.185um 1.680um
paint via1
box values 1.345um 29.550um 1.605um 29.810um
paint via1
box values 29.735um 29.550um 29.995um 29.810um
paint via1
box values 32.685um 29.550um 32.945um 29.810um
paint via1
box values 39.915um 29.550um 40.175um 29.810um
paint via1
box values 19.260um 40.800um 19.540um 41.080um
paint via2
box values 19.260um 30.000um 19.540um 30.280um
paint via2
box values 18.460um 30.000um 18.740um 30.280um
paint via2
box values 8.060um 49.890um 8.340um 50.170um
paint via2
box values 8.060um 30.460um 8.340um 30.740um
paint via2
box values 20.060um 30.460um 20.340um 30.740um
paint via2
box values 17.660um 49.890um 17.940um 50.170um
paint via2
box values 17.660um 30.000um 17.940um 30.280um
paint via2
box values 16.860um 30.000um 17.140um 30.280um
paint via2
box values 16.060um 20.360um 16.340um 20.640um
paint via2
box values 16.060um 2.330um 16.340um 2.610um
paint via2
box values 15.260um 2.330um 15.540um 2.610um
paint via2
box values 15.260um 28.740um 15.540um 29.020um
paint via2
box values 33.660um 35.300um 33.940um 35.580um
paint via2
box values 33.660um 30.000um 33.940um 30.280um
paint via2
box values 39.260um 35.300um 39.540um 35.580um
paint via2
box values 39.260um 38.430um 39.540um 38.710um
paint via2
box values 38.460um 38.890um 38.740um 39.170um
paint via2
box values 38.460um 42.020um 38.740um 42.300um
paint via2
box values 44.860um 11.860um 45.140um 12.140um
paint via2
box values 44.860um 27.820um 45.140um 28.100um
paint via2
box values 44.060um 27.820um 44.340um 28.100um
paint via2
box values 44.060um 30.460um 44.340um 30.740um
paint via2
box values 8.860um 10.250um 9.140um 10.530um
paint via2
box values 8.860um 11.510um 9.140um 11.790um
paint via2
box values 8.860um 18.640um 9.140um 18.920um
paint via2
box values 8.860um 28.280um 9.140um 28.560um
paint via2
box values 47.260um 18.530um 47.540um 18.810um
paint via2
box values 47.260um 19.330um 47.540um 19.610um
paint via2
box values 47.260um 28.280um 47.540um 28.560um
paint via2
box values 13.660um 28.280um 13.940um 28.560um
paint via2
box values 13.660um 31.380um 13.940um 31.660um
paint via2
box values 12.060um 19.900um 12.340um 20.180um
paint via2
box values 12.060um 1.870um 12.340um 2.150um
paint via2
box values 15.260um 39.540um 15.540um 39.820um
paint via2
box values 15.260um 41.260um 15.540um 41.540um
paint via2
box values 15.260um 48.630um 15.540um 48.910um
paint via2
box values 15.260um 58.050um 15.540um 58.330um
paint via2
box values 46.460um 19.330um 46.740um 19.610um
paint via2
box values 46.460um 1.870um 46.740um 2.150um
paint via2
box values 14.460um 1.870um 14.740um 2.150um
paint via2
box values 14.460um 58.050um 14.740um 58.330um
paint via2
box values 16.060um 39.080um 16.340um 39.360um
paint via2
box values 16.060um 40.340um 16.340um 40.620um
paint via2
box values 16.060um 48.170um 16.340um 48.450um
paint via2
box values 16.060um 49.430um 16.340um 49.710um
paint via2
box values 16.060um 29.540um 16.340um 29.820um
paint via2
box values 37.660um 42.480um 37.940um 42.760um
paint via2
box values 37.660um 29.540um 37.940um 29.820um
paint via2
box values 23.260um 29.540um 23.540um 29.820um
paint via2
box values 23.260um 57.590um 23.540um 57.870um
paint via2
box values 12.860um 49.890um 13.140um 50.170um
paint via2
box values 12.860um 30.920um 13.140um 31.200um
paint via2
box values 48.860um 11.060um 49.140um 11.340um
paint via2
box values 48.860um 2.330um 49.140um 2.610um
paint via2
box values 48.060um 2.330um 48.340um 2.610um
paint via2
box values 48.060um 30.920um 48.340um 31.200um
paint via2
box values 13.660um 9.790um 13.940um 10.070um
paint via2
box values 13.660um 11.050um 13.940um 11.330um
paint via2
box values 13.660um 18.180um 13.940um 18.460um
paint via2
box values 13.660um 19.440um 13.940um 19.720um
paint via2
box values 13.660um 1.410um 13.940um 1.690um
paint via2
box values 49.660um 11.860um 49.940um 12.140um
paint via2
box values 49.660um 1.410um 49.940um 1.690um
paint via2
box values 36.060um 34.500um 36.340um 34.780um
paint via2
box values 36.060um 37.630um 36.340um 37.910um
paint via2
box values 36.060um 41.220um 36.340um 41.500um
paint via2
box values 36.060um 58.050um 36.340um 58.330um
paint via2
box values 25.660um 1.410um 25.940um 1.690um
paint via2
box values 25.660um 27.820um 25.940um 28.100um
paint via2
box values 25.660um 58.050um 25.940um 58.330um
paint via2

box values 18.400um 0.000um 18.800um 0.600um
label ibc c metal3
port make 5
box values 20.000um 0.000um 20.400um 0.600um
label ibg c metal3
port make 4
box values 16.800um 0.000um 17.200um 0.600um
label ibv c metal3
port make 3
box values 23.200um 59.140um 23.600um 59.740um
label vdda c metal3
port make 1
box values 48.000um 0.000um 48.400um 0.600um
label vref c metal3
port make 6
box values 25.600um 0.000um 26.000um 0.600um
label vss c metal3
port make 2
box values 6.955um 1.860um 7.555um 2.160um
label vbp c metal2
box values 8.815um 10.240um 9.415um 10.540um
label vbn c metal2

gds write [file join $root build/gds/bias_reference.gds]
quit -noprompt
