import math

import numpy as np
import pytest
from scipy import special

from arrhythmic_sizer import events, measure, theory
from arrhythmic_sizer.theory import Loop, TheoryError

SLOPE = 40e-6 / 1.6e-12
DELAY = 4e-9


def test_delayed_integrator_has_period_four_delays():
    loop = Loop(SLOPE, delay=DELAY)
    assert theory.delayed_first_order_period(loop) == pytest.approx(16e-9)
    assert theory.tsypkin(loop) == pytest.approx(62.5e6, rel=1e-9)
    assert theory.describing_function(loop) == pytest.approx(62.5e6, rel=1e-9)
    assert theory.idle_frequency(loop) == theory.tsypkin(loop)


def test_hysteresis_adds_its_time_at_the_idle_slope():
    loop = Loop(SLOPE, delay=DELAY, hysteresis=10e-3)
    period = 4 * (DELAY + 10e-3 / SLOPE)
    assert theory.delayed_first_order_period(loop) == pytest.approx(period)
    assert theory.tsypkin(loop) == pytest.approx(1 / period, rel=1e-9)

    edges = events.simulate(SLOPE, DELAY, 2e-6, hysteresis=10e-3)
    simulated, _ = measure.idle_frequency(edges, 1e-6, 2e-6)
    assert simulated == pytest.approx(1 / period, rel=1e-9)


@pytest.mark.parametrize("leak", [1e6, 1e8, 3e8])
def test_leaky_integrator_against_its_closed_form(leak):
    loop = Loop(SLOPE, delay=DELAY, leak=leak)
    assert 1 / theory.tsypkin(loop) == pytest.approx(theory.delayed_first_order_period(loop),
                                                     rel=1e-9)


def test_leak_shortens_the_period():
    slow = theory.tsypkin(Loop(SLOPE, delay=DELAY, leak=1e6))
    fast = theory.tsypkin(Loop(SLOPE, delay=DELAY, leak=3e8))
    assert 62.5e6 < slow < fast


def test_relay_with_hysteresis_alone():
    hysteresis = 10e-3
    loop = Loop(SLOPE, hysteresis=hysteresis)
    assert theory.describing_function(loop) == pytest.approx(
        4 * SLOPE / (math.pi * hysteresis) / (2 * math.pi), rel=1e-9)
    assert theory.tsypkin(loop) == pytest.approx(SLOPE / (4 * hysteresis), rel=1e-9)


def test_three_terms_of_the_series_give_the_printed_gap():
    loop = Loop(SLOPE, hysteresis=10e-3)
    omega = 2 * math.pi * theory.describing_function(loop)
    three = theory.tsypkin_series(loop, omega, 3).imag
    one = theory.tsypkin_series(loop, omega, 1).imag
    assert three / one - 1 == pytest.approx(0.151, abs=0.0005)


def test_exact_gap_is_pi_squared_over_eight():
    loop = Loop(SLOPE, hysteresis=10e-3)
    ratio = theory.tsypkin(loop) / theory.describing_function(loop)
    assert ratio == pytest.approx(math.pi ** 2 / 8, rel=1e-9)

    edges = events.simulate(SLOPE, 0.0, 1e-6, hysteresis=10e-3)
    simulated, _ = measure.idle_frequency(edges, 0.2e-6, 1e-6)
    assert simulated / theory.describing_function(loop) == pytest.approx(math.pi ** 2 / 8,
                                                                          rel=1e-9)


@pytest.mark.xfail(strict=True, reason="listed miss miss:test:describing_function_gap: the "
                   "exact first-order result lies 23.4% above the describing function, the "
                   "printed 15.1% is the series cut after three terms")
def test_exact_result_lies_fifteen_percent_above_the_describing_function():
    loop = Loop(SLOPE, hysteresis=10e-3)
    assert theory.tsypkin(loop) / theory.describing_function(loop) - 1 == pytest.approx(
        0.151, abs=0.005)


