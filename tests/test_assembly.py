import json
import re
from dataclasses import replace
from types import SimpleNamespace

import pytest

from arrhythmic_sizer import assembly
from arrhythmic_sizer.cells import asdm1
from arrhythmic_sizer.layout import Rect

# outlines shaped like the sized cells: width and height in um, port centres on the lower and upper edge
CELLS = {
    "vi_converter": (80.0, 133.6, {"ibias": 26.6, "vss": 30.6, "outp": 59.4, "outn": 62.6},
                     {"inp": 12.2, "inn": 16.2, "vdda": 37.8}),
    "gmc_integrator": (58.8, 127.1, {"outn": 18.6, "outp": 22.6, "ibias": 25.0, "vdda": 29.8},
                       {"sumn": 1.8, "vss": 30.0, "sump": 56.9}),
    "current_comparator": (60.2, 154.0, {"vss": 12.5, "vdda": 13.3, "ibias": 14.1, "sumn": 14.9, "drvp": 16.5,
                                         "inp": 26.1, "inn": 34.1, "drvn": 43.7, "sump": 45.3},
                           {"vref": 26.9}),
    "bias_reference": (53.2, 59.7, {"ibv": 17.0, "ibc": 18.6, "ibg": 20.2, "vss": 25.8, "vref": 48.2},
                       {"vdda": 23.4}),
    "level_down": (13.1, 11.5, {"pwm": 5.0, "vss": 6.6, "pwm_b": 9.0, "vddd": 9.8}, {"drvp": 7.4, "drvn": 9.0}),
}
MIM = {"gmc_integrator": [Rect(5000, 70000, 53000, 124000)], "current_comparator": [Rect(8000, 20000, 12000, 24000)]}


def nm(value):
    return int(round(value * 200)) * 5


def outline(cell, drop=(), extra=()):
    width, height, lower, upper = CELLS[cell]
    w, h = nm(width), nm(height)
    ports = []
    for net, x in lower.items():
        ports.append((net, Rect(nm(x) - 200, 0, nm(x) + 200, 600), "metal3"))
    for net, x in upper.items():
        # the integrator's summing nodes leave on its metal5 bars
        if cell == "gmc_integrator" and net.startswith("sum"):
            ports.append((net, Rect(nm(x) - 800, h - 600, nm(x) + 800, h), "metal5"))
        else:
            ports.append((net, Rect(nm(x) - 200, h - 600, nm(x) + 200, h), "metal3"))
    ports = [port for port in ports if port[0] not in drop] + list(extra)
    return assembly.Outline(cell, w, h, tuple(ports), tuple(MIM.get(cell, ())))


def outlines(**changed):
    shapes = {cell: outline(cell) for cell in CELLS}
    shapes.update(changed)
    return shapes


@pytest.fixture(scope="module")
def top():
    return assembly.assemble(outlines())


@pytest.fixture(scope="module")
def script(top):
    return assembly.magic_tcl(top, "test_assembly")


# placement and labels

def test_every_cell_placed_once_under_its_netlist_name(script):
    assert script.splitlines()[0] == "# asdm1 layout, written by test_assembly"
    placed = re.findall(r"^getcell (\w+)(?: v)? child 0 0 parent \S+ \S+\nidentify (\w+)$", script, re.M)
    assert sorted((name, cell) for cell, name in placed) == sorted((i, c) for i, c, _ in asdm1.connections())
    assert script.count("getcell ") == 5
    assert "gds write [file join $root build/gds/asdm1.gds]" in script


def test_every_port_labelled_on_metal_in_port_order(script):
    ports = re.findall(r"^label (\w+) c (metal\d)\nport make (\d+)$", script, re.M)
    assert [name for name, _, _ in ports] == asdm1.PORTS
    assert [int(index) for _, _, index in ports] == list(range(1, len(asdm1.PORTS) + 1))


def test_probed_nets_labelled_without_being_ports(script):
    probes = re.findall(r"^label (\w+) c metal4\n(?!port make)", script, re.M)
    assert set(assembly.PROBES) <= set(probes)
    assert not set(assembly.PROBES) & set(asdm1.PORTS)


def test_ports_sit_on_the_edge_of_the_top_cell(top):
    for net, rect, _, index in top.labels:
        if index is None:
            continue
        assert rect.x0 == 0 or rect.y0 == 0 or rect.y1 == top.height, net


def test_lower_row_flipped_and_level_down_upright(script):
    assert re.search(r"^getcell gmc_integrator v ", script, re.M)
    assert re.search(r"^getcell bias_reference v ", script, re.M)
    assert re.search(r"^getcell level_down child ", script, re.M)


def test_rails_are_wide_and_cross_the_whole_cell(top):
    for tracks in top.tracks.values():
        for net in set(tracks) & set(assembly.RAILS):
            assert tracks[net].width >= 2000
            assert (tracks[net].x0, tracks[net].x1) == (0, top.width)
    assert assembly.RAILS["vdda"] >= 2000


