<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# asdm1: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The idle frequency is Tsypkin's, from the delay of the forward path (gmc_integrator and current_comparator fed by bias_reference, with level_down and the decimator's load on the DAC drivers) at the point's own idle slope, which the sizing runs in ngspice on the schematics with every device's junctions and the wiring of the last extraction of asdm1 (wiring capacitance of each net in fF, written by arrhythmic-sizer wiring from `signoff extract` of the layout at commit 60c1e92 with uncommitted changes (2026-12-22 21:54 UTC): build/extracted/asdm1.spice, build/extracted/current_comparator.spice). The slope is the DAC current from the point's own vref over r_dac, over the summing node's capacitance. Every simulated figure is from the idle and startup benches on the extracted netlist of asdm1 (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-22 22:55 UTC at commit 947c78f.

## Idle frequency

The idle bench starts from the DC operating point with both supplies at full value, kicks the input by 10 mV for 10 ns and reads 0.2 us after 0.1 us. fc is read at pwm's own VDDD/2 crossing, with the crossing of pwm and pwm_b beside it, and the error is the magnitude of simulated less predicted, over simulated. The window is 40 to 100 MHz. The prediction row holds the error at each corner's own temperature within 15%.

| Corner | Temperature (C) | Predicted (MHz) | Simulated at pwm (MHz) | At the pair (MHz) | Error | Supply (mA) | Skew, drivers to pwm (ps) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 67.23 | 63.19 | 63.19 | 6.4 % | 0.786 | -5.3 |
| tt | 27 | 62.77 | 58.83 | 58.83 | 6.7 % | 0.891 | -4.5 |
| tt | 125 | 54.31 | 51.98 | 51.98 | 4.5 % | 1.051 | -5.4 |
| ss_hot | -40 | 56.87 | 54.03 | 54.03 | 5.3 % | 0.658 | -8.4 |
| ss_hot | 27 | 53.64 | 50.70 | 50.70 | 5.8 % | 0.737 | -8.3 |
| ss_hot | 125 | 47.25 | 44.78 | 44.78 | 5.5 % | 0.862 | -10.3 |
| ff_cold | -40 | 81.23 | 74.92 | 74.92 | 8.4 % | 0.968 | -2.4 |
| ff_cold | 27 | 75.29 | 69.40 | 69.40 | 8.5 % | 1.112 | -1.3 |
| ff_cold | 125 | 63.98 | 61.90 | 61.90 | 3.4 % | 1.337 | -1.5 |

The largest error is 8.5% at ff_cold, 27 C.

## Start-up

The startup bench ramps VDDA from zero in 200 ns, kicks the input 50 ns later and reads 0.2 us after 0.8 us, once at each corner. Its rows hold fc to the window and to the prediction like the idle bench's.

| Corner | Predicted (MHz) | From the operating point (MHz) | After the ramp (MHz) | Error |
|---|---|---|---|---|
| tt | 62.77 | 58.83 | 58.85 | 6.7 % |
| ss_hot | 47.25 | 44.78 | 46.28 | 2.1 % |
| ff_cold | 81.23 | 74.92 | 78.24 | 3.8 % |

## Mismatch

Over the sign-off's 40 mismatch samples at tt, the idle frequency reads 58.81 MHz on average with a sigma of 2.197 MHz (the stretch row idle_frequency_sigma), from 55.18 to 63.34 MHz, and skew_ps reads -6.4 to -1.4 ps. The 200 samples of `make monte-carlo` are in the report *Idle frequency over mismatch*.

## Supply current and area

Each cell's supply current is from its own bench on its extracted netlist at tt, 27 C, in the same run: the vi, gmc and comparator benches' VDDA current (the comparator's under its input steps, the integrator's without its bias pin), the bias bench's VDDA current with its outputs, and level_down's VDDD current at 63 MHz. The whole is the idle bench's VDDA current. Areas are the layouts' in the same run.

| Cell | Supply (uA) | Plan (uA) | Area (um2) | Plan (um2) |
|---|---|---|---|---|
| vi_converter | 149.6 | 350 | 12,688 | 5,000 |
| gmc_integrator | 252.2 | 250 | 7,209 | 4,000 |
| current_comparator | 366.1 | 450 | 10,925 | 5,000 |
| bias_reference | 46.5 | 60 | 3,092 | 2,500 |
| level_down | 4.7 | 40 | 133 | 400 |
| asdm1 | 890.7 (VDDA) | 1,150 | 55,575 | 34,000 |

The specification allows 2 mA and 60,000 um2. The VDDA current is highest at ff_cold, 125 C: 1.337 mA.

## Tone

The tone bench starts from the DC operating point and applies a 312.5 kHz tone at -6 dBFS of the corner's predicted full scale from t = 0, with the front end's noise as a held Gaussian source of 20 ns steps. It records one tone period after 0.1 us of settling and the cascade's reach. Figures are read at pwm's own VDDD/2 crossing with the decimator's load on the pin. The noise source's own draw is taken out of the band's bins and counted at its expected power, the band average of the .noise run of the assembled front end. The prediction adds the noise, the converter's third harmonic, the loop's own third harmonic (the charge that the DAC's switches move at each edge, over the summing node's capacitance, times the delay that the edges see and the edge rate) and the second harmonic of the run's own skew from the driver pair to pwm. Every simulated figure is from the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-22 22:55 UTC at commit 947c78f. The rows after the samples are each corner at the other two of -40, 27 and 125 C, with the tone and the predicted terms of the corner's own temperature, and the bench tone_crossing, the same deck with ss transistors, low res and cap at 125 C.