@pytest.mark.parametrize("loop", [
    Loop(SLOPE, delay=DELAY),
    Loop(SLOPE, delay=DELAY, hysteresis=5e-3, leak=2 * math.pi * 1e6),
    Loop(SLOPE, delay=DELAY, hysteresis=5e-3, leak=2 * math.pi * 1e6,
         poles=(2 * math.pi * 500e6, 2 * math.pi * 2e9)),
])
def test_locus_equals_its_series(loop):
    omega = 2 * math.pi * 60e6
    exact = theory.tsypkin_locus(loop, omega)
    series = theory.tsypkin_series(loop, omega, 200000)
    assert exact.imag == pytest.approx(series.imag, rel=1e-6)
    assert exact.real == pytest.approx(series.real, rel=1e-4)


def test_extra_pole_slows_the_loop():
    plain = theory.tsypkin(Loop(SLOPE, delay=DELAY))
    slowed = theory.tsypkin(Loop(SLOPE, delay=DELAY, poles=(2 * math.pi * 500e6,)))
    assert slowed < plain
    assert theory.tsypkin_locus(Loop(SLOPE, delay=DELAY, poles=(2 * math.pi * 500e6,)),
                                2 * math.pi * slowed).real < 0


def test_closed_form_refuses_extra_poles():
    with pytest.raises(TheoryError, match="one pole"):
        theory.delayed_first_order_period(Loop(SLOPE, delay=DELAY, poles=(1e9,)))


@pytest.mark.parametrize("values, message", [
    ({"slope": 0.0, "delay": DELAY}, "slope"),
    ({"slope": SLOPE, "delay": -1e-9}, "negative"),
    ({"slope": SLOPE}, "no finite idle frequency"),
    ({"slope": SLOPE, "delay": DELAY, "poles": (0.0,)}, "poles"),
    ({"slope": math.nan, "delay": DELAY}, "finite"),
    ({"slope": "fast", "delay": DELAY}, "finite"),
])
def test_bad_loop_fails(values, message):
    with pytest.raises(TheoryError, match=message):
        Loop(**values)


def test_instantaneous_frequency_and_duty_against_the_event_simulation():
    level = 0.3
    edges = events.simulate(SLOPE, DELAY, 2e-6, events.Constant(level))
    simulated, _ = measure.idle_frequency(edges, 1e-6, 2e-6)
    assert simulated == pytest.approx(theory.instantaneous_frequency(62.5e6, level), rel=1e-9)
    assert measure.duty(edges, 1e-6, 2e-6) == pytest.approx(theory.duty_cycle(level), abs=1e-9)


def test_input_at_full_scale_is_refused():
    with pytest.raises(TheoryError, match="inside full scale"):
        theory.duty_cycle(1.0)
    with pytest.raises(TheoryError, match="inside full scale"):
        theory.instantaneous_frequency(62.5e6, [0.5, -1.2])


# oscillation condition at Td = 4 ns and 1.6 pF, where g_c must reach pi C / (2 Td)
@pytest.mark.parametrize("g_c, expected", [(0.628e-3, False), (0.629e-3, True), (0.63e-3, True)])
def test_oscillation_condition_either_side_of_its_transconductance(g_c, expected):
    assert theory.oscillates(g_c, 1.6e-12, DELAY) is expected


def test_oscillation_condition_in_radians_per_second():
    assert theory.unity_gain_frequency(0.63e-3, 1.6e-12) == pytest.approx(3.9375e8)
    assert theory.minimum_transconductance(1.6e-12, DELAY) == pytest.approx(0.6283e-3, rel=1e-4)


@pytest.mark.parametrize("g_c, c_int", [(0.0, 1.6e-12), (0.63e-3, -1e-12)])
def test_oscillation_condition_refuses_bad_values(g_c, c_int):
    with pytest.raises(TheoryError):
        theory.oscillates(g_c, c_int, DELAY)


# worked case of section 3.4: fc 32 MHz, fm 1 MHz, M 0.5
WORKED = (0.5, 32e6, 1e6)


def test_worked_case_printed_figures():
    assert theory.printed_deviation_index(*WORKED) == pytest.approx(4.0)
    assert round(theory.pwm_index(WORKED[0]), 2) == 0.79


def test_worked_case_deviation_index_of_the_tool():
    assert theory.deviation_index(*WORKED) == pytest.approx(2.0)


@pytest.mark.xfail(strict=True, reason="listed miss miss:test:worked_case_beta: the tool gives "
                   "beta = M^2 fc/(4 fm) = 2, which the event simulation confirms, where the "
                   "statement of work expects the printed 4")
