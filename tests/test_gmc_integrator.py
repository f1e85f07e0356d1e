import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from arrhythmic_sizer import devices, loop, spice
from arrhythmic_sizer.cells import gmc_integrator as gmc

ROOT = Path(__file__).resolve().parent.parent


def test_ports_and_topology():
    sizes = gmc.Sizes(pair_units=3, cap_units=4)
    cell = gmc.build(sizes)
    assert cell.ports == gmc.PORTS
    kinds = {}
    for device in cell.devices:
        kinds.setdefault(device.kind, []).append(device)
    assert len(kinds["cap"]) == 8
    assert {d.nets["top"] for d in kinds["cap"]} == {"sump", "sumn"}
    assert {d.nets["bottom"] for d in kinds["cap"]} == {"vss"}
    drains = {d.name: (d.nets["g"], d.nets["d"]) for d in cell.devices if d.name in ("m1_0", "m2_0")}
    # sump steers current out of outn, so outp's current rises with sump - sumn
    assert drains == {"m1_0": ("sump", "outn"), "m2_0": ("sumn", "outp")}
    tails = [d for d in cell.devices if d.name.startswith("mt_")]
    loads = [d for d in cell.devices if d.name.startswith("mp1_")]
    assert len(tails) == 2 * len(loads) == sizes.tail_units == 12


@pytest.mark.parametrize("units", [0, 3, 7])
def test_an_odd_or_empty_capacitor_array_is_refused(units):
    with pytest.raises(ValueError, match="even count"):
        gmc.build(gmc.Sizes(cap_units=units))


def test_supply_current_by_hand():
    # six pair units a side of two bias units each: 24 tail units and the replica's one
    assert gmc.supply_current(gmc.Sizes(pair_units=6)) == pytest.approx(250e-6)


def test_row_is_the_plans_minimum_times_the_margin():
    assert 1e3 * gmc.gc_row() == pytest.approx(0.63 * 1.25)
    assert loop.C_INT_F == pytest.approx(1.6e-12)


def test_deviation_by_hand():
    levels = np.linspace(-0.15, 0.15, 7)
    assert gmc.deviation(levels, 1e-3 * levels, 1e-3) == pytest.approx(0.0, abs=1e-12)
    # a cubic that loses 10% at full swing
    cubic = 1e-3 * levels * (1 - 0.1 * (levels / 0.15) ** 2)
    assert gmc.deviation(levels, cubic, 1e-3) == pytest.approx(10.0)


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_deviation_takes_the_greatest_departure_on_either_side(first, second):
    levels = np.linspace(-0.15, 0.15, 7)
    currents = 1e-3 * levels
    currents[0] -= first * 1.5e-6
    currents[-1] += second * 1.5e-6
    assert gmc.deviation(levels, currents, 1e-3) == pytest.approx(max(first, second))


def test_band_average_of_white_and_flicker_by_hand():
    f = np.logspace(3, 6, 2001)
    assert gmc.band_average(f, np.full_like(f, 4e-14), 1e3, 1e6) == pytest.approx(4e-14)
    # 1/f over 1 kHz to 1 MHz averages to K ln(1000) / (1 MHz - 1 kHz)
    expected = 1e-9 * math.log(1000) / (1e6 - 1e3)
    assert gmc.band_average(f, 1e-9 / f, 1e3, 1e6) == pytest.approx(expected, rel=1e-4)


def test_band_average_refuses_a_record_short_of_the_band():
    f = np.logspace(3, 5, 50)
    with pytest.raises(ValueError, match="not 1000 to 1e\\+06"):
        gmc.band_average(f, np.ones_like(f), 1e3, 1e6)


def test_input_noise_by_hand():
    # one summing-node source of 16e-24 A^2/Hz through 40 uS reads 100 nV/rtHz
    source = ("probe", 1, 16e-24, 0.0, 1.0, 1.0, False)
    assert gmc.input_noise([source], [1e5], 40e-6, 1e-3, 1.6e-12, 0.0)[0] == pytest.approx(1e-14)
    # behind the integrator the same source is scaled by |j w C| / g_c
    after = source[:-1] + (True,)
    density = gmc.input_noise([after], [1e6], 40e-6, 1e-3, 1.6e-12, 0.0)[0]
    assert density == pytest.approx(1e-14 * (2 * math.pi * 1e6 * 1.6e-12 / 1e-3) ** 2)


def test_cap_side_brings_the_node_to_its_target():
    table = devices.load("tt")
    side = gmc.cap_side(1.6e-12, 0.12e-12, 8, table, grid=0.001)
    assert 8 * float(table.cap_f(side, side)) + 0.12e-12 == pytest.approx(1.6e-12, rel=2e-3)


def test_the_pair_carries_its_tail_at_every_input():
    table = devices.load("tt")
    from arrhythmic_sizer.cells import vi_converter
    bias = vi_converter.bias_of(table)
    sizes = gmc.Sizes(pair_units=6, pair_w=10.0)
    levels = np.array([-0.15, 0.0, 0.15])
    tail, one, two = gmc.pair_current(bias, sizes, 1.99, 1.65, levels)
    assert one + two == pytest.approx(np.full(3, 2 * 6 * 2 * loop.UNIT_A), rel=1e-3)
    assert one[0] < two[0] and one[2] > two[2]
    assert tail[0] == pytest.approx(tail[2], abs=1e-4) and tail[0] > tail[1]


def test_the_sign_offs_rows_are_the_sizings_tolerances():
    config = tomllib.loads((ROOT / "signoff" / "asdm1.toml").read_text())
    rows = {row["figure"]: row for row in config["spec"] if row.get("cell") == "gmc_integrator"}
    stated = gmc.tolerances()
    assert rows["gmc.gc_ma_v"]["min"] == pytest.approx(stated["gc_least_ma_v"])
    assert rows["gmc.deviation_pct"]["max"] == stated["deviation_pct"]
    for figure in ("gc_error_pct", "capacitance_error_pct", "fu_error_pct", "dc_gain_error_db",
                   "sum_cm_error_mv", "idda_error_pct"):
        row = rows[f"gmc.{figure}"]
        assert (row["min"], row["max"]) == (-stated[figure], stated[figure]), figure


def sizing_record():
    path = ROOT / "build" / "sizing" / "gmc_integrator.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return json.loads(path.read_text())


def test_noise_estimate_against_a_noise_run_at_tt(tmp_path):
    """The hand check of D4: the tool's estimate within 10% of ngspice's .noise."""
    record = sizing_record()
    netlists = [(ROOT / "build" / "views" / "netlist" / f"{name}.spice").read_text()
                for name in ("vi_converter", "gmc_integrator")]
    corner = devices.read_corners()["tt"]
    simulated = gmc.simulated_noise(spice.header(corner), netlists, 1.65, corner.vdd,
                                    1e6, tmp_path)
    estimate = record["noise"]["tt"]["estimate_nv"] * 1e-9
    assert estimate == pytest.approx(math.sqrt(simulated), rel=0.10)


def test_noise_run_fails_without_the_converter(tmp_path):
    netlist = (ROOT / "build" / "views" / "netlist" / "gmc_integrator.spice").read_text()
    corner = devices.read_corners()["tt"]
    with pytest.raises(spice.SimulationError):
        gmc.simulated_noise(spice.header(corner), [netlist], 1.65, corner.vdd, 1e6, tmp_path)
