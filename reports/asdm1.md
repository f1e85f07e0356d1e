<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# asdm1: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The idle frequency is Tsypkin's, from the delay of the forward path (gmc_integrator and current_comparator fed by bias_reference, with level_down and the decimator's load on the DAC drivers) at the point's own idle slope, which the sizing runs in ngspice on the schematics with every device's junctions and the wiring of the last extraction of asdm1 (wiring capacitance of each net in fF, written by arrhythmic-sizer wiring from `signoff extract` of the layout at commit a29bd4c with uncommitted changes (2026-12-21 13:24 UTC): build/extracted/asdm1.spice, build/extracted/current_comparator.spice). The slope is the DAC current from the point's own vref over r_dac, over the summing node's capacitance. Every simulated figure is from the idle and startup benches on the extracted netlist of asdm1 (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-21 15:11 UTC at commit c490b5d.

## Idle frequency

The idle bench starts from the DC operating point with both supplies at full value, kicks the input by 10 mV for 10 ns and reads 0.2 us after 0.1 us. fc is read at pwm's own VDDD/2 crossing, with the crossing of pwm and pwm_b beside it, and the error is the magnitude of simulated less predicted, over simulated. The window is 40 to 100 MHz. The prediction row holds the error at each corner's own temperature within 15%.

| Corner | Temperature (C) | Predicted (MHz) | Simulated at pwm (MHz) | At the pair (MHz) | Error | Supply (mA) | Skew, drivers to pwm (ps) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 67.56 | 64.28 | 64.28 | 5.1 % | 0.741 | +9.5 |
| tt | 27 | 62.89 | 59.94 | 59.94 | 4.9 % | 0.853 | +9.6 |
| tt | 125 | 54.08 | 53.30 | 53.30 | 1.5 % | 1.019 | +6.4 |
| ss_hot | -40 | 56.61 | 54.36 | 54.36 | 4.1 % | 0.615 | +7.0 |
| ss_hot | 27 | 53.72 | 51.19 | 51.19 | 4.9 % | 0.705 | +12.7 |
| ss_hot | 125 | 47.04 | 45.48 | 45.48 | 3.4 % | 0.839 | +5.5 |
| ff_cold | -40 | 81.99 | 77.22 | 77.22 | 6.2 % | 0.919 | +9.3 |
| ff_cold | 27 | 75.72 | 71.53 | 71.53 | 5.9 % | 1.068 | +11.0 |
| ff_cold | 125 | 63.95 | 64.32 | 64.32 | 0.6 % | 1.298 | +14.7 |

The largest error is 6.2% at ff_cold, -40 C.

## Start-up

The startup bench ramps VDDA from zero in 200 ns, kicks the input 50 ns later and reads 0.2 us after 0.8 us, once at each corner. Its rows hold fc to the window and to the prediction like the idle bench's.

| Corner | Predicted (MHz) | From the operating point (MHz) | After the ramp (MHz) | Error |
|---|---|---|---|---|
| tt | 62.89 | 59.94 | 63.38 | 0.8 % |
| ss_hot | 47.04 | 45.48 | 49.77 | 5.5 % |
| ff_cold | 81.99 | 77.22 | 78.96 | 3.8 % |

## Mismatch

Over the sign-off's 40 mismatch samples at tt, the idle frequency reads 59.81 MHz on average with a sigma of 2.767 MHz (the stretch row idle_frequency_sigma), from 53.77 to 65.18 MHz, and skew_ps reads +1.1 to +19.0 ps. The 200 samples of `make monte-carlo` are in the report *Idle frequency over mismatch*.

## Supply current and area

Each cell's supply current is from its own bench on its extracted netlist at tt, 27 C, in the same run: the vi, gmc and comparator benches' VDDA current (the comparator's under its input steps, the integrator's without its bias pin), the bias bench's VDDA current with its outputs, and level_down's VDDD current at 63 MHz. The whole is the idle bench's VDDA current. Areas are the layouts' in the same run.

| Cell | Supply (uA) | Plan (uA) | Area (um2) | Plan (um2) |
|---|---|---|---|---|
| vi_converter | 149.3 | 350 | 10,484 | 5,000 |
| gmc_integrator | 252.2 | 250 | 7,209 | 4,000 |
| current_comparator | 350.4 | 450 | 10,919 | 5,000 |
| bias_reference | 46.6 | 60 | 3,092 | 2,500 |
| level_down | 4.7 | 40 | 133 | 400 |
| asdm1 | 852.7 (VDDA) | 1,150 | 50,028 | 34,000 |

