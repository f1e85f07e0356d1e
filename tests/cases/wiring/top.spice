* a flat extraction in the form that signoff extract writes, written here for the wiring tests
.subckt asdm1 vdda vddd vss inp inn pwm pwm_b
X0 xc_dac xc_vgp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
C0 outp vss 12.5f
C1 outp xc_dac 0.5f
C2 xc_dac vss
+ 2e-15
C3 drvp vss 1.0fF
C4 xg_n1 vss 1.5f m=2
C5 net_100_27_296_11 vss 2f
.ends
.subckt other a b
C9 a b 100f
.ends
