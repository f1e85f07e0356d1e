import pytest

from arrhythmic_sizer import extraction
from entry_points import ROOT

CASES = ROOT / "tests" / "cases" / "extraction"
FLAT = CASES / "small_flat.spice"


def merged_text(path=FLAT):
    flat = extraction.read_flat(path)
    merged = extraction.merge(flat)
    ports = extraction.schematic_ports(CASES / "small.spice", "small")
    return flat, merged, extraction.netlist_text(flat, merged, "small", ports, path.name)


def instance(text, name):
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    fields = line.split()
    return fields[1:6], {k: float(v) for k, _, v in (f.partition("=") for f in fields if "=" in f)}


# the merge

def test_parallel_fingers_in_either_orientation_become_one_instance():
    _, merged, text = merged_text()
    nets, params = instance(text, "X0")
    assert nets == ["out", "in", "tail", "vss", "sky130_fd_pr__nfet_g5v0d10v5"]
    assert params["m"] == 3 and params["mult"] == 3 and params["w"] == 5 and params["l"] == 1
    assert not any(line.split()[0] in ("X1", "X2") for line in text.splitlines())


def test_the_merged_areas_sum_to_the_fingers_with_drain_and_source_swapped_back():
    _, _, text = merged_text()
    _, params = instance(text, "X0")
    # X1 has its drain on tail, so its as belongs to out
    assert 3 * params["ad"] == pytest.approx(0.725 + 0.725 + 0.725)
    assert 3 * params["as"] == pytest.approx(1.45 + 1.45 + 0.725)
    assert 3 * params["pd"] == pytest.approx(5.29 * 3)
    assert 3 * params["ps"] == pytest.approx(10.58 + 10.58 + 5.29)


def test_a_pfet_pair_merges_and_another_length_stays_apart():
    _, _, text = merged_text()
    nets, params = instance(text, "X6")
    assert nets[:4] == ["out", "a_10_20", "vdda", "vdda"] and params["m"] == 2
    assert 2 * params["ad"] == pytest.approx(0.77285 + 0.77285)
    _, alone = instance(text, "X8")
    assert "m" not in alone and "mult" not in alone and alone["l"] == 2


def test_shorted_dummies_on_kept_nets_are_dropped_and_a_lone_one_is_kept():
    _, merged, text = merged_text()
    assert sorted(t.name for t in merged.dropped) == ["X4", "X5"]
    names = [line.split()[0] for line in text.splitlines()]
    assert "X4" not in names and "X5" not in names
    # its net reaches nothing else, and a node with capacitors alone has no DC path
    assert "X13" in names
    # a dummy whose drain is a signal net is not shorted
    assert "X3" in names


def test_resistors_and_mim_units_are_kept_as_drawn():
    _, _, text = merged_text()
    assert "X9 out vss sky130_fd_pr__cap_mim_m3_1 l=8.7 w=8.7" in text
    assert "X10 tail r_1 vss sky130_fd_pr__res_high_po_1p41 l=19.52" in text
    assert "X11 r_1 vss vss sky130_fd_pr__res_high_po_1p41 l=19.52" in text


def test_capacitors_of_one_pair_add_and_empty_ones_go():
    flat, _, text = merged_text()
    assert flat.capacitors[("in", "out")] == pytest.approx(2e-15)
    assert flat.capacitors[("out", "vss")] == pytest.approx(3e-15)
    caps = [line for line in text.splitlines() if line.startswith("C")]
    assert len(caps) == 4
    assert not any("tail tail" in line or "a_10_20 vss" in line for line in caps)


def test_subcell_labels_and_positional_names_are_renamed_for_ngspice():
    _, _, text = merged_text()
    assert "xg_bias" in text and "xg.bias" not in text
    assert "#" not in text


def test_the_netlist_takes_the_schematic_port_order_and_names_its_generator():
    _, merged, text = merged_text()
    lines = text.splitlines()
    assert lines[0].startswith("* small, extracted by Magic from small_flat.spice")
    assert extraction.GENERATOR in lines[0]
    assert ".subckt small in out vdda vss" in lines
    assert f"{merged.fingers} fingers in {len(merged.groups)} instances" in text
    assert lines[-1] == ".ends"


def test_the_merged_netlist_holds_to_its_fingers():
    flat, _, text = merged_text()
    assert extraction.held_to_fingers(flat, text) == 6


# the check of the merge against its fingers

@pytest.mark.parametrize("edit, match", [
    # mult left out: one draw at a finger's own sigma
    (lambda t: t.replace(" mult=3", "", 1), "mult"),
    # mult on the wrong count
    (lambda t: t.replace(" mult=3", " mult=2", 1), "mult"),
    # the nf form, whose w is the whole width, with mult as well halves the mismatch twice
    (lambda t: t.replace("w=5 l=1 m=3 mult=3", "w=15 l=1 nf=3 mult=3", 1), "mult"),
    # one finger too few
    (lambda t: t.replace(" m=3 mult=3", " m=2 mult=2", 1), "do not sum"),
    # the areas of one finger for the whole group
    (lambda t: t.replace("as=1.208333333", "as=0.3", 1), "do not sum"),
    # a finger lost
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("X8 ")), "do not sum"),
])
def test_a_merge_that_does_not_sum_to_its_fingers_fails(edit, match):
    flat, _, text = merged_text()
    with pytest.raises(extraction.ExtractionError, match=match):
        extraction.held_to_fingers(flat, edit(text))