def test_worked_case_gives_the_printed_deviation_index():
    assert theory.deviation_index(*WORKED) == pytest.approx(4.0)


@pytest.fixture(scope="module")
def worked_case_lines():
    modulation, fc, fm = WORKED
    edges = events.simulate(SLOPE, 1 / (4 * fc), 22e-6, events.Sine(modulation, fm))
    centre = theory.carrier_frequency(fc, modulation)
    orders = np.arange(-10, 11)
    lines = np.array([measure.line(edges, centre + order * fm, 2e-6, 22e-6) for order in orders])
    return orders, lines


def test_worked_case_sidebands_follow_the_tools_index(worked_case_lines):
    orders, lines = worked_case_lines
    tool = np.abs(theory.sidebands(*WORKED, orders))
    printed = np.abs(theory.sidebands(*WORKED, orders, beta=4.0))
    assert np.max(np.abs(lines - tool)) < 0.015
    assert np.max(np.abs(lines - printed)) > 0.3


def test_worked_case_has_no_odd_sidebands(worked_case_lines):
    orders, lines = worked_case_lines
    assert np.max(lines[orders % 2 == 1]) < 0.01
    assert np.min(lines[np.abs(orders) <= 4][::2]) > 0.2


def test_frequency_weights_are_bessel_functions_of_the_tools_index():
    # at M = 0.1 and fc/fm = 800 the tool's beta is again 2, the printed one is 20, and the
    # amplitude modulation (beta_M = 0.16) leaves the weights (4/pi) J_n(beta) nearly alone
    modulation, fc, fm = 0.1, 32e6, 40e3
    edges = events.simulate(SLOPE, 1 / (4 * fc), 75e-6, events.Sine(modulation, fm))
    centre = theory.carrier_frequency(fc, modulation)
    steps = np.arange(-4, 5)
    lines = np.array([measure.line(edges, centre + 2 * step * fm, 25e-6, 75e-6)
                      for step in steps])
    assert theory.deviation_index(modulation, fc, fm) == pytest.approx(2.0)
    assert np.max(np.abs(lines - 4 / math.pi * np.abs(special.jv(steps, 2.0)))) < 0.02
    printed = theory.printed_deviation_index(modulation, fc, fm)
    assert np.max(np.abs(lines - 4 / math.pi * np.abs(special.jv(steps, printed)))) > 0.3


def test_sidebands_reduce_to_the_carrier_for_a_small_input():
    lines = theory.sidebands(1e-4, 32e6, 1e6, [-2, 0, 2])
    assert lines[1] == pytest.approx(4 / math.pi, rel=1e-6)
    assert np.all(np.abs(lines[[0, 2]]) < 1e-6)


@pytest.mark.parametrize("modulation", [0.0, 1.0, -0.2])
def test_sidebands_refuse_a_modulation_outside_full_scale(modulation):
    with pytest.raises(TheoryError, match="modulation index"):
        theory.sidebands(modulation, 32e6, 1e6, [0])


@pytest.mark.parametrize("frequencies", [
    {"tt": 63e6, "ss_hot": 47e6, "ff_cold": 80e6},
    {"ff_cold": 80e6, "ss_hot": 47e6, "tt": 63e6},
])
def test_window_margin_finds_the_worst_point_in_either_order(frequencies):
    point, margin = theory.window_margin(frequencies, 40e6, 100e6)
    assert point == "ss_hot"
    assert margin == pytest.approx(47 / 40 - 1)


@pytest.mark.parametrize("frequencies", [
    {"ss_hot": 47e6, "ff_cold": 87e6},
    {"ff_cold": 87e6, "ss_hot": 47e6},
])
def test_window_margin_at_the_upper_edge_in_either_order(frequencies):
    point, margin = theory.window_margin(frequencies, 40e6, 100e6)
    assert point == "ff_cold"
    assert margin == pytest.approx(100 / 87 - 1)


@pytest.mark.parametrize("fc, inside", [(39.9e6, False), (40.1e6, True), (99.9e6, True),
                                        (100.1e6, False)])
