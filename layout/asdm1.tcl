# asdm1 layout, written by arrhythmic_sizer
if {[file tail [pwd]] ne "magic"} {
    puts stderr "run this script from build/magic"
    exit 1
}
set root [file normalize ../..]
drc off

foreach cell {bias_reference current_comparator gmc_integrator level_down vi_converter} {
    set path [file join $root build/gds/$cell.gds]
    if {![file exists $path]} {
        puts stderr "no $path; build the cells first"
        exit 1
    }
    gds read $path
}
load asdm1
box values 0 0 0 0

getcell gmc_integrator v child 0 0 parent 6.400um 139.060um
identify xg
select clear
getcell bias_reference v child 0 0 parent 68.340um 139.060um
identify xb
select clear
getcell level_down child 0 0 parent 124.540um 127.590um
identify xl
select clear
getcell vi_converter child 0 0 parent 4.000um 150.860um
identify xvi
select clear
getcell current_comparator child 0 0 parent 87.140um 150.860um
identify xc
select clear

box values 7.400um 8.200um 66.540um 9.400um
paint m4
box values 62.540um 9.800um 67.340um 11.000um
paint m4
box values 0.000um 1.000um 151.440um 3.000um
paint m4
box values 0.000um 3.400um 151.440um 5.400um
paint m4
box values 0.000um 5.800um 151.440um 7.800um
paint m4
box values 131.490um 147.560um 133.740um 148.060um
paint m4
box values 104.290um 146.660um 132.140um 147.160um
paint m4
box values 86.740um 146.660um 92.690um 147.160um
paint m4
box values 31.200um 147.560um 88.740um 148.060um
paint m4
box values 30.400um 146.660um 85.540um 147.160um
paint m4
box values 24.800um 144.860um 122.290um 145.360um
paint m4
box values 28.800um 145.760um 114.290um 146.260um
paint m4
box values 66.140um 149.360um 85.340um 149.860um
paint m4
box values 63.200um 148.460um 86.140um 148.960um
paint m4
box values 0.000um 140.060um 151.440um 142.060um
paint m4
box values 116.340um 145.760um 150.440um 146.260um
paint m4
box values 0.000um 142.460um 151.440um 144.460um
paint m4
box values 84.940um 319.010um 111.890um 319.510um
paint m4
box values 85.740um 319.910um 124.690um 320.410um
paint m4
box values 0.000um 316.610um 151.440um 318.610um
paint m4
box values 121.090um 319.010um 150.440um 319.510um
paint m4
box values 31.200um 138.460um 31.600um 148.060um
paint m3
box values 24.800um 138.460um 25.200um 145.360um
paint m3
box values 28.800um 138.460um 29.200um 146.260um
paint m3
box values 36.000um 138.460um 36.400um 142.060um
paint m3
box values 7.400um 8.090um 9.000um 12.600um
paint m5
box values 62.540um 9.690um 64.140um 12.600um
paint m5
box values 36.220um 5.800um 36.620um 12.600um
paint m3
box values 86.740um 138.460um 87.140um 147.160um
paint m3
box values 88.340um 138.460um 88.740um 148.060um
paint m3
box values 85.140um 138.460um 85.540um 147.160um
paint m3
box values 91.540um 1.000um 91.940um 79.920um
paint m3
box values 116.340um 138.460um 116.740um 146.260um
paint m3
box values 93.940um 138.460um 94.340um 144.460um
paint m3
box values 133.340um 138.460um 133.740um 148.060um
paint m3
box values 131.740um 138.460um 132.140um 147.160um
paint m3
box values 129.340um 0.000um 129.740um 128.190um
paint m3
box values 133.340um 0.000um 133.740um 128.190um
paint m3
box values 134.140um 3.400um 134.540um 128.190um
paint m3
box values 130.940um 5.800um 131.340um 128.190um
paint m3
box values 30.400um 146.660um 30.800um 151.460um
paint m3
box values 20.000um 283.830um 20.400um 321.410um
paint m3
box values 16.000um 283.830um 16.400um 321.410um
paint m3
box values 66.400um 149.360um 66.800um 151.460um
paint m3
box values 63.200um 148.460um 63.600um 151.460um
paint m3
box values 41.600um 283.830um 42.000um 318.610um
paint m3
box values 34.400um 142.460um 34.800um 151.460um
paint m3
box values 90.690um 142.460um 91.090um 151.460um
paint m3
box values 91.490um 140.060um 91.890um 151.460um
paint m3
box values 92.290um 146.660um 92.690um 151.460um
paint m3
box values 113.890um 145.760um 114.290um 151.460um
paint m3
box values 121.890um 144.860um 122.290um 151.460um
paint m3
box values 131.490um 147.560um 131.890um 151.460um
paint m3
box values 104.290um 146.660um 104.690um 151.460um
paint m3
box values 121.090um 315.010um 121.490um 319.510um
paint m3
box values 124.290um 315.010um 124.690um 320.410um
paint m3
box values 111.490um 315.010um 111.890um 319.510um
paint m3
box values 66.140um 8.200um 66.540um 149.860um
paint m3
box values 84.940um 149.360um 85.340um 319.510um
paint m3
box values 66.940um 9.800um 67.340um 148.960um
paint m3
box values 85.740um 148.460um 86.140um 320.410um
paint m3
box values 1.000um 1.000um 3.000um 142.060um
paint m3
box values 1.000um 140.060um 3.000um 318.610um
paint m3
box values 150.040um 145.760um 150.440um 319.510um
paint m3
box values 3.400um 5.800um 5.400um 144.460um
paint m3
box values 31.240um 147.600um 31.560um 148.020um
paint via3
box values 24.840um 144.900um 25.160um 145.320um
paint via3
box values 28.840um 145.800um 29.160um 146.220um
paint via3
box values 36.040um 140.100um 36.360um 142.020um
paint via3
box values 7.610um 8.210um 8.790um 9.390um
paint via4
box values 62.750um 9.810um 63.930um 10.990um
paint via4
box values 36.260um 5.840um 36.580um 7.760um
paint via3
box values 86.780um 146.700um 87.100um 147.120um
paint via3
box values 88.380um 147.600um 88.700um 148.020um
paint via3
box values 85.180um 146.700um 85.500um 147.120um
paint via3
box values 91.580um 1.040um 91.900um 2.960um
paint via3
box values 116.380um 145.800um 116.700um 146.220um
paint via3
box values 93.980um 142.500um 94.300um 144.420um
paint via3
box values 133.380um 147.600um 133.700um 148.020um
paint via3
box values 131.780um 146.700um 132.100um 147.120um
paint via3
box values 134.180um 3.440um 134.500um 5.360um
paint via3
box values 130.980um 5.840um 131.300um 7.760um
paint via3
box values 30.440um 146.700um 30.760um 147.120um
paint via3
box values 66.440um 149.400um 66.760um 149.820um
paint via3
box values 63.240um 148.500um 63.560um 148.920um
paint via3
box values 41.640um 316.650um 41.960um 318.570um
paint via3
box values 34.440um 142.500um 34.760um 144.420um
paint via3
box values 90.730um 142.500um 91.050um 144.420um
paint via3
box values 91.530um 140.100um 91.850um 142.020um
paint via3
box values 92.330um 146.700um 92.650um 147.120um
paint via3
box values 113.930um 145.800um 114.250um 146.220um
paint via3
box values 121.930um 144.900um 122.250um 145.320um
paint via3
box values 131.530um 147.600um 131.850um 148.020um
paint via3
box values 104.330um 146.700um 104.650um 147.120um
paint via3
box values 121.130um 319.050um 121.450um 319.470um
paint via3
box values 124.330um 319.950um 124.650um 320.370um
paint via3
box values 111.530um 319.050um 111.850um 319.470um
paint via3
box values 66.180um 8.240um 66.500um 9.360um
paint via3
box values 66.180um 149.400um 66.500um 149.820um
paint via3
box values 84.980um 149.400um 85.300um 149.820um
paint via3
box values 84.980um 319.050um 85.300um 319.470um
paint via3
box values 66.980um 9.840um 67.300um 10.960um
paint via3
box values 66.980um 148.500um 67.300um 148.920um
paint via3
box values 85.780um 148.500um 86.100um 148.920um
paint via3
box values 85.780um 319.950um 86.100um 320.370um
paint via3
box values 1.040um 1.040um 2.960um 2.960um
paint via3
box values 1.040um 140.100um 2.960um 142.020um
paint via3
box values 1.040um 140.100um 2.960um 142.020um
paint via3
box values 1.040um 316.650um 2.960um 318.570um
paint via3
box values 150.080um 145.800um 150.400um 146.220um
paint via3
box values 150.080um 319.050um 150.400um 319.470um
paint via3
box values 3.440um 5.840um 5.360um 7.760um
paint via3
box values 3.440um 142.500um 5.360um 144.420um
paint via3

box values 0.000um 1.000um 0.600um 3.000um
label vdda c metal4
port make 1
box values 0.000um 3.400um 0.600um 5.400um
label vddd c metal4
port make 2
box values 0.000um 5.800um 0.600um 7.800um
label vss c metal4
port make 3
box values 16.000um 320.810um 16.400um 321.410um
label inp c metal3
port make 4
box values 20.000um 320.810um 20.400um 321.410um
label inn c metal3
port make 5
box values 129.340um 0.000um 129.740um 0.600um
label pwm c metal3
port make 6
box values 133.340um 0.000um 133.740um 0.600um
label pwm_b c metal3
port make 7
box values 104.290um 146.660um 104.890um 147.160um
label drvp c metal4
box values 131.490um 147.560um 132.090um 148.060um
label drvn c metal4
box values 62.540um 9.800um 63.140um 11.000um
label sump c metal4
box values 7.400um 8.200um 8.000um 9.400um
label sumn c metal4
box values 28.800um 145.760um 29.400um 146.260um
label outp c metal4
box values 24.800um 144.860um 25.400um 145.360um
label outn c metal4
box values 116.340um 145.760um 116.940um 146.260um
label vref c metal4

gds write [file join $root build/gds/asdm1.gds]
quit -noprompt
