import math
from pathlib import Path

import entry_points
import numpy as np
import pytest

from arrhythmic_sizer import events, measure
from arrhythmic_sizer.measure import Edges, MeasureError
from entry_points import parse

CASES = Path(__file__).parent / "cases" / "measure"

SLOPE = 40e-6 / 1.6e-12
DELAY = 4e-9

# tone bench settings: 10 MHz samples over 6.4 us, a 1 MHz band and a 312.5 kHz tone
SAMPLE_HZ = 10e6
POINTS = 64
TONE_HZ = 312.5e3
BAND_HZ = 1e6
ORDER = 4
START = 1.6e-6
STOP = START + POINTS / SAMPLE_HZ


def tone(amplitude=0.5, harmonics=(), delay=DELAY, stop=STOP):
    """DAC edges of the ideal loop under a tone with harmonics given as (order, dBc)."""
    parts = [events.Sine(amplitude, TONE_HZ)]
    parts += [events.Sine(amplitude * 10 ** (dbc / 20), order * TONE_HZ, 0.3 * order)
              for order, dbc in harmonics]
    return events.simulate(SLOPE, delay, stop, events.Sum(tuple(parts)))


def figures(edges):
    return measure.tone_figures(edges, SAMPLE_HZ, START, POINTS, ORDER, TONE_HZ, BAND_HZ)


def pwm_points(edges, high=1.8, ramp=20e-12):
    """A PWM of finite ramps that crosses high/2 at each edge."""
    level = edges.initial
    time, value = [edges.start], [high * level]
    for moment in edges.times:
        time += [moment - ramp / 2, moment + ramp / 2]
        value += [high * level, high * (1 - level)]
        level = 1 - level
    time.append(edges.stop)
    value.append(high * level)
    return np.array(time), np.array(value)


def pwm_file(path, edges, high=1.8, complement=False):
    time, value = pwm_points(edges, high)
    columns = [time, value, time, high - value] if complement else [time, value - high / 2]
    np.savetxt(path, np.column_stack(columns), fmt="% .15e")
    return path


def run(*args, folder=None):
    return entry_points.run("measure", *args, folder=folder)


# edges of a record

@pytest.mark.parametrize("phase, initial", [(0.0, 1), (math.pi, 0)])
def test_crossings_of_a_sine(phase, initial):
    time = np.linspace(0, 2e-6, 2001)
    value = np.cos(2 * math.pi * 1e6 * time + phase)
    edges = measure.crossings(time, value)
    assert edges.initial == initial
    expected = (np.array([0.25, 0.75, 1.25, 1.75]) - phase / (2 * math.pi)) % 2 * 1e-6
    assert np.allclose(np.sort(edges.times), np.sort(expected), atol=1e-12)
    rising = edges.rising()
    assert np.all(np.sin(2 * math.pi * 1e6 * rising + phase) < -0.99)


def test_crossing_is_interpolated_between_points():
    edges = measure.crossings([0.0, 1.0, 2.0], [0.0, 0.2, 1.0], 0.6)
    assert edges.times == pytest.approx([1.5])
    assert edges.rising() == pytest.approx([1.5]) and edges.falling().size == 0


def test_pair_crossing_is_where_the_pair_meets():
    edges = measure.pair_crossings([0.0, 1e-9, 2e-9], [0.0, 1.0, 1.8], [1.8, 1.4, 0.0])
    assert edges.initial == 0
    assert edges.times == pytest.approx([1e-9 + 1e-9 * 0.4 / 2.2])


def test_edges_must_rise():
    with pytest.raises(MeasureError, match="must rise"):
        Edges(np.array([2e-9, 1e-9]), 0, 0.0, 1e-8)


def test_shifted_edges_move_by_their_sense():
    edges = Edges(np.array([1e-9, 2e-9, 3e-9]), 0, 0.0, 1e-8)
    moved = edges.shifted(40e-12, 10e-12)
    assert moved.rising() == pytest.approx([1.04e-9, 3.04e-9])
    assert moved.falling() == pytest.approx([2.01e-9])


# filter and spectrum

@pytest.mark.parametrize("order", [1, 2, 3, 4, 5])
def test_step_response_of_the_cascade(order):
    x = np.linspace(-1, order + 1, 2001)
    step = measure.box_step(x, order)
    assert step[0] == 0 and step[-1] == 1
    assert np.all(np.diff(step) >= -1e-15)
    assert measure.box_step(order / 2, order) == pytest.approx(0.5)


