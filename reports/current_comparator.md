<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# current_comparator: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The idle frequency is Tsypkin's, from the forward path's delay at the idle slope, which the sizing runs in ngspice on the schematics of gmc_integrator and current_comparator at every corner and temperature, with every device's junctions and the wiring table of the last extraction, and from the slope, leak and hysteresis of the device tables. The bench's delays are predicted by the same bench on the schematic with the same junctions and wiring, and the DAC current and the hysteresis from the device tables alone. Every simulated figure is from the comparator bench on the extracted netlist (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-22 22:55 UTC at commit 947c78f.

## Idle frequency

The window is 40 to 100 MHz, and every point must keep 15% to it. The hysteresis is referred to the capacitor voltage, and the period of a pure integrator would be 4 (Td + eps/S).

| Corner | Temperature (C) | I_dac (uA) | S (mV/ns) | Td (ns) | eps (mV) | eps/S (ns) | fc predicted (MHz) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 41.1 | 25.58 | 3.107 | 10.33 | 0.404 | 71.22 |
| tt | 27 | 40.0 | 24.88 | 3.556 | 10.33 | 0.415 | 62.96 |
| tt | 125 | 37.8 | 23.51 | 4.212 | 10.33 | 0.439 | 53.75 |
| ss_hot | -40 | 36.4 | 20.46 | 3.405 | 11.72 | 0.573 | 62.86 |
| ss_hot | 27 | 35.4 | 19.90 | 3.916 | 11.72 | 0.589 | 55.50 |
| ss_hot | 125 | 33.5 | 18.80 | 4.655 | 11.72 | 0.624 | 47.36 |
| ff_cold | -40 | 47.7 | 33.03 | 2.794 | 8.45 | 0.256 | 81.99 |
| ff_cold | 27 | 46.5 | 32.14 | 3.164 | 8.45 | 0.263 | 72.95 |
| ff_cold | 125 | 43.9 | 30.36 | 3.717 | 8.45 | 0.278 | 62.58 |

## Delays

Each delay runs from the zero crossing of the differential input current, steps of +-30 uA a side, to the zero crossing of the DAC's differential current. The driver skew is the rising less the falling delay to the crossing of the DAC driver pair. The rows hold each delay within 10% of the annotated schematic's.

| Corner | Rise predicted (ns) | Simulated (ns) | Error | Fall predicted (ns) | Simulated (ns) | Error | Rise less fall (ps) | Driver skew (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.448 | 2.580 | +5.4 % | 2.454 | 2.558 | +4.2 % | 22.3 | 25.5 |
| ss_hot | 2.968 | 3.118 | +5.1 % | 2.973 | 3.094 | +4.1 % | 24.2 | 27.9 |
| ff_cold | 2.090 | 2.204 | +5.4 % | 2.098 | 2.187 | +4.3 % | 17.2 | 20.2 |

## DAC, hysteresis and supply

vref is 0.9547 V and R_dac 23.87 kOhm at tt. The DAC current is predicted as vref over R_dac through the source mirror at the bench's summing-node level of 1.99 V, and held within 5%. The hysteresis is half the difference of the differential input currents at which the DAC switches on a slow ramp. The table predicts it as twice one input's sink; the schematic column is the bench on the annotated schematic, where the feedback gate and the ramp's own rate add to it. It is referred to the capacitor voltage through the integrator's g_c. The supply current leaves the bias pin's 10 uA out, and its budget is 450 uA.

| Corner | I_dac predicted (uA) | Simulated (uA) | Error | Hysteresis, table (uA) | Schematic (uA) | Simulated (uA) | Simulated (mV) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 39.97 | 39.79 | -0.4 % | 15.04 | 16.58 | 16.48 | 13.66 | 366.1 |
| ss_hot | 33.44 | 33.28 | -0.5 % | 15.04 | 16.75 | 16.57 | 17.88 | 316.4 |
| ff_cold | 47.76 | 47.59 | -0.4 % | 15.04 | 16.71 | 16.74 | 11.03 | 429.5 |

## Noise

Input-referred density of the DAC's devices on the summing nodes, averaged over the band like the front end's estimate. The source and its mirror diode are steered at the idle frequency, so only their white noise is counted.

| Corner | DAC (nV/rtHz) | vi_converter and gmc_integrator (nV/rtHz) | All (nV/rtHz) |
|---|---|---|---|
| tt | 78.1 | 180.4 | 196.6 |
| ss_hot | 100.0 | 212.6 | 235.0 |
| ff_cold | 62.9 | 155.5 | 167.7 |

## Cost and area

At ff_cold the comparator bench took 17.21 s of analysis time and 46573 time points, at reltol=1e-4. The cell covers 10,925 um2 with its guard ring, against the plan's 5,000 um2 inside the ring. With vi_converter (12,688 um2, plan 5,000) and gmc_integrator (7,209 um2, plan 4,000) the three cells take 30,822 um2 of the 60,000 um2 that asdm1 may cover.
