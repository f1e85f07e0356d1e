# level_down layout, written by arrhythmic_sizer
if {[file tail [pwd]] ne "magic"} {
    puts stderr "run this script from build/magic"
    exit 1
}
set root [file normalize ../..]
drc off
load level_down
box values 0 0 0 0

box values 1.790um 3.810um 1.790um 3.810um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 3.25
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 stages_dummy0 {*}$params
box values 3.470um 3.810um 3.470um 3.810um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 3.25
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mup_0 {*}$params
box values 5.150um 3.810um 5.150um 3.810um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mdn_0 {*}$params
box values 6.830um 3.810um 6.830um 3.810um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mdb_0 {*}$params
select cell mdb_0
sideways
select clear
box values 8.510um 3.810um 8.510um 3.810um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 3.25
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mub_0 {*}$params
select cell mub_0
sideways
select clear
box values 10.190um 3.810um 10.190um 3.810um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 3.25
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 stages_dummy1 {*}$params
select cell stages_dummy1
sideways
select clear

box values 1.000um 3.020um 12.060um 3.310um
paint mvpsd
box values 1.000um 8.130um 12.060um 8.420um
paint mvpsd
box values 1.000um 3.020um 1.290um 8.420um
paint mvpsd
box values 11.770um 3.020um 12.060um 8.420um
paint mvpsd
box values 1.060um 3.080um 12.000um 3.250um
paint li
box values 1.060um 8.190um 12.000um 8.360um
paint li
box values 1.060um 3.080um 1.230um 8.360um
paint li
box values 11.830um 3.080um 12.000um 8.360um
paint li
box values 1.000um 3.020um 1.290um 3.310um
paint li
box values 1.030um 3.020um 1.260um 3.310um
paint m1
box values 11.770um 3.020um 12.060um 3.310um
paint li
box values 11.800um 3.020um 12.030um 3.310um
paint m1
box values 2.200um 7.480um 2.460um 9.130um
paint m1
box values 2.200um 8.810um 2.460um 9.130um
paint m1
box values 1.820um 1.390um 2.050um 4.040um
paint m1
box values 1.805um 1.390um 2.065um 1.710um
paint m1
box values 2.610um 1.390um 2.840um 4.040um
paint m1
box values 2.595um 1.390um 2.855um 1.710um
paint m1
box values 3.880um 7.480um 4.140um 9.590um
paint m1
box values 3.880um 9.270um 4.140um 9.590um
paint m1
box values 3.500um 1.850um 3.730um 4.040um
paint m1
box values 3.485um 1.850um 3.745um 2.170um
paint m1
box values 4.290um 2.310um 4.520um 4.040um
paint m1
box values 4.275um 2.310um 4.535um 2.630um
paint m1
box values 5.560um 6.230um 5.820um 10.050um
paint m1
box values 5.560um 9.730um 5.820um 10.050um
paint m1
box values 5.180um 2.310um 5.410um 4.040um
paint m1
box values 5.165um 2.310um 5.425um 2.630um
paint m1
box values 5.970um 1.390um 6.200um 4.040um
paint m1
box values 5.955um 1.390um 6.215um 1.710um
paint m1
box values 7.240um 6.230um 7.500um 9.590um
paint m1
box values 7.240um 9.270um 7.500um 9.590um
paint m1
box values 7.650um 2.310um 7.880um 4.040um
paint m1
box values 7.635um 2.310um 7.895um 2.630um
paint m1
box values 6.860um 1.390um 7.090um 4.040um
paint m1
box values 6.845um 1.390um 7.105um 1.710um
paint m1
box values 8.920um 7.480um 9.180um 10.050um
paint m1
box values 8.920um 9.730um 9.180um 10.050um
paint m1
box values 9.330um 1.850um 9.560um 4.040um
paint m1
box values 9.315um 1.850um 9.575um 2.170um
paint m1
box values 8.540um 2.310um 8.770um 4.040um
paint m1
box values 8.525um 2.310um 8.785um 2.630um
paint m1
box values 10.600um 7.480um 10.860um 9.130um
paint m1
box values 10.600um 8.810um 10.860um 9.130um
paint m1
box values 11.010um 1.390um 11.240um 4.040um
paint m1
box values 10.995um 1.390um 11.255um 1.710um
paint m1
box values 10.220um 1.390um 10.450um 4.040um
paint m1
box values 10.205um 1.390um 10.465um 1.710um
paint m1
box values 1.030um 1.390um 1.260um 3.120um
paint m1
box values 1.015um 1.390um 1.275um 1.710um
paint m1
box values 11.800um 1.390um 12.030um 3.120um
paint m1
box values 11.785um 1.390um 12.045um 1.710um
paint m1
box values 4.245um 2.320um 5.455um 2.620um
paint m2
box values 7.605um 2.320um 9.185um 2.620um
paint m2
box values 3.455um 1.860um 9.985um 2.160um
paint m2
box values 0.985um 1.400um 12.075um 1.700um
paint m2
box values 5.530um 9.740um 9.210um 10.040um
paint m2
box values 3.850um 9.280um 7.585um 9.580um
paint m2
box values 2.170um 8.820um 10.890um 9.120um
paint m2
box values 8.800um 9.690um 9.200um 11.440um
paint m3
box values 7.200um 9.230um 7.600um 11.440um
paint m3
box values 4.800um 0.000um 5.200um 2.670um
paint m3
box values 8.800um 0.000um 9.200um 2.670um
paint m3
box values 9.600um 0.000um 10.000um 2.210um
paint m3
box values 6.400um 0.000um 6.800um 9.170um
paint m3
box values 1.600um 3.080um 11.460um 3.250um
paint mvpsc
box values 1.600um 8.190um 11.460um 8.360um
paint mvpsc
box values 1.060um 3.620um 1.230um 7.820um
paint mvpsc
box values 11.830um 3.620um 12.000um 7.820um
paint mvpsc
box values 1.060um 3.080um 1.230um 3.250um
paint mcon
box values 11.830um 3.080um 12.000um 3.250um
paint mcon
box values 2.200um 8.840um 2.460um 9.100um
paint via1
box values 1.805um 1.420um 2.065um 1.680um
paint via1
box values 2.595um 1.420um 2.855um 1.680um
paint via1
box values 3.880um 9.300um 4.140um 9.560um
paint via1
box values 3.485um 1.880um 3.745um 2.140um
paint via1
box values 4.275um 2.340um 4.535um 2.600um
paint via1
box values 5.560um 9.760um 5.820um 10.020um
paint via1
box values 5.165um 2.340um 5.425um 2.600um
paint via1
box values 5.955um 1.420um 6.215um 1.680um
paint via1
box values 7.240um 9.300um 7.500um 9.560um
paint via1
box values 7.635um 2.340um 7.895um 2.600um
paint via1
box values 6.845um 1.420um 7.105um 1.680um
paint via1
box values 8.920um 9.760um 9.180um 10.020um
paint via1
box values 9.315um 1.880um 9.575um 2.140um
paint via1
box values 8.525um 2.340um 8.785um 2.600um
paint via1
box values 10.600um 8.840um 10.860um 9.100um
paint via1
box values 10.995um 1.420um 11.255um 1.680um
paint via1
box values 10.205um 1.420um 10.465um 1.680um
paint via1
box values 1.015um 1.420um 1.275um 1.680um
paint via1
box values 11.785um 1.420um 12.045um 1.680um
paint via1
box values 8.860um 9.750um 9.140um 10.030um
paint via2
box values 7.260um 9.290um 7.540um 9.570um
paint via2
box values 4.860um 2.330um 5.140um 2.610um
paint via2
box values 8.860um 2.330um 9.140um 2.610um
paint via2
box values 9.660um 1.870um 9.940um 2.150um
paint via2
box values 6.460um 1.410um 6.740um 1.690um
paint via2
box values 6.460um 8.830um 6.740um 9.110um
paint via2

box values 8.800um 10.840um 9.200um 11.440um
label drvn c metal3
port make 4
box values 7.200um 10.840um 7.600um 11.440um
label drvp c metal3
port make 3
box values 4.800um 0.000um 5.200um 0.600um
label pwm c metal3
port make 5
box values 8.800um 0.000um 9.200um 0.600um
label pwm_b c metal3
port make 6
box values 9.600um 0.000um 10.000um 0.600um
label vddd c metal3
port make 1
box values 6.400um 0.000um 6.800um 0.600um
label vss c metal3
port make 2

gds write [file join $root build/gds/level_down.gds]
quit -noprompt
