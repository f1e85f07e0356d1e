import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from arrhythmic_sizer import devices, loop, theory, wiring
from arrhythmic_sizer.cells import current_comparator as cc
from arrhythmic_sizer.circuit import Cell


@pytest.fixture(scope="module")
def table():
    return devices.load("tt")


def point(fc=None, delay=3.4e-9, hysteresis=14e-3, slope=25e6, leak=80e-9, corner="tt",
          temp=27.0):
    rise = delay + hysteresis / slope
    result = cc.Point(corner, temp, 40e-6, 1.6e-12, slope, rise, rise, hysteresis, leak)
    result.fc = theory.idle_frequency(result.loop()) if fc is None else fc
    return result


# topology

def test_every_port_reaches_a_device():
    cell = cc.build(cc.Sizes())
    nets = cell.nets()
    assert [port for port in cc.PORTS if port not in nets] == []


def test_the_two_channels_mirror_each_other():
    cell = cc.build(cc.Sizes())
    devices_by_name = {d.name: d for d in cell.devices}

    pairs = [("inp", "inn"), ("yp", "yn"), ("zp", "zn"), ("lp", "ln"), ("spp", "spn"),
             ("snp", "snn"), ("dp", "dn"), ("ep", "en"), ("drvp", "drvn")]
    twins = dict(pairs + [(b, a) for a, b in pairs])

    def swapped(net):
        return twins.get(net, net)

    stems = "mia|mib|mfn|mfp|mtn|mtp|mla|mlb|mlc|mld|msp|mwp|mwn|msn|mea|meb|mxn|mxp|mda|mdb|mh|cl"
    sided = [d for d in cell.devices if re.fullmatch(rf"({stems})p(_\d+)?", d.name)]
    assert len(sided) == 24
    for device in sided:
        twin = devices_by_name[re.sub(r"p(_\d+)?$", r"n\1", device.name, count=1)]
        assert {t: swapped(n) for t, n in device.nets.items()} == twin.nets, device.name
        assert (twin.w, twin.l, twin.nf) == (device.w, device.l, device.nf)


def test_the_buffers_outputs_are_tied_by_a_cross_coupled_pair_as_wide_as_the_buffers():
    s = cc.Sizes(buffer_n_w=3.0, buffer_p_w=5.0)
    by_name = {d.name: d for d in cc.build(s).devices}
    for side, other in (("p", "n"), ("n", "p")):
        n, p = by_name[f"mxn{side}"], by_name[f"mxp{side}"]
        assert n.nets == {"d": f"e{side}", "g": f"e{other}", "s": "vss", "b": "vss"}
        assert p.nets == {"d": f"e{side}", "g": f"e{other}", "s": "vdda", "b": "vdda"}
        assert n.w * n.nf == pytest.approx(3.0) and p.w * p.nf == pytest.approx(5.0)


def test_the_dac_steers_so_that_the_loop_is_negative():
    # a rising sump - sumn sets zp, which ends with drvp low, so the source feeds sumn
    cell = cc.build(cc.Sizes())
    steer = {d.name: d.nets for d in cell.devices}
    assert steer["mswp"] == {"d": "sumn", "g": "drvp", "s": "dac", "b": "vdda"}
    assert steer["mswn"] == {"d": "sump", "g": "drvn", "s": "dac", "b": "vdda"}
    chain = ["mlap", "mwpp", "meap", "mdap"]
    assert [steer[name]["g"] for name in chain] == ["yp", "zp", "dp", "ep"]


def test_the_source_is_a_wide_swing_cascode_mirror():
    s = cc.Sizes()
    nets = {d.name: d.nets for d in cc.build(s).devices}
    assert nets["mpd_0"] == {"d": "pd", "g": "vgp", "s": "vdda", "b": "vdda"}
    assert nets["mds_0"] == {"d": "ps", "g": "vgp", "s": "vdda", "b": "vdda"}
    for k in range(s.cascode_units):
        assert nets[f"mcd_{k}"] == {"d": "vgp", "g": "vcas", "s": "pd", "b": "vdda"}
        assert nets[f"mcs_{k}"] == {"d": "dac", "g": "vcas", "s": "ps", "b": "vdda"}
    assert {nets[f"mr_{k}"]["d"] for k in range(2 * s.sink_units)} == {"vcas"}
    chain = [nets[f"rc_{k}"] for k in range(s.cascode_segments)]
    assert chain[0]["p"] == "vgp" and chain[-1]["n"] == "vcas"
    assert all(a["n"] == b["p"] for a, b in zip(chain, chain[1:]))
    assert sorted(net for terminals in nets.values() for net in terminals.values()
                  if net == "dac") == ["dac"] * (2 + s.cascode_units)


