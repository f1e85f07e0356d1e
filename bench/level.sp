* level_down testbench, written by arrhythmic_sizer.bench
* complementary edges at 63 MHz through copies of the comparator's dac drivers,
* each loaded with its steering switch; pwm and pwm_b carry the decimator's input load
vdda vdda 0 {vdd}
vep ep 0 pulse(0 {vdd} 2e-09 1.5e-10 1.5e-10 7.78651e-09 1.5873e-08)
ven en 0 pulse({vdd} 0 2e-09 1.5e-10 1.5e-10 7.78651e-09 1.5873e-08)
vsum sum 0 2
vddd vddd 0 {vddd}
xdap drvp ep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xdbp drvp ep vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
xdan drvn en 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xdbn drvn en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
xswp sum drvp dac vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xswn sum drvn dac vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
idac vdda dac 40u
xdut vddd 0 drvp drvn pwm pwm_b level_down
cpwm pwm 0 15.3f
cpwmb pwm_b 0 15.3f
.control
tran 1p 4.9619e-08 0 10p
wrdata level.txt v(drvp) v(drvn) v(pwm) v(pwm_b)
meas tran iddd avg i(vddd) from=1.7873e-08 to=4.9619e-08
meas tran vddd_v avg v(vddd) from=1.7873e-08 to=4.9619e-08
let iddd_ua = -1e6 * iddd
echo "iddd_ua = $&iddd_ua"
echo "vddd_v = $&vddd_v"
let tran_points = length(time)
echo "tran_points = $&tran_points"
rusage time
.endc
.end
