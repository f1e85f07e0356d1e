import math

import numpy as np
import pytest

from arrhythmic_sizer import events, measure
from arrhythmic_sizer.events import EventError

SLOPE = 40e-6 / 1.6e-12
DELAY = 4e-9


def test_idle_loop_alternates_from_a_rising_edge():
    edges = events.simulate(SLOPE, DELAY, 1e-6)
    assert edges.initial == 0
    assert edges.times[0] == pytest.approx(DELAY)
    assert np.diff(edges.times)[1:] == pytest.approx(np.full(edges.times.size - 2, 2 * DELAY))


def test_asymmetric_delays_keep_the_dac_average():
    edges = events.simulate(SLOPE, (DELAY, DELAY + 100e-12), 2e-6, events.Constant(0.25))
    assert 2 * measure.duty(edges, 0.5e-6, 2e-6) - 1 == pytest.approx(0.25, abs=1e-9)


def test_numerical_source_gives_the_edges_of_the_closed_form():
    sine = events.Sine(0.4, 1e6, 0.2)
    exact = events.simulate(SLOPE, DELAY, 2e-6, sine)
    numeric = events.simulate(SLOPE, DELAY, 2e-6, events.Function(sine.value), peak=0.4)
    assert numeric.times == pytest.approx(exact.times, abs=1e-15)


def test_sequence_integrates_across_its_changes():
    source = events.Sequence(((0.0, events.Constant(0.1)), (1.0, events.Constant(-0.3))))
    assert source.integral(0.5, 2.0) == pytest.approx(0.05 - 0.3)
    assert source.value(0.99) == 0.1 and source.value(1.0) == -0.3


def test_sine_integral_over_a_short_step():
    sine = events.Sine(0.5, 312.5e3, 0.1)
    start, stop = 3.1e-6, 3.1e-6 + 1e-12
    assert sine.integral(start, stop) == pytest.approx(sine.value(start + 0.5e-12) * 1e-12,
                                                       rel=1e-9)


def test_sum_adds_its_parts():
    source = events.Sum((events.Constant(0.1), events.Sine(0.2, 1e6)))
    assert source.value(0.25e-6) == pytest.approx(0.3)
    assert source.integral(0.0, 1e-6) == pytest.approx(0.1e-6)


@pytest.mark.parametrize("level", [1.0, -1.2])
def test_input_at_full_scale_is_refused(level):
    with pytest.raises(EventError, match="full scale"):
        events.simulate(SLOPE, DELAY, 1e-6, events.Constant(level))


@pytest.mark.parametrize("values", [
    {"slope": 0.0, "delay": DELAY, "stop": 1e-6},
    {"slope": SLOPE, "delay": -1e-9, "stop": 1e-6},
    {"slope": SLOPE, "delay": DELAY, "stop": 0.0},
    {"slope": SLOPE, "delay": 0.0, "stop": 1e-6},
])
def test_bad_loop_is_refused(values):
    with pytest.raises(EventError):
        events.simulate(**values)


def test_record_shorter_than_a_decision_has_no_edges():
    edges = events.simulate(SLOPE, 2e-6, 1e-6)
    assert edges.times.size == 0
    assert math.isnan(measure.idle_frequency(edges)[0])
