<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# level_down: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`), which runs the level bench on the schematic with its junctions at every corner. Every simulated figure is from the level bench on the extracted netlist (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-22 22:55 UTC at commit 947c78f. The bench drives copies of the comparator's DAC drivers, each loaded with its steering switch, from complementary edges at 63 MHz, and loads each pin with the decimator's input, 15.3 fF: the D input of a sky130_fd_sc_hd__dfxtp_1 (1.678 fF) and 100 um of met2 at 0.136 fF/um. The pull-ups are 3.25 um and the pull-downs 2 um, both 0.5 um long.

## Delays at pwm

Each delay runs from the crossing of the DAC driver pair to pwm's own VDDD/2 crossing. The skew is the rising less the falling delay, and its row holds it within 10 ps.

| Corner | Rise predicted (ps) | Simulated (ps) | Fall predicted (ps) | Simulated (ps) | Skew predicted (ps) | Simulated (ps) |
|---|---|---|---|---|---|---|
| tt | 44.1 | 48.4 | 44.0 | 48.0 | +0.1 | +0.4 |
| ss_hot | 48.4 | 53.7 | 49.4 | 54.3 | -1.0 | -0.6 |
| ff_cold | 40.9 | 44.8 | 40.2 | 43.7 | +0.6 | +1.1 |

## pwm_b, the pair and the edges

pwm_b's delays run from the same crossing to its own VDDD/2 crossing, and the pair's to the crossing of pwm and pwm_b. Transition times are 10 to 90% of VDDD.

| Corner | pwm_b skew (ps) | Pair skew (ps) | pwm rise time (ps) | pwm fall time (ps) | pwm_b rise time (ps) | pwm_b fall time (ps) | VDDD current (uA) |
|---|---|---|---|---|---|---|---|
| tt | -0.5 | +0.5 | 111.3 | 89.6 | 112.1 | 90.4 | 4.65 |
| ss_hot | -1.5 | +0.5 | 129.3 | 118.6 | 130.2 | 120.1 | 4.27 |
| ff_cold | +0.2 | +0.5 | 107.7 | 73.0 | 108.3 | 73.5 | 5.05 |

## Skew against VDDD

The row level_skew holds pwm's skew at every corner with VDDD at each of its three values.

| Corner | 1.62 V (ps) | 1.8 V (ps) | 1.98 V (ps) |
|---|---|---|---|
| tt | -0.42 | +0.40 | +1.42 |
| ss_hot | -0.59 | +0.73 | +2.27 |
| ff_cold | -0.26 | +0.36 | +1.07 |

## Mismatch

pwm's skew over the six mismatch samples at tt: -0.54 ps, -0.03 ps, +0.50 ps, +0.73 ps, +0.82 ps, +0.58 ps.

## Cost and area

The level bench took 0.36 s of analysis time and 5027 time points at ff_cold. The cell's layout covers 133 um2 against the plan's 400 um2.
