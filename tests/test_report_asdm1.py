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
