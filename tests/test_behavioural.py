import json
import math
from pathlib import Path

import entry_points
import pytest

from arrhythmic_sizer import bench, measure, spice
from arrhythmic_sizer.cells import level_down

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


# a relay loop in asdm1's ports: 1.6 pF, +-40 uA and 4 ns of line give 62.5 MHz; the soft
# comparator spreads each edge over several 200 ps steps, and pwm lags the drivers by 2 kohm
# into the decimator's load
STAND_IN = """.subckt asdm1 vdda vddd vss inp inn pwm pwm_b
bin vss x i = 40u * (v(inp) - v(inn))
bdac {dac} i = 40u * v(dac)
cint x vss 1.6p
bcmp cmp vss v = tanh(100 * v(x))
rsource cmp line_in 50
tdelay line_in vss line_out vss z0=50 td=4n
rload line_out vss 50
edac dac vss line_out vss 2
bdrvp drvp vss v = v(vdda) * (1 + v(dac)) / 2
bdrvn drvn vss v = v(vdda) * (1 - v(dac)) / 2
bpwm pwm_i vss v = v(vddd) * (1 + v(dac)) / 2
bpwmb pwm_bi vss v = v(vddd) * (1 - v(dac)) / 2
rpwm pwm_i pwm 2k
rpwmb pwm_bi pwm_b 2k
rdda vdda vss 3.3k
rddd vddd vss 18k
.ends asdm1
"""


def stand_in_run(folder, name, dac="x vss"):
    deck = getattr(bench, f"{name}_deck")(level_down.LOAD_FF)
    deck = spice.on_schematic(deck, ".options reltol=1e-4", [STAND_IN.format(dac=dac)],
                              {"vdd": 3.3, "vddd": 1.8})
    spice.run(deck, folder, "run")
    (folder / "bench").mkdir()
    (folder / "bench" / "asdm1.json").write_text(json.dumps(
        {"written_by": "arrhythmic_sizer", "predicted": {"tt": {"idle_mhz": {"27": 62.5}}}}))
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}


@pytest.mark.parametrize("name", ["idle", "startup"])
def test_modulator_bench_reads_a_stand_in_of_known_frequency(tmp_path, name):
    environ = stand_in_run(tmp_path, name)
    figures = getattr(bench, f"{name}_post")(tmp_path, environ)
    assert figures["fc_mhz"] == pytest.approx(62.5, rel=0.01)
    assert figures["fc_pair_mhz"] == pytest.approx(62.5, rel=0.01)
    assert figures["fc_error_pct"] < 1
    delay = 1e12 * 2e3 * level_down.LOAD_FF * 1e-15
    assert figures["rise_delay_ps"] == pytest.approx(delay, abs=1)
    assert figures["fall_delay_ps"] == pytest.approx(delay, abs=1)
    assert abs(figures["skew_ps"]) < 0.5
    assert figures["idda_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["tran_points"] > 1000 and figures["analysis_s"] >= 0


def test_latched_stand_in_prints_nan_and_exits_zero(tmp_path, monkeypatch, capsys):
    # the dac's sign reversed, so the kick latches the loop
    environ = stand_in_run(tmp_path, "idle", dac="vss x")
    monkeypatch.chdir(tmp_path)
    for key, value in environ.items():
        monkeypatch.setenv(key, value)
    bench.main(["idle"])
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert printed["fc_mhz"] == "nan" and printed["fc_error_pct"] == "nan"
    assert "fewer than three" in out
