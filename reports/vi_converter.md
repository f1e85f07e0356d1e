<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# vi_converter: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The table column uses the device tables alone, and the sweep column the static ngspice sweeps of the schematic that the sizing makes to trim R2. Every simulated figure is from the vi bench on the extracted netlist (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-21 18:37 UTC at commit 0ba1068.

## Transconductance

| Corner | Table (uS) | Sweep (uS) | Simulated (uS) | Simulated against table |
|---|---|---|---|---|
| tt | 40.30 | 40.02 | 40.15 | -0.39 % |
| ss_hot | 33.45 | 33.19 | 33.29 | -0.48 % |
| ff_cold | 48.39 | 48.03 | 48.20 | -0.41 % |

## Harmonics at 0.5 V peak differential and 312.5 kHz

| Corner | HD3 sweep (dBc) | HD3 simulated (dBc) | HD5 sweep (dBc) | HD5 simulated (dBc) |
|---|---|---|---|---|
| tt | -84.1 | -93.5 | -92.5 | -93.7 |
| ss_hot | -93.7 | -83.4 | -102.2 | -100.9 |
| ff_cold | -84.7 | -78.6 | -88.4 | -88.9 |

## Operating point

The output common mode is predicted as vref, the voltage of the diode stack that the CMFB compares the outputs with. The supply current is the sum of the bias unit's multiples in every branch, with the bias pin's own 10 uA left out.

| Corner | Output common mode, table (V) | Simulated (V) | Supply current, predicted (uA) | Simulated (uA) | Worst margin (mV) |
|---|---|---|---|---|---|
| tt | 1.988 | 1.969 | 150.0 | 149.3 | 250 (mt1, tone low) |
| ss_hot | 1.825 | 1.811 | 150.0 | 149.5 | 204 (mpc1, quiescent) |
| ff_cold | 2.071 | 2.049 | 150.0 | 149.3 | 254 (mt1, tone low) |

## Cost of the bench

At ff_cold the vi bench took 0.61 s of analysis time and 994 time points, at reltol=1e-4.
