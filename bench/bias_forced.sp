* bias_reference testbench, written by arrhythmic_sizer.bench
* the core held at zero current by switches on vbp and vbn for 1 us, then released; each output into a diode like its cell's bias pin
vdda vdda 0 {vdd}
xdut vdda 0 ibv ibg ibc vref bias_reference
vmibv ibv libv 0
xlibv libv libv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
vmibg ibg libg 0
xlibg libg libg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
vmibc ibc libc 0
xlibc libc libc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
vhold hold 0 pwl(0 1 1e-06 1 1.001e-06 0)
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
shp xdut.vbp vdda hold 0 hold
shn xdut.vbn 0 hold 0 hold
.control
tran 10n 2e-05 0 100n
meas tran ibv_end avg i(vmibv) from=1.9e-05 to=2e-05
let ibv_ua = 1e6 * ibv_end
meas tran ibg_end avg i(vmibg) from=1.9e-05 to=2e-05
let ibg_ua = 1e6 * ibg_end
meas tran ibc_end avg i(vmibc) from=1.9e-05 to=2e-05
let ibc_ua = 1e6 * ibc_end
meas tran vref_end avg v(vref) from=1.9e-05 to=2e-05
let vref_v = vref_end
meas tran idda_end avg i(vdda) from=1.9e-05 to=2e-05
let idda_ua = -1e6 * idda_end
let tran_points = length(time)
echo "tran_points = $&tran_points"
meas tran ibv_held avg i(vmibv) from=5e-07 to=9e-07
let ibv_held_ua = 1e6 * ibv_held
meas tran ibg_held avg i(vmibg) from=5e-07 to=9e-07
let ibg_held_ua = 1e6 * ibg_held
meas tran ibc_held avg i(vmibc) from=5e-07 to=9e-07
let ibc_held_ua = 1e6 * ibc_held
echo "ibv_ua = $&ibv_ua"
echo "ibg_ua = $&ibg_ua"
echo "ibc_ua = $&ibc_ua"
echo "vref_v = $&vref_v"
echo "idda_ua = $&idda_ua"
echo "ibv_held_ua = $&ibv_held_ua"
echo "ibg_held_ua = $&ibg_held_ua"
echo "ibc_held_ua = $&ibc_held_ua"
rusage time
.endc
.end