def test_step_response_of_one_box_is_a_ramp():
    assert measure.box_step(np.array([0.25, 0.5]), 1) == pytest.approx([0.25, 0.5])
    assert measure.box_step(0.5, 2) == pytest.approx(0.125)


def test_filter_of_a_lone_edge_is_its_step_response():
    edges = Edges(np.array([1e-6]), 0, 0.0, 3e-6)
    samples = measure.filtered(edges, SAMPLE_HZ, 1.0e-6, 6, 3)
    expected = -1 + 2 * measure.box_step(np.arange(6), 3)
    assert samples == pytest.approx(expected)


def test_filter_needs_the_record_behind_its_reach():
    edges = tone(stop=STOP)
    with pytest.raises(MeasureError, match="need the record"):
        measure.filtered(edges, SAMPLE_HZ, 0.3e-6, POINTS, ORDER)
    with pytest.raises(MeasureError, match="need the record"):
        measure.filtered(edges, SAMPLE_HZ, START + 0.2e-6, POINTS, ORDER)


def test_cascade_order_for_the_tone_bench():
    assert measure.cascade_order(SAMPLE_HZ, BAND_HZ, 30e6) == 4
    assert measure.alias_floor_dbfs(3, SAMPLE_HZ, BAND_HZ, 30e6) > -90
    assert measure.alias_floor_dbfs(4, SAMPLE_HZ, BAND_HZ, 30e6) < -90


def test_alias_floor_holds_at_the_slowest_carrier():
    # fc 40 MHz at -6 dBFS dips to 30 MHz; what the ideal loop leaves in the band is the
    # cascade's folding and the loop's own error together
    edges = tone(delay=1 / (4 * 40e6))
    result = figures(edges)
    assert result["tone_dbfs"] - result["sndr_db"] < -90


def test_order_one_lets_the_carrier_through():
    edges = tone()
    coarse = measure.tone_figures(edges, SAMPLE_HZ, START, POINTS, 1, TONE_HZ, BAND_HZ)
    assert coarse["sndr_db"] < 50 < figures(edges)["sndr_db"]


def test_cascade_order_fails_when_no_order_is_enough():
    with pytest.raises(MeasureError, match="box filters"):
        measure.cascade_order(SAMPLE_HZ, 4.9e6, 5.0e6, most=3)


# hand checks against the event simulation

