# Loop analysis and measurement

## Loop model

The modulator is analysed as a relay of ±I_dac closing a loop around the integrating
capacitor. In units of the capacitor voltage the linear part is

G(s) = S e^(-s Td) / (s + a) · Π p_i / (s + p_i)

with the idle slope S = I_dac / C_int, the loop delay Td, the leak pole a and any extra poles
p_i. The comparator's hysteresis ε is referred to the capacitor voltage. `theory.Loop` holds
these values, and every other part of the tool takes its loop relations from `theory`.

| Function | Relation | Source |
|---|---|---|
| `tsypkin` | lowest ω where Im Λ(ω) = -ε and Re Λ(ω) < 0 | thesis section 3.3 |
| `describing_function` | Im G(jω) = -π ε / 4 where Re G(jω) ≤ 0 | thesis section 3.1, equation 3.8 |
| `delayed_first_order_period` | 4 (Td + ε/S), or 2 Td + (2/a) ln(2 - e^(-a Td)) with a leak | thesis section 3.2, equation 3.48 |
| `instantaneous_frequency`, `duty_cycle` | fc (1 - v²), (1 + v)/2 | equations 3.62 and 3.58 |
| `oscillates` | K Td ≥ π/2 with K = g_c / C_int in rad/s | equation 3.76 |
| `deviation_index`, `pwm_index` | β = M² fc / (4 fm), β_M = M π/2 | equations 3.63 and 3.67 |
| `sidebands` | first carrier group at fc (1 - M²/2) + k fm | equations 3.69 and 3.70 |
| `window_margin` | least of f/f_low and f_high/f, less one, over the points given | |

The prediction of the idle frequency is the Tsypkin value. Λ(ω) is evaluated from the
periodic solution of the state equations under a square wave, so it equals the infinite
series of equation 3.25 (`tsypkin_series` gives the series cut after a number of terms).
Its imaginary part is the output at the upward switching instant and its real part the
output's slope just before it. For the delayed integrator the Tsypkin value, the describing
function and the closed form all give 1/(4 Td). With hysteresis alone the describing
function lies a factor π²/8 below the exact value (test_exact_gap_is_pi_squared_over_eight in
tests/test_theory.py). The thesis gives this gap as 15.1%,
which is the series cut after three terms.

The deviation index follows the deviation fc M²/2 of equation 3.63, so the tool's β is
M² fc / (4 fm). The thesis prints M fc / (4 fm) in equation 3.73, which is `printed_deviation_index`.
For its worked case (fc = 32 MHz, fm = 1 MHz, M = 0.5) the two give 2 and 4. The pulses
are centred on the carrier phase, so the first carrier group is (4/π) cos(β_M sin ω_m t)
sin θ(t), and only even k carry a line.

## Event simulation

`events.simulate` is an exact event-driven simulation of the relay loop on a pure
integrator. Between DAC edges the capacitor voltage is the closed form of the input's
integral, and each comparator decision is a root of it found to machine precision. It takes
any input (`Constant`, `Sine`, `Sum`, `Sequence`, or a `Function` that is integrated
numerically), hysteresis, and separate delays for the DAC's rising and falling edges. It
returns the DAC edges, and `Edges.shifted` delays rising and falling edges on a read path
after the DAC. It is the independent check of the measurement and is never itself the
figure of a bench.

## Measurement

Edges are found in a `wrdata` record where one vector crosses a threshold or where a
complementary pair crosses, by linear interpolation between the simulator's own time points.
A high level stands for +1 of full scale and a low level for -1, so the mean of the signal
is the input in units of full scale.

