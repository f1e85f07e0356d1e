from fractions import Fraction

import pytest

from arrhythmic_sizer import floorplans, layout, ring_check
from arrhythmic_sizer.cells import current_comparator, gmc_integrator, vi_converter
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
    cell.add("c_1", "cap", {"top": "a", "bottom": "vss"}, w=10, l=10)
    layout.check_floorplan(cell, Floorplan([[Group("g", [["a_0"]]), Group("c", [["c_0", "c_1"]])]]))
    with pytest.raises(ValueError, match="belongs in the cap array"):
        layout.check_floorplan(cell, Floorplan([[Group("g", [["a_0"]]), Group("c", [["c_0"], ["c_1"]])]]))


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


@pytest.mark.parametrize("change", [{}, {"inverter_units": 3}, {"sink_units": 2}, {"r_segments": 4},
                                    {"source_units": 6}, {"load_side": 3.0}, {"hysteresis_units": 2}])
def test_current_comparator_floorplan_holds_every_device(change):
    cell = current_comparator.build(current_comparator.Sizes(**change))
    plan = floorplans.current_comparator(cell)
    layout.check_floorplan(cell, plan)
    assert plan.guard == "vss" and plan.symmetric and plan.caps is None

    # each array ends its rows in dummies and centres its devices
    groups = {g.name: g for band in plan.bands for g in band}
    devices = {d.name: d for d in cell.devices}
    arrays = {"chains": r"rr|rkp|rkn|rc", "sinks": r"mr|mk[pn]", "mirror": r"mbi|mh[pn]|mbc",
              "inputs": r"mia[pn]", "inverters": r"mib[pn]", "source": r"mds|mpd",
              "cascodes": r"mc[sd]"}
    for name, pattern in arrays.items():
        rows = groups[name].rows
        for row in rows:
            assert devices[row[0]].dummy and devices[row[-1]].dummy
        centre = (Fraction(len(rows[0]) - 1, 2), Fraction(len(rows) - 1, 2))
        for units in layout.unit_groups(cell, pattern):
            x, y = centroid(rows, units[0].rsplit("_", 1)[0])
            if len(units) % 2 == 0:
                assert (x, y) == centre, (name, units[0])
            else:
                assert abs(x - centre[0]) + abs(y - centre[1]) <= Fraction(len(rows[0]), 2 * len(units))
    assert {devices[n].kind for row in groups["inputs"].rows for n in row} == {"nfet"}
    assert {devices[n].kind for row in groups["inverters"].rows for n in row} == {"pfet"}

    # the n channel mirrors the p channel, and its nets are routed as the twins of the p channel's
    pairs = [(g, groups[g.name[:-1] + "n"]) for g in groups.values() if g.name.endswith("_p")]
    assert {g.name for g, _ in pairs} >= {"load_p", "pdrive_p", "ndrive_p", "pstarve_p", "nstarve_p",
                                          "platch_p", "nlatch_p", "nfeedback_p", "pfeedback_p", "steer_p"}
    for left, right in pairs:
        assert right.rows == [[floorplans.twin(n) for n in reversed(row)] for row in left.rows]
        assert right.flipped == {n for row in right.rows for n in row} and not left.flipped
        assert any(left in band and right in band for band in plan.bands)
    assert {("inn", "inp"), ("yn", "yp"), ("zn", "zp"), ("dn", "dp"), ("en", "ep"), ("drvn", "drvp"),
            ("sumn", "sump")} <= set(plan.twins)
    assert set(plan.quiet) == {"inp", "inn", "yp", "yn", "zp", "zn", "dp", "dn", "ep", "en", "drvp", "drvn"}


# guard ring

def guard_sides(router, layer):
    """The sides of the outer ring that are drawn on one layer, named by edge."""
    box = Rect(layout.EDGE, layout.EDGE, router.width - layout.EDGE, router.height - layout.EDGE)
    w = layout.RING_WIDTH
    wanted = {"bottom": Rect(box.x0, box.y0, box.x1, box.y0 + w), "top": Rect(box.x0, box.y1 - w, box.x1, box.y1),
              "left": Rect(box.x0, box.y0, box.x0 + w, box.y1), "right": Rect(box.x1 - w, box.y0, box.x1, box.y1)}
    drawn = {rect for name, rect in router.drawing.layers if name == layer}
    return {side for side, rect in wanted.items() if rect in drawn}


def inside_guard(router, rect):
    edge = layout.EDGE + layout.RING_WIDTH
    return edge < rect.x0 and rect.x1 < router.width - edge and edge < rect.y0 and rect.y1 < router.height - edge