def test_area_well_inside_the_limit(top):
    assert top.width * top.height < 50000e6


# mim distance

def test_mim_units_keep_their_distance_from_the_comparator(top):
    gap = assembly.mim_distance(top)
    assert gap >= assembly.MIM_DISTANCE
    integrator = next(item for item in top.placed if item.instance == "xg")
    comparator = next(item for item in top.placed if item.instance == "xc")
    assert integrator.row != comparator.row


def test_mim_distance_just_short_fails(top, monkeypatch):
    gap = assembly.mim_distance(top)
    monkeypatch.setattr(assembly, "MIM_DISTANCE", gap)
    assembly.check_mim_distance(top)
    monkeypatch.setattr(assembly, "MIM_DISTANCE", gap + 5)
    with pytest.raises(ValueError, match="MIM units lie"):
        assembly.check_mim_distance(top)


def test_mim_distance_takes_the_nearest_unit_in_either_order():
    comparator = assembly.Placed("xc", outline("current_comparator"), False, 1, x=0, y=100000)
    near, far = Rect(0, 50000, 1000, 60000), Rect(0, 0, 1000, 10000)
    for units in ((near, far), (far, near)):
        integrator = assembly.Placed("xg", replace(outline("gmc_integrator"), mim=units), False, 0)
        assert assembly.mim_distance(assembly.Top([integrator, comparator], {})) == 40000


def test_integrator_without_mim_units_fails():
    bare = replace(outline("gmc_integrator"), mim=())
    with pytest.raises(ValueError, match="no MIM units"):
        assembly.assemble(outlines(gmc_integrator=bare))


# outlines the assembly refuses

def test_outline_without_a_port_the_netlist_needs_fails():
    with pytest.raises(ValueError, match="current_comparator: the outline has no label for port ibias"):
        assembly.assemble(outlines(current_comparator=outline("current_comparator", drop=("ibias",))))


@pytest.mark.parametrize("extra, message", [
    (("vss", Rect(1000, 0, 1400, 600), "metal3"), "port vss is labelled 2 times"),
    (("nowhere", Rect(1000, 0, 1400, 600), "metal3"), "label nowhere names no port"),
])
def test_outline_with_a_stray_label_fails(extra, message):
    with pytest.raises(ValueError, match=message):
        assembly.assemble(outlines(level_down=outline("level_down", extra=(extra,))))


@pytest.mark.parametrize("rect, layer, message", [
    (Rect(1000, 600, 1400, 1200), "metal3", "reaches neither"),
    (Rect(1000, 0, 1400, 600), "metal1", "on metal1"),
    (Rect(-400, 0, 0, 600), "metal3", "outside the outline"),
])
def test_outline_with_a_port_off_its_edges_fails(rect, layer, message):
    shape = outline("level_down", drop=("vddd",), extra=(("vddd", rect, layer),))
    with pytest.raises(ValueError, match=message):
        assembly.assemble(outlines(level_down=shape))


def test_missing_cell_and_misplaced_rows_fail():
    shapes = outlines()
    del shapes["bias_reference"]
    with pytest.raises(ValueError, match="no outline of bias_reference for xb"):
        assembly.assemble(shapes)
    twice = ((("xg", True), ("xb", True), ("xl", False)), (("xvi", False), ("xc", False), ("xl", False)))
    with pytest.raises(ValueError, match="xl is placed 2 times"):
        assembly.assemble(outlines(), twice)
    with pytest.raises(ValueError, match="two rows"):
        assembly.assemble(outlines(), assembly.ROWS + ((),))


def test_outline_json_reads_back(tmp_path):
    shape = outline("gmc_integrator")
    router = SimpleNamespace(cell=SimpleNamespace(name=shape.cell), width=shape.width, height=shape.height,
                             labels=list(shape.ports), placed=[])
    text = assembly.outline_json(router, "test_assembly")
    assert json.loads(text)["written_by"] == "test_assembly"
    (tmp_path / "gmc_integrator.json").write_text(text)
    back = assembly.read_outline(tmp_path / "gmc_integrator.json")
    assert back == replace(shape, mim=())


@pytest.mark.parametrize("text", ["", "{", '{"cell": "x"}',
                                  '{"cell": "x", "width_nm": 10, "height_nm": 10, "ports": '
                                  '[{"net": "a", "layer": "metal3", "rect": [0, 0, 5]}], "mim": []}',
                                  '{"cell": "x", "width_nm": "wide", "height_nm": 10, "ports": [], "mim": []}'])
def test_garbled_outline_fails(tmp_path, text):
    (tmp_path / "x.json").write_text(text)
    with pytest.raises(ValueError, match="not an outline"):
        assembly.read_outline(tmp_path / "x.json")


