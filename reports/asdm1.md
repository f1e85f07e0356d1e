<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# asdm1: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The idle frequency is Tsypkin's, from the delay of the forward path (gmc_integrator and current_comparator fed by bias_reference, with level_down and the decimator's load on the DAC drivers) at the point's own idle slope, which the sizing runs in ngspice on the schematics with every device's junctions and the wiring of the last extraction of asdm1 (wiring capacitance of each net in fF, written by arrhythmic-sizer wiring from `signoff extract` of the layout at commit a29bd4c with uncommitted changes (2026-12-21 13:24 UTC): build/extracted/asdm1.spice, build/extracted/current_comparator.spice). The slope is the DAC current from the point's own vref over r_dac, over the summing node's capacitance. Every simulated figure is from the idle and startup benches on the extracted netlist of asdm1 (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-22 04:47 UTC at commit 32859b6.

## Idle frequency

The idle bench starts from the DC operating point with both supplies at full value, kicks the input by 10 mV for 10 ns and reads 0.2 us after 0.1 us. fc is read at pwm's own VDDD/2 crossing, with the crossing of pwm and pwm_b beside it, and the error is the magnitude of simulated less predicted, over simulated. The window is 40 to 100 MHz. The prediction row holds the error at each corner's own temperature within 15%.

| Corner | Temperature (C) | Predicted (MHz) | Simulated at pwm (MHz) | At the pair (MHz) | Error | Supply (mA) | Skew, drivers to pwm (ps) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 67.54 | 63.96 | 63.96 | 5.6 % | 0.741 | -0.2 |
| tt | 27 | 62.88 | 59.62 | 59.62 | 5.5 % | 0.853 | -0.6 |
| tt | 125 | 54.08 | 52.93 | 52.93 | 2.2 % | 1.019 | -4.9 |
| ss_hot | -40 | 56.60 | 54.06 | 54.06 | 4.7 % | 0.615 | -2.2 |
| ss_hot | 27 | 53.71 | 50.91 | 50.91 | 5.5 % | 0.705 | +0.2 |
| ss_hot | 125 | 47.04 | 45.21 | 45.21 | 4.1 % | 0.839 | -8.9 |
| ff_cold | -40 | 81.99 | 76.82 | 76.82 | 6.7 % | 0.917 | +1.6 |
| ff_cold | 27 | 75.71 | 71.15 | 71.15 | 6.4 % | 1.068 | +3.2 |
| ff_cold | 125 | 63.95 | 63.75 | 63.75 | 0.3 % | 1.299 | -1.5 |

The largest error is 6.7% at ff_cold, -40 C.

## Start-up

The startup bench ramps VDDA from zero in 200 ns, kicks the input 50 ns later and reads 0.2 us after 0.8 us, once at each corner. Its rows hold fc to the window and to the prediction like the idle bench's.

| Corner | Predicted (MHz) | From the operating point (MHz) | After the ramp (MHz) | Error |
|---|---|---|---|---|
| tt | 62.88 | 59.62 | 63.97 | 1.7 % |
| ss_hot | 47.04 | 45.21 | 50.22 | 6.3 % |
| ff_cold | 81.99 | 76.82 | 82.29 | 0.4 % |

## Mismatch

Over the sign-off's 40 mismatch samples at tt, the idle frequency reads 59.89 MHz on average with a sigma of 2.136 MHz (the stretch row idle_frequency_sigma), from 54.19 to 64.23 MHz, and skew_ps reads -23.9 to +7.7 ps. The 200 samples of `make monte-carlo` are in the report *Idle frequency over mismatch*.

## Supply current and area

Each cell's supply current is from its own bench on its extracted netlist at tt, 27 C, in the same run: the vi, gmc and comparator benches' VDDA current (the comparator's under its input steps, the integrator's without its bias pin), the bias bench's VDDA current with its outputs, and level_down's VDDD current at 63 MHz. The whole is the idle bench's VDDA current. Areas are the layouts' in the same run.

| Cell | Supply (uA) | Plan (uA) | Area (um2) | Plan (um2) |
|---|---|---|---|---|
| vi_converter | 149.6 | 350 | 12,688 | 5,000 |
| gmc_integrator | 252.2 | 250 | 7,209 | 4,000 |
| current_comparator | 350.4 | 450 | 10,919 | 5,000 |
| bias_reference | 46.5 | 60 | 3,092 | 2,500 |
| level_down | 4.7 | 40 | 133 | 400 |
| asdm1 | 852.5 (VDDA) | 1,150 | 55,558 | 34,000 |

The specification allows 2 mA and 60,000 um2. The VDDA current is highest at ff_cold, 125 C: 1.299 mA.

## Tone

