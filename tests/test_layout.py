from fractions import Fraction

import pytest

from arrhythmic_sizer import layout
from arrhythmic_sizer import floorplans
from arrhythmic_sizer.cells import gmc_integrator, vi_converter
from arrhythmic_sizer.circuit import Cell
from arrhythmic_sizer.layout import Floorplan, Group, Pin, Rect, Shape


def units(prefix, count):
    return [f"{prefix}_{k}" for k in range(count)]


def centroid(rows, prefix):
    spots = [(c, r) for r, row in enumerate(rows) for c, name in enumerate(row)
             if name is not None and name.startswith(prefix + "_")]
    return (Fraction(sum(c for c, _ in spots), len(spots)), Fraction(sum(r for _, r in spots), len(spots)))


def nfet_cell(*groups):
    cell = Cell("probe", ["vss", "a", "b"])
    for prefix, count in groups:
        for name in units(prefix, count):
            cell.add(name, "nfet", {"d": prefix, "g": "a", "s": "vss", "b": "vss"}, w=2, l=1)
    return cell


# common-centroid pattern

@pytest.mark.parametrize("counts, rows", [
    ((4, 4, 1, 1), 2), ((4, 4, 1, 1, 1, 1, 1), 2), ((5, 5), 2), ((8, 8), 1), ((6, 6, 2), 3), ((3,), 2),
])
def test_every_unit_placed_once(counts, rows):
    lists = [units(chr(ord("a") + k), n) for k, n in enumerate(counts)]
    pattern = layout.common_centroid(lists, rows)
    assert len(pattern) == rows
    assert len({len(row) for row in pattern}) == 1
    placed = [name for row in pattern for name in row if name is not None]
    assert sorted(placed) == sorted(n for u in lists for n in u)


@pytest.mark.parametrize("counts, rows", [((4, 4), 2), ((8, 8), 1), ((6, 6, 2), 3), ((2, 4, 6), 2)])
def test_even_counts_share_one_centroid(counts, rows):
    lists = [units(chr(ord("a") + k), n) for k, n in enumerate(counts)]
    pattern = layout.common_centroid(lists, rows)
    centre = (Fraction(len(pattern[0]) - 1, 2), Fraction(rows - 1, 2))
    for k in range(len(counts)):
        assert centroid(pattern, chr(ord("a") + k)) == centre


def test_single_units_take_the_central_mirrored_pair():
    pattern = layout.common_centroid([units("a", 4), units("b", 4), units("c", 1), units("d", 1)], 2)
    assert pattern[0][2] == "c_0" and pattern[1][2] == "d_0"
    assert centroid(pattern, "a") == centroid(pattern, "b") == (2, Fraction(1, 2))


def test_odd_count_stays_within_a_pitch_over_its_count():
    pattern = layout.common_centroid([units("a", 5), units("b", 5)], 2)
    for prefix in "ab":
        x, y = centroid(pattern, prefix)
        assert x == 2 and abs(y - Fraction(1, 2)) <= Fraction(1, 5)


def test_pattern_refuses_repeated_unit_and_no_rows():
    with pytest.raises(ValueError):
        layout.common_centroid([["a_0", "a_1"], ["a_1"]], 1)
    with pytest.raises(ValueError):
        layout.common_centroid([units("a", 2)], 0)
    with pytest.raises(ValueError):
        layout.common_centroid([[]], 1)


# dummies

def test_dummies_end_every_row_and_join_the_cell():
    cell = nfet_cell(("a", 4), ("b", 4), ("c", 1))
    group = layout.array(cell, "pair", [units("a", 4), units("b", 4), units("c", 1)], rows=2)
    devices = {d.name: d for d in cell.devices}
    for row in group.rows:
        assert devices[row[0]].dummy and devices[row[-1]].dummy
    inner = [name for row in group.rows for name in row[1:-1] if not devices[name].dummy]
    assert sorted(inner) == sorted(units("a", 4) + units("b", 4) + units("c", 1))
    dummies = [d for d in cell.devices if d.dummy]
    assert len(dummies) == 4 + 1
    for dummy in dummies:
        assert set(dummy.nets.values()) == {"vss"}
        assert (dummy.w, dummy.l, dummy.kind) == (2, 1, "nfet")
    assert all(f"x{d.name} vss vss vss vss " in cell.spice("test") for d in dummies)


def test_dummies_refuse_mixed_kinds():
    cell = nfet_cell(("a", 2))
    cell.add("p_0", "pfet", {"d": "x", "g": "a", "s": "vdd", "b": "vdd"}, w=2, l=1)
    with pytest.raises(ValueError, match="kind"):
        layout.array(cell, "mixed", [units("a", 2), ["p_0"]], rows=1)


# floorplan checks

