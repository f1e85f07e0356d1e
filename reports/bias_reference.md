<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# bias_reference: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The device tables give the core's current, the outputs and vref at each corner's own temperature, and the sizing's operating points of the schematic give them at every corner and temperature, which is what the benches are held to. Every simulated figure is from the bias, bias_ramp and bias_forced benches on the extracted netlist (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-21 18:37 UTC at commit 0ba1068. Each output drives a diode like the bias pin of the cell that it feeds.

## Outputs

The rows hold each output current within 5% and vref within 2% of the prediction of its point. The error column is the largest of the three currents' errors.

| Corner | Temperature (C) | Output predicted (uA) | ibv (uA) | ibg (uA) | ibc (uA) | Largest error | vref predicted (V) | Simulated (V) | Error | Supply predicted (uA) | Simulated (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 7.32 | 7.33 | 7.32 | 7.32 | 0.005 % | 0.9918 | 0.9930 | +0.12 % | 34.9 | 34.9 |
| tt | 27 | 9.99 | 10.02 | 9.99 | 9.99 | 0.002 % | 0.9555 | 0.9567 | +0.12 % | 46.6 | 46.6 |
| tt | 125 | 13.83 | 13.89 | 13.83 | 13.83 | 0.010 % | 0.9092 | 0.9104 | +0.13 % | 63.6 | 63.6 |
| ss_hot | -40 | 6.02 | 6.03 | 6.02 | 6.02 | 0.016 % | 1.0009 | 1.0026 | +0.17 % | 28.8 | 28.8 |
| ss_hot | 27 | 8.17 | 8.19 | 8.16 | 8.16 | 0.026 % | 0.9590 | 0.9608 | +0.18 % | 38.1 | 38.1 |
| ss_hot | 125 | 11.21 | 11.25 | 11.21 | 11.21 | 0.026 % | 0.9037 | 0.9054 | +0.19 % | 51.6 | 51.6 |
| ff_cold | -40 | 9.42 | 9.44 | 9.42 | 9.42 | 0.013 % | 0.9881 | 0.9887 | +0.06 % | 44.6 | 44.6 |
| ff_cold | 27 | 12.98 | 13.03 | 12.99 | 12.99 | 0.025 % | 0.9599 | 0.9605 | +0.06 % | 60.2 | 60.2 |
| ff_cold | 125 | 18.15 | 18.24 | 18.16 | 18.16 | 0.035 % | 0.9270 | 0.9276 | +0.06 % | 83.2 | 83.3 |

## Device tables against the schematic

The tables solve the core from the diode's and the multiplied device's currents and the resistor's drop, and leave the start-up branch out, so their supply current is the schematic's less the start-up pull-up's.

| Corner | Temperature (C) | Unit, table (uA) | Schematic (uA) | vref, table (V) | Schematic (V) | Supply, table (uA) | Schematic (uA) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 4.981 | 4.952 | 0.9600 | 0.9555 | 45.2 | 46.6 |
| ss_hot | 125 | 5.564 | 5.557 | 0.9089 | 0.9037 | 50.5 | 51.6 |
| ff_cold | -40 | 4.716 | 4.663 | 0.9919 | 0.9881 | 42.9 | 44.6 |

## Start-up

bias_ramp raises VDDA from zero to full value in 1 ms and reads the outputs over the last 20 us of 1.2 ms. bias_forced holds the core's gates at the rails, so that it carries no current, lets them go after 1 us, and reads the outputs over the last 1 us of 20 us. Each figure is the largest error of the three currents against the prediction of the point.

| Corner | Temperature (C) | After the ramp | After the forced state |
|---|---|---|---|
| tt | -40 | 0.005 % | 0.005 % |
| tt | 27 | 0.002 % | 0.002 % |
| tt | 125 | 0.010 % | 0.009 % |
| ss_hot | -40 | 0.016 % | 0.016 % |
| ss_hot | 27 | 0.026 % | 0.026 % |
| ss_hot | 125 | 0.026 % | 0.026 % |
| ff_cold | -40 | 0.013 % | 0.013 % |
| ff_cold | 27 | 0.025 % | 0.025 % |
| ff_cold | 125 | 0.035 % | 0.035 % |

## Full scale

Full scale is the peak differential input at which the converter's current equals the DAC's: vref over R_dac through the DAC's mirror, over the converter's transconductance, with the converter's effective resistance taken along its res_high_po segments from the corner's temperature. It is predicted from the schematic's vref at each point.

| Corner | -40 C (V) | 27 C (V) | 125 C (V) |
|---|---|---|---|
| tt | 1.030 | 0.992 | 0.945 |
| ss_hot | 1.048 | 1.005 | 0.947 |
| ff_cold | 1.021 | 0.992 | 0.958 |

## Cost and area

The bias_ramp bench took 0.06 s of analysis time and 170 time points at ff_cold, -40 C. The bias_forced bench took 0.03 s of analysis time and 270 time points at ff_cold, -40 C. The cell's layout covers 3,092 um2 against the plan's 2,500 um2.