def test_known_third_harmonic_reads_back():
    result = figures(tone(harmonics=[(3, -70.0)]))
    assert result["sfdr_dbc"] == pytest.approx(70.0, abs=0.5)
    assert result["sndr_db"] == pytest.approx(70.0, abs=0.5)
    assert result["hd3_dbc"] == pytest.approx(-70.0, abs=0.2)
    assert result["tone_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


@pytest.mark.parametrize("rise, fall", [(40e-12, 0.0), (0.0, 40e-12)])
def test_edge_skew_reads_its_second_harmonic(rise, fall):
    fc = 62.5e6
    edges = tone(delay=1 / (4 * fc)).shifted(rise, fall)
    expected = 20 * math.log10(40e-12 * fc * 0.5)
    assert expected == pytest.approx(-58.1, abs=0.05)
    assert figures(edges)["hd2_dbc"] == pytest.approx(expected, abs=0.5)


def test_skew_inside_the_loop_leaves_the_dac_balanced():
    edges = events.simulate(SLOPE, (DELAY, DELAY + 40e-12), STOP, events.Sine(0.5, TONE_HZ))
    assert figures(edges)["hd2_dbc"] < -100


def test_positive_input_gives_a_duty_above_one_half():
    edges = events.simulate(SLOPE, DELAY, 2e-6, events.Constant(0.2))
    assert measure.duty(edges, 0.5e-6, 2e-6) == pytest.approx(0.6, abs=1e-9)
    samples = measure.filtered(edges, SAMPLE_HZ, 1e-6, 8, ORDER)
    assert samples == pytest.approx(np.full(8, 0.2), abs=1e-9)


def test_full_scale_from_two_dc_levels():
    true_scale = 0.9
    low, high = -0.25, 0.25
    source = events.Sequence(((0.0, events.Constant(low / true_scale)),
                              (1e-6, events.Constant(high / true_scale))))
    edges = events.simulate(SLOPE, DELAY, 2e-6, source)
    scale = measure.full_scale(low, measure.duty(edges, 0.2e-6, 1e-6),
                               high, measure.duty(edges, 1.2e-6, 2e-6))
    assert scale == pytest.approx(true_scale, rel=1e-6)


def test_full_scale_of_an_inverted_output_is_negative():
    assert measure.full_scale(-0.25, 0.6, 0.25, 0.4) == pytest.approx(-1.25)


def test_full_scale_without_a_slope_fails():
    with pytest.raises(MeasureError, match="no slope"):
        measure.full_scale(-0.25, 0.5, 0.25, 0.5)


def test_line_of_a_square_wave():
    period = 1e-8
    times = np.arange(1, 200) * period / 2
    edges = Edges(times, 0, 0.0, 100 * period)
    assert measure.line(edges, 1 / period, 10 * period, 90 * period) == pytest.approx(4 / math.pi)
    assert measure.line(edges, 2 / period, 10 * period, 90 * period) == pytest.approx(0, abs=1e-9)


# figures just past the limits they are held to

@pytest.mark.parametrize("dbc", [-59.9, -60.1, -54.9, -55.1])
def test_sfdr_and_sndr_either_side_of_their_limits(dbc):
    result = figures(tone(harmonics=[(3, dbc)]))
    assert result["sfdr_dbc"] == pytest.approx(-dbc, abs=0.03)
    assert result["sndr_db"] == pytest.approx(-dbc, abs=0.03)


@pytest.mark.parametrize("level_dbfs", [-6.55, -6.45, -5.55, -5.45])
def test_tone_level_either_side_of_its_window(level_dbfs):
    result = figures(tone(amplitude=10 ** (level_dbfs / 20)))
    assert result["tone_dbfs"] == pytest.approx(level_dbfs, abs=0.005)


@pytest.mark.parametrize("fc", [39.9e6, 40.1e6, 99.9e6, 100.1e6])
def test_idle_frequency_either_side_of_the_window(fc):
    edges = events.simulate(SLOPE, 1 / (4 * fc), 1.5e-6)
    simulated, reason = measure.idle_frequency(edges, 0.5e-6, 1.5e-6)
    assert simulated == pytest.approx(fc, rel=1e-6) and reason == ""


@pytest.mark.parametrize("predicted, error", [(85.1, 14.9), (114.9, 14.9), (84.9, 15.1),
                                              (115.1, 15.1)])
def test_frequency_error_either_side_of_fifteen_percent(predicted, error):
    assert measure.frequency_error_pct(100e6, predicted * 1e6) == pytest.approx(error)


def test_frequency_error_is_over_the_simulated_figure():
    assert measure.frequency_error_pct(45e6, 63e6) == pytest.approx(40.0)


def test_frequency_error_of_a_stopped_loop_is_nan():
    assert math.isnan(measure.frequency_error_pct(math.nan, 63e6))


@pytest.mark.parametrize("psrr", [44.9, 45.1])
def test_psrr_either_side_of_its_limit(tmp_path, psrr):
    ripple, scale = 0.05, 0.9
    amplitude = ripple / scale / 10 ** (psrr / 20)
    edges = events.simulate(SLOPE, DELAY, 10.6e-6, events.Sine(amplitude, 100e3))
    read = measure.component(edges, SAMPLE_HZ, 0.6e-6, 100, ORDER, 100e3)
    assert 20 * math.log10(ripple / (read * scale)) == pytest.approx(psrr, abs=0.02)

    path = pwm_file(tmp_path / "psrr.txt", edges)
    done = run("component", "--file", "psrr.txt", "--sample-hz", "10e6", "--start", "0.6e-6",
               "--points", "100", "--order", "4", "--frequency", "100e3", "--ripple-v", "0.05",
               "--full-scale-v", str(scale), folder=path.parent)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout)["psrr_db"] == pytest.approx(psrr, abs=0.02)


@pytest.mark.parametrize("skew", [9.9e-12, 10.1e-12])
def test_skew_either_side_of_its_budget(skew):
    reference = events.simulate(SLOPE, DELAY, 1e-6)
    rise, fall = measure.delays(reference, reference.shifted(100e-12 + skew, 100e-12))
    assert rise - fall == pytest.approx(skew, abs=1e-16)


# worst and greatest picked in either order