def test_floorplan_accepts_every_device_once():
    cell = nfet_cell(("a", 2), ("b", 2))
    layout.check_floorplan(cell, Floorplan([[Group("g", [units("a", 2), units("b", 2)])]]))


def test_floorplan_refuses_a_missing_device():
    cell = nfet_cell(("a", 2), ("b", 2))
    with pytest.raises(ValueError, match="not placed: b_1"):
        layout.check_floorplan(cell, Floorplan([[Group("g", [units("a", 2), ["b_0"]])]]))


def test_floorplan_refuses_a_repeated_device():
    cell = nfet_cell(("a", 2), ("b", 2))
    plan = Floorplan([[Group("g", [units("a", 2), units("b", 2)]), Group("h", [["a_1"]])]])
    with pytest.raises(ValueError, match="a_1 placed in g and h"):
        layout.check_floorplan(cell, plan)


def test_floorplan_refuses_unknown_device_mixed_group_and_capacitor():
    cell = nfet_cell(("a", 2))
    with pytest.raises(ValueError, match="not in cell"):
        layout.check_floorplan(cell, Floorplan([[Group("g", [units("a", 2) + ["z_0"]])]]))
    cell.add("p_0", "pfet", {"d": "x", "g": "a", "s": "vdd", "b": "vdd"}, w=2, l=1)
    with pytest.raises(ValueError, match="kind"):
        layout.check_floorplan(cell, Floorplan([[Group("g", [units("a", 2) + ["p_0"]])]]))
    cell = nfet_cell(("a", 1))
    cell.add("c_0", "cap", {"top": "a", "bottom": "vss"}, w=10, l=10)
    with pytest.raises(ValueError, match="belong in the cap array"):
        layout.check_floorplan(cell, Floorplan([[Group("g", [["a_0"]]), Group("c", [["c_0"]])]]))


def test_floorplan_refuses_two_groups_of_one_name():
    cell = nfet_cell(("a", 2))
    with pytest.raises(ValueError, match="two groups"):
        layout.check_floorplan(cell, Floorplan([[Group("g", [["a_0"]]), Group("g", [["a_1"]])]]))


@pytest.mark.parametrize("change", [{}, {"pair_units": 2}, {"pair_units": 6}, {"r1_segments": 5}, {"aux_units": 2}])
def test_vi_converter_floorplan_holds_every_device(change):
    cell = vi_converter.build(vi_converter.Sizes(**change))
    plan = floorplans.vi_converter(cell)
    layout.check_floorplan(cell, plan)
    groups = {g.name: g for band in plan.bands for g in band}
    for name in ("mirror", "pair", "degeneration", "sources"):
        for row in groups[name].rows:
            assert row[0].startswith(name + "_dummy") and row[-1].startswith(name + "_dummy")


# capacitor array

def cap_cell(counts=(4, 2), tops=("a", "b"), side=9.5):
    cell = Cell("probe", ["vss", "a", "b", "o"])
    for prefix, gate in (("m1", "a"), ("m2", "b")):
        for name in units(prefix, 2):
            cell.add(name, "nfet", {"d": "o", "g": gate, "s": "vss", "b": "vss"}, w=2, l=1)
    for prefix, count, top in zip(("c1", "c2"), counts, tops):
        for name in units(prefix, count):
            cell.add(name, "cap", {"top": top, "bottom": "vss"}, w=side, l=side)
    return cell


def cap_plan(cell):
    caps = layout.cap_array(cell, "caps", layout.unit_groups(cell, r"c\d"))
    return Floorplan([[layout.array(cell, "pair", layout.unit_groups(cell, r"m\d"), rows=1)]], caps)


def generator_like(cell):
    """Shapes of the generators' proportions, so that routing runs without Magic."""
    shapes = {}
    for device in cell.devices:
        if device.kind == "cap":
            bbox = Rect(-5680, -4950, 5680, 4950)
            pins = [Pin("top", Rect(-5285, -4755, 3825, 4755), "up"), Pin("bottom", bbox, "down")]
        else:
            bbox = Rect(0, 0, 1600, 2400)
            pins = [Pin("g", Rect(600, 2000, 1000, 2300), "up"), Pin("d", Rect(100, 100, 400, 600), "down"),
                    Pin("s", Rect(1200, 100, 1500, 600), "down")]
        shapes[layout.shape_key(device)] = Shape(device.name, bbox, pins)
    return shapes


@pytest.mark.parametrize("counts", [(8, 8), (8, 4), (4, 12), (6, 2), (16, 16)])
def test_cap_array_places_each_unit_once_about_one_centroid(counts):
    cell = cap_cell(counts)
    caps = layout.cap_array(cell, "caps", [units("c1", counts[0]), units("c2", counts[1])])
    assert len({len(row) for row in caps.rows}) == 1
    placed = [name for row in caps.rows for name in row if name is not None]
    assert sorted(placed) == sorted(units("c1", counts[0]) + units("c2", counts[1]))
    centre = (Fraction(len(caps.rows[0]) - 1, 2), Fraction(len(caps.rows) - 1, 2))
    assert centroid(caps.rows, "c1") == centroid(caps.rows, "c2") == centre


