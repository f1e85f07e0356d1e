* loop of asdm1 on the bench, written by arrhythmic_sizer.bench
* supply ramp, a 10 mV differential kick for 10 ns, then zero input
vdda vdda 0 pwl(0 0 2e-07 {vdd})
vbias vbias 0 {vdd}
ibv vbias ibv 1e-05
ibg vbias ibg 1e-05
ibc vbias ibc 1e-05
vref vref 0 0.954697
vcm cm 0 1.65
vkick kick 0 pwl(0 0 2.5e-07 0 2.501e-07 0.01 2.6e-07 0.01 2.601e-07 0)
ep inp cm kick 0 0.5
en inn cm kick 0 -0.5
xvi vdda 0 inp inn sump sumn ibv vi_converter
xg vdda 0 sump sumn outp outn ibg gmc_integrator
xc vdda 0 outp outn sump sumn drvp drvn ibc vref current_comparator
.control
tran 20p 1.5e-06 0 20p
wrdata loop.txt v(drvn) v(drvp)
meas tran idda avg i(vdda) from=5e-07 to=1.5e-06
let idda_ma = -1e3 * idda
let tran_points = length(time)
echo "idda_ma = $&idda_ma"
echo "tran_points = $&tran_points"
rusage time
.endc
.end
