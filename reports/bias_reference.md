<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# bias_reference: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The device tables give the core's current, the outputs and vref at each corner's own temperature, and the sizing's operating points of the schematic give them at every corner and temperature, which is what the benches are held to. Every simulated figure is from the bias, bias_ramp and bias_forced benches on the extracted netlist (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-22 22:55 UTC at commit 947c78f. Each output drives a diode like the bias pin of the cell that it feeds.

## Outputs

The rows hold each output current within 5% and vref within 2% of the prediction of its point. The error column is the largest of the three currents' errors.

| Corner | Temperature (C) | Output predicted (uA) | ibv (uA) | ibg (uA) | ibc (uA) | Largest error | vref predicted (V) | Simulated (V) | Error | Supply predicted (uA) | Simulated (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 7.31 | 7.34 | 7.31 | 7.31 | 0.005 % | 0.9918 | 0.9929 | +0.12 % | 34.8 | 34.8 |
| tt | 27 | 9.98 | 10.03 | 9.98 | 9.98 | 0.001 % | 0.9554 | 0.9566 | +0.12 % | 46.5 | 46.5 |
| tt | 125 | 13.82 | 13.90 | 13.82 | 13.82 | 0.008 % | 0.9091 | 0.9102 | +0.13 % | 63.6 | 63.6 |
| ss_hot | -40 | 6.02 | 6.04 | 6.02 | 6.02 | 0.015 % | 1.0008 | 1.0025 | +0.17 % | 28.8 | 28.8 |
| ss_hot | 27 | 8.16 | 8.19 | 8.16 | 8.16 | 0.024 % | 0.9590 | 0.9607 | +0.18 % | 38.1 | 38.1 |
| ss_hot | 125 | 11.20 | 11.26 | 11.20 | 11.20 | 0.027 % | 0.9036 | 0.9053 | +0.19 % | 51.6 | 51.6 |
| ff_cold | -40 | 9.41 | 9.45 | 9.41 | 9.41 | 0.014 % | 0.9880 | 0.9886 | +0.06 % | 44.6 | 44.6 |
| ff_cold | 27 | 12.97 | 13.04 | 12.97 | 12.97 | 0.024 % | 0.9598 | 0.9604 | +0.06 % | 60.2 | 60.2 |
| ff_cold | 125 | 18.14 | 18.27 | 18.14 | 18.14 | 0.037 % | 0.9269 | 0.9274 | +0.06 % | 83.2 | 83.2 |

## Device tables against the schematic

The tables solve the core from the diode's and the multiplied device's currents and the resistor's drop, and leave the start-up branch out, so their supply current is the schematic's less the start-up pull-up's.

| Corner | Temperature (C) | Unit, table (uA) | Schematic (uA) | vref, table (V) | Schematic (V) | Supply, table (uA) | Schematic (uA) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 4.977 | 4.947 | 0.9599 | 0.9554 | 45.2 | 46.5 |
| ss_hot | 125 | 5.559 | 5.552 | 0.9088 | 0.9036 | 50.5 | 51.6 |
| ff_cold | -40 | 4.711 | 4.658 | 0.9918 | 0.9880 | 42.8 | 44.6 |

## Start-up

bias_ramp raises VDDA from zero to full value in 1 ms and reads the outputs over the last 20 us of 1.2 ms. bias_forced holds the core's gates at the rails, so that it carries no current, lets them go after 1 us, and reads the outputs over the last 1 us of 20 us. Each figure is the largest error of the three currents against the prediction of the point.

| Corner | Temperature (C) | After the ramp | After the forced state |
|---|---|---|---|
| tt | -40 | 0.005 % | 0.005 % |
| tt | 27 | 0.001 % | 0.000 % |
| tt | 125 | 0.008 % | 0.008 % |
| ss_hot | -40 | 0.015 % | 0.015 % |
| ss_hot | 27 | 0.024 % | 0.024 % |
| ss_hot | 125 | 0.027 % | 0.027 % |
| ff_cold | -40 | 0.014 % | 0.014 % |
| ff_cold | 27 | 0.024 % | 0.024 % |
| ff_cold | 125 | 0.037 % | 0.037 % |

## Full scale

Full scale is the peak differential input at which the converter's current equals the DAC's: vref over R_dac through the DAC's mirror, over the converter's transconductance, with the converter's effective resistance taken along its res_high_po segments from the corner's temperature. It is predicted from the schematic's vref at each point.

| Corner | -40 C (V) | 27 C (V) | 125 C (V) |
|---|---|---|---|
| tt | 1.025 | 0.988 | 0.940 |
| ss_hot | 1.045 | 1.001 | 0.943 |
| ff_cold | 1.016 | 0.987 | 0.953 |

## Cost and area

The bias_ramp bench took 0.03 s of analysis time and 147 time points at ff_cold, -40 C. The bias_forced bench took 0.03 s of analysis time and 269 time points at ff_cold, -40 C. The cell's layout covers 3,092 um2 against the plan's 2,500 um2.
