# level_down

level_down hands the PWM of asdm1 to the 1.8 V decimator. It runs from VDDD and takes the
DAC driver pair of current_comparator, which swings the full 3.3 V of VDDA, so the edges that
the decimator sees are the edges that steer the DAC current. The decimator samples pwm alone,
so the cell is sized for equal rising and falling delays from the driver pair's crossing to
pwm's own VDDD/2 crossing, with the decimator's input load on the pin (D1, R1). pwm_b is its
complement and carries the same load.

## Circuit

The cell is two matched push-pull stages of NMOS devices. Each pin has a pull-up, a source
follower from VDDD, and a pull-down to vss. pwm's pull-up is gated by drvp and its pull-down
by drvn, and pwm_b's the other way round, so each stage is the other's mirror image. Both
devices of a pin are NMOS and each turns on with the rising edge of its own driver, so a
rising and a falling edge of pwm start at the same crossing of the driver pair, through the
same kind of device. The drivers swing to VDDA, so the follower's gate stands at least 1.3 V
above VDDD, and the pin reaches VDDD at every corner. The gate drive of neither device
depends on VDDD. A PMOS pull-up on VDDD would turn on only once its driver had fallen below
VDDD less its threshold, and its drive would follow VDDD, which is the skew of R1.

| Port | Direction | Function |
|---|---|---|
| vddd | supply | 1.8 V, the decimator's supply |
| vss | ground | shared with asdm1 |
| drvp, drvn | input | DAC driver pair of current_comparator |
| pwm | output | high while drvp is high, sampled by the decimator |
| pwm_b | output | complement of pwm |

| Device | Function | W/L (um) |
|---|---|---|
| mup_0 | pwm's pull-up, gate drvp | 3.28/0.5 |
| mdn_0 | pwm's pull-down, gate drvn | 2/0.5 |
| mub_0 | pwm_b's pull-up, gate drvn | 3.28/0.5 |
| mdb_0 | pwm_b's pull-down, gate drvp | 2/0.5 |

pwm follows drvp. On the schematics of vi_converter, gmc_integrator and current_comparator
joined as in asdm1, with bias and vref from bench sources and 0.25 V of differential input
held after a kick, drvp stood above drvn for 62.8% of the time from 0.2 to 0.4 us at tt,
against (1 + M)/2 = 62.5% at M = 0.25 (a run of 2026-12-21 on the views of commit db2a069,
outside the project's make targets). A positive input therefore gives pwm a duty cycle above
one half.

## Load

The decimator's input load on each pin is 15.3 fF: the D input of a
sky130_fd_sc_hd__dfxtp_1, 1.678 fF in the kit's tt_025C_1v80 Liberty, and 100 um of met2 at
0.136 fF/um, the wire capacitance of the sky130hd platform of the flow scripts. The figure is
kept in the cell's module and in its sizing record, and every bench that has the pins loads
each of them with it.

## Sizing

The follower loses gate drive as its pin rises, so it must be wider than the pull-down. The
sizing holds the pull-down at 2 um and runs the level bench on the schematic, with every
device's junctions, for pull-ups of 2.5 to 5 um at each corner. It interpolates each corner's
skew in the width and takes the width with the least worst skew, then runs that width once
more for the predictions. The sizing fails if pwm's skew is over 10 ps at any corner. In the
sizing run of commit ba3c771 the skew fell from about +6 ps at 2.5 um to between -4 and
-8 ps at 5 um, crossed zero between 3.0 and 3.5 um at every corner, and the chosen 3.28 um
left +0.1, -0.9 and +0.8 ps at tt, ss_hot and ff_cold.

Because neither device's drive depends on VDDD, the skew moves little with the supply. The
schematic at 3.28 um, run at every corner with VDDD at 1.62, 1.8 and 1.98 V (a run of
2026-12-21 on the sizes of commit ba3c771, outside the make targets), gave these skews and
VDDD currents. The extracted cell's figures at the same points are in reports/level_down.md.

| Corner | 1.62 V (ps) | 1.8 V (ps) | 1.98 V (ps) | VDDD current at 1.8 V (uA) |
|---|---|---|---|---|
| tt | -0.65 | +0.07 | +1.03 | 4.21 |
| ss_hot | -0.94 | +0.12 | +1.40 | 4.32 |
| ff_cold | -0.40 | +0.08 | +0.85 | 4.12 |

## Bench

The level bench drives copies of current_comparator's DAC drivers, each loaded with its
steering switch as in the DAC, from complementary edges of 150 ps at 63 MHz, so the pair
reaches level_down with the edge rate that it has in asdm1. It records two periods after the
first and prints the rising and falling delays from the driver pair's crossing to pwm's
VDDD/2 crossing and their difference, the same for pwm_b and for the crossing of pwm and
pwm_b, the 10 to 90% transition times of both pins and the average VDDD current.

| Row | Figure | Bound |
|---|---|---|
| level_skew | pwm's rising less falling delay, every corner with VDDD at 1.62, 1.8 and 1.98 V | +-10 ps |
| level_skew_mismatch | the same over 6 mismatch samples at tt | +-10 ps |
| level_supply | average VDDD current at 63 MHz | 40 uA |

The bench runs at a maximum step of 10 ps. The tests run it on the schematic at every corner
at 10 ps and at 1 ps, and hold the delays and the skew within 5 ps of each other (D5).
`make study-level-accuracy` reruns it at 1 ps on the extracted netlist outside CI. On the
views of commit ba3c771 (run of 2026-12-21, against the sign-off run of 04:41 UTC at the same
commit) the two steps agreed within 0.4 ps:

| Corner | Rise at 10 ps (ps) | Rise at 1 ps (ps) | Fall at 10 ps (ps) | Fall at 1 ps (ps) | Skew at 10 ps (ps) | Skew at 1 ps (ps) |
|---|---|---|---|---|---|---|
| tt | 49.15 | 48.88 | 48.51 | 48.48 | +0.63 | +0.40 |
| ss_hot | 54.81 | 54.61 | 55.28 | 55.16 | -0.47 | -0.55 |
| ff_cold | 45.28 | 44.96 | 44.14 | 44.09 | +1.14 | +0.86 |

## Layout

The four devices stand in one row inside their ring, pwm's stage on the left and pwm_b's as
its mirror image on the right, with a dummy at each end. Every port is labelled on metal.
