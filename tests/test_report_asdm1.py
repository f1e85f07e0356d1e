import pytest

from arrhythmic_sizer import report

NETLIST = """* The cells of bench idle
.subckt level_down vddd vss drvp drvn pwm pwm_b
X0 pwm_b drvp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends level_down
.subckt asdm1 vdda vddd vss inp inn pwm pwm_b
X0 a b c vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X1 a b c vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X3 a b vss sky130_fd_pr__res_high_po_1p41 l=19.52
X4 a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw0 a b 1e-15
.ends asdm1
"""


def test_mosfets_of_the_top_cell_dummies_included(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert report.mosfets(path) == 3
    assert report.mosfets(path, "level_down") == 1


def test_a_netlist_without_the_cell_or_unreadable_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("asdm1", "other"))
    with pytest.raises(report.ReportError, match="no subcircuit asdm1"):
        report.mosfets(path)
    with pytest.raises(report.ReportError, match="unreadable"):
        report.mosfets(tmp_path / "none.spice")


CI_LOG = """ci: make all took 753 s wall
tests: 190 s wall
SIGNOFF OPEN asdm1 (not signed off): 6 passed
sign-off: 807 s wall
sign-off: CPU time from the shell's times, user then system, of this shell and then of signoff run with every process it started and waited for:
0m0.000000s 0m0.000000s
62m33.220000s 1m18.120000s
ci: make check took 999 s wall
ci: CPU time of every process started, user and system: 87.3 min, which projects to 43.7 min of wall time on 2 cores
"""


def test_ci_times_are_read_from_what_ci_printed(tmp_path):
    path = tmp_path / "ci.log"
    path.write_text(CI_LOG)
    times = report.ci_times(path)
    assert times["build_s"] == 753 and times["tests_s"] == 190 and times["signoff_s"] == 807
    assert times["signoff_user_min"] == pytest.approx(62 + 33.22 / 60)
    assert times["signoff_system_min"] == pytest.approx(1 + 18.12 / 60)
    assert times["all_cpu_min"] == pytest.approx(87.3) and times["two_core_min"] == 43.7


@pytest.mark.parametrize("cut, message", [
    ("tests: 190 s wall\n", "no tests_s"),
    ("62m33.220000s 1m18.120000s\n", "do not read"),
    ("ci: CPU time of every process started, user and system: 87.3 min, which projects to 43.7 "
     "min of wall time on 2 cores\n", "no all_cpu_min"),
])
def test_a_ci_log_that_lacks_a_time_fails(tmp_path, cut, message):
    path = tmp_path / "ci.log"
    path.write_text(CI_LOG.replace(cut, ""))
    with pytest.raises(report.ReportError, match=message):
        report.ci_times(path)
    with pytest.raises(report.ReportError, match="unreadable"):
        report.ci_times(tmp_path / "none.log")


# the tone table

def tone_folder(root, folder, **changes):
    figures = {name: 1.0 for name in report.TONE_FIGURES}
    figures.update({"tone_dbfs": -6.05, "sndr_db": 60.0, "sfdr_dbc": 66.0, "full_scale_v": 0.99,
                    "skew_ps": 3.0})
    figures.update(changes)
    path = root / "spec" / "tone" / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text("tran_points = 32000\n")
    (path / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()
                                           if name != "tran_points"))


def tone_signoff(root, worst=None, **changes):
    for folder in ["tt", "ss_hot", "ff_cold"] + [f"tt_sample_{k}" for k in range(1, 7)]:
        tone_folder(root, folder, **(changes if folder == worst else {}))


CORNERS = ["tt", "ss_hot", "ff_cold"]


def bench_predictions(root):
    (root / "bench").mkdir(exist_ok=True)
    (root / "bench" / "asdm1.json").write_text('{"predicted": {"tt": {"full_scale_v": 0.9929}}}')


@pytest.mark.parametrize("worst", ["ss_hot", "tt_sample_4"])
def test_tone_section_names_the_least_sfdr_and_sndr(tmp_path, worst):
    tone_signoff(tmp_path, worst, sfdr_dbc=61.5, sndr_db=57.25)
    bench_predictions(tmp_path)
    section = report.tone_section(tmp_path, CORNERS, "at commit abc", tmp_path)
    text = "\n".join(section["lines"])
    where = worst.replace("tt_sample_", "tt, sample ")
    assert f"The least SFDR is 61.5 dBc at {where}" in text
    assert f"least SNDR 57.2 dB at {where}" in text
    assert text.count("| tt, sample ") == 6 and "at commit abc" in text


def test_tone_section_without_a_figure_fails(tmp_path):
    tone_signoff(tmp_path)
    bench_predictions(tmp_path)
    post = tmp_path / "spec" / "tone" / "tt_sample_3" / "post.log"
    post.write_text(post.read_text().replace("hd3_driver_dbc", "hd3_other_dbc"))
    with pytest.raises(report.ReportError, match="tt_sample_3 printed no hd3_driver_dbc"):
        report.tone_section(tmp_path, CORNERS, "", tmp_path)


def test_tone_section_without_a_sample_fails(tmp_path):
    tone_signoff(tmp_path)
    bench_predictions(tmp_path)
    for path in (tmp_path / "spec" / "tone" / "tt_sample_6").iterdir():
        path.unlink()
    with pytest.raises(report.ReportError, match="unreadable"):
        report.tone_section(tmp_path, CORNERS, "", tmp_path)


def test_tone_section_reads_the_extra_points_by_their_names(tmp_path):
    tone_signoff(tmp_path)
    bench_predictions(tmp_path)
    tone_folder(tmp_path, "tt_temp_125", sfdr_dbc=60.5)
    crossing = tmp_path / "spec" / "tone_crossing"
    crossing.mkdir(parents=True)
    (tmp_path / "spec" / "tone" / "tt_temp_125").rename(crossing / "ss_hot")
    (crossing / "ss_hot" / "post.log").rename(crossing / "ss_hot" / "command.log")
    tone_folder(tmp_path, "tt_temp_-40", sndr_db=56.0)
    extra = [("tt, -40 C", "tone/tt_temp_-40", "post.log"),
             ("crossing", "tone_crossing/ss_hot", "command.log")]
    section = report.tone_section(tmp_path, CORNERS, "", tmp_path, extra)
    text = "\n".join(section["lines"])
    assert "| tt, -40 C | " in text and "| crossing | " in text
    assert "The least SFDR is 60.5 dBc at crossing and the least SNDR 56.0 dB at tt, -40 C" in text


@pytest.mark.parametrize("extra, message", [
    (("tt, 125 C", "tone/tt_temp_125", "post.log"), "tt_temp_125/run.log: unreadable"),
    (("crossing", "tone/tt", "command.log"), "command.log: unreadable"),
])
def test_tone_section_without_an_extra_run_or_its_log_fails(tmp_path, extra, message):
    tone_signoff(tmp_path)
    bench_predictions(tmp_path)
    with pytest.raises(report.ReportError, match=message):
        report.tone_section(tmp_path, CORNERS, "", tmp_path, [extra])
