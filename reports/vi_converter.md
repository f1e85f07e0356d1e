<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# vi_converter: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The table column uses the device tables alone, and the sweep column the static ngspice sweeps of the schematic that the sizing makes to trim R2. Every simulated figure is from the vi bench on the extracted netlist (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-22 22:55 UTC at commit 947c78f.

## Transconductance

| Corner | Table (uS) | Sweep (uS) | Simulated (uS) | Simulated against table |
|---|---|---|---|---|
| tt | 40.48 | 40.01 | 40.31 | -0.42 % |
| ss_hot | 33.58 | 33.45 | 33.40 | -0.53 % |
| ff_cold | 48.63 | 47.89 | 48.44 | -0.40 % |

## Harmonics at 0.5 V peak differential and 312.5 kHz

| Corner | HD3 sweep (dBc) | HD3 simulated (dBc) | HD5 sweep (dBc) | HD5 simulated (dBc) |
|---|---|---|---|---|
| tt | -79.1 | -77.6 | -94.0 | -94.5 |
| ss_hot | -80.2 | -70.8 | -118.1 | -99.5 |
| ff_cold | -82.6 | -83.5 | -82.7 | -85.4 |

## Operating point

The output common mode is predicted as vref, the voltage of the diode stack that the CMFB compares the outputs with. The supply current is the sum of the bias unit's multiples in every branch, with the bias pin's own 10 uA left out.

| Corner | Output common mode, table (V) | Simulated (V) | Supply current, predicted (uA) | Simulated (uA) | Worst margin (mV) |
|---|---|---|---|---|---|
| tt | 1.988 | 1.976 | 150.0 | 149.6 | 305 (mpc1, quiescent) |
| ss_hot | 1.825 | 1.818 | 150.0 | 150.0 | 204 (mpc1, quiescent) |
| ff_cold | 2.071 | 2.055 | 150.0 | 149.4 | 289 (mp1, quiescent) |

## Cost of the bench

At ff_cold the vi bench took 0.26 s of analysis time and 993 time points, at reltol=1e-4.
