import math
from pathlib import Path

import entry_points
import numpy as np
import pytest

from arrhythmic_sizer import harmonics
from entry_points import parse
from arrhythmic_sizer.harmonics import HarmonicsError, figures, fit, read_wrdata

CASES = Path(__file__).parent / "cases" / "harmonics"
F0 = 312.5e3
PEAK = 20e-6


def waveform(time, levels, phase=0.0):
    angle = 2 * np.pi * F0 * time
    value = 1e-6 + PEAK * np.sin(angle + phase)
    for order, dbc in levels.items():
        value = value + PEAK * 10 ** (dbc / 20) * np.sin(order * angle + 0.7 * order)
    return value


def record(levels, phase=0.0, periods=3, points=3000, seed=1, lead=True):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, points)
    time = np.concatenate([[0.0], np.cumsum(steps)]) * periods / F0 / steps.sum()
    value = waveform(time, levels, phase) + rng.normal(0, 1e-11, time.size)

    # a distorted first period that the fit must leave out
    if lead:
        first = time < 1 / F0
        value[first] += 3e-6 * np.sin(6 * np.pi * F0 * time[first])
    return time, value


def write(path, time, *values):
    columns = []
    for value in values:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="% .15e")
    return path


def run(*args, signoff=None):
    return entry_points.run("harmonics", *args, folder=signoff)


# read-back of known spurs

def test_read_back_uneven():
    result = fit(*record({3: -70, 5: -80}), F0, 2)
    assert result.hd_dbc(3) == pytest.approx(-70, abs=0.1)
    assert result.hd_dbc(5) == pytest.approx(-80, abs=0.1)
    assert all(result.hd_dbc(order) < -110 for order in (2, 4, 6, 7))
    assert result.fundamental == pytest.approx(PEAK, rel=1e-6)
    assert result.dc == pytest.approx(1e-6, rel=1e-4)


def test_against_fft():
    samples = 4096
    time = np.arange(samples) * 2 / F0 / samples
    spectrum = np.abs(np.fft.rfft(waveform(time, {3: -70, 5: -80}))) * 2 / samples
    result = fit(*record({3: -70, 5: -80}), F0, 2)
    for order in (3, 5):
        reference = 20 * math.log10(spectrum[2 * order] / spectrum[2])
        assert result.hd_dbc(order) == pytest.approx(reference, abs=0.01)


def test_close_levels_told_apart():
    upper = fit(*record({3: -69.9}), F0, 2).hd_dbc(3)
    lower = fit(*record({3: -70.1}), F0, 2).hd_dbc(3)
    assert upper > lower
    assert upper - lower == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("levels, order", [
    ({3: -75, 5: -85}, 3),
    ({3: -85, 5: -75}, 5),
])
def test_worst(levels, order):
    worst = fit(*record(levels), F0, 2).worst()
    assert worst[0] == order
    assert worst[1] == pytest.approx(-75, abs=0.1)


# limits of the record

def sparse(inside, periods=2):
    rng = np.random.default_rng(3)
    start, end = 1 / F0, (1 + periods) / F0
    lead = np.linspace(0, start, 40, endpoint=False)
    window = np.sort(start + (end - start) * rng.uniform(0.01, 0.99, inside - 1))
    time = np.concatenate([lead, window, [end]])
    return time, waveform(time, {3: -70})


def test_points_per_period_met():
    result = fit(*sparse(8 * 7 * 2), F0, 2)
    assert result.hd_dbc(3) == pytest.approx(-70, abs=0.01)


def test_points_per_period_missed():
    with pytest.raises(HarmonicsError, match="at least 112 needed"):
        fit(*sparse(8 * 7 * 2 - 1), F0, 2)


def test_record_of_exact_length():
    time, value = record({3: -70}, periods=2, lead=False)
    assert fit(time, value, F0, 2).hd_dbc(3) == pytest.approx(-70, abs=0.1)


def test_record_too_short():
    time, value = record({3: -70}, periods=2)
    with pytest.raises(HarmonicsError, match="shorter than 2 periods"):
        fit(time * (1 - 1e-4), value, F0, 2)


def test_time_backwards():
    time, value = record({})
    time[2000], time[2001] = time[2001], time[2000]
    with pytest.raises(HarmonicsError, match="backwards at point 2001"):
        fit(time, value, F0, 2)


def test_nan():
    time, value = record({})
    value[2500] = np.nan
    with pytest.raises(HarmonicsError, match="NaN"):
        fit(time, value, F0, 2)


def test_repeated_time_points():
    time = np.repeat(np.linspace(0, 3 / F0, 10), 40)
    with pytest.raises(HarmonicsError, match="resolve"):
        fit(time, waveform(time, {}), F0, 2)


def test_fundamental_just_present():
    time, value = record({}, seed=2)
    value = 1e-3 + 2.2e-6 * 1e-3 * np.sin(2 * np.pi * F0 * time)
    assert fit(time, value, F0, 2).fundamental == pytest.approx(2.2e-9, rel=1e-6)


@pytest.mark.parametrize("amplitude", [0.0, 0.9e-9])
def test_fundamental_missing(amplitude):
    time, _ = record({}, seed=2)
    value = 1e-3 + amplitude * np.sin(2 * np.pi * F0 * time) + 1e-7 * np.sin(6 * np.pi * F0 * time)
    with pytest.raises(HarmonicsError, match="no fundamental"):
        fit(time, value, F0, 2)


# sense of the transconductance

@pytest.mark.parametrize("degrees, scale, sign", [
    (0, 1, 1), (180, 1, -1), (0, -2, -1), (180, -2, 1),
    (44, 1, 1), (-44, 1, 1), (136, 1, -1), (-136, 1, -1),
])
def test_sense(degrees, scale, sign):
    harmonics = fit(*record({3: -70}, phase=math.radians(degrees)), F0, 2)
    gm_us = figures(harmonics, 0.5, scale)["gm_us"]
    assert gm_us == pytest.approx(sign * abs(scale) * 40, rel=1e-6)


