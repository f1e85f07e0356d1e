import math
from types import SimpleNamespace

import pytest

from arrhythmic_sizer import devices, loop
from arrhythmic_sizer.cells import vi_converter as vc


def test_ports_and_topology():
    cell = vc.build(vc.Sizes())
    assert cell.ports == vc.PORTS
    names = {d.name for d in cell.devices}
    assert {"m1_0", "m2_3", "m3_0", "m4_0", "mc1", "mpc2", "ma1", "mly"} <= names
    nets = cell.nets()
    # the cross-coupled pair's drains are crossed onto the main pair's
    drains = {d.name: d.nets["d"] for d in cell.devices if d.name in ("m1_0", "m3_0", "m4_0")}
    assert drains == {"m1_0": "d1", "m3_0": "d2", "m4_0": "d1"}
    assert "ibias" in nets and "vref" in nets


def test_fingers_split_a_width_into_whole_fingers():
    assert vc.fingers(20.0) == (4, 5.0)
    assert vc.fingers(16.0) == (3, 16.0 / 3)
    assert vc.fingers(0.8) == (1, 0.8)


def test_supply_current_by_hand():
    # 2 x (4 + 1) units in the output branches, four bias branches, two half-unit cmfb tails
    assert vc.supply_current(vc.Sizes()) == pytest.approx(150e-6)


def test_pair_gain_by_hand():
    # 4 units of 150 uS gm and 30 uS gmb over 24 kohm, no tail conductance
    gain = vc.pair_gain(150e-6, 30e-6, 0.0, 4, 24e3)
    assert gain == pytest.approx(4 * 150e-6 / (1 + 4 * 180e-6 * 12e3), rel=1e-9)
    assert vc.pair_gain(150e-6, 30e-6, 1e-6, 4, 24e3) > gain


@pytest.mark.parametrize("ratios, expected", [
    ([-2e-4, -1e-4, 1e-4, 2e-4], 15.0),
    ([2e-4, 1e-4, -1e-4, -2e-4], 15.0),
    ([-3e-4, -1e-4, 3e-4, 4e-4], 14.5),
])
def test_null_is_found_in_either_sense(ratios, expected):
    assert vc.null([13.0, 14.0, 16.0, 17.0], ratios) == pytest.approx(expected)


def test_no_null_without_a_sign_change():
    assert vc.null([13.0, 14.0, 15.0], [1e-4, 2e-4, 3e-4]) is None


def test_transconductance_against_a_hand_calculation_from_the_table():
    # one point: the sized converter at tt, with gm and gmb of the unit read once from the
    # table and the resistors from its res_high_po figures, in the closed form of the doc
    table = devices.load("tt")
    sizes = vc.Sizes(r1_segment_l=19.5, r2_segment_l=19.2)
    point = vc.operating_point(sizes, table, 1.65)
    unit = table.nfet(1.65 - point.nodes["s1"], point.nodes["d1"] - point.nodes["s1"],
                      point.nodes["s1"], 1.0, 5.0, 4)
    r1 = 5 * float(table.res_ohm(19.5))
    r2 = 15 * float(table.res_ohm(19.2))
    gm, gmb = float(unit["gm"]), float(unit["gmb"])
    hand = 4 * gm / (1 + 4 * (gm + gmb) * r1 / 2) - gm / (1 + (gm + gmb) * r2 / 2)
    # the hand figure leaves out the tails' output conductance, about 1%
    assert point.g == pytest.approx(hand, rel=0.02)
    assert 1e6 * point.g == pytest.approx(1e6 * loop.I_DAC_A / 1.0, rel=0.05)


def test_operating_point_outside_the_table_fails():
    table = devices.load("tt")
    with pytest.raises(vc.OperatingPointError):
        vc.operating_point(vc.Sizes(vcn_w=0.05), table, 1.65)


def test_degeneration_factors_by_hand():
    point = SimpleNamespace(r1=24e3, r2=80e3)
    # four main units and one cross-coupled unit of 180 uS gm + gmb
    a1, a2 = vc.degeneration(vc.Sizes(), point, 180e-6)
    assert (a1, a2) == pytest.approx((1 + 4 * 180e-6 * 12e3, 1 + 180e-6 * 40e3))


# the trim's sweeps at every corner and temperature, fed by the chip's reference

def test_the_sweep_points_are_every_corner_at_every_temperature():
    tables = {name: SimpleNamespace(corner=devices.Corner(name, process, 3.3, temp))
              for name, process, temp in (("tt", "tt", 27.0), ("ff_cold", "ff", -40.0))}
    points = vc.sweep_points(tables, (-40.0, 27.0, 125.0))
    assert [(p.name, p.process, p.temp) for p in points] == [
        ("tt_-40", "tt", -40.0), ("tt_27", "tt", 27.0), ("tt_125", "tt", 125.0),
        ("ff_cold_-40", "ff", -40.0), ("ff_cold_27", "ff", 27.0), ("ff_cold_125", "ff", 125.0)]


def test_an_ideal_unit_feeds_each_copy_without_a_reference():
    deck = vc.sweep_deck([vc.Sizes(), vc.Sizes()], "* header", 1.65)
    assert "ib0 vdda ib0 1e-05" in deck and "ib1 vdda ib1 1e-05" in deck
    assert "bias_reference" not in deck


def test_the_reference_feeds_each_copy_once_its_netlist_is_in():
    netlist = ".subckt bias_reference vdda vss ibv ibg ibc vref\n.ends bias_reference\n"
    lines = ["xb{index} vdda 0 ib{index} ibg{index} ibc{index} vref{index} bias_reference",
             "vg{index} ibg{index} 0 1"]
    deck = vc.sweep_deck([vc.Sizes(), vc.Sizes()], "* header", 1.65, bias=(netlist, lines))
    assert deck.count(".subckt bias_reference") == 1
    assert "xb0 vdda 0 ib0 ibg0 ibc0 vref0 bias_reference" in deck
    assert "xb1 vdda 0 ib1 ibg1 ibc1 vref1 bias_reference" in deck
    assert "vg1 ibg1 0 1" in deck
    assert "ib0 vdda ib0" not in deck and "{index}" not in deck


def test_a_static_hd3_just_inside_the_limit_passes():
    assert vc.static_worst({"tt_27": {"hd3_dbc": -74.01}}) == "tt_27"


def test_a_static_hd3_just_past_the_limit_is_refused():
    with pytest.raises(vc.TrimError, match="-73.99 dBc at ff_cold_125"):
        vc.static_worst({"tt_27": {"hd3_dbc": -80.0}, "ff_cold_125": {"hd3_dbc": -73.99}},
                        limit=-74.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_worst_static_point_is_the_highest_in_either_order(order):
    values = {"a": {"hd3_dbc": -78.0}, "b": {"hd3_dbc": -90.0}}
    assert vc.static_worst({name: values[name] for name in order}) == "a"


@pytest.mark.parametrize("results", [{}, {"tt_27": {}}, {"tt_27": {"hd3_dbc": math.nan}},
                                     {"tt_27": {"hd3_dbc": "-80"}}, {"tt_27": None}])
def test_a_missing_or_garbled_static_sweep_is_refused(results):
    with pytest.raises(vc.TrimError):
        vc.static_worst(results)