| Run | Tone (dBFS) | SNDR (dB) | Predicted | SFDR (dBc) | Predicted | HD3 (dBc) | Predicted | HD2 (dBc) | SNDR, SFDR at the pair | HD3 at the drivers | Drift (dBFS) | Full scale (V) | Skew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -6.02 | 64.4 | 62.9 | 78.5 | 68.3 | -78.5 | -68.3 | -89.8 | 64.4, 78.1 | -77.9 | -109.6 | 0.9923 | -4.7 |
| ss_hot | -5.93 | 62.0 | 61.3 | 75.0 | 70.0 | -79.6 | -70.0 | -75.0 | 62.1, 76.1 | -79.6 | -129.8 | 0.9386 | -10.1 |
| ff_cold | -6.07 | 65.0 | 63.9 | 72.2 | 67.7 | -72.2 | -67.7 | -74.7 | 65.4, 72.0 | -71.9 | -129.5 | 1.0255 | -2.9 |
| tt, sample 1 | -5.92 | 63.4 | 62.9 | 70.1 | 68.3 | -77.8 | -68.3 | -70.1 | 63.8, 72.5 | -77.8 | -116.5 | 0.9811 | -4.4 |
| tt, sample 2 | -5.84 | 64.1 | 62.9 | 73.4 | 68.3 | -73.4 | -68.3 | -103.9 | 64.0, 73.4 | -73.3 | -109.7 | 0.9722 | -4.5 |
| tt, sample 3 | -5.90 | 64.4 | 63.0 | 79.5 | 68.3 | -79.5 | -68.3 | -85.2 | 64.3, 78.6 | -79.6 | -114.7 | 0.9794 | -3.7 |
| tt, sample 4 | -6.16 | 64.4 | 63.0 | 80.4 | 68.3 | -82.0 | -68.3 | -80.4 | 64.5, 81.7 | -80.7 | -117.6 | 1.0088 | -1.7 |
| tt, sample 5 | -5.89 | 63.7 | 62.7 | 70.9 | 68.3 | -93.7 | -68.3 | -70.9 | 64.2, 74.6 | -92.7 | -117.4 | 0.9776 | -6.5 |
| tt, sample 6 | -5.98 | 64.4 | 62.9 | 79.4 | 68.3 | -79.4 | -68.3 | -79.9 | 64.5, 79.6 | -78.6 | -127.1 | 0.9885 | -4.5 |
| tt, -40 C | -6.40 | 63.7 | 62.8 | 71.1 | 68.3 | -71.1 | -68.3 | -80.3 | 63.7, 71.2 | -71.4 | -114.2 | 1.0372 | -5.4 |
| tt, 125 C | -5.53 | 64.5 | 62.9 | 79.9 | 68.3 | -79.9 | -68.3 | -90.0 | 64.4, 79.7 | -79.7 | -114.3 | 0.9382 | -5.7 |
| ss_hot, -40 C | -6.93 | 62.0 | 61.3 | 73.4 | 70.0 | -73.4 | -70.0 | -99.7 | 62.0, 73.4 | -72.9 | -109.1 | 1.0534 | -8.5 |
| ss_hot, 27 C | -6.50 | 62.2 | 61.3 | 81.0 | 70.0 | -81.0 | -70.0 | -82.5 | 62.2, 81.4 | -80.5 | -112.8 | 1.0024 | -8.5 |
| ff_cold, 27 C | -5.75 | 65.5 | 64.0 | 75.1 | 67.7 | -75.7 | -67.7 | -75.1 | 66.0, 75.6 | -75.4 | -136.8 | 0.9889 | -1.4 |
| ff_cold, 125 C | -5.39 | 65.9 | 64.0 | 77.5 | 67.7 | -77.5 | -67.7 | -78.1 | 66.1, 77.4 | -78.1 | -128.3 | 0.9483 | -1.8 |
| ss, low res and cap, 125 C | -6.46 | 60.7 | 61.4 | 65.6 | 70.0 | -65.6 | -70.0 | -82.6 | 60.6, 65.6 | -65.6 | -119.4 | 0.9975 | -9.2 |

The least SFDR is 65.6 dBc at ss, low res and cap, 125 C and the least SNDR 60.7 dB at ss, low res and cap, 125 C, against the rows' 60 dBc and 55 dB. The full scale at tt, the tone's amplitude over its measured level, is 0.9923 V against the prediction's 0.9926 V. The drift column is what the change of the record's filtered value over one record would leak into the 625 kHz bin, so a record that still settles shows there.

## Cost

The benches simulate the project's own extraction of asdm1, Magic's flat extraction with parallel fingers merged and shorted dummies dropped, which holds 127 MOSFETs. Magic's extraction of the same layout writes 568 MOSFETs, a finger each and dummies included, and the plan allows 200. The table gives the analysis time and the time points of each modulator bench at ff_cold (-40 C), before the merge on Magic's extraction (sign-off run of CI at commit c490b5d, 2026-12-21) and after it in this run.

| Bench | Before (s) | Time points | After (s) | Time points | Budget (s) |
|---|---|---|---|---|---|
| idle | 67.5 | 3315 | 4.6 | 2899 | 25 |
| startup | 75.1 | 6432 | 9.3 | 6543 | 60 |
| tone | 655.8 | 38619 | 52.1 | 34359 | 200 |

In the CI run that made this sign-off run, the build took 372 s wall, the tests 95 s and the sign-off 1038 s, with 77.0 min of user and 1.8 min of system CPU time for `signoff run` and every process it started, from the shell's times. Every process of CI took 91.3 CPU minutes, which projects to 45.6 min on 2 cores.
