<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# current_comparator: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The idle frequency is Tsypkin's, from the forward path's delay at the idle slope, which the sizing runs in ngspice on the schematics of gmc_integrator and current_comparator at every corner and temperature, with every device's junctions and the wiring table of the last extraction, and from the slope, leak and hysteresis of the device tables. The bench's delays are predicted by the same bench on the schematic with the same junctions and wiring, and the DAC current and the hysteresis from the device tables alone. Every simulated figure is from the comparator bench on the extracted netlist (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-22 04:47 UTC at commit 32859b6.

## Idle frequency

The window is 40 to 100 MHz, and every point must keep 15% to it. The hysteresis is referred to the capacitor voltage, and the period of a pure integrator would be 4 (Td + eps/S).

| Corner | Temperature (C) | I_dac (uA) | S (mV/ns) | Td (ns) | eps (mV) | eps/S (ns) | fc predicted (MHz) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 41.1 | 25.58 | 3.103 | 10.33 | 0.404 | 71.31 |
| tt | 27 | 40.0 | 24.88 | 3.561 | 10.33 | 0.415 | 62.89 |
| tt | 125 | 37.8 | 23.51 | 4.255 | 10.33 | 0.439 | 53.26 |
| ss_hot | -40 | 36.4 | 20.46 | 3.407 | 11.72 | 0.573 | 62.82 |
| ss_hot | 27 | 35.4 | 19.90 | 3.920 | 11.72 | 0.589 | 55.44 |
| ss_hot | 125 | 33.5 | 18.80 | 4.689 | 11.72 | 0.624 | 47.06 |
| ff_cold | -40 | 47.7 | 33.03 | 2.775 | 8.45 | 0.256 | 82.50 |
| ff_cold | 27 | 46.5 | 32.14 | 3.160 | 8.45 | 0.263 | 73.04 |
| ff_cold | 125 | 43.9 | 30.36 | 3.759 | 8.45 | 0.278 | 61.93 |

## Delays

Each delay runs from the zero crossing of the differential input current, steps of +-30 uA a side, to the zero crossing of the DAC's differential current. The driver skew is the rising less the falling delay to the crossing of the DAC driver pair. The rows hold each delay within 10% of the annotated schematic's.

| Corner | Rise predicted (ns) | Simulated (ns) | Error | Fall predicted (ns) | Simulated (ns) | Error | Rise less fall (ps) | Driver skew (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.469 | 2.608 | +5.6 % | 2.471 | 2.584 | +4.6 % | 23.4 | 22.5 |
| ss_hot | 3.077 | 3.232 | +5.0 % | 3.076 | 3.209 | +4.3 % | 23.1 | 25.1 |
| ff_cold | 2.057 | 2.178 | +5.9 % | 2.057 | 2.159 | +4.9 % | 19.3 | 19.0 |

## DAC, hysteresis and supply

vref is 0.9547 V and R_dac 23.87 kOhm at tt. The DAC current is predicted as vref over R_dac through the source mirror at the bench's summing-node level of 1.99 V, and held within 5%. The hysteresis is half the difference of the differential input currents at which the DAC switches on a slow ramp. The table predicts it as twice one input's sink; the schematic column is the bench on the annotated schematic, where the feedback gate and the ramp's own rate add to it. It is referred to the capacitor voltage through the integrator's g_c. The supply current leaves the bias pin's 10 uA out, and its budget is 450 uA.

| Corner | I_dac predicted (uA) | Simulated (uA) | Error | Hysteresis, table (uA) | Schematic (uA) | Simulated (uA) | Simulated (mV) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 39.97 | 39.79 | -0.4 % | 15.04 | 16.62 | 16.50 | 13.68 | 350.4 |
| ss_hot | 33.44 | 33.27 | -0.5 % | 15.04 | 16.81 | 16.62 | 17.93 | 302.0 |
| ff_cold | 47.76 | 47.58 | -0.4 % | 15.04 | 16.74 | 16.75 | 11.03 | 412.4 |

## Noise

Input-referred density of the DAC's devices on the summing nodes, averaged over the band like the front end's estimate. The source and its mirror diode are steered at the idle frequency, so only their white noise is counted.

| Corner | DAC (nV/rtHz) | vi_converter and gmc_integrator (nV/rtHz) | All (nV/rtHz) |
|---|---|---|---|
| tt | 78.1 | 180.4 | 196.6 |
| ss_hot | 100.0 | 212.6 | 235.0 |
| ff_cold | 62.9 | 155.5 | 167.7 |

## Cost and area

At ff_cold the comparator bench took 14.22 s of analysis time and 46562 time points, at reltol=1e-4. The cell covers 10,919 um2 with its guard ring, against the plan's 5,000 um2 inside the ring. With vi_converter (12,688 um2, plan 5,000) and gmc_integrator (7,209 um2, plan 4,000) the three cells take 30,815 um2 of the 60,000 um2 that asdm1 may cover.
