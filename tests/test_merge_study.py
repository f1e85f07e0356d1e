import pytest

from arrhythmic_sizer import extraction, merge_study
from entry_points import ROOT

FLAT = ROOT / "tests" / "cases" / "extraction" / "small_flat.spice"


def group():
    return merge_study.group_of(extraction.read_flat(FLAT), "in", 3)


# the mismatch deck

def test_the_deck_holds_fingers_merged_and_merged_without_mult():
    deck = merge_study.deck(".param MC_MM_SWITCH=1", group(), samples=2)
    lines = deck.splitlines()
    assert lines[0].endswith(merge_study.GENERATOR)
    assert ".option seed=1" in lines
    assert sum(line.startswith("xf1_") for line in lines) == 3
    merged = next(line for line in lines if line.startswith("xm1 "))
    unscaled = next(line for line in lines if line.startswith("xu1 "))
    assert " m=3 " in merged and " mult=3 " in merged
    assert " m=3 " in unscaled and "mult" not in unscaled
    assert "print i(vf1)" in lines and "print i(vu0)" in lines


def test_the_group_is_picked_by_its_gate_and_count():
    assert [f.name for f in group()] == ["X0", "X1", "X2"]
    with pytest.raises(merge_study.StudyError, match="0 groups"):
        merge_study.group_of(extraction.read_flat(FLAT), "in", 2)


def test_the_mismatch_switch_is_turned_on_once():
    header = ".lib x\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1"
    assert ".param MC_MM_SWITCH=1\n" in merge_study.mismatch_header(header)
    with pytest.raises(merge_study.StudyError):
        merge_study.mismatch_header(".lib x\n.param mismatch_factor=1")


# reading the currents

def log(samples=3, edit=None):
    lines = []
    for copy in range(samples):
        for kind, value in (("f", 1e-5 + copy * 1e-7), ("m", 1e-5 + copy * 1.1e-7),
                            ("u", 1e-5 + copy * 4e-7)):
            lines.append(f"i(v{kind}{copy}) = {value:.6e}")
    text = "\n".join(lines) + "\n"
    return edit(text) if edit else text


def test_the_currents_of_every_copy_are_read():
    currents = merge_study.read_currents(log(), 3)
    assert currents["fingers"][2] == pytest.approx(1.02e-5)
    assert currents["unscaled"][1] == pytest.approx(1.04e-5)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("i(vm1) = ", "i(vm1) = garbled"),
    lambda t: t.replace("i(vu2)", "i(vx2)"),
    lambda t: t + "i(vf0) = 1e-5\n",
    lambda t: t.replace("i(vf1) = 1.010000e-05", "i(vf1) = nan"),
    lambda t: "",
])
def test_a_missing_repeated_or_garbled_current_fails(edit):
    with pytest.raises(merge_study.StudyError):
        merge_study.read_currents(log(edit=edit), 3)


def currents(ratio):
    fingers = [1.0, 2.0, 3.0]
    return {"fingers": fingers, "merged": [2 + ratio * (v - 2) for v in fingers],
            "unscaled": [2 + 4 * (v - 2) for v in fingers]}


@pytest.mark.parametrize("ratio, within", [(1.149, True), (1.151, False), (0.851, True),
                                           (0.849, False)])
def test_the_merged_sigma_is_held_within_fifteen_percent_either_way(ratio, within):
    figures = merge_study.compare({k: [1e-6 * v for v in values]
                                   for k, values in currents(ratio).items()})
    assert figures["merged_ratio"] == pytest.approx(ratio)
    assert figures["unscaled_ratio"] == pytest.approx(4.0)
    assert figures["within"] is within


def test_fingers_without_mismatch_fail():
    with pytest.raises(merge_study.StudyError, match="no mismatch"):
        merge_study.compare({k: [1e-5] * 3 for k in merge_study.KINDS})


# the idle and tone runs on both extractions

def runs(**changes):
    figures = {("idle", "tt_temp_27"): {"fc_mhz": 60.0, "idda_ma": 0.85, "skew_ps": 9.0},
               ("tone", "tt"): {"skew_ps": 9.0, "sndr_db": 65.0, "sfdr_dbc": 74.0}}
    for key, value in changes.items():
        bench, name = key.split("__")
        point = "tt_temp_27" if bench == "idle" else "tt"
        figures[(bench, point)][name] = value
    return figures


