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