def test_the_sinks_carry_half_the_reference_at_its_density():
    s = cc.Sizes()
    cell = cc.build(s)
    reference = [d for d in cell.devices if d.name.startswith("mr_")]
    sinks = [d for d in cell.devices if d.name.startswith("mkp_")]
    chains = {prefix: sum(1 for d in cell.devices if d.name.startswith(prefix + "_"))
              for prefix in ("rr", "rkp", "rkn")}
    assert len(reference) == 2 * len(sinks)
    assert chains == {"rr": s.r_segments, "rkp": 2 * s.r_segments, "rkn": 2 * s.r_segments}


def test_junctions_and_wiring_for_the_sizing_runs():
    cell = Cell("probe", ["a", "vss"])
    cell.add("m1", "nfet", {"d": "a", "g": "a", "s": "vss", "b": "vss"}, w=5, l=1, nf=2)
    plain = cell.spice("x")
    annotated = cell.spice("x", junctions=True, wiring={"a": 12e-15})
    assert "ad=" not in plain and "cwire" not in plain
    # two fingers of 5 um, each with a 0.29 um diffusion on either side
    assert "w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16" in annotated
    assert "cwire_a a vss 1.2e-14" in annotated


def test_the_sizing_runs_carry_the_wiring_table():
    scopes = wiring.read_table(Path(__file__).parents[1] / wiring.TABLE)
    farads = wiring.inner(scopes, "xc")
    assert len(farads) > 20 and "dac" in farads and "inp" not in farads
    text = cc.annotated(cc.build(cc.Sizes()), farads)
    for net, value in farads.items():
        assert f"cwire_{net} {net} vss {value:.4g}" in text


def test_the_forward_path_carries_the_wiring_of_its_top_nets():
    scopes = wiring.read_table(Path(__file__).parents[1] / wiring.TABLE)
    lines = wiring.capacitors(wiring.top(scopes, cc.FORWARD_NETS))
    assert [line.split()[1] for line in lines] == sorted(cc.FORWARD_NETS)
    deck, _ = cc.forward_deck("* models", [], 3.3, 0.95, 2.0, 2.5e7, sources=lines)
    assert "cwire_outp outp 0" in deck and "ibg vbias" not in deck


# dac current and hysteresis

def test_reference_voltage_is_the_design_current_through_r_dac(table):
    s = cc.Sizes()
    ohms = s.r_segments * float(table.res_ohm(s.r_segment_l))
    assert cc.r_dac(table, s) == pytest.approx(ohms)
    assert cc.reference_voltage(table, s) == pytest.approx(loop.I_DAC_A * ohms)


def test_dac_current_is_vref_over_r_dac_within_the_mirror_error(table):
    s = cc.Sizes()
    vref = cc.reference_voltage(table, s)
    current = cc.dac_current(table, s, vref, 1.95)
    assert current == pytest.approx(loop.I_DAC_A, rel=0.03)
    assert cc.dac_current(table, s, 2 * vref, 1.95) > 1.9 * current


def test_dac_current_falls_with_the_resistor_when_hot(table):
    s = cc.Sizes()
    vref = cc.reference_voltage(table, s)
    ratio = float(table.res_ohm(s.r_segment_l) / table.res_ohm(s.r_segment_l, 125.0))
    hot = cc.dac_current(table, s, vref, 1.95, temp=125.0)
    assert hot / cc.dac_current(table, s, vref, 1.95) == pytest.approx(ratio, rel=1e-3)


def test_the_cascodes_hold_the_mirror_drains_level(table):
    s = cc.Sizes()
    vref = cc.reference_voltage(table, s)
    low, high = (cc.dac_point(table, s, vref, node) for node in (1.9, 2.05))
    assert low.source_vsd == pytest.approx(low.diode_vsd, abs=0.03)
    assert high.current == pytest.approx(low.current, rel=2e-3)
    assert high.dac - low.dac == pytest.approx(0.15, abs=0.03)


def test_the_cascode_gate_sits_a_fixed_share_of_vref_below_the_mirror(table):
    s = cc.Sizes()
    vref = cc.reference_voltage(table, s)
    for temp in (None, 125.0):
        ratio = cc.r_cascode(table, s, temp) / cc.r_dac(table, s, temp)
        point = cc.dac_point(table, s, vref, 2.0, temp=temp)
        vgp = table.corner.vdd - point.vsg
        assert vgp - point.vcas == pytest.approx(vref * ratio, rel=1e-3)


