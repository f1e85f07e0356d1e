import json
import tomllib
from dataclasses import replace

import numpy as np
import pytest

from arrhythmic_sizer import bench, devices, spice
from arrhythmic_sizer.cells import current_comparator as cc
from arrhythmic_sizer.cells import level_down as ld
from entry_points import ROOT, parse, run

VDDD = 1.8
RAMP_S = 100e-12


# synthetic records: the driver pair crosses at the input edges, pwm and pwm_b follow

def trapezoid(time, edges, first_level, low, high, ramp=RAMP_S):
    """A two-level wave that starts at first_level and ramps linearly across each edge time,
    the ramp centred on it."""
    value = np.full(time.shape, high if first_level else low, dtype=float)
    level = first_level
    for edge in edges:
        target = low if level else high
        start, stop = edge - ramp / 2, edge + ramp / 2
        fraction = np.clip((time - start) / (stop - start), 0.0, 1.0)
        after = time >= start
        value[after] = (high if level else low) + (target - (high if level else low)) * fraction[after]
        level = 1 - level
    return value


def record(rise=50e-12, fall=40e-12, rise_b=45e-12, fall_b=47e-12, vddd=VDDD, stop=None):
    """drvp falls at the first edge and alternates; pwm follows drvp with its own rising and
    falling delays, pwm_b follows drvn."""
    first, _, end = bench.level_timing()
    stop = end + 1e-9 if stop is None else stop
    period = 1 / bench.LEVEL_HZ
    time = np.arange(0.0, stop, 1e-12)
    edges = [first + k * period / 2 for k in range(2 * bench.LEVEL_PERIODS + 2)]
    edges = [e for e in edges if e < stop]
    drvp = trapezoid(time, edges, 1, 0.0, 3.3)
    drvn = 3.3 - drvp
    # drvp falls at even edges and rises at odd ones
    pwm_edges = [e + (fall if k % 2 == 0 else rise) for k, e in enumerate(edges)]
    pwmb_edges = [e + (rise_b if k % 2 == 0 else fall_b) for k, e in enumerate(edges)]
    pwm = trapezoid(time, pwm_edges, 1, 0.0, vddd)
    pwm_b = trapezoid(time, pwmb_edges, 0, 0.0, vddd)
    return time, drvp, drvn, pwm, pwm_b


def test_delays_and_skew_of_pwm_read_from_the_driver_pair():
    figures = bench.level_figures(*record(rise=50e-12, fall=40e-12), VDDD)
    assert figures["pwm_rise_ps"] == pytest.approx(50.0, abs=0.05)
    assert figures["pwm_fall_ps"] == pytest.approx(40.0, abs=0.05)
    assert figures["pwm_skew_ps"] == pytest.approx(10.0, abs=0.05)


def test_a_longer_fall_gives_a_negative_skew():
    figures = bench.level_figures(*record(rise=40e-12, fall=50e-12), VDDD)
    assert figures["pwm_skew_ps"] == pytest.approx(-10.0, abs=0.05)


def test_pwm_b_is_read_from_the_reversed_pair():
    figures = bench.level_figures(*record(rise_b=45e-12, fall_b=47e-12), VDDD)
    assert figures["pwmb_rise_ps"] == pytest.approx(45.0, abs=0.05)
    assert figures["pwmb_fall_ps"] == pytest.approx(47.0, abs=0.05)
    assert figures["pwmb_skew_ps"] == pytest.approx(-2.0, abs=0.05)


def test_the_pair_crossing_lies_between_the_two_pins():
    figures = bench.level_figures(*record(rise=50e-12, fall=40e-12, rise_b=60e-12,
                                          fall_b=30e-12), VDDD)
    # pwm rises at +50 while pwm_b falls at +30, so the pair crosses at +40
    assert figures["pair_rise_ps"] == pytest.approx(40.0, abs=0.1)
    assert figures["pair_fall_ps"] == pytest.approx(50.0, abs=0.1)


def test_transition_times_of_a_linear_ramp():
    figures = bench.level_figures(*record(), VDDD)
    for name in ("pwm_rise_time_ps", "pwm_fall_time_ps", "pwmb_rise_time_ps",
                 "pwmb_fall_time_ps"):
        assert figures[name] == pytest.approx(0.8 * RAMP_S * 1e12, abs=0.1), name


