* current_comparator testbench, written by arrhythmic_sizer.bench
* differential current steps into the inputs, then a slow triangle for the hysteresis;
* the dac's outputs are held at the summing nodes' level by vsp and vsn through 100 ohm,
* so that the sources do not ring in their current after each edge
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
ibias vbias ibias 1e-05
vref vref 0 0.954697
iinp 0 xp pwl(0 -3e-05 9.9e-09 -3e-05 1.01e-08 3e-05 2.99e-08 3e-05 3.01e-08 -3e-05 4.99e-08 -3e-05 5.01e-08 3e-05 6.99e-08 3e-05 7.01e-08 -3e-05 8.99e-08 -3e-05 9.01e-08 3e-05 1.099e-07 3e-05 1.101e-07 -3e-05 1.29e-07 -3e-05 1.3e-07 -4e-05 5.3e-07 4e-05 9.3e-07 -4e-05)
binn 0 xn i = -i(vmp)
vmp xp inp 0
vmn xn inn 0
xdut vdda 0 inp inn dacp dacn drvp drvn ibias vref current_comparator
vsp dacq 0 1.99
vsn dacm 0 1.99
rsp dacp dacq 100
rsn dacn dacm 100
.control
tran 10p 9.3e-07 0 20p
let iin = i(vmp) - i(vmn)
let idac = i(vsn) - i(vsp)
let drive = v(drvn) - v(drvp)
wrdata comparator.txt iin idac drive
meas tran idda avg i(vdda) from=1e-08 to=1.3e-07
let idda_ua = -1e6 * idda
let tran_points = length(time)
echo "idda_ua = $&idda_ua"
echo "tran_points = $&tran_points"
rusage time
.endc
.end
