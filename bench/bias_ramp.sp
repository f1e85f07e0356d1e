* bias_reference testbench, written by arrhythmic_sizer.bench
* VDDA ramped from zero in 1 ms; each output into a diode like its cell's bias pin
vdda vdda 0 pwl(0 0 0.001 {vdd})
xdut vdda 0 ibv ibg ibc vref bias_reference
vmibv ibv libv 0
xlibv libv libv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
vmibg ibg libg 0
xlibg libg libg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
vmibc ibc libc 0
xlibc libc libc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
.control
tran 1u 0.0012 0 10u
meas tran ibv_end avg i(vmibv) from=0.00118 to=0.0012
let ibv_ua = 1e6 * ibv_end
meas tran ibg_end avg i(vmibg) from=0.00118 to=0.0012
let ibg_ua = 1e6 * ibg_end
meas tran ibc_end avg i(vmibc) from=0.00118 to=0.0012
let ibc_ua = 1e6 * ibc_end
meas tran vref_end avg v(vref) from=0.00118 to=0.0012
let vref_v = vref_end
meas tran idda_end avg i(vdda) from=0.00118 to=0.0012
let idda_ua = -1e6 * idda_end
let tran_points = length(time)
echo "tran_points = $&tran_points"
echo "ibv_ua = $&ibv_ua"
echo "ibg_ua = $&ibg_ua"
echo "ibc_ua = $&ibc_ua"
echo "vref_v = $&vref_v"
echo "idda_ua = $&idda_ua"
rusage time
.endc
.end
