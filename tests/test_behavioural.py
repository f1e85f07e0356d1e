import math
from pathlib import Path

import entry_points
import pytest

from arrhythmic_sizer import measure, spice

CASES = Path(__file__).parent / "cases" / "measure"


def relay_loop(folder, delay="4n", level="0"):
    deck = (CASES / "relay_loop.sp").read_text()
    for name, value in (("td", delay), ("input", level)):
        line = next(line for line in deck.splitlines() if line.startswith(f".param {name}="))
        deck = deck.replace(line, f".param {name}={value}")
    spice.run(deck, folder, "relay_loop")
    return folder / "relay_loop.txt"


def frequency(folder, *args):
    done = entry_points.run("measure", "frequency", "--file", "relay_loop.txt", "--start", "0.5e-6",
                            *args, folder=folder)
    assert done.returncode == 0, done.stderr
    return entry_points.parse(done.stdout), done.stdout


def test_loop_of_known_delay_runs_at_a_quarter_of_its_inverse(tmp_path):
    relay_loop(tmp_path)
    figures, _ = frequency(tmp_path, "--predicted-mhz", "62.5")
    assert figures["fc_mhz"] == pytest.approx(62.5, rel=0.01)
    assert figures["fc_error_pct"] < 1


def test_loop_at_four_times_the_delay_gives_a_failing_figure(tmp_path):
    relay_loop(tmp_path, delay="16n")
    figures, _ = frequency(tmp_path, "--predicted-mhz", "62.5")
    assert figures["fc_mhz"] == pytest.approx(62.5 / 4, rel=0.01)
    assert figures["fc_mhz"] < 40 and figures["fc_error_pct"] > 15


def test_stopped_loop_prints_nan_with_its_reason(tmp_path):
    relay_loop(tmp_path, level="1.5")
    figures, stdout = frequency(tmp_path, "--predicted-mhz", "62.5")
    assert math.isnan(figures["fc_mhz"]) and math.isnan(figures["fc_error_pct"])
    assert "fewer than three" in stdout


@pytest.mark.parametrize("level, high", [("0.3", True), ("-0.3", False)])
def test_sense_of_the_pwm(tmp_path, level, high):
    time, values = measure.read_record(relay_loop(tmp_path, level=level))
    duty = measure.duty(measure.crossings(time, values[:, 0]), 0.5e-6, 1.5e-6)
    assert (duty > 0.5) is high
    assert duty == pytest.approx((1 + float(level)) / 2, abs=0.002)


def test_trrandom_density_is_the_noise_it_was_sized_for(tmp_path):
    deck = (CASES / "trrandom.sp").read_text()
    density, step = 100e-9 ** 2, 20e-9
    assert ".param en=100n" in deck and ".param step=20n" in deck
    assert measure.trrandom_sigma(density, step) == pytest.approx(0.5e-3)
    spice.run(deck, tmp_path, "trrandom")
    time, values = measure.read_record(tmp_path / "trrandom.txt")
    read = measure.band_density(time, values[:, 0], 1e6, 50e6)
    assert read == pytest.approx(density, rel=0.1)
