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
getcell level_down child 0 0 parent 124.540um 127.620um
identify xl
select clear
getcell vi_converter child 0 0 parent 4.000um 150.860um
identify xvi
select clear
getcell current_comparator child 0 0 parent 105.430um 150.860um
identify xc
select clear

box values 7.400um 8.200um 66.540um 9.400um
paint m4
box values 62.540um 9.800um 67.340um 11.000um
paint m4
box values 0.000um 1.000um 175.710um 3.000um
paint m4
box values 0.000um 3.400um 175.710um 5.400um
paint m4
box values 0.000um 5.800um 175.710um 7.800um
paint m4
box values 133.340um 146.660um 155.970um 147.160um
paint m4
box values 125.170um 146.660um 132.140um 147.160um
paint m4
box values 86.740um 147.560um 111.170um 148.060um
paint m4
box values 31.200um 146.660um 88.740um 147.160um
paint m4
box values 39.200um 147.560um 85.540um 148.060um
paint m4
box values 24.800um 144.860um 144.770um 145.360um
paint m4
box values 28.800um 145.760um 136.770um 146.260um
paint m4
box values 66.140um 148.460um 102.830um 148.960um
paint m4
box values 66.940um 149.360um 103.630um 149.860um
paint m4
box values 0.000um 140.060um 175.710um 142.060um
paint m4
box values 104.030um 146.660um 116.740um 147.160um
paint m4
box values 0.000um 142.460um 175.710um 144.460um
paint m4
box values 102.430um 312.990um 133.570um 313.490um
paint m4
box values 103.230um 313.890um 144.770um 314.390um
paint m4
box values 0.000um 310.590um 175.710um 312.590um
paint m4
box values 104.030um 314.790um 136.770um 315.290um
paint m4
box values 31.200um 138.460um 31.600um 147.160um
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
box values 86.740um 138.460um 87.140um 148.060um
paint m3
box values 88.340um 138.460um 88.740um 147.160um
paint m3
box values 85.140um 138.460um 85.540um 148.060um
paint m3
box values 91.540um 1.000um 91.940um 79.920um
paint m3
box values 116.340um 138.460um 116.740um 147.160um
paint m3
box values 93.940um 138.460um 94.340um 144.460um
paint m3
box values 133.340um 138.460um 133.740um 147.160um
paint m3
box values 131.740um 138.460um 132.140um 147.160um
paint m3
box values 129.340um 0.000um 129.740um 128.220um
paint m3
box values 133.340um 0.000um 133.740um 128.220um
paint m3
box values 134.140um 3.400um 134.540um 128.220um
paint m3
box values 130.940um 5.800um 131.340um 128.220um
paint m3
box values 39.200um 147.560um 39.600um 151.460um
paint m3
box values 20.000um 282.450um 20.400um 316.290um
paint m3
box values 16.000um 282.450um 16.400um 316.290um
paint m3
box values 81.600um 148.460um 82.000um 151.460um
paint m3
box values 77.600um 149.360um 78.000um 151.460um
paint m3
box values 41.600um 282.450um 42.000um 312.590um
paint m3
box values 33.600um 142.460um 34.000um 151.460um
paint m3
box values 109.170um 142.460um 109.570um 151.460um
paint m3
box values 109.970um 140.060um 110.370um 151.460um
paint m3
box values 110.770um 147.560um 111.170um 151.460um
paint m3
box values 136.370um 145.760um 136.770um 151.460um
paint m3
box values 144.370um 144.860um 144.770um 151.460um
paint m3
box values 155.570um 146.660um 155.970um 151.460um
paint m3
box values 125.170um 146.660um 125.570um 151.460um
paint m3
box values 136.370um 308.990um 136.770um 315.290um
paint m3
box values 144.370um 308.990um 144.770um 314.390um
paint m3
box values 133.170um 308.990um 133.570um 313.490um
paint m3
box values 66.140um 8.200um 66.540um 148.960um
paint m3
box values 102.430um 148.460um 102.830um 313.490um
paint m3
box values 66.940um 9.800um 67.340um 149.860um
paint m3
box values 103.230um 149.360um 103.630um 314.390um
paint m3
box values 1.000um 1.000um 3.000um 142.060um
paint m3
box values 1.000um 140.060um 3.000um 312.590um
paint m3
box values 104.030um 146.660um 104.430um 315.290um
paint m3
box values 3.400um 5.800um 5.400um 144.460um
paint m3
box values 31.240um 146.700um 31.560um 147.120um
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
box values 86.780um 147.600um 87.100um 148.020um
paint via3
box values 88.380um 146.700um 88.700um 147.120um
paint via3
box values 85.180um 147.600um 85.500um 148.020um
paint via3
box values 91.580um 1.040um 91.900um 2.960um
paint via3
box values 116.380um 146.700um 116.700um 147.120um
paint via3
box values 93.980um 142.500um 94.300um 144.420um
paint via3
box values 133.380um 146.700um 133.700um 147.120um
paint via3
box values 131.780um 146.700um 132.100um 147.120um
paint via3
box values 134.180um 3.440um 134.500um 5.360um
paint via3
box values 130.980um 5.840um 131.300um 7.760um
paint via3
box values 39.240um 147.600um 39.560um 148.020um
paint via3
box values 81.640um 148.500um 81.960um 148.920um
paint via3
box values 77.640um 149.400um 77.960um 149.820um
paint via3
box values 41.640um 310.630um 41.960um 312.550um
paint via3
box values 33.640um 142.500um 33.960um 144.420um
paint via3
box values 109.210um 142.500um 109.530um 144.420um
paint via3
box values 110.010um 140.100um 110.330um 142.020um
paint via3
box values 110.810um 147.600um 111.130um 148.020um
paint via3
box values 136.410um 145.800um 136.730um 146.220um
paint via3
box values 144.410um 144.900um 144.730um 145.320um
paint via3
box values 155.610um 146.700um 155.930um 147.120um
paint via3
box values 125.210um 146.700um 125.530um 147.120um
paint via3
box values 136.410um 314.830um 136.730um 315.250um
paint via3
box values 144.410um 313.930um 144.730um 314.350um
paint via3
box values 133.210um 313.030um 133.530um 313.450um
paint via3
box values 66.180um 8.240um 66.500um 9.360um
paint via3
box values 66.180um 148.500um 66.500um 148.920um
paint via3
box values 102.470um 148.500um 102.790um 148.920um
paint via3
box values 102.470um 313.030um 102.790um 313.450um
paint via3
box values 66.980um 9.840um 67.300um 10.960um
paint via3
box values 66.980um 149.400um 67.300um 149.820um
paint via3
box values 103.270um 149.400um 103.590um 149.820um
paint via3
box values 103.270um 313.930um 103.590um 314.350um
paint via3
box values 1.040um 1.040um 2.960um 2.960um
paint via3
box values 1.040um 140.100um 2.960um 142.020um
paint via3
box values 1.040um 140.100um 2.960um 142.020um
paint via3
box values 1.040um 310.630um 2.960um 312.550um
paint via3
box values 104.070um 146.700um 104.390um 147.120um
paint via3
box values 104.070um 314.830um 104.390um 315.250um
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
box values 16.000um 315.690um 16.400um 316.290um
label inp c metal3
port make 4
box values 20.000um 315.690um 20.400um 316.290um
label inn c metal3
port make 5
box values 129.340um 0.000um 129.740um 0.600um
label pwm c metal3
port make 6
box values 133.340um 0.000um 133.740um 0.600um
label pwm_b c metal3
port make 7
box values 125.170um 146.660um 125.770um 147.160um
label drvp c metal4
box values 133.340um 146.660um 133.940um 147.160um
label drvn c metal4
box values 62.540um 9.800um 63.140um 11.000um
label sump c metal4
box values 7.400um 8.200um 8.000um 9.400um
label sumn c metal4
box values 28.800um 145.760um 29.400um 146.260um
label outp c metal4
box values 24.800um 144.860um 25.400um 145.360um
label outn c metal4
box values 104.030um 146.660um 104.630um 147.160um
label vref c metal4

gds write [file join $root build/gds/asdm1.gds]
quit -noprompt