@pytest.mark.parametrize("counts, whole", [((8, 8), True), ((8, 4), True), ((6, 6), True), ((5, 5), False)])
def test_cap_array_gives_each_node_whole_rows_where_the_counts_allow(counts, whole):
    cell = cap_cell(counts)
    caps = layout.cap_array(cell, "caps", [units("c1", counts[0]), units("c2", counts[1])])
    prefixes = [{name[:2] for name in row if name is not None} for row in caps.rows]
    assert all(len(p) == 1 for p in prefixes) == whole


def test_cap_array_refuses_a_transistor_and_an_unknown_unit():
    cell = cap_cell()
    with pytest.raises(ValueError, match="m1_0 is a nfet, not a cap"):
        layout.cap_array(cell, "caps", [units("c1", 4), ["m1_0"]])
    with pytest.raises(ValueError, match="c9_0 is not in cell"):
        layout.cap_array(cell, "caps", [units("c1", 4), ["c9_0"]])


@pytest.mark.parametrize("change, message", [
    (lambda c: c.add("c3_0", "cap", {"top": "z", "bottom": "vss"}, w=9.5, l=9.5), "two at most"),
    (lambda c: c.add("c3_0", "cap", {"top": "a", "bottom": "vdd"}, w=9.5, l=9.5), "one bottom net"),
    (lambda c: c.add("c3_0", "cap", {"top": "a", "bottom": "vss"}, w=5, l=5), "one unit size"),
])
def test_cap_array_refuses_a_third_net_or_a_second_size(change, message):
    cell = cap_cell()
    change(cell)
    with pytest.raises(ValueError, match=message):
        layout.check_floorplan(cell, cap_plan(cell))


def test_cap_array_refuses_oversized_units_and_a_missing_unit():
    cell = cap_cell(side=25)
    with pytest.raises(ValueError, match="capm.6"):
        layout.check_floorplan(cell, cap_plan(cell))
    cell = cap_cell()
    plan = cap_plan(cell)
    row = next(row for row in plan.caps.rows if "c2_0" in row)
    row[row.index("c2_0")] = None
    with pytest.raises(ValueError, match="not placed: c2_0"):
        layout.check_floorplan(cell, plan)


def test_caps_sit_above_the_block_with_their_ports_at_the_top():
    cell = cap_cell((4, 2))
    router = layout.route(cell, cap_plan(cell), generator_like(cell))
    caps = [item for item in router.placed if item.device.kind == "cap"]
    fets = [item for item in router.placed if item.device.kind != "cap"]
    assert sorted(item.device.name for item in caps) == sorted(units("c1", 4) + units("c2", 2))
    assert min(item.y + item.shape.bbox.y0 for item in caps) > max(item.y + item.shape.bbox.y1 for item in fets)

    # both nodes' units share one centre in the drawn cell
    centres = {}
    for item in caps:
        box = item.shape.bbox.moved(item.x, item.y)
        centres.setdefault(item.device.nets["top"], []).append((box.x0 + box.x1, box.y0 + box.y1))
    means = {net: tuple(Fraction(sum(p[k] for p in spots), 2 * len(spots)) for k in range(2))
             for net, spots in centres.items()}
    assert means["a"] == means["b"]

    labels = {net: (layer, rect) for net, rect, layer in router.labels}
    assert set(labels) == set(cell.ports)
    assert labels["a"][0] == labels["b"][0] == "metal5" and labels["vss"][0] == "metal3"
    for net in ("a", "b", "vss"):
        assert labels[net][1].y1 == router.height
    assert labels["o"][0] == "metal3" and labels["o"][1].y0 == 0


def test_caps_refuse_a_node_that_reaches_no_transistor():
    cell = cap_cell((4, 2), tops=("a", "q"))
    with pytest.raises(ValueError, match="net q reaches no transistor"):
        layout.route(cell, cap_plan(cell), generator_like(cell))


def test_cap_shape_needs_both_plates_and_a_known_kind(tmp_path):
    path = tmp_path / "cap.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal3 >>\nrect -1136 -990 1136 990\n<< end >>\n")
    with pytest.raises(RuntimeError, match="found 0 top and 1 bottom plates"):
        layout.read_shape(path, "cap", "cap")
    with pytest.raises(RuntimeError, match="ind pins are not read yet"):
        layout.read_shape(path, "ind", "ind")


