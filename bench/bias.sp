* bias_reference testbench, written by arrhythmic_sizer.bench
* operating point at full VDDA; each output into a diode like its cell's bias pin
vdda vdda 0 {vdd}
xdut vdda 0 ibv ibg ibc vref bias_reference
vmibv ibv libv 0
xlibv libv libv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12
vmibg ibg libg 0
xlibg libg libg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
vmibc ibc libc 0
xlibc libc libc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
.control
op
let ibv_ua = 1e6 * i(vmibv)
let ibg_ua = 1e6 * i(vmibg)
let ibc_ua = 1e6 * i(vmibc)
let vref_v = v(vref)
let idda_ua = -1e6 * i(vdda)
echo "ibv_ua = $&ibv_ua"
echo "ibg_ua = $&ibg_ua"
echo "ibc_ua = $&ibc_ua"
echo "vref_v = $&vref_v"
echo "idda_ua = $&idda_ua"
rusage time
.endc
.end