def test_the_dac_keeps_its_headroom_over_the_swing(table):
    s = cc.Sizes()
    margins = cc.dac_margins(table, s, cc.reference_voltage(table, s), 1.99)
    assert {m.device for m in margins} == {"mds", "mcs", "mpd", "mcd", "mr"}
    assert min(m.volts for m in margins) >= 0.15
    squeezed = replace(s, cascode_segments=1)
    with pytest.raises(cc.headroom.HeadroomError, match="margins under 150 mV"):
        cc.headroom.check(cc.dac_margins(table, squeezed, cc.reference_voltage(table, s), 1.99))


def test_hysteresis_sink_is_its_share_of_a_bias_unit(table):
    s = cc.Sizes()
    share = s.hysteresis_w / s.unit_w
    assert cc.hysteresis_current(table, s, 1.65) == pytest.approx(share * loop.UNIT_A, rel=0.05)
    two = replace(cc.Sizes(), hysteresis_units=2)
    assert cc.hysteresis_current(table, two, 1.65) == pytest.approx(
        2 * cc.hysteresis_current(table, cc.Sizes(), 1.65))


def test_resistor_noise_is_four_kt_over_r(table):
    s = cc.Sizes()
    sources = {source[0]: source for source in cc.noise_sources(table, s, 0.95, 1.95)}
    name, count, thermal, flicker, _, gain, after = sources["current_comparator rk"]
    assert (count, flicker, after) == (2, 0.0, False)
    assert thermal == pytest.approx(table.four_kt / (2 * cc.r_dac(table, s)), abs=0)
    # the sink's degeneration 1 / (1 + gm R) leaves gm R / (1 + gm R) of the resistor's noise
    degeneration = sources["current_comparator mk"][5]
    assert 0 < degeneration < 0.5 and gain == pytest.approx(1 - degeneration, abs=0)


# forward path and the loop prediction

def test_point_header_sets_the_temperature():
    corner = devices.read_corners()["tt"]
    text = cc.point_header(corner, -40.0)
    assert re.findall(r"^\.temp .*$", text, re.M) == [".temp -40"]


def test_point_header_without_a_temperature_fails(monkeypatch):
    corner = devices.read_corners()["tt"]
    monkeypatch.setattr(cc.spice, "header", lambda c: ".include models.spice\n")
    with pytest.raises(cc.SizingError, match="no temperature"):
        cc.point_header(corner, 27.0)


def test_triangle_starts_low_and_alternates():
    text = cc.triangle(0.1, 16e-9, 2, 5e-9)
    values = [float(v) for v in text.split()[1::2]]
    assert values == [-0.1, -0.1, 0.1, -0.1, 0.1, -0.1]


@pytest.mark.parametrize("rise, fall", [(3.2e-9, 3.6e-9), (3.6e-9, 3.2e-9)])
def test_forward_delays_by_hand(rise, fall):
    time = np.linspace(0, 60e-9, 60001)
    vd = np.interp(time, [0, 5e-9, 13e-9, 21e-9, 29e-9, 37e-9, 45e-9, 53e-9],
                   [-0.1, -0.1, 0.1, -0.1, 0.1, -0.1, 0.1, -0.1])
    up = np.array([9e-9, 25e-9, 41e-9])
    down = np.array([17e-9, 33e-9, 49e-9])
    level = np.full(time.shape, -1.0)
    for t in up + rise:
        level[time >= t] = 1.0
        for t2 in down + fall:
            if t2 > t:
                level[time >= t2] = -1.0
                break
    found = cc.forward_delays(time, vd, 40e-6 * level, 5e-9)
    assert found == pytest.approx((rise, fall), abs=2e-12)


def test_delay_for_returns_the_delay_of_a_frequency():
    known = point(delay=3.4e-9)
    found = cc.delay_for(known.fc, known)
    assert found == pytest.approx(known.rise, rel=1e-6)


def test_delay_for_an_unreachable_frequency_fails():
    with pytest.raises(cc.SizingError, match="no delay"):
        cc.delay_for(10e9, point())


def test_load_side_round_trip(table):
    side = cc.load_side(table, float(table.cap_f(2.65, 2.65)))
    assert side == pytest.approx(2.65, abs=0.05)


def test_load_side_outside_the_mim_range_fails(table):
    with pytest.raises(cc.SizingError, match="outside"):
        cc.load_side(table, 1e-12)


