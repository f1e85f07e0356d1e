import json

import numpy as np
import pytest

from arrhythmic_sizer import bench, harmonics, loop


def record(folder, gm_us, hd3=-80.0, points=2000):
    """A vi record: the differential output current of a converter of gm_us."""
    period = 1 / loop.TONE_HZ
    time = np.sort(np.random.default_rng(7).uniform(0, bench.VI_PERIODS * period, points))
    angle = 2 * np.pi * loop.TONE_HZ * time
    a1 = gm_us * 1e-6 * loop.TONE_V
    value = a1 * np.sin(angle) + a1 * 10 ** (hd3 / 20) * np.sin(3 * angle)
    np.savetxt(folder / bench.VI_RECORD, np.column_stack([time, value]))


def predicted(root, values):
    (root / "bench").mkdir(exist_ok=True)
    (root / "bench" / "vi_converter.json").write_text(json.dumps({"g_us": values}))


def environ(folder, corner="tt"):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}


def test_figures_of_a_converter(tmp_path):
    record(tmp_path, 40.0, hd3=-75.0)
    predicted(tmp_path, {"tt": 40.0})
    figures = bench.vi_post(tmp_path, environ(tmp_path))
    assert figures["gm_us"] == pytest.approx(40.0, rel=1e-4)
    assert figures["hd3_dbc"] == pytest.approx(-75.0, abs=0.1)
    assert figures["gm_error_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("gm_us, error", [(44.04, 10.1), (35.96, -10.1), (43.96, 9.9)])
def test_error_against_the_prediction_just_past_and_inside_ten_percent(tmp_path, gm_us, error):
    record(tmp_path, gm_us)
    predicted(tmp_path, {"tt": 40.0, "ss_hot": 30.0})
    assert bench.vi_post(tmp_path, environ(tmp_path))["gm_error_pct"] == pytest.approx(error, abs=0.01)


def test_the_corner_picks_its_own_prediction(tmp_path):
    record(tmp_path, 33.0)
    predicted(tmp_path, {"tt": 40.0, "ss_hot": 30.0})
    figures = bench.vi_post(tmp_path, environ(tmp_path, "ss_hot"))
    assert figures["gm_error_pct"] == pytest.approx(10.0, abs=0.01)


def test_inverted_output_reads_negative(tmp_path):
    record(tmp_path, -40.0)
    predicted(tmp_path, {"tt": 40.0})
    assert bench.vi_post(tmp_path, environ(tmp_path))["gm_us"] < 0


def test_missing_corner_prediction_fails(tmp_path):
    record(tmp_path, 40.0)
    predicted(tmp_path, {"ss_hot": 30.0})
    with pytest.raises(bench.BenchError, match="tt"):
        bench.vi_post(tmp_path, environ(tmp_path))


def test_missing_prediction_file_fails(tmp_path):
    record(tmp_path, 40.0)
    with pytest.raises(bench.BenchError):
        bench.vi_post(tmp_path, environ(tmp_path))


def test_missing_environment_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.vi_post(tmp_path, {})


def test_empty_record_fails(tmp_path):
    (tmp_path / bench.VI_RECORD).write_text("")
    predicted(tmp_path, {"tt": 40.0})
    with pytest.raises(harmonics.HarmonicsError):
        bench.vi_post(tmp_path, environ(tmp_path))


def test_garbled_record_fails(tmp_path):
    (tmp_path / bench.VI_RECORD).write_text("0 1e-6\n1e-9 nonsense\n")
    predicted(tmp_path, {"tt": 40.0})
    with pytest.raises(harmonics.HarmonicsError):
        bench.vi_post(tmp_path, environ(tmp_path))


def test_command_exits_non_zero_on_a_bad_record(tmp_path, monkeypatch, capsys):
    (tmp_path / bench.VI_RECORD).write_text("garbage\n")
    predicted(tmp_path, {"tt": 40.0})
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit) as stop:
        bench.main(["vi"])
    assert stop.value.code != 0
    assert "=" not in capsys.readouterr().out


def test_deck_names_its_generator_and_the_cell():
    deck = bench.vi_deck()
    assert deck.splitlines()[0].startswith("* ") and bench.GENERATOR in deck.splitlines()[0]
    assert " vi_converter\n" in deck and bench.VI_RECORD in deck
