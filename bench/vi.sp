* vi_converter testbench, written by arrhythmic_sizer.bench
* tone of 0.5 V peak differential at 312.5 kHz, outputs held together
* through vsense and loaded with the integrating capacitance
vdda vdda 0 pwl(0 0 0.5u {vdd})
vbias vbias 0 {vdd}
ibias vbias ibias 1e-05
vinp inp 0 sin(1.65 0.25 312500)
vinn inn 0 sin(1.65 -0.25 312500)
xdut vdda 0 inp inn outp outn ibias vi_converter
vsense outp outn 0
cloadp outp 0 1.6e-12
cloadn outn 0 1.6e-12
.control
tran 10n 9.6e-06 0 10n
let iout = -2*i(vsense)
wrdata vi_out.txt iout
meas tran idda avg i(vdda) from=3.2e-06 to=9.6e-06
meas tran outcm avg v(outp) from=3.2e-06 to=9.6e-06
let idda_ua = -1e6*idda
let tran_points = length(time)
echo "idda_ua = $&idda_ua"
echo "out_cm_v = $&outcm"
echo "tran_points = $&tran_points"
rusage time
.endc
.end