def test_the_threshold_follows_vddd():
    # a lower supply moves the crossing of a ramp of the same time earlier in absolute
    # voltage but not in time, so the delays stay
    figures = bench.level_figures(*record(vddd=1.62), 1.62)
    assert figures["pwm_rise_ps"] == pytest.approx(50.0, abs=0.05)


def test_a_short_record_fails():
    _, _, end = bench.level_timing()
    with pytest.raises(bench.BenchError, match="ends at"):
        bench.level_figures(*record(stop=end - 2e-9), VDDD)


def test_a_pin_that_never_crosses_fails():
    time, drvp, drvn, pwm, pwm_b = record()
    with pytest.raises(bench.BenchError):
        bench.level_figures(time, drvp, drvn, np.full(time.shape, 0.2), pwm_b, VDDD)


@pytest.mark.parametrize("vddd", [0.0, -1.8, float("nan")])
def test_a_supply_that_is_no_supply_fails(vddd):
    with pytest.raises(bench.BenchError, match="not a supply"):
        bench.level_figures(*record(), vddd)


# the post-processing as the sign-off calls it

def write_run(folder, vectors, log):
    time = vectors[0]
    columns = []
    for vector in vectors[1:]:
        columns += [time, vector]
    np.savetxt(folder / bench.LEVEL_RECORD, np.column_stack(columns)[::5], fmt="%.9e")
    (folder / "run.log").write_text(log)


