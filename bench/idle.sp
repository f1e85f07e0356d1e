* asdm1 idle testbench, written by arrhythmic_sizer.bench
* operating point with both supplies at full value, a 10 mV differential kick for 10 ns
* at 1 ns, then zero input; each output carries the decimator's load
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm cm 0 1.65
vkick kick 0 pwl(0 0 1e-09 0 1.1e-09 0.01 1.1e-08 0.01 1.11e-08 0)
ep inp cm kick 0 0.5
en inn cm kick 0 -0.5
xdut vdda vddd 0 inp inn pwm pwm_b asdm1
cpwm pwm 0 15.3f
cpwmb pwm_b 0 15.3f
.control
tran 20p 3e-07 0 200p
wrdata idle.txt v(pwm) v(pwm_b) v(xdut.drvp) v(xdut.drvn)
meas tran idda avg i(vdda) from=1e-07 to=3e-07
meas tran iddd avg i(vddd) from=1e-07 to=3e-07
meas tran vddd_v avg v(vddd) from=1e-07 to=3e-07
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
