<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# gmc_integrator: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`), from the device tables alone. Every simulated figure but the noise is from the gmc bench on the extracted netlists of vi_converter and gmc_integrator (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-22 22:55 UTC at commit 947c78f.

## Transconductor

The row asks for g_c of at least 0.7875 mA/V, the plan's 0.63 mA/V times the margin of 1.25. The deviation is the largest departure of the output current from its tangent at zero input, over +-150 mV, in percent of the tangent's current change at 150 mV.

| Corner | g_c predicted (mA/V) | Simulated (mA/V) | Error | Deviation predicted (%) | Simulated (%) |
|---|---|---|---|---|---|
| tt | 1.206 | 1.201 | -0.4 % | 9.5 | 9.4 |
| ss_hot | 0.927 | 0.923 | -0.4 % | 5.6 | 5.6 |
| ff_cold | 1.518 | 1.507 | -0.8 % | 15.1 | 14.7 |

## Integrator

The capacitance of each summing node is read at 1 MHz, the DC gain at 1 Hz, and the unity-gain frequency where the current gain from the summing nodes to the transconductor's outputs falls through one. The prediction counts the MIM units, the transconductor's gates, the converter's cascode overlap and its CMFB gate, and an allowance of 0.23 pF for the wiring and the drain junctions, which the device tables do not give. K Td is 2 pi f_u times the plan's 4 ns, and must be at least pi/2.

| Corner | C predicted (pF) | Simulated (pF) | f_u predicted (MHz) | Simulated (MHz) | DC gain predicted (dB) | Simulated (dB) | Leak pole predicted (kHz) | Simulated (kHz) | K Td simulated |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.605 | 1.589 | 119.6 | 120.6 | 84.0 | 83.9 | 7.58 | 7.69 | 3.03 |
| ss_hot | 1.779 | 1.763 | 82.9 | 83.5 | 79.8 | 80.5 | 8.46 | 7.87 | 2.10 |
| ff_cold | 1.444 | 1.428 | 167.3 | 168.3 | 86.8 | 86.4 | 7.65 | 8.06 | 4.23 |

## Operating point

The summing-node common mode is the converter's vref, which its CMFB holds. The supply current is the tail's and the replica branch's, with the bias pin's own 10 uA left out. The offset is the quiescent current that each output leaves to its load, the loads' current less half the tail's.

| Corner | Common mode predicted (V) | Simulated (V) | Supply predicted (uA) | Simulated (uA) | Offset predicted (uA) | Simulated (uA) | Worst margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.988 | 1.976 | 250.0 | 252.2 | 1.29 | 1.72 | 450 (mt, quiescent) |
| ss_hot | 1.825 | 1.817 | 250.0 | 253.9 | 2.09 | 3.17 | 261 (mt, quiescent) |
| ff_cold | 2.071 | 2.055 | 250.0 | 252.2 | 1.11 | 1.56 | 569 (mt, quiescent) |

## Noise

Input-referred density of vi_converter and gmc_integrator together, averaged over 1 kHz to 1 MHz, flicker included. The simulated figure is ngspice's .noise of the two schematics at tt, run by the sizing. The plan's budget is 130 nV/rtHz.

| Source | Estimate at tt (nV/rtHz) |
|---|---|
| vi_converter mt main | 141.0 |
| vi_converter mt cross | 67.9 |
| vi_converter mp | 51.3 |
| vi_converter mq | 49.6 |
| vi_converter r1 | 37.7 |
| vi_converter m1 | 27.0 |
| vi_converter r2 | 21.6 |
| vi_converter m3 | 18.3 |
| gmc_integrator m1 | 1.9 |
| gmc_integrator mp1 | 0.4 |
| all, estimated | 180.4 |
| all, .noise | 181.2 |

| Corner | Estimate (nV/rtHz) |
|---|---|
| tt | 180.4 |
| ss_hot | 212.6 |
| ff_cold | 155.5 |

## Cost and area

At ff_cold the gmc bench took 0.18 s of analysis time for its operating point, AC sweep and 4 us ramp, at reltol=1e-4. The cell's layout covers 7,209 um2 against the plan's 4,000 um2.