@pytest.mark.parametrize("fc, passes", [(46.1e6, True), (45.9e6, False), (86.9e6, True),
                                        (87.1e6, False)])
def test_window_margin_either_side_of_fifteen_percent(fc, passes):
    design = cc.Design(cc.Sizes(), 0.95, [point(fc=63e6), point(fc=fc, temp=125.0)])
    if passes:
        design.check()
    else:
        with pytest.raises(cc.SizingError, match="125 C"):
            design.check()


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_the_worst_point_is_found_in_either_order(order):
    found = [point(fc=48e6, corner="ss_hot", temp=125.0), point(fc=80e6, corner="ff_cold",
                                                                temp=-40.0)]
    design = cc.Design(cc.Sizes(), 0.95, [found[k] for k in order])
    (corner, temp), margin = design.worst()
    assert (corner, temp) == ("ss_hot", 125.0)
    assert margin == pytest.approx(48 / 40 - 1)


def test_predictions_are_keyed_by_corner_and_temperature():
    design = cc.Design(cc.Sizes(), 0.95, [point(), point(temp=-40.0)])
    table = design.predictions()
    assert sorted(table["tt"]) == ["-40", "27"]
    assert table["tt"]["27"]["fc_mhz"] == pytest.approx(design.points[0].fc / 1e6)


def test_a_longer_delay_lowers_the_prediction():
    assert point(delay=4e-9).fc < point(delay=3e-9).fc
    # a pure integrator: period 4 (Td + eps/S)
    pure = point(delay=3e-9, leak=0.0)
    assert pure.fc == pytest.approx(1 / (4 * (3e-9 + 14e-3 / 25e6)), rel=1e-6)


# the latch at rest

def rest_state(corner, common_mode, preset, folder):
    """zp and zn once the input settles at zero differential current with a common mode."""
    header = cc.spice.header(devices.read_corners()[corner])
    first = common_mode + preset
    second = common_mode - preset
    deck = "\n".join([
        "* latch at rest", header.rstrip(), cc.build(cc.Sizes()).spice("test").rstrip(),
        "vdda vdda 0 3.3", "vbias vbias 0 3.3", "ibias vbias ibias 10u", "vref vref 0 0.95",
        f"iinp 0 inp pwl(0 {first:g} 50n {first:g} 60n {common_mode:g})",
        f"iinn 0 inn pwl(0 {second:g} 50n {second:g} 60n {common_mode:g})",
        "xdut vdda 0 inp inn dacp dacn drvp drvn ibias vref current_comparator",
        "vsp dacp 0 1.97", "vsn dacn 0 1.97",
        ".control", "tran 0.1n 150n", "let last = length(time) - 1",
        "let zp = v(xdut.zp)[last]", "let zn = v(xdut.zn)[last]",
        'echo "rest $&zp $&zn"', ".endc", ".end"]) + "\n"
    log = cc.spice.run(deck, folder, "rest")
    line = next(line for line in log.splitlines() if line.startswith("rest "))
    return tuple(float(value) for value in line.split()[1:])


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("common_mode", [-3.2e-6, 3.2e-6])
def test_the_latch_holds_its_state_under_the_integrators_offset(tmp_path, corner, common_mode):
    # up to 3.2 uA of the integrator's quiescent output current reaches both inputs alike
    for preset, expected in ((20e-6, (True, False)), (-20e-6, (False, True))):
        zp, zn = rest_state(corner, common_mode, preset, tmp_path / f"{preset:g}")
        assert (zp > 2.8, zn > 2.8) == expected and min(zp, zn) < 0.5, (zp, zn)


def test_sink_resistor_share_by_hand(table):
    # two sinks, each of current noise 4kT/R with R twice r_dac, reaching the drain as
    # gm R / (1 + gm R) and referred through 40 uS
    from arrhythmic_sizer.cells import gmc_integrator
    s = cc.Sizes()
    sources = {source[0]: source for source in cc.noise_sources(table, s, 0.95, 1.95)}
    frequency = np.logspace(3, 6, 31)
    density = gmc_integrator.input_noise([sources["current_comparator rk"]], frequency, 40e-6,
                                         1.2e-3, 1.6e-12, 80e-9)
    share = 1 - sources["current_comparator mk"][5]
    expected = 2 * table.four_kt / (2 * cc.r_dac(table, s)) * share ** 2 / (40e-6) ** 2
    assert density == pytest.approx(np.full(31, expected), rel=1e-9, abs=0)
    assert math.sqrt(expected) == pytest.approx(18.0e-9, rel=0.03, abs=0)
