<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# asdm1: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The idle frequency is Tsypkin's, from the delay of the forward path (gmc_integrator and current_comparator fed by bias_reference, with level_down and the decimator's load on the DAC drivers) at the point's own idle slope, which the sizing runs in ngspice on the schematics with every device's junctions and the wiring of the last extraction of asdm1 (wiring capacitance of each net in fF, written by arrhythmic-sizer wiring from `signoff extract` of the layout at commit a29bd4c with uncommitted changes (2026-12-21 13:24 UTC): build/extracted/asdm1.spice, build/extracted/current_comparator.spice). The slope is the DAC current from the point's own vref over r_dac, over the summing node's capacitance. Every simulated figure is from the idle and startup benches on the extracted netlist of asdm1 (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-21 18:37 UTC at commit 0ba1068.

## Idle frequency

The idle bench starts from the DC operating point with both supplies at full value, kicks the input by 10 mV for 10 ns and reads 0.2 us after 0.1 us. fc is read at pwm's own VDDD/2 crossing, with the crossing of pwm and pwm_b beside it, and the error is the magnitude of simulated less predicted, over simulated. The window is 40 to 100 MHz. The prediction row holds the error at each corner's own temperature within 15%.

| Corner | Temperature (C) | Predicted (MHz) | Simulated at pwm (MHz) | At the pair (MHz) | Error | Supply (mA) | Skew, drivers to pwm (ps) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 67.56 | 64.27 | 64.27 | 5.1 % | 0.741 | +9.5 |
| tt | 27 | 62.89 | 59.93 | 59.93 | 4.9 % | 0.853 | +9.8 |
| tt | 125 | 54.08 | 53.31 | 53.31 | 1.5 % | 1.019 | +8.7 |
| ss_hot | -40 | 56.61 | 54.35 | 54.35 | 4.2 % | 0.615 | +6.4 |
| ss_hot | 27 | 53.72 | 51.18 | 51.18 | 5.0 % | 0.705 | +10.6 |
| ss_hot | 125 | 47.04 | 45.49 | 45.49 | 3.4 % | 0.838 | +4.3 |
| ff_cold | -40 | 81.99 | 77.21 | 77.21 | 6.2 % | 0.919 | +9.2 |
| ff_cold | 27 | 75.72 | 71.53 | 71.53 | 5.9 % | 1.068 | +11.0 |
| ff_cold | 125 | 63.95 | 64.32 | 64.32 | 0.6 % | 1.298 | +11.1 |

The largest error is 6.2% at ff_cold, -40 C.

## Start-up

The startup bench ramps VDDA from zero in 200 ns, kicks the input 50 ns later and reads 0.2 us after 0.8 us, once at each corner. Its rows hold fc to the window and to the prediction like the idle bench's.

| Corner | Predicted (MHz) | From the operating point (MHz) | After the ramp (MHz) | Error |
|---|---|---|---|---|
| tt | 62.89 | 59.93 | 63.39 | 0.8 % |
| ss_hot | 47.04 | 45.49 | 49.77 | 5.5 % |
| ff_cold | 81.99 | 77.21 | 78.96 | 3.8 % |

## Mismatch

Over the sign-off's 40 mismatch samples at tt, the idle frequency reads 59.85 MHz on average with a sigma of 2.511 MHz (the stretch row idle_frequency_sigma), from 53.45 to 64.23 MHz, and skew_ps reads -0.2 to +21.5 ps. The 200 samples of `make monte-carlo` are in the report *Idle frequency over mismatch*.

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

The tone bench starts from the DC operating point and applies a 312.5 kHz tone at -6 dBFS of the corner's predicted full scale from t = 0, with the front end's noise as a held Gaussian source of 20 ns steps. It records one tone period after 0.1 us of settling and the cascade's reach. Figures are read at pwm's own VDDD/2 crossing with the decimator's load on the pin. The noise source's own draw is taken out of the band's bins and counted at its expected power, the band average of the .noise run of the assembled front end. The prediction adds the noise, the converter's third harmonic, the loop's own third harmonic (the charge that the DAC's switches move at each edge, over the summing node's capacitance, times the delay that the edges see and the edge rate) and the second harmonic of the run's own skew from the driver pair to pwm. Every simulated figure is from the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-21 18:37 UTC at commit 0ba1068.