@pytest.mark.parametrize("degrees", [46, -46, 134, -134, 90])
def test_sense_undefined(degrees):
    harmonics = fit(*record({3: -70}, phase=math.radians(degrees)), F0, 2)
    with pytest.raises(HarmonicsError, match="degrees from the input"):
        figures(harmonics, 0.5)


# files and command line

def test_command(tmp_path):
    time, value = record({3: -75, 5: -85})
    write(tmp_path / "vi.txt", time, value)
    done = run("--file", "vi.txt", "--f0", "312.5e3", "--periods", "2", "--amplitude", "0.5",
               "--scale", "-2", signoff=tmp_path)
    assert done.returncode == 0, done.stderr
    printed = parse(done.stdout)
    assert printed["hd3_dbc"] == pytest.approx(-75, abs=0.1)
    assert printed["hd5_dbc"] == pytest.approx(-85, abs=0.1)
    assert printed["worst_hd_order"] == 3
    assert printed["gm_us"] == pytest.approx(-80, rel=1e-4)


def test_command_inverted_second_vector(tmp_path):
    time, value = record({})
    path = write(tmp_path / "two.txt", time, np.zeros_like(value), -value)
    done = run("--file", str(path), "--f0", "312.5e3", "--periods", "2", "--amplitude", "0.5",
               "--vector", "2")
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout)["gm_us"] == pytest.approx(-40, rel=1e-4)


@pytest.mark.parametrize("case, message", [
    ("empty", "no data"),
    ("truncated", "line 5: 1 fields, expected 2"),
    ("non_numeric", "line 4: not a number"),
    ("odd_columns", "3 columns"),
    ("time_columns_differ", "time columns differ"),
])
def test_bad_file(case, message):
    with pytest.raises(HarmonicsError, match=message):
        read_wrdata(CASES / f"{case}.txt")


def test_missing_file(tmp_path):
    with pytest.raises(HarmonicsError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("case, message", [
    ("nan", "NaN"),
    ("non_monotonic", "backwards at point 3"),
])
def test_bad_values_in_file(case, message):
    with pytest.raises(HarmonicsError, match=message):
        fit(*read_wrdata(CASES / f"{case}.txt"), F0, 2)


def bad_records(directory):
    time, value = record({})
    early = time < 1.9 / F0
    return {
        "short": (write(directory / "short.txt", time[early], value[early]), "shorter than"),
        "sparse": (write(directory / "sparse.txt", *sparse(111)), "at least 112"),
        "flat": (write(directory / "flat.txt", time, np.full_like(value, 1e-6)), "no fundamental"),
        "missing": (directory / "absent.txt", "cannot read"),
        "empty": (CASES / "empty.txt", "no data"),
        "truncated": (CASES / "truncated.txt", "line 5"),
        "non_numeric": (CASES / "non_numeric.txt", "line 4"),
        "nan": (CASES / "nan.txt", "NaN"),
        "non_monotonic": (CASES / "non_monotonic.txt", "backwards"),
        "odd_columns": (CASES / "odd_columns.txt", "3 columns"),
        "time_columns_differ": (CASES / "time_columns_differ.txt", "time columns differ"),
    }


def test_command_refuses(tmp_path):
    for case, (path, message) in bad_records(tmp_path).items():
        done = run("--file", str(path), "--f0", "312.5e3", "--periods", "2", "--amplitude", "0.5")
        assert done.returncode != 0, case
        assert done.stdout == "", case
        assert done.stderr.startswith(f"harmonics: {path}: "), case
        assert message in done.stderr, case


def test_command_refuses_quadrature(tmp_path):
    write(tmp_path / "quadrature.txt", *record({}, phase=math.pi / 2))
    done = run("--file", "quadrature.txt", "--f0", "312.5e3", "--periods", "2",
               "--amplitude", "0.5", signoff=tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "degrees from the input" in done.stderr


# static transfer curves

def cubic_curve(c3, c1=40e-6):
    level = np.linspace(-0.6, 0.6, 601)
    return level, c1 * level + c3 * level ** 3


@pytest.mark.parametrize("c3", [-40e-6 * 0.004, 40e-6 * 0.004])
def test_static_cubic_against_the_closed_form_in_either_sense(c3):
    level, value = cubic_curve(c3)
    amplitude, c1 = 0.5, 40e-6
    fitted = harmonics.static(level, value, amplitude)
    b1 = c1 * amplitude + 3 * c3 * amplitude ** 3 / 4
    b3 = -c3 * amplitude ** 3 / 4
    assert harmonics.signed_ratio(fitted, 3) == pytest.approx(b3 / b1, rel=1e-4)
    assert fitted.hd_dbc(3) == pytest.approx(20 * np.log10(abs(b3 / b1)), abs=0.01)


def test_static_curve_that_does_not_cover_the_amplitude_fails():
    level, value = cubic_curve(1e-7)
    with pytest.raises(harmonics.HarmonicsError, match="cover"):
        harmonics.static(level, value, 0.61)
    assert harmonics.static(level, value, 0.6).fundamental > 0


def test_static_curve_that_does_not_rise_fails():
    level, value = cubic_curve(1e-7)
    with pytest.raises(harmonics.HarmonicsError, match="rise"):
        harmonics.static(level[::-1], value[::-1], 0.5)


def test_static_curve_with_nan_fails():
    level, value = cubic_curve(1e-7)
    value[300] = np.nan
    with pytest.raises(harmonics.HarmonicsError, match="NaN"):
        harmonics.static(level, value, 0.5)
