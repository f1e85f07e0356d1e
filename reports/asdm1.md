<!-- written by arrhythmic_sizer.report from the sizing record and a sign-off run -->
# asdm1: predicted against simulated

The predictions come from the sizing run (`arrhythmic-sizer size targets/asdm1.yaml`). The idle frequency is Tsypkin's, from the delay of the forward path (gmc_integrator and current_comparator fed by bias_reference, with level_down and the decimator's load on the DAC drivers) at the point's own idle slope, which the sizing runs in ngspice on the schematics with every device's junctions and the wiring of the last extraction of asdm1 (wiring capacitance of each net in fF, written by arrhythmic-sizer wiring from `signoff extract` of the layout at commit ecf06ec with uncommitted changes (2026-12-21 06:58 UTC): build/extracted/asdm1.spice, build/extracted/current_comparator.spice). The slope is the DAC current from the point's own vref over r_dac, over the summing node's capacitance. Every simulated figure is from the idle and startup benches on the extracted netlist of asdm1 (capacitance only) in the run `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-21 08:42 UTC at commit a2224e5 with uncommitted changes.

## Idle frequency

The idle bench starts from the DC operating point with both supplies at full value, kicks the input by 10 mV for 10 ns and reads 0.2 us after 0.1 us. fc is read at pwm's own VDDD/2 crossing, with the crossing of pwm and pwm_b beside it, and the error is the magnitude of simulated less predicted, over simulated. The window is 40 to 100 MHz. The prediction row holds the error at each corner's own temperature within 15%.

| Corner | Temperature (C) | Predicted (MHz) | Simulated at pwm (MHz) | At the pair (MHz) | Error | Supply (mA) | Skew, drivers to pwm (ps) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 67.59 | 66.51 | 66.51 | 1.6 % | 0.738 | +11.3 |
| tt | 27 | 62.89 | 61.61 | 61.61 | 2.1 % | 0.850 | +8.3 |
| tt | 125 | 54.02 | 54.58 | 54.58 | 1.0 % | 1.019 | +4.6 |
| ss_hot | -40 | 56.59 | 56.40 | 56.40 | 0.3 % | 0.612 | +10.2 |
| ss_hot | 27 | 53.50 | 52.71 | 52.71 | 1.5 % | 0.705 | +8.8 |
| ss_hot | 125 | 46.92 | 46.60 | 46.60 | 0.7 % | 0.837 | +4.4 |
| ff_cold | -40 | 82.10 | 79.78 | 79.78 | 2.9 % | 0.918 | +9.5 |
| ff_cold | 27 | 75.68 | 73.50 | 73.50 | 3.0 % | 1.068 | +7.4 |
| ff_cold | 125 | 63.81 | 65.80 | 65.80 | 3.0 % | 1.296 | +7.2 |

The largest error is 3.0% at ff_cold, 125 C.

## Start-up

The startup bench ramps VDDA from zero in 200 ns, kicks the input 50 ns later and reads 0.2 us after 0.8 us, once at each corner. Its rows hold fc to the window and to the prediction like the idle bench's.

| Corner | Predicted (MHz) | From the operating point (MHz) | After the ramp (MHz) | Error |
|---|---|---|---|---|
| tt | 62.89 | 61.61 | 64.76 | 2.9 % |
| ss_hot | 46.92 | 46.60 | 51.24 | 8.4 % |
| ff_cold | 82.10 | 79.78 | 81.22 | 1.1 % |

## Mismatch

Over the sign-off's 40 mismatch samples at tt, the idle frequency reads 61.40 MHz on average with a sigma of 2.673 MHz (the stretch row idle_frequency_sigma), from 57.13 to 67.11 MHz, and skew_ps reads +2.2 to +28.9 ps. The 200 samples of `make monte-carlo` are in the report *Idle frequency over mismatch*.

## Supply current and area

Each cell's supply current is from its own bench on its extracted netlist at tt, 27 C, in the same run: the vi, gmc and comparator benches' VDDA current (the comparator's under its input steps, the integrator's without its bias pin), the bias bench's VDDA current with its outputs, and level_down's VDDD current at 63 MHz. The whole is the idle bench's VDDA current. Areas are the layouts' in the same run.

| Cell | Supply (uA) | Plan (uA) | Area (um2) | Plan (um2) |
|---|---|---|---|---|
| vi_converter | 149.3 | 350 | 10,484 | 5,000 |
| gmc_integrator | 252.2 | 250 | 7,209 | 4,000 |
| current_comparator | 348.9 | 450 | 9,032 | 5,000 |
| bias_reference | 46.6 | 60 | 3,092 | 2,500 |
| level_down | 4.6 | 40 | 133 | 400 |
| asdm1 | 849.9 (VDDA) | 1,150 | 45,668 | 34,000 |

The specification allows 2 mA and 60,000 um2. The VDDA current is highest at ff_cold, 125 C: 1.296 mA.

## Cost

The extracted netlist of asdm1 that the benches simulate holds 448 MOSFETs, dummies included, against the plan's 200. At ff_cold (-40 C) the idle bench took 52.6 s of analysis time and 3241 time points against its budget of 25 s a run, and the startup bench 67.9 s and 6424 time points against 60 s.

In the CI run that made this sign-off run, the build took 753 s wall, the tests 190 s and the sign-off 807 s, with 62.6 min of user and 1.3 min of system CPU time for `signoff run` and every process it started, from the shell's times. Every process of CI took 87.3 CPU minutes, which projects to 43.7 min on 2 cores.