def test_missing_outline_fails(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        assembly.read_outlines(tmp_path)


# the router's own guards

def test_tracks_on_one_line_never_overlap(top):
    for tracks in top.tracks.values():
        by_line = {}
        for track in tracks.values():
            by_line.setdefault(track.line, []).append(track)
        for line in by_line.values():
            line.sort(key=lambda t: t.x0)
            for left, right in zip(line, line[1:]):
                assert left.x1 + assembly.SPACING["m4"] <= right.x0, (left.net, right.net)


def test_tracks_stay_inside_their_channels(top):
    for c, tracks in top.tracks.items():
        y0, y1 = top.channels[c]
        for track in tracks.values():
            assert y0 + assembly.CLEAR <= track.y - track.width // 2
            assert track.y + track.width // 2 <= y1 - assembly.CLEAR


def test_shapes_of_two_nets_closer_than_their_spacing_fail(top):
    layer, rect, net = next(shape for shape in top.shapes if shape[0] == "m4" and shape[2] == "sump")
    close = Rect(rect.x0, rect.y1 + assembly.SPACING["m4"] - 5, rect.x1, rect.y1 + 1000)
    planted = assembly.Top(top.placed, top.nets, shapes=top.shapes + [(layer, close, "drvp")])
    with pytest.raises(ValueError, match="sump and drvp come closer"):
        assembly.check_shapes(planted)
    apart = Rect(rect.x0, rect.y1 + assembly.SPACING["m4"], rect.x1, rect.y1 + 1000)
    clean = [shape for shape in top.shapes if not (shape[0] == "m4" and _near(shape[1], apart))]
    assembly.check_shapes(assembly.Top(top.placed, top.nets, shapes=clean + [(layer, apart, "drvp")]))


def _near(a, b):
    return a.x0 < b.x1 + 400 and b.x0 < a.x1 + 400 and a.y0 < b.y1 + 400 and b.y0 < a.y1 + 400


def test_metal_over_a_cell_fails_except_its_own_pin(top):
    comparator = next(item for item in top.placed if item.instance == "xc")
    box = comparator.box
    inside = Rect(box.x0 + 10000, box.y0 + 10000, box.x0 + 11000, box.y0 + 20000)
    with pytest.raises(ValueError, match="enters xc"):
        assembly.check_shapes(assembly.Top(top.placed, top.nets, shapes=[("m4", inside, "vref")]))
    pin = next(comparator.top(rect) for port, rect, _ in comparator.outline.ports if port == "sump")
    assembly.check_shapes(assembly.Top(top.placed, top.nets, shapes=[("m3", pin, "sump")]))
    with pytest.raises(ValueError, match="enters xc"):
        assembly.check_shapes(assembly.Top(top.placed, top.nets, shapes=[("m3", pin, "sumn")]))


def test_pin_from_above_takes_the_higher_line():
    tracks = {net: assembly.Track(net, 0, 5000, 500) for net in ("a", "b")}
    items = [assembly.Item("a", 1000, 1400, "m3", False), assembly.Item("b", 1100, 1500, "m3", True),
             assembly.Item("a", 4000, 4400, "m3", True), assembly.Item("b", 200, 600, "m3", False)]
    assert assembly._pack(1, tracks, items) == 2
    assert tracks["a"].line > tracks["b"].line
    items[1], items[0] = assembly.Item("b", 1100, 1500, "m3", False), assembly.Item("a", 1000, 1400, "m3", True)
    assembly._pack(1, tracks, items)
    assert tracks["b"].line > tracks["a"].line


def test_crossed_pins_that_no_line_order_serves_fail():
    tracks = {net: assembly.Track(net, 0, 5000, 500) for net in ("a", "b")}
    items = [assembly.Item("a", 1000, 1400, "m3", False), assembly.Item("b", 1000, 1400, "m3", True),
             assembly.Item("b", 3000, 3400, "m3", False), assembly.Item("a", 3000, 3400, "m3", True)]
    with pytest.raises(ValueError, match="must each lie above another"):
        assembly._pack(1, tracks, items)


def test_pins_on_other_layers_or_a_spacing_apart_need_no_order():
    tracks = {net: assembly.Track(net, 0, 5000, 500) for net in ("a", "b")}
    items = [assembly.Item("a", 1000, 2600, "m5", False), assembly.Item("b", 1000, 1400, "m3", True),
             assembly.Item("b", 3000, 3400, "m3", False), assembly.Item("a", 3800, 4200, "m3", True)]
    assert assembly._pack(1, tracks, items) == 2


def test_a_net_with_one_end_in_a_channel_fails():
    with pytest.raises(ValueError, match="net x has a single end in channel 1"):
        assembly._tracks(1, [assembly.Item("x", 0, 400, "m3", True)], 10000)