def test_the_nf_form_with_mult_one_holds():
    flat, _, text = merged_text()
    text = text.replace("w=5 l=1 m=3 mult=3 ad=0.725 as=1.208333333 pd=5.29 ps=8.816666667",
                        "w=15 l=1 nf=3 ad=2.175 as=3.625 pd=15.87 ps=26.45")
    assert "nf=3" in text
    assert extraction.held_to_fingers(flat, text) == 6


# unreadable input

def test_a_missing_flat_netlist_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="unreadable"):
        extraction.read_flat(tmp_path / "none.spice")


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("w=5 l=1\n", "w=5x l=1\n", 1),
    lambda t: t.replace("ad=1.45 pd=10.58 as=0.725", "ad=-1.45 pd=10.58 as=0.725", 1),
    lambda t: t.replace("C0 out in 1.5f", "C0 out in -1.5f"),
    lambda t: t.replace("C0 out in 1.5f", "C0 out in"),
    lambda t: t.replace("X12 vss xg.bias xg.bias vss", "X12 vss xg.bias vss"),
    lambda t: t.replace("w=5.33 l=2", "w=5.33 l=2 m=2"),
    lambda t: t.replace("w=5.33 l=2", "l=2"),
    lambda t: t.replace(".ends", ""),
    lambda t: t.replace("C6 spare vss 0.1f", "R6 spare vss 10"),
    lambda t: t.replace("C6 spare vss 0.1f", "C6 spare vss 0.1f\n.ends\n.subckt other a\n"),
    lambda t: "+ w=5\n" + t.split("\n", 1)[1],
    lambda t: t.replace("X13 spare spare", "X13 xg_bias spare"),
])
def test_a_garbled_flat_netlist_fails(tmp_path, edit):
    path = tmp_path / "garbled.spice"
    path.write_text(edit(FLAT.read_text()))
    assert path.read_text() != FLAT.read_text()
    with pytest.raises(extraction.ExtractionError):
        extraction.read_flat(path)


def test_ports_other_than_the_schematic_fail(tmp_path):
    flat = extraction.read_flat(FLAT)
    merged = extraction.merge(flat)
    with pytest.raises(extraction.ExtractionError, match="ports"):
        extraction.netlist_text(flat, merged, "small", ["in", "out", "vdda"], "x")


def test_a_schematic_without_the_cell_fails():
    with pytest.raises(extraction.ExtractionError, match="no subcircuit"):
        extraction.schematic_ports(CASES / "small.spice", "nocell")


def test_a_missing_layout_or_script_fails_before_magic(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="no layout"):
        extraction.extract("small", tmp_path / "none.gds", CASES / "small.spice",
                           tmp_path / "out.spice")
    gds = tmp_path / "small.gds"
    gds.write_bytes(b"")
    with pytest.raises(extraction.ExtractionError, match="no extraction script"):
        extraction.extract("small", gds, CASES / "small.spice", tmp_path / "out.spice",
                           script=tmp_path / "none.tcl")


@pytest.mark.parametrize("text, value", [("1.82714k", 1827.14), ("0.58", 0.58),
                                         ("9.7466e-16", 9.7466e-16), ("2.5f", 2.5e-15),
                                         ("3meg", 3e6)])
def test_spice_numbers(text, value):
    assert extraction.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "1.2.3", "fF", "1e", "2x"])
def test_a_garbled_number_fails(text):
    with pytest.raises(extraction.ExtractionError):
        extraction.number(text)


def test_the_m_form_is_its_fingers_in_ngspice_and_the_nf_form_is_not(tmp_path):
    from arrhythmic_sizer import devices, spice
    header = spice.header(devices.read_corners(ROOT / "signoff" / "asdm1.limits.toml")["tt"])
    nfet = "sky130_fd_pr__nfet_g5v0d10v5"
    finger = "w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"
    lines = ["* four fingers against their m and nf forms", header.rstrip(), "vg g 0 1.2"]
    lines += ["vf df 0 2"] + [f"xf{k} df g 0 0 {nfet} {finger}" for k in range(4)]
    lines += ["vm dm 0 2", f"xm dm g 0 0 {nfet} {finger} m=4 mult=4"]
    lines += ["vn dn 0 2", f"xn dn g 0 0 {nfet} w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32"]
    lines += [".control", "op", "print i(vf) i(vm) i(vn)", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", tmp_path, "forms")
    current = {name: float(value) for name, value in
               (line.split(" = ") for line in log.splitlines() if line.startswith("i(v"))}
    assert current["i(vm)"] == pytest.approx(current["i(vf)"], rel=1e-6)
    assert abs(current["i(vn)"] / current["i(vf)"] - 1) > 1e-3