The edge list is passed through a cascade of box filters, each one sample period long, in
closed form. Each output sample is the level before the cascade's reach plus each edge inside
the reach through the cascade's step response. The samples fall on an integer number of
points in the record and go to an unwindowed FFT. The droop of the cascade, sinc^N, is
divided out. `cascade_order` picks the least order N whose bound on folded power is below
-90 dBFS, taking all power of the signal above the lowest carrier frequency at the
frequency that folds into the band with the least attenuation. For samples at 10 MHz, a
1 MHz band and a carrier that dips to 30 MHz (40 MHz at -6 dBFS) this is N = 4
(test_cascade_order_for_the_tone_bench in tests/test_measure.py), and the
cascade must see N sample periods of record before the first sample.

| Figure | Definition |
|---|---|
| `tone_dbfs` | amplitude of the tone bin, in dB of full scale |
| `sndr_db` | tone power over the power of every other bin in the band, DC left out |
| `sfdr_dbc` | tone over the largest other bin in the band |
| `hdN_dbc` | each harmonic that falls in the band |
| `full_scale_v` | input step over the change of 2·duty - 1 between two DC levels, duty from whole periods |
| `amplitude_fs`, `psrr_db` | amplitude of one bin in units of full scale, and the ripple over that amplitude times full scale |
| `fc_mhz` | whole periods between the first and last like edges in the span, `nan` with its reason under three edges |
| `fc_error_pct` | magnitude of simulated less predicted, over simulated, in percent |
| `rise_delay_ps`, `fall_delay_ps`, `skew_ps` | mean delay from each reference edge to the next like edge, and the magnitude of their difference |

A tone or component off its bin, a band without the tone, a record that does not reach
behind the cascade, a delay that reaches past the next reference edge, and an empty,
truncated, non-numeric or non-monotonic record each fail with a message. A stopped loop is
not an error: `fc_mhz` prints `nan`, so the row fails.

### Entry points

`python3 -m arrhythmic_sizer.measure COMMAND` reads a file under $SIGNOFF_DIR and prints
`name = number`. `--pair` reads the crossing of two vectors, otherwise `--threshold` sets the
crossing level of one.

| Command | Prints |
|---|---|
| `frequency` | `fc_mhz`, and `fc_error_pct` with `--predicted-mhz` |
| `tone` | `tone_dbfs`, `sndr_db`, `sfdr_dbc`, `hdN_dbc`, and `full_scale_v` with `--dc` |
| `component` | `amplitude_fs`, and `psrr_db` with `--ripple-v` and `--full-scale-v` |
| `delays` | `rise_delay_ps`, `fall_delay_ps`, `skew_ps` from a file of two complementary pairs |

## Hand checks

Each check is a test that runs in `make check`.

| Check | Bound | Test |
|---|---|---|
| event simulation with HD3 of -70 dBc at the input reads back SFDR and SNDR | 0.5 dB | tests/test_measure.py |
| 40 ps more rising than falling delay at 62.5 MHz and M = 0.5 reads HD2 = 20 log(Δ fc M) = -58.1 dBc | 0.5 dB | tests/test_measure.py |
| behavioural ngspice loop of 4 ns reads 1/(4 Td), the same loop at 16 ns reads a figure under 40 MHz and exits 0 | 1% | tests/test_behavioural.py |
| Gaussian trrandom of 20 ns step and σ = en/√(2 Ts) reads an in-band density of en² | 10% | tests/test_behavioural.py |
| a positive input gives a duty cycle above one half, in the event simulation and in ngspice | | tests/test_measure.py, tests/test_behavioural.py |
| Tsypkin's locus against its series of 200,000 terms (output and slope), and its frequency against the closed forms with and without leak | 1e-6 and 1e-4, 1e-9 | tests/test_theory.py |
| worked case: sideband weights of the event simulation against the model with β = 2 and with β = 4 | 0.015 and 0.3 | tests/test_theory.py |

The behavioural loop is tests/cases/measure/relay_loop.sp: a capacitor with B-source input
and DAC currents, a tanh comparator and a lossless line for the delay, run at a 10 ps step.
The noise deck is tests/cases/measure/trrandom.sp, with its seed set by `.options seed`,
because `set rndseed` does not fix the trrandom stream in ngspice 45.