def test_level_post_prints_the_figures(tmp_path):
    write_run(tmp_path, record(), "iddd_ua = 4.2\nvddd_v = 1.8\n")
    result = run("bench", "level", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["pwm_skew_ps"] == pytest.approx(10.0, abs=0.5)
    assert figures["iddd_ua"] == pytest.approx(4.2)


@pytest.mark.parametrize("log", ["vddd_v = 1.8\n", "iddd_ua = 4.2\nvddd_v = garbled\n",
                                 "iddd_ua = nan\nvddd_v = 1.8\n"])
def test_level_post_fails_on_a_missing_or_garbled_figure(tmp_path, log):
    write_run(tmp_path, record(), log)
    result = run("bench", "level", folder=tmp_path)
    assert result.returncode != 0


def test_level_post_fails_on_a_garbled_record(tmp_path):
    write_run(tmp_path, record(), "iddd_ua = 4.2\nvddd_v = 1.8\n")
    path = tmp_path / bench.LEVEL_RECORD
    lines = path.read_text().splitlines()
    lines[100] = "1e-9 0.5 not-a-number"
    path.write_text("\n".join(lines) + "\n")
    assert run("bench", "level", folder=tmp_path).returncode != 0


def test_level_post_fails_without_its_folder():
    assert run("bench", "level").returncode != 0


# the cell

def test_every_port_reaches_a_device():
    cell = ld.build(ld.Sizes())
    assert [port for port in ld.PORTS if port not in cell.nets()] == []


def test_the_two_stages_mirror_each_other():
    cell = ld.build(ld.Sizes())
    nets = {d.name: d for d in cell.devices}
    swap = {"drvp": "drvn", "drvn": "drvp", "pwm": "pwm_b", "pwm_b": "pwm"}
    for one, other in (("mup_0", "mub_0"), ("mdn_0", "mdb_0")):
        mapped = {t: swap.get(n, n) for t, n in nets[one].nets.items()}
        assert mapped == nets[other].nets
        assert (nets[one].w, nets[one].l) == (nets[other].w, nets[other].l)


def test_pwm_follows_drvp():
    # the loop runs drvp high for more than half the period at a positive input, and the
    # decimator must then see pwm high for more than half
    cell = ld.build(ld.Sizes())
    nets = {d.name: d.nets for d in cell.devices}
    assert nets["mup_0"] == {"d": "vddd", "g": "drvp", "s": "pwm", "b": "vss"}
    assert nets["mdn_0"] == {"d": "pwm", "g": "drvn", "s": "vss", "b": "vss"}


def test_the_load_is_the_flip_flop_and_its_wire():
    assert ld.LOAD_FF == pytest.approx(ld.FLIP_FLOP_FF + ld.WIRE_UM * ld.WIRE_FF_PER_UM, abs=0.05)
    deck = bench.level_deck(ld.drivers_of(cc.Sizes()), ld.LOAD_FF)
    assert f"cpwm pwm 0 {ld.LOAD_FF:g}f" in deck and f"cpwmb pwm_b 0 {ld.LOAD_FF:g}f" in deck


def test_the_bench_copies_the_comparators_drivers():
    sizes = cc.Sizes()
    deck = bench.level_deck(ld.drivers_of(sizes), ld.LOAD_FF)
    assert f"xdap drvp ep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={sizes.driver_n_w:g} " \
           f"l={sizes.gate_l:g}" in deck
    assert f"xswp sum drvp dac vdda sky130_fd_pr__pfet_g5v0d10v5 w={sizes.steer_w:g}" in deck


def predicted(skews):
    return {name: {"pwm_skew_ps": value} for name, value in zip(("tt", "ss_hot", "ff_cold"), skews)}


@pytest.mark.parametrize("skews", [(9.9, -9.9, 0.0), (0.0, -9.9, 9.9)])
def test_a_sizing_inside_the_budget_stands(skews):
    ld.Design(ld.Sizes(), {}, predicted(skews), {}).check()


@pytest.mark.parametrize("skews", [(10.1, 0.0, 0.0), (0.0, 0.0, -10.1), (-10.1, 9.0, 0.0)])
def test_a_sizing_past_the_budget_is_refused(skews):
    with pytest.raises(ld.SizingError, match="over the budget"):
        ld.Design(ld.Sizes(), {}, predicted(skews), {}).check()


def test_the_sign_offs_rows_are_the_sizings_budgets():
    config = tomllib.loads((ROOT / "signoff" / "asdm1.toml").read_text())
    rows = {row["name"]: row for row in config["spec"] if row.get("cell") == "level_down"}
    stated = ld.tolerances()
    for name in ("level_skew", "level_skew_mismatch"):
        assert (rows[name]["min"], rows[name]["max"]) == (-stated["skew_ps"], stated["skew_ps"])
    assert rows["level_skew_mismatch"]["samples"] == 6
    assert rows["level_skew"]["at"] == {"vddd": [1.62, 1.8, 1.98]}
    assert rows["level_supply"]["max"] == stated["iddd_ua"]


# hand check: the bench's maximum step against a 1 ps step

def sizing_record():
    path = ROOT / "build" / "sizing" / "level_down.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return json.loads(path.read_text())


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_the_bench_step_against_a_one_picosecond_step(tmp_path, name):
    """The delay difference at the bench's 10 ps maximum step within 5 ps of a 1 ps run, on
    the schematic with its junctions."""
    sized = ld.Sizes(**sizing_record()["sizes"])
    corner = devices.read_corners()[name]
    drivers = ld.drivers_of(cc.Sizes())
    coarse = ld.run_corner(corner, [sized], drivers, tmp_path / "coarse")[0]
    fine = ld.run_corner(corner, [sized], drivers, tmp_path / "fine", max_step="1p")[0]
    tran = [line for line in (tmp_path / "fine" / "level.sp").read_text().splitlines()
            if line.startswith("tran ")]
    assert tran and tran[0].endswith(" 0 1p")
    assert coarse["pwm_skew_ps"] == pytest.approx(fine["pwm_skew_ps"], abs=5.0)
    assert coarse["pwm_rise_ps"] == pytest.approx(fine["pwm_rise_ps"], abs=5.0)
    assert coarse["pwm_fall_ps"] == pytest.approx(fine["pwm_fall_ps"], abs=5.0)


def test_a_wider_pull_up_speeds_the_rising_edge(tmp_path):
    corner = devices.read_corners()["tt"]
    drivers = ld.drivers_of(cc.Sizes())
    narrow, wide = ld.run_corner(corner, [ld.Sizes(up_w=2.5), ld.Sizes(up_w=4.5)], drivers,
                                 tmp_path)
    assert wide["pwm_rise_ps"] < narrow["pwm_rise_ps"]
    assert wide["pwm_skew_ps"] < narrow["pwm_skew_ps"]