| Run | Tone (dBFS) | SNDR (dB) | Predicted | SFDR (dBc) | Predicted | HD3 (dBc) | Predicted | HD2 (dBc) | SNDR, SFDR at the pair | HD3 at the drivers | Drift (dBFS) | Full scale (V) | Skew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -5.98 | 65.0 | 61.0 | 73.2 | 63.6 | -73.2 | -63.6 | -89.1 | 64.9, 73.2 | -69.8 | -105.1 | 0.9921 | +9.5 |
| ss_hot | -5.91 | 60.6 | 61.3 | 65.0 | 65.8 | -65.0 | -65.8 | -70.1 | 60.5, 65.0 | -60.7 | -112.1 | 0.9403 | +6.9 |
| ff_cold | -5.98 | 64.9 | 59.7 | 69.0 | 61.2 | -75.6 | -61.2 | -69.0 | 66.5, 75.9 | -63.6 | -101.3 | 1.0204 | +8.9 |
| tt, sample 1 | -5.90 | 59.3 | 61.5 | 61.9 | 63.6 | -65.9 | -63.6 | -61.9 | 58.6, 60.7 | -66.0 | -114.9 | 0.9830 | +2.8 |
| tt, sample 2 | -5.96 | 64.6 | 61.4 | 71.8 | 63.6 | -80.0 | -63.6 | -71.8 | 63.8, 68.5 | -70.8 | -96.5 | 0.9902 | +4.9 |
| tt, sample 3 | -6.08 | 63.0 | 61.5 | 66.8 | 63.6 | -76.5 | -63.6 | -66.8 | 61.8, 64.3 | -78.0 | -116.3 | 1.0046 | +2.6 |
| tt, sample 4 | -5.73 | 65.3 | 61.4 | 76.3 | 63.6 | -76.3 | -63.6 | -89.3 | 65.1, 76.6 | -70.9 | -115.1 | 0.9644 | +3.9 |
| tt, sample 5 | -5.91 | 63.1 | 61.4 | 66.7 | 63.6 | -66.7 | -63.6 | -80.5 | 63.1, 66.7 | -67.5 | -141.5 | 0.9848 | +5.2 |
| tt, sample 6 | -6.11 | 64.3 | 60.8 | 70.9 | 63.6 | -70.9 | -63.6 | -77.5 | 64.5, 70.8 | -66.0 | -118.8 | 1.0072 | +11.0 |

The least SFDR is 61.9 dBc at tt, sample 1 and the least SNDR 59.3 dB at tt, sample 1, against the rows' 60 dBc and 55 dB. The full scale at tt, the tone's amplitude over its measured level, is 0.9921 V against the prediction's 0.9971 V. The drift column is what the change of the record's filtered value over one record would leak into the 625 kHz bin, so a record that still settles shows there.

## Cost

The benches simulate the project's own extraction of asdm1, Magic's flat extraction with parallel fingers merged and shorted dummies dropped, which holds 123 MOSFETs. Magic's extraction of the same layout writes 452 MOSFETs, a finger each and dummies included, and the plan allows 200. The table gives the analysis time and the time points of each modulator bench at ff_cold (-40 C), before the merge on Magic's extraction (sign-off run of CI at commit c490b5d, 2026-12-21) and after it in this run.

| Bench | Before (s) | Time points | After (s) | Time points | Budget (s) |
|---|---|---|---|---|---|
| idle | 67.5 | 3315 | 12.0 | 3311 | 25 |
| startup | 75.1 | 6432 | 10.9 | 6433 | 60 |
| tone | 655.8 | 38619 | 104.3 | 38604 | 200 |

In the CI run that made this sign-off run, the build took 520 s wall, the tests 161 s and the sign-off 538 s, with 43.3 min of user and 1.9 min of system CPU time for `signoff run` and every process it started, from the shell's times. Every process of CI took 62.2 CPU minutes, which projects to 31.1 min on 2 cores.