@pytest.mark.parametrize("change, within", [
    ({"idle__fc_mhz": 60.0 * 1.00199}, True), ({"idle__fc_mhz": 60.0 * 1.00201}, False),
    ({"idle__fc_mhz": 60.0 * 0.99801}, True), ({"idle__fc_mhz": 60.0 * 0.99799}, False),
    ({"idle__idda_ma": 0.85 * 1.00499}, True), ({"idle__idda_ma": 0.85 * 0.99499}, False),
    ({"idle__skew_ps": 9.99}, True), ({"idle__skew_ps": 7.99}, False),
    ({"tone__skew_ps": 8.01}, True), ({"tone__skew_ps": 10.01}, False),
    ({"tone__sndr_db": 65.49}, True), ({"tone__sndr_db": 64.49}, False),
    ({"tone__sfdr_dbc": 73.51}, True), ({"tone__sfdr_dbc": 74.51}, False),
])
def test_each_figure_is_held_just_inside_and_just_past_its_tolerance(change, within):
    rows = merge_study.agreement(runs(), runs(**change))
    assert all(row["within"] for row in rows) is within
    swapped = merge_study.agreement(runs(**change), runs())
    assert all(row["within"] for row in swapped) is within


def test_a_figure_that_a_run_did_not_print_fails():
    merged = runs()
    del merged[("tone", "tt")]["sfdr_dbc"]
    with pytest.raises(merge_study.StudyError, match="sfdr_dbc"):
        merge_study.agreement(runs(), merged)


def test_printed_figures_come_from_the_deck_and_the_post(tmp_path):
    (tmp_path / "run.log").write_text("tran_points = 2772\nsome other line\n")
    (tmp_path / "post.log").write_text("fc_mhz = 59.94\n")
    assert merge_study.printed(tmp_path) == {"tran_points": 2772, "fc_mhz": 59.94}


@pytest.mark.parametrize("post", ["fc_mhz = garbled\n", "fc_mhz = nan\n", None])
def test_a_garbled_or_missing_log_fails(tmp_path, post):
    (tmp_path / "run.log").write_text("tran_points = 2772\n")
    if post is not None:
        (tmp_path / "post.log").write_text(post)
    with pytest.raises(merge_study.StudyError):
        merge_study.printed(tmp_path)


# both extractions in one run

def test_the_side_deck_renames_the_reference_and_loads_both_copies():
    reference = ".subckt asdm1 vdda vddd vss inp inn pwm pwm_b\n.ends\n"
    merged = ".subckt asdm1 vdda vddd vss inp inn pwm pwm_b\n.ends\n"
    deck = merge_study.side_deck("* models", reference, merged)
    assert ".subckt asdm1_fingers vdda" in deck and deck.count(".subckt asdm1 ") == 1
    assert "xf vddaf vdddf 0 inp inn pwmf pwmbf asdm1_fingers" in deck
    assert "xm vddam vdddm 0 inp inn pwmm pwmbm asdm1" in deck
    assert "cm pwmm 0 15.3f" in deck and "wrdata side.txt v(pwmf) v(pwmm)" in deck
    with pytest.raises(merge_study.StudyError):
        merge_study.side_deck("* models", ".subckt other a\n.ends\n", merged)


def square(shift_s=0.0, periods=6):
    import numpy as np
    time = np.linspace(0, periods * 16e-9, periods * 1600 + 1)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * (time - shift_s) / 16e-9 + 0.1)


def test_a_phase_offset_is_printed_and_a_changed_interval_is_caught():
    import numpy as np
    time, a = square()
    _, b = square(0.5e-12)
    figures = merge_study.side_figures(time, a, b)
    assert figures["edges"] == 12
    assert figures["edge_offset_ps"] == pytest.approx(0.5, abs=0.05)
    assert figures["interval_difference_ps"] == pytest.approx(0.0, abs=0.05)
    # one half period 2 ps longer in the merged copy, and the other way round
    later = np.where(time > 50e-9, time - 2e-12, time)
    c = np.interp(later, time, b)
    for first, second in ((a, c), (c, a)):
        assert merge_study.side_figures(time, first, second)["interval_difference_ps"] == \
            pytest.approx(2.0, abs=0.1)


def test_unequal_or_too_few_edges_fail():
    time, a = square()
    _, b = square(periods=6)
    with pytest.raises(merge_study.StudyError, match="as many"):
        merge_study.side_figures(time, a, b * 0 + 0.1)
    time, a = square(periods=4)
    with pytest.raises(merge_study.StudyError, match="at least 10"):
        merge_study.side_figures(time, a, a)
