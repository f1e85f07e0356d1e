<!-- written by arrhythmic_sizer.montecarlo from two sign-off folders -->
# Idle frequency over mismatch

The idle bench of asdm1 at tt (27 C) on the extracted netlist, one run for each mismatch sample with the sign-off's fixed seeds. The long run comes from `make monte-carlo`, outside CI, and the sign-off's 40 samples from the row idle_frequency_sigma. The window is 40 to 100 MHz.

| Run | Samples | Mean (MHz) | Sigma (MHz) | Lowest (MHz) | Highest (MHz) | Sample nearest the window's edge | Run of |
|---|---|---|---|---|---|---|---|
| make monte-carlo | 200 | 61.39 | 2.471 | 55.29 | 68.89 | 89 (55.29 MHz, 38.2% to the window) | `signoff sim signoff/asdm1.toml idle --corner tt --samples 200` of 2026-12-21 07:18 UTC at commit d19f855, whose views and benches are those of commit a2224e5 |
| sign-off | 40 | 61.40 | 2.673 | 57.13 | 67.11 | 34 (57.13 MHz, 42.8% to the window) | `signoff run signoff/asdm1.toml` (signoff 1.6c) of 2026-12-21 08:42 UTC at commit a2224e5 |

Every sample oscillated.
