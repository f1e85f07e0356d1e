* gmc_integrator testbench, written by arrhythmic_sizer.bench
* vi_converter and gmc_integrator joined at the summing nodes (xvi, xg), fed a differential
* ac current there; a second integrator (xh) reads a swept differential voltage on the
* first one's summing-node common mode. The transconductors' outputs are held at vdd/2.
* The voltage is swept by a slow ramp in a transient, because a dc sweep in the kit's
* compatibility mode restarts gmin stepping at every point and took 77 s at ff_cold.
vdda vdda 0 {vdd}
vddg vddg 0 {vdd}
vddh vddh 0 {vdd}
vbias vbias 0 {vdd}
ibv vbias ibv 1e-05
ibg vbias ibg 1e-05
ibh vbias ibh 1e-05
vinp inp 0 1.65
vinn inn 0 1.65
xvi vdda 0 inp inn sump sumn ibv vi_converter
xg vddg 0 sump sumn outp outn ibg gmc_integrator
* a dc short across the summing nodes that is open above a millihertz
lservo sump sumn 1e+09
iinp 0 sump dc 0 ac 0.5
iinn 0 sumn dc 0 ac -0.5
vop outp 0 {vdd*0.5}
von outn 0 {vdd*0.5}
vd vd 0 pwl(0 -0.2 4e-06 0.2)
bp sumh_p 0 v = (v(sump) + v(sumn)) / 2 + v(vd) / 2
bn sumh_n 0 v = (v(sump) + v(sumn)) / 2 - v(vd) / 2
xh vddh 0 sumh_p sumh_n outh_p outh_n ibh gmc_integrator
voph outh_p 0 {vdd*0.5}
vonh outh_n 0 {vdd*0.5}
.control
op
let sum_cm_v = (v(sump) + v(sumn)) / 2
let idda_ua = -1e6 * i(vddg)
let offset_ua = 1e6 * (i(vop) + i(von)) / 2
echo "sum_cm_v = $&sum_cm_v"
echo "idda_ua = $&idda_ua"
echo "offset_ua = $&offset_ua"
ac dec 20 1 1g
let zmag = mag(v(sump) - v(sumn))
let gainmag = mag(i(vop) - i(von))
wrdata gmc_ac.txt zmag gainmag
tran 20n 4e-06 0 20n
let idiff = i(voph) - i(vonh)
wrdata gmc_dc.txt v(vd) idiff
rusage time
.endc
.end
