<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# level_down: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`), which runs the level bench on the schematic with its junctions at every corner. Every simulated figure is from the level bench on the extracted netlist (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-21 08:42 UTC at commit a2224e5. The bench drives copies of the comparator's DAC drivers, each loaded with its steering switch, from complementary edges at 63 MHz, and loads each pin with the decimator's input, 15.3 fF: the D input of a sky130_fd_sc_hd__dfxtp_1 (1.678 fF) and 100 um of met2 at 0.136 fF/um. The pull-ups are 3.28 um and the pull-downs 2 um, both 0.5 um long.

## Delays at pwm

Each delay runs from the crossing of the DAC driver pair to pwm's own VDDD/2 crossing. The skew is the rising less the falling delay, and its row holds it within 10 ps.

| Corner | Rise predicted (ps) | Simulated (ps) | Fall predicted (ps) | Simulated (ps) | Skew predicted (ps) | Simulated (ps) |
|---|---|---|---|---|---|---|
| tt | 44.7 | 49.1 | 44.7 | 48.5 | +0.1 | +0.6 |
| ss_hot | 49.3 | 54.8 | 50.2 | 55.3 | -0.9 | -0.5 |
| ff_cold | 41.5 | 45.3 | 40.7 | 44.1 | +0.8 | +1.1 |

## pwm_b, the pair and the edges

pwm_b's delays run from the same crossing to its own VDDD/2 crossing, and the pair's to the crossing of pwm and pwm_b. Transition times are 10 to 90% of VDDD.

| Corner | pwm_b skew (ps) | Pair skew (ps) | pwm rise time (ps) | pwm fall time (ps) | pwm_b rise time (ps) | pwm_b fall time (ps) | VDDD current (uA) |
|---|---|---|---|---|---|---|---|
| tt | -0.4 | +0.5 | 112.0 | 90.2 | 112.7 | 91.7 | 4.65 |
| ss_hot | -1.5 | +0.5 | 130.4 | 119.7 | 131.2 | 121.2 | 4.27 |
| ff_cold | +0.3 | +0.4 | 108.3 | 72.8 | 108.8 | 73.6 | 5.05 |

## Skew against VDDD

The row level_skew holds pwm's skew at every corner with VDDD at each of its three values.

| Corner | 1.62 V (ps) | 1.8 V (ps) | 1.98 V (ps) |
|---|---|---|---|
| tt | -0.32 | +0.63 | +1.66 |
| ss_hot | -0.47 | +0.87 | +2.48 |
| ff_cold | -0.19 | +0.30 | +1.14 |

## Mismatch

pwm's skew over the six mismatch samples at tt: -0.11 ps, -0.03 ps, +0.05 ps, +0.83 ps, +0.88 ps, +0.35 ps.

## Cost and area

The level bench took 0.50 s of analysis time and 5019 time points at ff_cold. The cell's layout covers 133 um2 against the plan's 400 um2.