def small_plan(cell, guard=None):
    return Floorplan([[layout.array(cell, "pair", [units("a", 2), units("b", 2)], rows=1)]], guard=guard)


def test_guard_ring_closes_around_every_device_and_well():
    cell = nfet_cell(("a", 2), ("b", 2))
    cell.add("p_0", "pfet", {"d": "a", "g": "b", "s": "vdd", "b": "vdd"}, w=2, l=1)
    plan = Floorplan([[layout.array(cell, "pair", [units("a", 2), units("b", 2)], rows=1)], [Group("p", [["p_0"]])]],
                     guard="vss")
    router = layout.route(cell, plan, generator_like(cell))
    assert guard_sides(router, "mvpsd") == guard_sides(router, "m1") == {"bottom", "top", "left", "right"}
    for item in router.placed:
        assert inside_guard(router, item.shape.bbox.moved(item.x, item.y)), item.device.name
    wells = [rect for name, rect in router.drawing.layers if name == "nwell"]
    assert wells and all(inside_guard(router, rect) for rect in wells)

    # contacts along every side and a tie where the vss trunk leaves at the bottom
    for name in ("mvpsc", "mcon"):
        strips = [rect for layer, rect in router.drawing.layers
                  if layer == name and not inside_guard(router, rect) and max(rect.width, rect.height) > 1000]
        assert len(strips) == 4, name
    column = next(c for net, c, _, edge in router.trunks if net == "vss" and edge == "bottom")
    y = layout.EDGE + layout.RING_WIDTH // 2
    vias = {(layer, rect.cx, (rect.y0 + rect.y1) // 2) for layer, rect in router.drawing.layers}
    assert ("via2", column, y) in vias and ("via1", column + layout.TIE_OFFSET, y) in vias


def test_no_guard_ring_unless_asked():
    cell = nfet_cell(("a", 2), ("b", 2))
    plain = layout.route(cell, small_plan(cell), generator_like(cell))
    cell = nfet_cell(("a", 2), ("b", 2))
    guarded = layout.route(cell, small_plan(cell, "vss"), generator_like(cell))
    assert guard_sides(plain, "mvpsd") == guard_sides(plain, "m1") == set()
    assert not plain.ring_ties
    grown = 2 * (layout.RING_WIDTH + layout.GUARD_CLEAR)
    assert (guarded.width - plain.width, guarded.height - plain.height) == (grown, grown)


def test_guard_ring_takes_the_cap_sheet_and_leaves_its_port_at_the_bottom():
    cell = cap_cell((4, 2))
    plan = cap_plan(cell)
    plan.guard = "vss"
    router = layout.route(cell, plan, generator_like(cell))
    assert guard_sides(router, "mvpsd") == guard_sides(router, "m1") == {"bottom", "top", "left", "right"}
    assert all(inside_guard(router, item.shape.bbox.moved(item.x, item.y)) for item in router.placed)
    labels = {net: (layer, rect) for net, rect, layer in router.labels}
    assert labels["vss"][0] == "metal3" and labels["vss"][1].y0 == 0
    assert {edge for _, edge in router.ring_ties} == {"bottom", "top"}


def test_guard_ring_needs_a_port():
    cell = nfet_cell(("a", 2), ("b", 2))
    with pytest.raises(ValueError, match="guard ring net gnd is not a port"):
        layout.check_floorplan(cell, small_plan(cell, "gnd"))


# mirror images and symmetric routing

def twin_cell():
    """Two channels of two stages, cross-coupled at the outputs."""
    cell = Cell("twins", ["vss", "ip", "in", "op", "on"])
    for side, other in (("p", "n"), ("n", "p")):
        cell.add(f"ma{side}", "nfet", {"d": f"x{side}", "g": f"i{side}", "s": "vss", "b": "vss"}, w=2, l=1)
        cell.add(f"mb{side}", "nfet", {"d": f"o{side}", "g": f"x{side}", "s": "vss", "b": "vss"}, w=2, l=1)
        cell.add(f"mc{side}", "nfet", {"d": f"o{side}", "g": f"o{other}", "s": "vss", "b": "vss"}, w=2, l=1)
    return cell


def twin(name):
    return name[:-1] + "n"


def twin_plan(cell, **options):
    first = Group("a_p", [["map", "mbp"]])
    second = Group("c_p", [["mcp"]])
    bands = [[first, layout.mirror(first, "a_n", twin)], [second, layout.mirror(second, "c_n", twin)]]
    return Floorplan(bands, symmetric=True, twins=(("ip", "in"), ("xp", "xn"), ("op", "on")), **options)


def trunk_columns(router, net):
    return sorted(column for name, column, _, _ in router.trunks if name == net)


def test_mirror_reads_backwards_with_twins_flipped():
    image = layout.mirror(Group("a_p", [["map", "mbp"], ["mcp"]]), "a_n", twin)
    assert image.rows == [["mbn", "man"], ["mcn"]]
    assert image.flipped == {"man", "mbn", "mcn"}


@pytest.mark.parametrize("counts", [(2, 2), (3, 3)])
def test_mirrored_array_flips_the_units_right_of_the_middle(counts):
    cell = nfet_cell(("a", counts[0]), ("b", counts[1]))
    group = layout.array(cell, "pair", [units("a", counts[0]), units("b", counts[1])], rows=1, mirrored=True)
    row = group.rows[0]
    assert group.flipped == set(row[(len(row) + 1) // 2:])
    assert not layout.array(cell, "plain", [units("a", counts[0])], rows=1).flipped


def test_symmetric_floorplan_routes_twins_as_mirror_images():
    cell = twin_cell()
    router = layout.route(cell, twin_plan(cell), generator_like(cell))
    width = router.width
    assert width % (2 * layout.GRID) == 0
    for left, right in (("a_p", "a_n"), ("c_p", "c_n")):
        x0, y0, x1, y1 = router.group_box[left]
        assert router.group_box[right] == [width - x1, y0, width - x0, y1]

    # a flipped device's pins mirror its twin's
    xs = {}
    for wire in router.wires:
        if wire.owner is not None:
            xs.setdefault(wire.owner.device.name, []).append(wire.x)
    for name in ("map", "mbp", "mcp"):
        assert sorted(xs[name]) == sorted(width - x for x in xs[twin(name)])

    # twin nets take mirrored columns, and the same line wherever their spans keep apart
    for net in ("ip", "xp", "op"):
        assert trunk_columns(router, net) == sorted(width - c for c in trunk_columns(router, twin(net)))
    for (half, net), (line, x0, x1) in router.line_of.items():
        if net in ("ip", "xp", "op"):
            other = router.line_of[(half, twin(net))]
            if x1 + layout.SPAN_GAP <= other[1] or other[2] + layout.SPAN_GAP <= x0:
                assert other[0] == line, (half, net)
    assert router.line_of[(("g", 1, 0), "xp")][0] == router.line_of[(("g", 1, 0), "xn")][0]


def test_quiet_trunks_keep_their_neighbouring_columns_free():
    cell = twin_cell()
    router = layout.route(cell, twin_plan(cell, quiet=("xp", "xn")), generator_like(cell))

    def extent(halves, edge):
        ordinals = [router.ordinal[h] for h in halves]
        return (-1 if edge == "bottom" else min(ordinals),
                router.top_ordinal + 1 if edge == "top" else max(ordinals))

    for net, column, halves, edge in router.trunks:
        if net not in ("xp", "xn"):
            continue
        low, high = extent(halves, edge)
        for other, beside, others, other_edge in router.trunks:
            if other != net and abs(beside - column) <= layout.TRUNK_PITCH:
                a, b = extent(others, other_edge)
                assert high < a or low > b, (net, other)


def test_rails_run_at_the_outermost_columns_and_keep_one_port_label():
    cell = twin_cell()
    router = layout.route(cell, twin_plan(cell, rails=("vss",)), generator_like(cell))
    columns = router.columns()
    assert trunk_columns(router, "vss") == [columns[0], columns[-1]]
    assert [net for net, _, _ in router.labels].count("vss") == 1
    for (half, net), (_, x0, x1) in router.line_of.items():
        if net == "vss":
            assert x0 < columns[0] and x1 > columns[-1]


# mim units in a band

def mim_cell():
    cell = Cell("loads", ["vss", "a", "b"])
    cell.add("m1", "nfet", {"d": "o", "g": "a", "s": "vss", "b": "vss"}, w=2, l=1)
    cell.add("m2", "nfet", {"d": "b", "g": "o", "s": "vss", "b": "vss"}, w=2, l=1)
    cell.add("c_0", "cap", {"top": "o", "bottom": "vss"}, w=9.5, l=9.5)
    return cell


def mim_plan():
    return Floorplan([[Group("n", [["m1"]]), Group("c", [["c_0"]])], [Group("m", [["m2"]])]])


def test_mim_unit_in_a_band_drops_to_its_tracks_and_keeps_other_trunks_off_its_sheet():
    cell = mim_cell()
    router = layout.route(cell, mim_plan(), generator_like(cell))
    unit = next(item for item in router.placed if item.device.name == "c_0")
    sheet = unit.shape.bbox.moved(unit.x, unit.y)
    drops = {wire.side: wire for wire in router.wires if wire.owner is unit}
    assert drops["up"].net == "o" and drops["down"].net == "vss"
    drawn = router.drawing.layers

    # the top plate leads up on metal4 to a via stack on its track, the bottom plate down on a metal3 tab
    top = drops["up"]
    y = router.line_y[(top.half, router.line_of[(top.half, "o")][0])]
    assert any(layer == "m4" and rect.cx == top.column and rect.y0 < sheet.y1 < y < rect.y1 for layer, rect in drawn)
    for via in ("via3", "via2"):
        assert any(layer == via and rect.cx == top.column and (rect.y0 + rect.y1) // 2 == y for layer, rect in drawn)
    bottom = drops["down"]
    y = router.line_y[(bottom.half, router.line_of[(bottom.half, "vss")][0])]
    assert any(layer == "m3" and rect.cx == bottom.column and rect.y0 < y and rect.y1 > sheet.y0
               for layer, rect in drawn)

    # no other trunk runs across the band within reach of the sheet
    band = (router.ordinal[("g", 0, 1)], router.ordinal[("g", 1, 0)])
    reach = layout.TRUNK_WIDTH // 2 + layout.MIM_CLEAR
    for net, column, halves, edge in router.trunks:
        ordinals = [router.ordinal[h] for h in halves] + ([-1] if edge == "bottom" else [])
        if sheet.x0 - reach < column < sheet.x1 + reach:
            assert not (min(ordinals) <= band[0] and max(ordinals) >= band[1]), net


def test_mim_unit_needs_a_column_across_its_plate():
    cell = mim_cell()
    shapes = generator_like(cell)
    key = layout.shape_key(next(d for d in cell.devices if d.kind == "cap"))
    narrow = Rect(-200, -4755, 200, 4755)
    shapes[key] = Shape("cap", shapes[key].bbox, [Pin("top", narrow, "up"), shapes[key].pins[1]])
    with pytest.raises(ValueError, match="top plate spans no trunk column"):
        layout.route(cell, mim_plan(), shapes)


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


def test_magic_writes_a_guarded_cell_that_passes_the_ring_check(tmp_path):
    cell = Cell("guarded", ["vdd", "vss", "a", "y"])
    for k in range(2):
        cell.add(f"mn_{k}", "nfet", {"d": "y", "g": "a", "s": "vss", "b": "vss"}, w=2, l=0.5)
    cell.add("mp", "pfet", {"d": "y", "g": "a", "s": "vdd", "b": "vdd"}, w=3, l=0.5)
    plan = Floorplan([[layout.array(cell, "n", [units("mn", 2)], rows=1)], [Group("p", [["mp"]])]], guard="vss")
    script = tmp_path / "guarded.tcl"
    layout.write_layout(cell, plan, "build/gds/guarded.gds", "test_layout", script, tmp_path)
    gds = tmp_path / "build/gds/guarded.gds"
    assert ring_check.check(gds, "guarded") == "ring: closed p-tap ring around 5 devices of guarded"

    plan.guard = None
    layout.write_layout(cell, plan, "build/gds/guarded.gds", "test_layout", script, tmp_path)
    with pytest.raises(ring_check.RingError, match="outside the p-tap ring"):
        ring_check.check(gds, "guarded")


def test_magic_writes_flipped_devices_and_a_mim_unit_in_a_band(tmp_path):
    cell = Cell("mirrored", ["vss", "a", "b"])
    cell.add("mlp", "nfet", {"d": "o", "g": "a", "s": "vss", "b": "vss"}, w=2, l=0.5)
    cell.add("mln", "nfet", {"d": "o", "g": "b", "s": "vss", "b": "vss"}, w=2, l=0.5)
    cell.add("c_0", "cap", {"top": "o", "bottom": "vss"}, w=3, l=3)
    left = Group("l_p", [["mlp"]])
    plan = Floorplan([[left, Group("c", [["c_0"]]), layout.mirror(left, "l_n", twin)]], symmetric=True,
                     twins=(("a", "b"),))
    script = tmp_path / "mirrored.tcl"
    layout.write_layout(cell, plan, "build/gds/mirrored.gds", "test_layout", script, tmp_path)

    text = script.read_text()
    assert "select cell mln\nsideways\n" in text and "select cell mlp\n" not in text
    structures = layout.gds_structures(tmp_path / "build/gds/mirrored.gds")
    assert any(name.startswith("sky130_fd_pr__cap_mim_m3_1") for name in structures)
    assert set(cell.ports) <= set(gds_strings(tmp_path / "build/gds/mirrored.gds"))
