import argparse
from pathlib import Path

import pytest

from arrhythmic_sizer import wiring

CASES = Path(__file__).parent / "cases" / "wiring"


def test_every_capacitor_counts_on_both_its_nets():
    nets = wiring.read_extracted(CASES / "top.spice", "asdm1")
    assert nets["outp"] == pytest.approx(13.0)
    assert nets["xc_dac"] == pytest.approx(2.5)
    assert nets["drvp"] == pytest.approx(1.0)
    assert nets["xg_n1"] == pytest.approx(3.0)
    assert "a" not in nets


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.3fF", 0.3e-15),
                                          ("1p", 1e-12), ("4.7E-14", 4.7e-14)])
def test_spice_numbers(text, farads):
    assert wiring.value_of(text) == pytest.approx(farads)


@pytest.mark.parametrize("name, cell, message", [
    ("nocaps.spice", "asdm1", "holds no capacitor"),
    ("garbled.spice", "asdm1", "not a capacitance"),
    ("top.spice", "level_down", "no subcircuit level_down"),
    ("missing.spice", "asdm1", "unreadable"),
])
def test_an_extraction_that_does_not_read_fails(name, cell, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_extracted(CASES / name, cell)


def test_the_table_reads_back_and_names_its_source(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(wiring.table_text({"asdm1": {"outp": 13.0, "xc_dac": 2.5},
                                       "current_comparator": {"inp": 21.0}}, "a test"))
    assert path.read_text().splitlines()[0].endswith("written by arrhythmic-sizer wiring from a test")
    scopes = wiring.read_table(path)
    assert wiring.inner(scopes, "xc") == {"dac": pytest.approx(2.5e-15)}
    assert wiring.top(scopes, ["outp"]) == {"outp": pytest.approx(13e-15)}
    assert wiring.ports(scopes, "current_comparator", ["inp"]) == {"inp": pytest.approx(21e-15)}
    with pytest.raises(wiring.WiringError, match="no net drvp"):
        wiring.top(scopes, ["outp", "drvp"])
    with pytest.raises(wiring.WiringError, match="no block"):
        wiring.ports(scopes, "level_down", ["pwm"])


@pytest.mark.parametrize("text, message", [
    ("", "not a wiring table"),
    ("# wiring capacitance\n[current_comparator]\ninp 1\n", "no \\[asdm1\\] block"),
    ("# wiring capacitance\n[asdm1]\noutp one\n", "not a number"),
    ("# wiring capacitance\n[asdm1]\noutp 1 2\n", "not a net and a value"),
    ("# wiring capacitance\noutp 1\n[asdm1]\n", "not a net and a value"),
    ("# wiring capacitance\n[asdm1]\noutp -1\n", "not a capacitance"),
])
def test_a_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_table(path)


def test_the_command_writes_the_top_and_the_comparator_ports(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "asdm1.spice").write_text((CASES / "top.spice").read_text())
    (folder / "current_comparator.spice").write_text((CASES / "comparator.spice").read_text())
    out = tmp_path / "wiring.txt"
    wiring.run(argparse.Namespace(extracted=folder, out=out))
    scopes = wiring.read_table(out)
    assert scopes["asdm1"]["outp"] == pytest.approx(13.0)
    assert scopes["current_comparator"]["inp"] == pytest.approx(21.0)
    assert scopes["current_comparator"]["sump"] == 0.0
    assert "dac" not in scopes["current_comparator"]
    assert "net_100_27_296_11" not in scopes["asdm1"] and "xg_n1" in scopes["asdm1"]
    assert "signoff extract" in out.read_text().splitlines()[0]


def test_the_command_fails_without_the_extraction(tmp_path):
    with pytest.raises(SystemExit, match="unreadable"):
        wiring.run(argparse.Namespace(extracted=tmp_path, out=tmp_path / "wiring.txt"))


def test_the_projects_own_extraction_is_refused(tmp_path):
    path = tmp_path / "asdm1.spice"
    path.write_text("* asdm1, extracted by the project\n* asdm1\n"
                    + (CASES / "top.spice").read_text())
    with pytest.raises(wiring.WiringError, match="project's own extraction"):
        wiring.read_extracted(path, "asdm1")
    assert wiring.read_extracted(CASES / "top.spice", "asdm1")
