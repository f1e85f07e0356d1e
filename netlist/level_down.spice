* level_down, written by arrhythmic_sizer
.subckt level_down vddd vss drvp drvn pwm pwm_b
xmup_0 vddd drvp pwm vss sky130_fd_pr__nfet_g5v0d10v5 w=3.25 l=0.5
xmdn_0 pwm drvn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xmub_0 vddd drvn pwm_b vss sky130_fd_pr__nfet_g5v0d10v5 w=3.25 l=0.5
xmdb_0 pwm_b drvp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xstages_dummy0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.25 l=0.5
xstages_dummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.25 l=0.5
.ends level_down
