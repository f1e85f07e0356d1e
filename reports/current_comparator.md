<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# current_comparator: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The idle frequency is Tsypkin's, from the forward path's delay at the idle slope, which the sizing runs in ngspice on the schematics of gmc_integrator and current_comparator at every corner and temperature, with every device's junctions and the wiring table of the last extraction, and from the slope, leak and hysteresis of the device tables. The bench's delays are predicted by the same bench on the schematic with the same junctions and wiring, and the DAC current and the hysteresis from the device tables alone. Every simulated figure is from the comparator bench on the extracted netlist (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-21 08:42 UTC at commit a2224e5.

## Idle frequency

The window is 40 to 100 MHz, and every point must keep 15% to it. The hysteresis is referred to the capacitor voltage, and the period of a pure integrator would be 4 (Td + eps/S).

| Corner | Temperature (C) | I_dac (uA) | S (mV/ns) | Td (ns) | eps (mV) | eps/S (ns) | fc predicted (MHz) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 40.9 | 25.45 | 3.091 | 10.33 | 0.406 | 71.50 |
| tt | 27 | 39.8 | 24.76 | 3.554 | 10.33 | 0.417 | 62.97 |
| tt | 125 | 37.6 | 23.40 | 4.257 | 10.33 | 0.441 | 53.22 |
| ss_hot | -40 | 36.4 | 20.41 | 3.409 | 11.72 | 0.574 | 62.77 |
| ss_hot | 27 | 35.4 | 19.86 | 3.930 | 11.72 | 0.590 | 55.31 |
| ss_hot | 125 | 33.4 | 18.77 | 4.713 | 11.72 | 0.625 | 46.84 |
| ff_cold | -40 | 47.5 | 32.81 | 2.765 | 8.45 | 0.258 | 82.70 |
| ff_cold | 27 | 46.2 | 31.92 | 3.156 | 8.45 | 0.265 | 73.10 |
| ff_cold | 125 | 43.6 | 30.17 | 3.762 | 8.45 | 0.280 | 61.85 |

## Delays

Each delay runs from the zero crossing of the differential input current, steps of +-30 uA a side, to the zero crossing of the DAC's differential current. The driver skew is the rising less the falling delay to the crossing of the DAC driver pair. The rows hold each delay within 10% of the annotated schematic's.

| Corner | Rise predicted (ns) | Simulated (ns) | Error | Fall predicted (ns) | Simulated (ns) | Error | Rise less fall (ps) | Driver skew (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.465 | 2.636 | +6.9 % | 2.468 | 2.615 | +5.9 % | 21.5 | 20.6 |
| ss_hot | 3.075 | 3.256 | +5.9 % | 3.076 | 3.232 | +5.1 % | 23.4 | 23.3 |
| ff_cold | 2.056 | 2.214 | +7.7 % | 2.059 | 2.192 | +6.4 % | 21.8 | 17.2 |

## DAC, hysteresis and supply

vref is 0.9547 V and R_dac 23.87 kOhm at tt. The DAC current is predicted as vref over R_dac through the source mirror at the bench's summing-node level of 1.99 V, and held within 5%. The hysteresis is half the difference of the differential input currents at which the DAC switches on a slow ramp. The table predicts it as twice one input's sink; the schematic column is the bench on the annotated schematic, where the feedback gate and the ramp's own rate add to it. It is referred to the capacitor voltage through the integrator's g_c. The supply current leaves the bias pin's 10 uA out, and its budget is 450 uA.

| Corner | I_dac predicted (uA) | Simulated (uA) | Error | Hysteresis, table (uA) | Schematic (uA) | Simulated (uA) | Simulated (mV) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 39.80 | 39.61 | -0.5 % | 15.04 | 16.56 | 16.51 | 13.69 | 348.9 |
| ss_hot | 33.33 | 33.15 | -0.5 % | 15.04 | 16.81 | 16.63 | 17.95 | 300.5 |
| ff_cold | 47.53 | 47.34 | -0.4 % | 15.04 | 16.62 | 16.61 | 10.94 | 410.9 |

## Noise

Input-referred density of the DAC's devices on the summing nodes, averaged over the band like the front end's estimate. The source and its mirror diode are steered at the idle frequency, so only their white noise is counted.

| Corner | DAC (nV/rtHz) | vi_converter and gmc_integrator (nV/rtHz) | All (nV/rtHz) |
|---|---|---|---|
| tt | 48.5 | 153.9 | 161.4 |
| ss_hot | 60.6 | 185.1 | 194.7 |
| ff_cold | 39.8 | 129.7 | 135.7 |

## Cost and area

At ff_cold the comparator bench took 52.99 s of analysis time and 46562 time points, at reltol=1e-4. The cell covers 9,032 um2 with its guard ring, against the plan's 5,000 um2 inside the ring. With vi_converter (10,484 um2, plan 5,000) and gmc_integrator (7,209 um2, plan 4,000) the three cells take 26,725 um2 of the 60,000 um2 that asdm1 may cover.
