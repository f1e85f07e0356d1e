* no capacitor in the top cell
.subckt asdm1 vdda vss
X0 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