The tone bench starts from the DC operating point and applies a 312.5 kHz tone at -6 dBFS of the corner's predicted full scale from t = 0, with the front end's noise as a held Gaussian source of 20 ns steps. It records one tone period after 0.1 us of settling and the cascade's reach. Figures are read at pwm's own VDDD/2 crossing with the decimator's load on the pin. The noise source's own draw is taken out of the band's bins and counted at its expected power, the band average of the .noise run of the assembled front end. The prediction adds the noise, the converter's third harmonic, the loop's own third harmonic (the charge that the DAC's switches move at each edge, over the summing node's capacitance, times the delay that the edges see and the edge rate) and the second harmonic of the run's own skew from the driver pair to pwm. Every simulated figure is from the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-22 04:47 UTC at commit 32859b6.

| Run | Tone (dBFS) | SNDR (dB) | Predicted | SFDR (dBc) | Predicted | HD3 (dBc) | Predicted | HD2 (dBc) | SNDR, SFDR at the pair | HD3 at the drivers | Drift (dBFS) | Full scale (V) | Skew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -5.98 | 62.9 | 60.7 | 67.9 | 63.0 | -80.0 | -63.0 | -67.9 | 62.0, 65.6 | -71.9 | -119.7 | 0.9879 | -0.8 |
| ss_hot | -5.92 | 59.8 | 60.2 | 63.9 | 64.6 | -72.7 | -64.6 | -63.9 | 59.7, 63.6 | -65.7 | -107.3 | 0.9383 | -5.3 |
| ff_cold | -5.98 | 63.9 | 60.0 | 69.8 | 61.1 | -69.8 | -61.1 | -71.3 | 62.7, 66.7 | -62.2 | -101.7 | 1.0150 | +0.3 |
| tt, sample 1 | -5.97 | 59.7 | 60.7 | 61.7 | 63.0 | -73.3 | -63.0 | -61.7 | 59.0, 60.7 | -70.8 | -96.3 | 0.9871 | -2.8 |
| tt, sample 2 | -5.92 | 59.0 | 60.7 | 60.5 | 63.0 | -78.3 | -63.0 | -60.5 | 58.2, 59.4 | -65.2 | -113.1 | 0.9815 | -4.1 |
| tt, sample 3 | -5.92 | 62.4 | 60.6 | 66.4 | 63.0 | -92.5 | -63.0 | -66.4 | 61.4, 64.3 | -68.6 | -99.3 | 0.9812 | -4.9 |
| tt, sample 4 | -5.74 | 59.3 | 60.7 | 60.8 | 63.0 | -88.5 | -63.0 | -60.8 | 58.3, 59.5 | -63.0 | -114.9 | 0.9607 | -1.1 |
| tt, sample 5 | -6.16 | 61.3 | 60.7 | 65.4 | 63.0 | -69.6 | -63.0 | -65.4 | 60.6, 63.8 | -69.1 | -111.7 | 1.0090 | +1.7 |
| tt, sample 6 | -6.03 | 64.3 | 60.7 | 78.6 | 63.0 | -79.9 | -63.0 | -78.6 | 64.5, 80.4 | -74.4 | -101.0 | 0.9933 | +1.8 |

The least SFDR is 60.5 dBc at tt, sample 2 and the least SNDR 59.0 dB at tt, sample 2, against the rows' 60 dBc and 55 dB. The full scale at tt, the tone's amplitude over its measured level, is 0.9879 V against the prediction's 0.9926 V. The drift column is what the change of the record's filtered value over one record would leak into the 625 kHz bin, so a record that still settles shows there.

## Cost

The benches simulate the project's own extraction of asdm1, Magic's flat extraction with parallel fingers merged and shorted dummies dropped, which holds 123 MOSFETs. Magic's extraction of the same layout writes 564 MOSFETs, a finger each and dummies included, and the plan allows 200. The table gives the analysis time and the time points of each modulator bench at ff_cold (-40 C), before the merge on Magic's extraction (sign-off run of CI at commit c490b5d, 2026-12-21) and after it in this run.

| Bench | Before (s) | Time points | After (s) | Time points | Budget (s) |
|---|---|---|---|---|---|
| idle | 67.5 | 3315 | 5.0 | 3301 | 25 |
| startup | 75.1 | 6432 | 6.3 | 5965 | 60 |
| tone | 655.8 | 38619 | 54.5 | 38512 | 200 |

In the CI run that made this sign-off run, the build took 380 s wall, the tests 98 s and the sign-off 643 s, with 39.9 min of user and 1.5 min of system CPU time for `signoff run` and every process it started, from the shell's times. Every process of CI took 54.2 CPU minutes, which projects to 27.1 min on 2 cores.