The specification allows 2 mA and 60,000 um2. The VDDA current is highest at ff_cold, 125 C: 1.298 mA.

## Tone

The tone bench starts from the DC operating point and applies a 312.5 kHz tone at -6 dBFS of the corner's predicted full scale from t = 0, with the front end's noise as a held Gaussian source of 20 ns steps. It records one tone period after 0.1 us of settling and the cascade's reach. Figures are read at pwm's own VDDD/2 crossing with the decimator's load on the pin. The noise source's own draw is taken out of the band's bins and counted at its expected power, the band average of the .noise run of the assembled front end. The prediction adds the noise, the converter's third harmonic, the loop's own third harmonic (the charge that the DAC's switches move at each edge, over the summing node's capacitance, times the delay that the edges see and the edge rate) and the second harmonic of the run's own skew from the driver pair to pwm. Every simulated figure is from the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-21 15:11 UTC at commit c490b5d.

| Run | Tone (dBFS) | SNDR (dB) | Predicted | SFDR (dBc) | Predicted | HD3 (dBc) | Predicted | HD2 (dBc) | SNDR, SFDR at the pair | HD3 at the drivers | Drift (dBFS) | Full scale (V) | Skew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -5.98 | 65.1 | 61.0 | 74.1 | 63.6 | -74.1 | -63.6 | -86.9 | 65.0, 74.2 | -69.0 | -108.0 | 0.9921 | +9.3 |
| ss_hot | -5.91 | 60.5 | 61.3 | 64.8 | 65.8 | -64.8 | -65.8 | -69.5 | 60.4, 64.7 | -63.7 | -99.1 | 0.9403 | +7.1 |
| ff_cold | -5.98 | 65.1 | 59.7 | 69.8 | 61.2 | -74.8 | -61.2 | -69.8 | 66.5, 74.8 | -62.9 | -107.6 | 1.0204 | +8.8 |
| tt, sample 1 | -5.86 | 63.5 | 61.0 | 70.0 | 63.6 | -70.0 | -63.6 | -71.2 | 64.0, 69.8 | -65.1 | -105.7 | 0.9785 | +9.3 |
| tt, sample 2 | -6.17 | 64.9 | 61.1 | 73.2 | 63.6 | -73.2 | -63.6 | -83.5 | 65.0, 73.6 | -70.5 | -115.6 | 1.0144 | +8.9 |
| tt, sample 3 | -6.04 | 64.6 | 61.2 | 72.6 | 63.6 | -76.9 | -63.6 | -72.6 | 64.0, 69.9 | -65.5 | -112.2 | 0.9999 | +7.9 |
| tt, sample 4 | -5.99 | 60.0 | 60.3 | 61.8 | 63.6 | -71.1 | -63.6 | -61.8 | 61.0, 63.5 | -64.4 | -107.7 | 0.9934 | +15.2 |
| tt, sample 5 | -5.89 | 64.0 | 60.8 | 69.4 | 63.6 | -69.4 | -63.6 | -79.5 | 63.6, 69.5 | -68.2 | -122.0 | 0.9826 | +11.6 |
| tt, sample 6 | -5.67 | 63.6 | 61.3 | 69.7 | 63.6 | -72.1 | -63.6 | -69.7 | 62.9, 67.3 | -67.1 | -102.2 | 0.9577 | +6.8 |

The least SFDR is 61.8 dBc at tt, sample 4 and the least SNDR 60.0 dB at tt, sample 4, against the rows' 60 dBc and 55 dB. The full scale at tt, the tone's amplitude over its measured level, is 0.9921 V against the prediction's 0.9971 V. The drift column is what the change of the record's filtered value over one record would leak into the 625 kHz bin, so a record that still settles shows there.

## Cost

The extracted netlist of asdm1 that the benches simulate holds 452 MOSFETs, dummies included, against the plan's 200. At ff_cold (-40 C) the idle bench took 67.5 s of analysis time and 3315 time points against its budget of 25 s a run, and the startup bench 75.1 s and 6432 time points against 60 s. The tone bench took 655.8 s and 38619 time points at ff_cold against 200 s.

In the CI run that made this sign-off run, the build took 576 s wall, the tests 159 s and the sign-off 2385 s, with 181.9 min of user and 2.3 min of system CPU time for `signoff run` and every process it started, from the shell's times. Every process of CI took 203.2 CPU minutes, which projects to 101.6 min on 2 cores.