@pytest.mark.parametrize("second, third", [(-65.0, -70.0), (-70.0, -65.0)])
def test_sfdr_takes_the_largest_spur(second, third):
    result = figures(tone(harmonics=[(2, second), (3, third)]))
    assert result["sfdr_dbc"] == pytest.approx(65.0, abs=0.2)
    assert result["hd2_dbc"] == pytest.approx(second, abs=0.2)
    assert result["hd3_dbc"] == pytest.approx(third, abs=0.2)


@pytest.mark.parametrize("rise, fall", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_delays_keep_their_sense(rise, fall):
    reference = events.simulate(SLOPE, DELAY, 1e-6)
    assert measure.delays(reference, reference.shifted(rise, fall)) == pytest.approx(
        (rise, fall), abs=1e-16)


def test_delay_past_the_next_edge_fails():
    reference = events.simulate(SLOPE, DELAY, 1e-6)
    with pytest.raises(MeasureError, match="past the next"):
        measure.delays(reference, reference.shifted(10e-9, 10e-9))


def test_delays_without_a_following_edge_fail():
    reference = Edges(np.array([5e-9, 6e-9]), 0, 0.0, 1e-8)
    other = Edges(np.array([1e-9, 2e-9]), 0, 0.0, 1e-8)
    with pytest.raises(MeasureError, match="follows"):
        measure.delays(reference, other)


# idle frequency from whole periods

def test_idle_frequency_under_three_edges_is_nan_with_its_reason():
    edges = Edges(np.array([1e-7, 3e-7]), 0, 0.0, 1e-6)
    fc, reason = measure.idle_frequency(edges)
    assert math.isnan(fc) and "fewer than three" in reason


def test_idle_frequency_from_three_edges():
    edges = Edges(np.array([1e-7, 3e-7, 6e-7]), 1, 0.0, 1e-6)
    assert measure.idle_frequency(edges) == (pytest.approx(1 / 5e-7), "")


def test_idle_frequency_counts_whole_periods_only():
    edges = Edges(np.array([1e-7, 2e-7, 3e-7, 4e-7, 5e-7, 5.5e-7]), 0, 0.0, 1e-6)
    assert measure.idle_frequency(edges)[0] == pytest.approx(2 / 4e-7)


# band density of a noise source

def test_trrandom_sigma_of_the_plan():
    assert measure.trrandom_sigma(1e-14, 20e-9) == pytest.approx(math.sqrt(1e-14 / 40e-9))


def test_band_density_of_a_held_gaussian_sequence():
    step, density = 20e-9, 1e-14
    values = np.random.default_rng(3).normal(0, measure.trrandom_sigma(density, step), 50000)
    time = np.repeat(np.arange(values.size) * step, 2)[1:]
    held = np.repeat(values, 2)[:-1]
    read = measure.band_density(time, held, 1e6, 100e6)
    assert read == pytest.approx(density, rel=0.1)


@pytest.mark.parametrize("value, message", [(0.0, "positive"), (-1e-14, "positive")])
def test_trrandom_sigma_refuses_bad_density(value, message):
    with pytest.raises(MeasureError, match=message):
        measure.trrandom_sigma(value, 20e-9)


def test_band_density_of_a_short_record_fails():
    with pytest.raises(MeasureError, match="two at least"):
        measure.band_density(np.linspace(0, 1.5e-6, 11), np.zeros(11), 1e6, 100e6)


# records on file

def test_record_reads_a_pwm_file(tmp_path):
    edges = tone()
    path = pwm_file(tmp_path / "pwm.txt", edges)
    time, values = measure.read_record(path)
    read = measure.crossings(time, values[:, 0])
    assert read.initial == edges.initial
    assert read.times == pytest.approx(edges.times, abs=1e-18)


@pytest.mark.parametrize("case, message", [
    ("empty", "no data"),
    ("truncated", "fields"),
    ("non_numeric", "not a number"),
    ("nan", "NaN"),
    ("backwards", "backwards"),
    ("single_point", "needs two"),
])
def test_bad_record_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_record(CASES / f"{case}.txt")


def test_record_with_the_wrong_vectors_fails(tmp_path):
    path = pwm_file(tmp_path / "pair.txt", tone(), complement=True)
    with pytest.raises(MeasureError, match="2 vectors, expected 1"):
        measure.read_record(path, 1)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_record(tmp_path / "absent.txt")


def test_record_cut_at_a_line_is_too_short(tmp_path):
    edges = tone()
    path = pwm_file(tmp_path / "pwm.txt", edges)
    lines = path.read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    time, values = measure.read_record(tmp_path / "cut.txt")
    with pytest.raises(MeasureError, match="need the record"):
        figures(measure.crossings(time, values[:, 0]))


# entry points

def test_frequency_entry_point(tmp_path):
    edges = events.simulate(SLOPE, DELAY, 1.5e-6)
    pwm_file(tmp_path / "idle.txt", edges)
    done = run("frequency", "--file", "idle.txt", "--start", "0.5e-6", "--predicted-mhz", "63",
               folder=tmp_path)
    assert done.returncode == 0, done.stderr
    result = parse(done.stdout)
    assert result["fc_mhz"] == pytest.approx(62.5, rel=1e-6)
    assert result["fc_error_pct"] == pytest.approx(0.8, rel=1e-4)


def test_frequency_entry_point_of_a_stopped_loop_prints_nan(tmp_path):
    pwm_file(tmp_path / "idle.txt", Edges(np.array([2e-7, 4e-7]), 0, 0.0, 1e-6))
    done = run("frequency", "--file", "idle.txt", "--predicted-mhz", "63", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert "fc_mhz = nan" in done.stdout and "fewer than three" in done.stdout
    assert math.isnan(parse(done.stdout)["fc_error_pct"])


def test_tone_entry_point_on_a_pair(tmp_path):
    true_scale = 1.1
    source = events.Sequence((
        (0.0, events.Constant(-0.25 / true_scale)),
        (0.4e-6, events.Constant(0.25 / true_scale)),
        (0.8e-6, events.Sine(0.5, TONE_HZ)),
    ))
    edges = events.simulate(SLOPE, DELAY, 0.8e-6 + STOP, source)
    pwm_file(tmp_path / "tone.txt", edges, complement=True)
    done = run("tone", "--file", "tone.txt", "--pair", "--sample-hz", "10e6",
               "--start", str(0.8e-6 + START), "--points", "64", "--order", "4",
               "--tone-hz", "312.5e3", "--band-hz", "1e6",
               "--dc", "-0.25", "0.1e-6", "0.4e-6", "0.25", "0.5e-6", "0.8e-6", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    result = parse(done.stdout)
    assert result["full_scale_v"] == pytest.approx(true_scale, rel=1e-4)
    assert result["tone_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert result["sndr_db"] > 90


def test_delays_entry_point(tmp_path):
    reference = events.simulate(SLOPE, DELAY, 1e-6)
    other = reference.shifted(30e-12, 20e-12)
    first_time, first = pwm_points(reference)
    second_time, second = pwm_points(Edges(other.times, other.initial, 0.0, 1e-6))
    time = np.union1d(first_time, second_time)
    first, second = np.interp(time, first_time, first), np.interp(time, second_time, second)
    columns = [time, first, time, 1.8 - first, time, second, time, 1.8 - second]
    np.savetxt(tmp_path / "drivers.txt", np.column_stack(columns), fmt="% .15e")
    done = run("delays", "--file", "drivers.txt", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    result = parse(done.stdout)
    assert result["rise_delay_ps"] == pytest.approx(30.0, abs=1e-3)
    assert result["fall_delay_ps"] == pytest.approx(20.0, abs=1e-3)
    assert result["skew_ps"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("args, message", [
    (["frequency", "--file", "absent.txt"], "cannot read"),
    (["frequency", "--file", "garbled.txt"], "not a number"),
])
def test_entry_point_fails_on_a_missing_or_garbled_file(tmp_path, args, message):
    (tmp_path / "garbled.txt").write_text("0 0.0\n1e-9 1.8\n2e-9 x\n")
    done = run(*args, folder=tmp_path)
    assert done.returncode != 0 and message in done.stderr


def test_entry_point_needs_its_folder():
    done = run("frequency", "--file", "idle.txt")
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_tone_off_its_bin_fails():
    with pytest.raises(MeasureError, match="not on a bin"):
        measure.tone_figures(tone(), SAMPLE_HZ, START, POINTS, ORDER, 300e3, BAND_HZ)


def test_tone_outside_the_band_fails():
    with pytest.raises(MeasureError, match="band"):
        measure.tone_figures(tone(), SAMPLE_HZ, START, POINTS, ORDER, TONE_HZ, 0.2e6)


# bursts of crossings

def test_an_odd_burst_is_one_edge_at_its_first_crossing():
    edges = measure.Edges(np.array([1e-9, 1.1e-9, 1.2e-9, 10e-9]), 0, 0.0, 20e-9)
    kept = measure.debounced(edges, 0.5e-9)
    assert list(kept.times) == [1e-9, 10e-9] and kept.initial == 0


def test_an_even_burst_is_a_glitch_and_is_dropped():
    edges = measure.Edges(np.array([1e-9, 5e-9, 5.2e-9, 10e-9]), 1, 0.0, 20e-9)
    kept = measure.debounced(edges, 0.5e-9)
    assert list(kept.times) == [1e-9, 10e-9] and kept.initial == 1


@pytest.mark.parametrize("gap, count", [(0.49e-9, 1), (0.51e-9, 3)])
def test_burst_guard_either_side(gap, count):
    edges = measure.Edges(np.array([1e-9, 1e-9 + gap, 1e-9 + 2 * gap]), 0, 0.0, 20e-9)
    assert measure.debounced(edges, 0.5e-9).times.size == count


def test_burst_guard_must_be_positive():
    with pytest.raises(measure.MeasureError):
        measure.debounced(measure.Edges(np.array([1e-9]), 0, 0.0, 2e-9), 0.0)


# one tone period as the tone bench records it, with the noise source taken out (R9)

RECORD_POINTS = 32
RECORD_START = 0.5e-6
RECORD_STOP = RECORD_START + RECORD_POINTS / SAMPLE_HZ
NOISE_STEP = 20e-9


def noisy_tone(seed, density, scale=0.9, tone_v=0.45, third_dbc=None, stop=RECORD_STOP):
    """DAC edges of the ideal loop whose full scale is scale volts, under a tone of tone_v
    volts and a held Gaussian source of the given one-sided density in V^2/Hz, with the
    source's record in volts."""
    sigma = measure.trrandom_sigma(density, NOISE_STEP)
    count = int(stop / NOISE_STEP) + 2
    draw = np.random.default_rng(seed).normal(0.0, sigma, count)
    held = events.Held(tuple(draw / scale), NOISE_STEP)
    parts = [events.Sine(tone_v / scale, TONE_HZ), held]
    if third_dbc is not None:
        parts.append(events.Sine(tone_v / scale * 10 ** (third_dbc / 20), 3 * TONE_HZ, 0.7))
    edges = events.simulate(SLOPE, DELAY, stop, events.Sum(tuple(parts)),
                            peak=(tone_v + 6 * sigma) / scale * 1.3)
    time, value = events.Held(tuple(draw), NOISE_STEP).record(stop)
    return edges, measure.Source(time, value, density, tone_v)


def record_figures(edges, source=None):
    return measure.tone_figures(edges, SAMPLE_HZ, RECORD_START, RECORD_POINTS, ORDER, TONE_HZ,
                                BAND_HZ, source)


def expected_sndr(density, third_dbc, scale=0.9, tone_v=0.45):
    signal = (tone_v / scale) ** 2 / 2
    noise = density * BAND_HZ / scale ** 2 + signal * 10 ** (third_dbc / 10)
    return 10 * math.log10(signal / noise)


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_known_source_and_third_harmonic_read_back(seed):
    density = (0.45 / 0.9) ** 2 / 2 * 10 ** (-60 / 10) / BAND_HZ * 0.9 ** 2
    edges, source = noisy_tone(seed, density, third_dbc=-66.0)
    result = record_figures(edges, source)
    assert result["sndr_db"] == pytest.approx(expected_sndr(density, -66.0), abs=0.5)
    assert result["sfdr_dbc"] == pytest.approx(66.0, abs=0.5)
    assert result["hd3_dbc"] == pytest.approx(-66.0, abs=0.5)
    assert result["noise_dbfs"] == pytest.approx(10 * math.log10(density * BAND_HZ / 0.81),
                                                 abs=0.05)


def test_one_frozen_draw_scatters_without_the_source():
    density = (0.5 ** 2 / 2) * 1e-6 / BAND_HZ * 0.81
    readings = [record_figures(noisy_tone(seed, density)[0])["sndr_db"] for seed in range(1, 7)]
    assert max(readings) - min(readings) > 2.0


def test_source_on_another_tone_amplitude_is_scaled_by_the_transfer():
    density = 1e-13
    edges, source = noisy_tone(5, density, scale=1.1, tone_v=0.55)
    result = record_figures(edges, source)
    assert result["noise_dbfs"] == pytest.approx(10 * math.log10(density * BAND_HZ / 1.21),
                                                 abs=0.05)


@pytest.mark.parametrize("sndr", [54.8, 55.2])
def test_sndr_of_a_noisy_record_either_side_of_its_limit(sndr):
    signal = 0.5 ** 2 / 2
    density = signal * 10 ** (-sndr / 10) / BAND_HZ * 0.81
    edges, source = noisy_tone(7, density)
    assert record_figures(edges, source)["sndr_db"] == pytest.approx(sndr, abs=0.1)


def test_noise_record_short_of_the_filter_fails():
    edges, source = noisy_tone(1, 1e-13)
    cut = source.time < 3e-6
    short = measure.Source(source.time[cut], source.value[cut], source.density, source.tone_v)
    with pytest.raises(MeasureError, match="need the noise record"):
        record_figures(edges, short)


@pytest.mark.parametrize("time, value, density, tone_v, message", [
    ([0.0, 1e-6], [0.0, math.nan], 1e-13, 0.5, "NaN"),
    ([0.0, 0.0], [0.0, 1.0], 1e-13, 0.5, "must rise"),
    ([0.0, 2e-6, 1e-6], [0.0, 1.0, 0.0], 1e-13, 0.5, "must rise"),
    ([0.0], [0.0], 1e-13, 0.5, "two points"),
    ([0.0, 1e-6], [0.0, 1.0], 0.0, 0.5, "density"),
    ([0.0, 1e-6], [0.0, 1.0], 1e-13, -0.5, "tone amplitude"),
])
def test_garbled_noise_record_fails(time, value, density, tone_v, message):
    with pytest.raises(MeasureError, match=message):
        measure.Source(np.array(time), np.array(value), density, tone_v)


def test_waveform_filter_of_a_sine_is_the_cascade_droop():
    time = np.linspace(0, 4e-6, 40001)
    value = np.sin(2 * math.pi * TONE_HZ * time)
    samples = measure.waveform_filtered(time, value, SAMPLE_HZ, RECORD_START, RECORD_POINTS, ORDER)
    droop = np.sinc(TONE_HZ / SAMPLE_HZ) ** ORDER
    delay = ORDER / (2 * SAMPLE_HZ)
    times = RECORD_START + np.arange(RECORD_POINTS) / SAMPLE_HZ
    assert samples == pytest.approx(droop * np.sin(2 * math.pi * TONE_HZ * (times - delay)),
                                    abs=1e-6)


# the record's settling, from the step of its filtered value over one record

def drift(edges, **options):
    return measure.drift_leak(edges, SAMPLE_HZ, RECORD_START, RECORD_POINTS, ORDER, **options)


def test_settled_loop_leaks_nothing():
    edges = events.simulate(SLOPE, DELAY, RECORD_STOP + 1e-8, events.Sine(0.5, TONE_HZ))
    assert drift(edges) < 1e-5


@pytest.mark.parametrize("rate", [-1e3, 1e3])
def test_drift_leak_of_a_ramp_of_offset(rate):
    # an input offset that moves at rate full scales a second, either way
    source = events.Sum((events.Sine(0.5, TONE_HZ), events.Function(lambda t: rate * t)))
    edges = events.simulate(SLOPE, DELAY, RECORD_STOP + 1e-8, source, peak=0.51)
    period = RECORD_POINTS / SAMPLE_HZ
    assert drift(edges) == pytest.approx(abs(rate) * period / (2 * math.pi), rel=0.02)


def test_drift_of_the_source_alone_is_taken_out():
    edges, source = noisy_tone(3, 1e-12, scale=1.0, tone_v=0.5, stop=RECORD_STOP + 3e-8)
    assert drift(edges, source=source, transfer=1.0) < drift(edges) / 10


def test_drift_past_the_record_fails():
    edges = events.simulate(SLOPE, DELAY, RECORD_STOP - 1e-8, events.Sine(0.5, TONE_HZ))
    with pytest.raises(MeasureError, match="need the record"):
        drift(edges)