@pytest.mark.parametrize("change", [{}, {"cap_units": 6}, {"cap_side": 6}, {"pair_units": 8}])
def test_gmc_integrator_floorplan_holds_every_device(change):
    sizes = gmc_integrator.Sizes(**change)
    cell = gmc_integrator.build(sizes)
    plan = floorplans.gmc_integrator(cell)
    layout.check_floorplan(cell, plan)
    groups = {g.name: g for band in plan.bands for g in band}
    assert len(groups["pair"].rows) >= 2
    for name in ("loads", "pair", "mirror"):
        for row in groups[name].rows:
            assert row[0].startswith(name + "_dummy") and row[-1].startswith(name + "_dummy")

    # an odd count leaves each node one unit off the centre
    (x1, y1), (x2, y2) = centroid(plan.caps.rows, "c1"), centroid(plan.caps.rows, "c2")
    bound = 0 if sizes.cap_units % 2 == 0 else Fraction(2, sizes.cap_units)
    assert abs(x1 - x2) + abs(y1 - y2) <= bound


# gds reading

def record(kind, body=b""):
    return (len(body) + 4).to_bytes(2, "big") + bytes([kind, 0]) + body


def tiny_gds():
    return (record(0x00, b"\x02\x58") + record(0x01, bytes(24)) + record(0x02, b"LIB\0")
            + record(0x03, bytes(16)) + record(0x05, bytes(24)) + record(0x06, b"top\0")
            + record(0x08) + record(0x11) + record(0x07) + record(0x04))


def test_gds_structures_counts_elements(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(tiny_gds())
    assert layout.gds_structures(path) == {"top": 1}


def test_gds_structures_refuses_truncated_garbled_or_missing(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(tiny_gds()[:-4])
    with pytest.raises(RuntimeError):
        layout.gds_structures(path)
    path.write_bytes(b"\x00\x03" + tiny_gds())
    with pytest.raises(RuntimeError):
        layout.gds_structures(path)
    with pytest.raises(FileNotFoundError):
        layout.gds_structures(tmp_path / "missing.gds")


# batch magic

def gds_strings(path):
    data = path.read_bytes()
    found, position = [], 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        if data[position + 2] == 0x19:
            found.append(data[position + 4:position + length].rstrip(b"\0").decode())
        position += length
    return found


def test_magic_writes_the_small_cell(tmp_path):
    cell = Cell("small", ["vdd", "vss", "a", "y"])
    for k in range(2):
        cell.add(f"mn_{k}", "nfet", {"d": "y", "g": "a", "s": "vss", "b": "vss"}, w=2, l=0.5, nf=2)
    cell.add("mp", "pfet", {"d": "y", "g": "a", "s": "vdd", "b": "vdd"}, w=3, l=0.5)
    cell.add("r_0", "res", {"p": "y", "n": "mid", "b": "vss"}, w=1.41, l=4)
    cell.add("r_1", "res", {"p": "mid", "n": "vss", "b": "vss"}, w=1.41, l=4)
    plan = Floorplan([[layout.array(cell, "n", [units("mn", 2)], rows=1),
                       layout.array(cell, "r", [units("r", 2)], rows=1)],
                      [Group("p", [["mp"]])]])
    script = tmp_path / "small.tcl"
    width, height = layout.write_layout(cell, plan, "build/gds/small.gds", "test_layout", script, tmp_path)

    text = script.read_text()
    assert text.startswith("# small layout, written by test_layout\n")
    assert str(tmp_path) not in text
    assert list(tmp_path.glob("*.mag")) == []
    structures = layout.gds_structures(tmp_path / "build/gds/small.gds")
    assert structures["small"] > 0
    assert any(name.startswith("sky130_fd_pr__nfet_g5v0d10v5") for name in structures)
    assert any(name.startswith("sky130_fd_pr__res_high_po_1p41") for name in structures)
    assert set(cell.ports) <= set(gds_strings(tmp_path / "build/gds/small.gds"))
    assert 10 < width < 60 and 10 < height < 60
    assert layout.magic_tcl(cell, plan, "build/gds/small.gds", "test_layout") == text

    # the script refuses to run from anywhere but build/magic
    with pytest.raises(RuntimeError, match="build/magic"):
        layout.run_magic(script, tmp_path, tmp_path / "elsewhere.log")


def test_magic_writes_a_cell_with_caps(tmp_path):
    cell = cap_cell((2, 2), side=5)
    plan = cap_plan(cell)
    script = tmp_path / "probe.tcl"
    width, height = layout.write_layout(cell, plan, "build/gds/probe.gds", "test_layout", script, tmp_path)

    text = script.read_text()
    assert text.count("magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ") == 4
    assert "label a c metal5" in text and "label vss c metal3" in text
    structures = layout.gds_structures(tmp_path / "build/gds/probe.gds")
    assert any(name.startswith("sky130_fd_pr__cap_mim_m3_1") for name in structures)
    assert set(cell.ports) <= set(gds_strings(tmp_path / "build/gds/probe.gds"))
    assert 10 < width < 60 and 20 < height < 80
