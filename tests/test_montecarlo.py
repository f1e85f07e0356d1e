import math

import pytest

from arrhythmic_sizer import montecarlo


def values_csv(tmp_path, rows, name="values.csv"):
    path = tmp_path / name
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},MHz,layout" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_samples_are_read_by_number_and_other_rows_left_out(tmp_path):
    path = values_csv(tmp_path, [("idle_frequency", "tt temp=27", 63.0),
                                 ("idle_frequency_sigma", "tt sample 2", 62.0),
                                 ("idle_frequency_sigma", "tt sample 1", 64.0)])
    assert montecarlo.samples(path) == {1: 64.0, 2: 62.0}


@pytest.mark.parametrize("rows, message", [
    ([("idle_frequency", "tt", 63.0)], "no samples"),
    ([("idle_frequency_sigma", "tt", 63.0)], "not a sample"),
    ([("idle_frequency_sigma", "tt sample 1", "fast")], "not a number"),
])
def test_a_file_without_readable_samples_fails(tmp_path, rows, message):
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.samples(values_csv(tmp_path, rows))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="unreadable"):
        montecarlo.samples(tmp_path / "none.csv")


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
    long_run = values_csv(tmp_path, [("idle_frequency_sigma", f"tt sample {k}", 60 + k % 3)
                                     for k in range(1, 11)], "long.csv")
    signoff = values_csv(tmp_path, [("idle_frequency_sigma", f"tt sample {k}", 61 + k % 2)
                                    for k in range(1, 5)], "short.csv")
    out = tmp_path / "report.md"
    montecarlo.main([str(long_run), str(signoff), "--signoff-label", "run X", "--out", str(out)])
    text = out.read_text()
    assert text.startswith("<!-- written by arrhythmic_sizer.montecarlo")
    assert "| make monte-carlo | 10 |" in text and "| sign-off | 4 |" in text and "run X" in text
