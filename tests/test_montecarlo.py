import math

import pytest

from arrhythmic_sizer import montecarlo


def signoff_folder(tmp_path, samples, name="run"):
    """A sign-off folder with a post.log for each mismatch sample, and a corner run beside them."""
    base = tmp_path / name / "spec" / "idle"
    (base / "tt_temp_27").mkdir(parents=True)
    (base / "tt_temp_27" / "post.log").write_text("fc_mhz = 63\n")
    for number, text in samples.items():
        (base / f"tt_sample_{number}").mkdir()
        (base / f"tt_sample_{number}" / "post.log").write_text(text)
    return tmp_path / name


def test_samples_are_read_by_number_and_corner_runs_left_out(tmp_path):
    folder = signoff_folder(tmp_path, {1: "fc_mhz = 64\nskew_ps = 2\n", 2: "fc_mhz = 62.5\n"})
    assert montecarlo.samples(folder) == {1: 64.0, 2: 62.5}


def test_a_stopped_sample_reads_nan(tmp_path):
    folder = signoff_folder(tmp_path, {1: "* fewer than three edges\nfc_mhz = nan\n"})
    assert math.isnan(montecarlo.samples(folder)[1])


@pytest.mark.parametrize("samples, message", [
    ({}, "no mismatch samples"),
    ({1: "skew_ps = 2\n"}, "0 fc_mhz lines"),
    ({1: "fc_mhz = 60\nfc_mhz = 61\n"}, "2 fc_mhz lines"),
    ({1: "fc_mhz = fast\n"}, "not a number"),
])
def test_a_folder_without_readable_samples_fails(tmp_path, samples, message):
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.samples(signoff_folder(tmp_path, samples))


def test_a_sample_without_its_log_fails(tmp_path):
    folder = signoff_folder(tmp_path, {1: "fc_mhz = 60\n"})
    (folder / "spec" / "idle" / "tt_sample_2").mkdir()
    with pytest.raises(montecarlo.MonteCarloError, match="unreadable"):
        montecarlo.samples(folder)


def test_mean_and_sample_sigma():
    figures = montecarlo.statistics({1: 60.0, 2: 62.0, 3: 64.0}, (40.0, 100.0))
    assert figures["mean"] == pytest.approx(62.0)
    assert figures["sigma"] == pytest.approx(2.0)


@pytest.mark.parametrize("values, worst", [({1: 45.0, 2: 85.0}, 1), ({1: 85.0, 2: 45.0}, 2),
                                           ({1: 41.0, 2: 98.0}, 2), ({1: 98.0, 2: 41.0}, 1)])
def test_the_worst_sample_is_nearest_either_edge_in_both_orders(values, worst):
    assert montecarlo.statistics(values, (40.0, 100.0))["worst"][0] == worst


def test_a_stopped_sample_is_the_worst_and_is_listed():
    figures = montecarlo.statistics({1: 60.0, 2: math.nan, 3: 64.0}, (40.0, 100.0))
    assert figures["worst"][0] == 2 and figures["stopped"] == [2]
    assert figures["mean"] == pytest.approx(62.0)


def test_fewer_than_two_frequencies_fail():
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.statistics({1: 60.0, 2: math.nan}, (40.0, 100.0))


def test_the_report_names_both_runs(tmp_path):
    long_run = signoff_folder(tmp_path, {k: f"fc_mhz = {60 + k % 3}\n" for k in range(1, 11)}, "long")
    signoff = signoff_folder(tmp_path, {k: f"fc_mhz = {61 + k % 2}\n" for k in range(1, 5)}, "short")
    out = tmp_path / "report.md"
    montecarlo.main([str(long_run), str(signoff), "--signoff-label", "run X", "--out", str(out)])
    text = out.read_text()
    assert text.startswith("<!-- written by arrhythmic_sizer.montecarlo")
    assert "| make monte-carlo | 10 |" in text and "| sign-off | 4 |" in text and "run X" in text
