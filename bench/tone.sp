* asdm1 tone testbench, written by arrhythmic_sizer.bench
* operating point with both supplies at full value; from t = 0 a 312.5 kHz tone at
* -6 dBFS of the corner's predicted full scale and the front end's noise, a
* gaussian source held for 20 ns a value; each output carries the decimator's load.
* The corners are told apart by vddd, and the draw follows the run's own seed.
.param tone_v = {vddd < 1.71 ? 0.4744 : vddd > 1.89 ? 0.51 : 0.4963}
.param noise_v = {vddd < 1.71 ? 0.00128 : vddd > 1.89 ? 0.000854 : 0.00103}
.csparam tone_v = {tone_v}
.csparam noise_v = {noise_v}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm cm 0 1.65
vtone tone 0 sin(0 {tone_v} 312500)
vnoise noise 0 trrandom(2 2e-08 0 {noise_v} 0)
bin in 0 v=v(tone)+v(noise)
ep inp cm in 0 0.5
en inn cm in 0 -0.5
xdut vdda vddd 0 inp inn pwm pwm_b asdm1
cpwm pwm 0 15.3f
cpwmb pwm_b 0 15.3f
.control
tran 20p 3.71e-06 0 200p
wrdata tone.txt v(pwm) v(pwm_b) v(xdut.drvp) v(xdut.drvn) v(noise)
meas tran idda avg i(vdda) from=5e-07 to=3.7e-06
meas tran vddd_v avg v(vddd) from=5e-07 to=3.7e-06
let idda_ma = -1e3 * idda
let tran_points = length(time)
echo "tone_v = $&tone_v"
echo "noise_v = $&noise_v"
echo "idda_ma = $&idda_ma"
echo "vddd_v = $&vddd_v"
echo "tran_points = $&tran_points"
rusage time
.endc
.end
