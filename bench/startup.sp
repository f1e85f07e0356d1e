* asdm1 startup testbench, written by arrhythmic_sizer.bench
* VDDA ramped from zero in 200 ns with VDDD at full value, a 10 mV differential kick for 10 ns
* at 250 ns, then zero input; each output carries the decimator's load
vdda vdda 0 pwl(0 0 2e-07 {vdd})
vddd vddd 0 {vddd}
vcm cm 0 1.65
vkick kick 0 pwl(0 0 2.5e-07 0 2.501e-07 0.01 2.6e-07 0.01 2.601e-07 0)
ep inp cm kick 0 0.5
en inn cm kick 0 -0.5
xdut vdda vddd 0 inp inn pwm pwm_b asdm1
cpwm pwm 0 15.3f
cpwmb pwm_b 0 15.3f
.control
tran 20p 1e-06 0 200p
wrdata startup.txt v(pwm) v(pwm_b) v(xdut.drvp) v(xdut.drvn)
meas tran idda avg i(vdda) from=8e-07 to=1e-06
meas tran iddd avg i(vddd) from=8e-07 to=1e-06
meas tran vddd_v avg v(vddd) from=8e-07 to=1e-06
let idda_ma = -1e3 * idda
let iddd_ua = -1e6 * iddd
let tran_points = length(time)
echo "idda_ma = $&idda_ma"
echo "iddd_ua = $&iddd_ua"
echo "vddd_v = $&vddd_v"
echo "tran_points = $&tran_points"
rusage time
.endc
.end