def test_window_margin_just_past_each_edge(fc, inside):
    _, margin = theory.window_margin({"tt": fc}, 40e6, 100e6)
    assert (margin >= 0) is inside


@pytest.mark.parametrize("frequencies, low, high, message", [
    ({}, 40e6, 100e6, "no frequencies"),
    ({"tt": 63e6}, 100e6, 40e6, "not a range"),
    ({"tt": math.nan}, 40e6, 100e6, "not a positive number"),
    ({"tt": -63e6}, 40e6, 100e6, "not a positive number"),
])
def test_window_margin_refuses_bad_input(frequencies, low, high, message):
    with pytest.raises(TheoryError, match=message):
        theory.window_margin(frequencies, low, high)


# the loop's own third harmonic and the tone's figures

@pytest.mark.parametrize("sharing, modulation", [(0.02, 0.5), (0.04, 0.5), (0.04, 0.25)])
def test_charge_shared_at_each_edge_gives_the_predicted_third_harmonic(sharing, modulation):
    slope, delay = 40e-6 / 1.6e-12, 4e-9
    idle = events.simulate(slope, delay, 1e-6, sharing=sharing)
    fc, _ = measure.idle_frequency(idle, 0.3e-6, 1e-6)
    edges = events.simulate(slope, delay, 3.71e-6, events.Sine(modulation, 312.5e3),
                            sharing=sharing)
    read = measure.tone_figures(edges, 10e6, 0.5e-6, 32, 4, 312.5e3, 1e6)["hd3_dbc"]
    predicted = 20 * math.log10(theory.sharing_hd3(sharing, delay, fc, modulation))
    assert read == pytest.approx(predicted, abs=0.5)


def test_loop_without_sharing_makes_no_third_harmonic():
    edges = events.simulate(40e-6 / 1.6e-12, 4e-9, 3.71e-6, events.Sine(0.5, 312.5e3))
    assert measure.tone_figures(edges, 10e6, 0.5e-6, 32, 4, 312.5e3, 1e6)["hd3_dbc"] < -100
    assert theory.sharing_hd3(0.0, 4e-9, 62.5e6, 0.5) == 0.0


def test_sharing_hd3_grows_with_the_square_of_the_amplitude():
    ratio = theory.sharing_hd3(0.03, 4e-9, 60e6, 0.5) / theory.sharing_hd3(0.03, 4e-9, 60e6, 0.25)
    assert ratio == pytest.approx(4.0)


@pytest.mark.parametrize("skew", [40e-12, -40e-12])
def test_skew_hd2_of_the_plan(skew):
    assert 20 * math.log10(theory.skew_hd2(skew, 62.5e6, 0.5)) == pytest.approx(-58.06, abs=0.01)


@pytest.mark.parametrize("arguments", [(-0.01, 4e-9, 60e6, 0.5), (0.01, 4e-9, 0.0, 0.5),
                                       (0.01, 4e-9, 60e6, 1.0)])
def test_sharing_hd3_refuses_what_is_not_a_loop(arguments):
    with pytest.raises(theory.TheoryError):
        theory.sharing_hd3(*arguments)


@pytest.mark.parametrize("second, third", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_tone_sfdr_takes_the_largest_line(second, third):
    _, sfdr = theory.tone_figures(0.5, 0.0, {2: [second], 3: [third]})
    assert sfdr == pytest.approx(-20 * math.log10(2e-3))


def test_tone_sndr_sums_noise_and_lines():
    noise = 0.125 * 1e-6
    sndr, sfdr = theory.tone_figures(0.5, noise, {3: [5e-4, 5e-4]})
    distortion = (1e-3 * 0.5) ** 2 / 2
    assert sndr == pytest.approx(10 * math.log10(0.125 / (noise + distortion)))
    assert sfdr == pytest.approx(60.0)


@pytest.mark.parametrize("sfdr", [59.9, 60.1])
def test_tone_sfdr_either_side_of_its_row(sfdr):
    assert theory.tone_figures(0.5, 1e-9, {3: [10 ** (-sfdr / 20)]})[1] == pytest.approx(sfdr)


def test_tone_without_noise_or_lines_fails():
    with pytest.raises(theory.TheoryError):
        theory.tone_figures(0.5, 0.0, {3: [0.0]})
