import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arrhythmic_sizer import devices
from arrhythmic_sizer.devices import DeviceError, Grid

CASES = Path(__file__).parent / "cases" / "devices"
COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined"

# a few lengths and a coarse noise grid keep the ngspice run of the tests short
QUICK = Grid(lengths=(1.0, 1.1, 1.25), noise_vgs=(0.8, 0.9, 1.0, 1.2, 1.4),
             noise_vds=(0.5, 1.65, 3.3), noise_vsb=(0.0, 0.4))


def cache_files(folder):
    return sorted(p.name for p in Path(folder).glob("*")) if Path(folder).exists() else []


def fake_ngspice(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return folder


# corners and model header

def test_corners_of_the_limits_file():
    corners = devices.read_corners()
    assert list(corners) == ["tt", "ss_hot", "ff_cold"]
    assert corners["tt"] == devices.Corner("tt", "tt", 3.3, 27.0, "", "", (("vddd", 1.8),))
    hot, cold = corners["ss_hot"], corners["ff_cold"]
    assert (hot.process, hot.res, hot.cap, hot.temp) == ("ss", "high", "high", 125.0)
    assert (cold.process, cold.res, cold.cap, cold.temp) == ("ff", "low", "low", -40.0)


@pytest.mark.parametrize("name, fet, res, cap, rescap", [
    ("tt", "tt", "nom", "nom", "res_typical__cap_typical"),
    ("ss_hot", "ss", "high", "high", "res_high__cap_high"),
    ("ff_cold", "ff", "low", "low", "res_low__cap_low"),
])
def test_header_follows_the_lib_section(name, fet, res, cap, rescap):
    corner = devices.read_corners()[name]
    header, files, root = devices.model_header(corner)
    lines = header.replace(str(root), "$PDK_ROOT").splitlines()
    assert lines[:5] == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                         ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == [f"{COMBINED}/{path}" for path in (
        f"continuous/parameters_fet_{fet}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{fet}.spice",
        f"corners/{fet}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    )]
    assert lines[-3:] == [".option seed=1 reltol=1e-4", f".temp {corner.temp:g}",
                          f".param vddd={corner.params[0][1]:g}"]
    assert len(files) == 13


# inputs that must fail, leaving the cache empty

@pytest.mark.parametrize("case, message", [
    ("nokit", "process 'nokit' has no .lib section"),
    ("garbled", "is garbled"),
    ("no_corner", "has no [[corner]] entries"),
    ("res_without_cap", "res and cap must be given together"),
    ("vdd_text", "vdd '3.3' is not a number"),
    ("absent", "is missing"),
])
def test_bad_limits_fail(tmp_path, case, message):
    limits = CASES / f"{case}.limits.toml"
    name = "slow" if case == "nokit" else "tt"
    with pytest.raises(DeviceError, match=message.replace("[", r"\[").replace("]", r"\]")):
        devices.load(name, limits, tmp_path / "cache", QUICK, scratch=tmp_path)
    assert cache_files(tmp_path / "cache") == []


def write_corner(folder, **fields):
    entry = {"name": '"tt"', "process": '"tt"', "vdd": "3.3", "temp": "27"}
    entry.update(fields)
    text = "[[corner]]\n" + "".join(f"{key} = {value}\n" for key, value in entry.items())
    path = folder / "case.limits.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("fields", [
    {"vdd": "5.0"}, {"vdd": "0.001"}, {"temp": "175"}, {"temp": "-55"},
    {"res": '"low"', "cap": '"high"'},
])
def test_corner_just_inside_its_limits(tmp_path, fields):
    assert list(devices.read_corners(write_corner(tmp_path, **fields))) == ["tt"]


@pytest.mark.parametrize("fields, message", [
    ({"vdd": "5.001"}, "vdd 5.001 V is outside"),
    ({"vdd": "0"}, "vdd 0 V is outside"),
    ({"temp": "175.1"}, "temp 175.1 C is outside"),
    ({"temp": "-55.1"}, "temp -55.1 C is outside"),
    ({"res": '"typical"', "cap": '"high"'}, "res 'typical' is neither"),
    ({"corner_factor": "1"}, "unknown keys"),
    ({"name": '"t t"'}, "not a plain word"),
    ({"params": '{vddd = "1.8"}'}, "params must be a table of numbers"),
    ({"temp": "true"}, "temp True is not a number"),
])
def test_corner_just_past_its_limits(tmp_path, fields, message):
    with pytest.raises(DeviceError, match=message):
        devices.read_corners(write_corner(tmp_path, **fields))


def test_corner_named_twice_fails(tmp_path):
    path = write_corner(tmp_path)
    path.write_text(path.read_text() * 2)
    with pytest.raises(DeviceError, match="corner tt appears twice"):
        devices.read_corners(path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(DeviceError, match="has no corner typical"):
        devices.load("typical", cache=tmp_path / "cache", grid=QUICK, scratch=tmp_path)
    assert cache_files(tmp_path / "cache") == []


def test_missing_model_file_fails(tmp_path, monkeypatch):
    library = Path(os.environ["PDK_ROOT"]) / devices.LIBRARY
    copy = tmp_path / "pdk" / devices.LIBRARY
    copy.parent.mkdir(parents=True)
    shutil.copy(library, copy)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(DeviceError, match="parameters_fet_tt.spice is missing"):
        devices.load("tt", cache=tmp_path / "cache", grid=QUICK, scratch=tmp_path)
    assert cache_files(tmp_path / "cache") == []


@pytest.mark.parametrize("script, message", [
    (None, "ngspice is not on PATH"),
    ("echo 'Error: unknown subckt: xnfet1'\nexit 1", "exited with 1: Error: unknown subckt"),
    ("echo 'Error: Could not find include file'\nexit 0", "reported 'Error: Could not find"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0", "Timestep too small"),
    ("exit 0", "ngspice wrote no dc.raw"),
])
def test_ngspice_failures(tmp_path, monkeypatch, script, message):
    folder = tmp_path / "bin"
    folder.mkdir()
    if script is not None:
        fake_ngspice(folder, script)
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(DeviceError, match=message):
        devices.load("tt", cache=tmp_path / "cache", grid=QUICK, scratch=tmp_path)
    assert cache_files(tmp_path / "cache") == []


def test_truncated_raw_file_fails(tmp_path):
    text = ("Title: t\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
            "Variables:\n\t0\tv(a)\tvoltage\n\t1\ti(b)\tcurrent\nBinary:\n")
    whole = tmp_path / "whole.raw"
    whole.write_bytes(text.encode() + np.arange(6, dtype=float).tobytes())
    plot, = devices.read_raw(whole)
    assert list(plot["i(b)"]) == [1.0, 3.0, 5.0]
    cut = tmp_path / "cut.raw"
    cut.write_bytes(text.encode() + np.arange(5, dtype=float).tobytes())
    with pytest.raises(DeviceError, match="truncated"):
        devices.read_raw(cut)
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(DeviceError, match="empty"):
        devices.read_raw(tmp_path / "empty.raw")


def test_grid_noise_points_must_be_on_the_dc_grid():
    with pytest.raises(DeviceError, match="noise_vds"):
        Grid(noise_vds=(0.07, 1.0))
    with pytest.raises(DeviceError, match="ascending"):
        Grid(lengths=(2.0, 1.0))


# noise check

def noise_case(gamma=(1.0, 1.0), thermal=None, flicker=(1e-20, 1e-20), vds=(1.0, 1.0),
               gm_over_id=(10.0, 10.0)):
    four_kt = 1.6e-20
    current = np.array([1e-6, 1e-6])
    gm = current * np.array(gm_over_id)
    if thermal is None:
        thermal = np.array(gamma) * four_kt * gm
    return ("nfet", np.array(vds), current, gm, np.array([0.5, 0.5]), np.array(thermal, float),
            np.array(flicker, float), four_kt)


def test_noise_check_passes_at_its_limits():
    least, greatest = devices.check_noise(*noise_case(gamma=(0.2 * 1.0001, 3.0 * 0.9999)))
    assert least == pytest.approx(0.2, rel=1e-3) and greatest == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("gamma, message", [
    ((0.2 * 0.999, 1.0), "below 0.2"),
    ((1.0, 0.2 * 0.999), "below 0.2"),
    ((3.0 * 1.001, 1.0), "above 3"),
    ((1.0, 3.0 * 1.001), "above 3"),
])
def test_noise_check_fails_just_past_each_limit(gamma, message):
    with pytest.raises(DeviceError, match=message):
        devices.check_noise(*noise_case(gamma=gamma))


@pytest.mark.parametrize("thermal", [(math.nan, 1e-24), (1e-24, math.nan), (-1e-24, 1e-24)])
def test_noise_check_fails_on_nan_or_negative_in_saturation(thermal):
    with pytest.raises(DeviceError, match="thermal noise is NaN or not positive at 1 saturated"):
        devices.check_noise(*noise_case(thermal=thermal))


def test_noise_check_skips_triode_points():
    # vds 0.1 V over vdsat is saturation and 1 mV less is not
    case = noise_case(thermal=(1.6e-25, math.nan), vds=(0.6, 0.599))
    assert devices.check_noise(*case) == pytest.approx((1.0, 1.0))
    with pytest.raises(DeviceError, match="NaN or not positive"):
        devices.check_noise(*noise_case(thermal=(1.6e-25, math.nan), vds=(0.6, 0.6)))


def test_noise_check_bounds_only_analog_inversion_levels():
    assert devices.check_noise(*noise_case(gamma=(1.0, 9.0), gm_over_id=(10.0, 2.99))) == \
        pytest.approx((1.0, 1.0))
    with pytest.raises(DeviceError, match="above 3"):
        devices.check_noise(*noise_case(gamma=(1.0, 9.0), gm_over_id=(10.0, 3.0)))


def test_noise_notes_record_least_vgs_and_greatest_vds():
    grid = Grid(lengths=(1.0, 2.0))
    shape = (1, 2, len(grid.noise_vsb), len(grid.noise_vgs), len(grid.noise_vds))
    for first, second in (((0, 5, 2), (1, 9, 0)), ((1, 9, 0), (0, 5, 2))):
        thermal = np.ones(shape)
        thermal[(0, first[0], 0, first[1], first[2])] = math.nan
        thermal[(0, second[0], 1, second[1], second[2])] = -1.0
        notes = devices.noise_notes(grid, thermal)
        assert notes["not_positive"] == 2
        assert notes["least_vgs"] == grid.noise_vgs[5]
        assert notes["greatest_vds"] == grid.noise_vds[2]
        assert notes["lengths"] == [1.0, 2.0]


# lookup on synthetic tables

SMALL = Grid(widths=(2.0, 5.0), lengths=(0.5, 1.0, 2.0, 4.0), vgs_step=0.1, vds_step=0.1,
             noise_vgs=(0.5, 1.0, 2.0), noise_vds=(0.1, 1.0, 3.3), noise_vsb=(0.0, 1.2))
CORNER = devices.Corner("synthetic", "tt", 3.3, 27.0)


def log_current(vgs, vsb, length):
    # cubic in vgs and vsb and linear in 1/l, which the lookup reproduces exactly
    return -14 + 9 * vgs - 1.5 * vgs ** 2 + 0.1 * vgs ** 3 - 2 * vsb + 0.3 * vsb ** 3 - 0.5 / length


def slope(vgs):
    return 9 - 3 * vgs + 0.3 * vgs ** 2


def synthetic_table(grid=SMALL):
    axes = np.meshgrid(np.asarray(grid.widths), np.asarray(grid.lengths), np.asarray(grid.vsb),
                       grid.vgs(), grid.vds(), indexing="ij")
    width, length, vsb, vgs, vds = axes
    scale = np.where(width == grid.widths[0], 1.0, 2.0)
    current = scale * vds * np.exp(log_current(vgs, vsb, length))
    arrays = {}
    for kind in devices.FETS:
        arrays.update({f"{kind}_id": current, f"{kind}_idrain": 1.5 * current,
                       f"{kind}_gm": current * slope(vgs), f"{kind}_gds": 0.1 * current,
                       f"{kind}_gmb": 0.2 * current * slope(vgs), f"{kind}_vth": 0.7 + 0.1 * vsb,
                       f"{kind}_vdsat": 0.1 + 0.2 * vgs, f"{kind}_cgg": 1e-15 * length,
                       f"{kind}_cgd": 1e-16 * length})
        pick = grid.noise_pick()
        four_kt = 4 * devices.BOLTZMANN * (CORNER.temp + devices.CELSIUS)
        gm, gds = arrays[f"{kind}_gm"][pick], arrays[f"{kind}_gds"][pick]
        arrays[f"{kind}_thermal"] = 0.8 * four_kt * (gm + gds)
        arrays[f"{kind}_flicker"] = 1e-10 * gm ** 2
        arrays[f"{kind}_flicker_slope"] = np.full(gm.shape, 0.9)
    temps = np.array([27.0, 17.0, 37.0])
    lengths = np.array([5.0, 10.0, 20.0, 40.0])
    delta = (temps - 27)[:, None]
    arrays["res_temps"], arrays["res_lengths"] = temps, lengths
    arrays["res_ohms"] = (230 * lengths * (1 - 2e-4 * delta + 1e-6 * delta ** 2)
                          + 280 * (1 + 1e-4 * delta))
    arrays["cap_sizes"] = np.array([[5.0, 5.0], [10.0, 10.0], [20.0, 20.0], [10.0, 30.0]])
    w, l = arrays["cap_sizes"].T
    arrays["cap_farads"] = 2e-15 * w * l + 0.15e-15 * 2 * (w + l) + 0.05e-15
    return devices.Table(CORNER, grid, arrays, {})


def test_lookup_reproduces_polynomial_tables_between_grid_points():
    table = synthetic_table()
    rng = np.random.default_rng(1)
    vgs, vds = rng.uniform(0.2, 3.2, 50), rng.uniform(0.01, 3.3, 50)
    vsb, length = rng.uniform(0.0, 1.2, 50), np.exp(rng.uniform(math.log(0.5), math.log(4), 50))
    point = table.nfet(vgs, vds, vsb, length)
    current = vds * np.exp(log_current(vgs, vsb, length))
    np.testing.assert_allclose(point["id"], current, rtol=1e-9)
    np.testing.assert_allclose(point["idrain"], 1.5 * current, rtol=1e-9)
    np.testing.assert_allclose(point["gm"], current * slope(vgs), rtol=1e-9)
    np.testing.assert_allclose(point["vth"], 0.7 + 0.1 * vsb, rtol=1e-9)
    four_kt = 4 * devices.BOLTZMANN * (27 + devices.CELSIUS)
    np.testing.assert_allclose(point["thermal"], 0.8 * four_kt * current * (slope(vgs) + 0.1),
                               rtol=1e-9)
    np.testing.assert_allclose(point["flicker"], 1e-10 * point["gm"] ** 2, rtol=1e-9)


def test_lookup_at_vds_zero_keeps_plain_values():
    point = synthetic_table().pfet(1.5, 0.0, 0.4, 1.0)
    assert point["id"] == 0.0 and point["gm"] == 0.0


def test_triode_nan_noise_stays_in_triode():
    table = synthetic_table()
    for kind in devices.FETS:
        thermal = table.arrays[f"{kind}_thermal"].copy()
        thermal[..., :, 2, 0] = math.nan
        table.arrays[f"{kind}_thermal"] = thermal
    # the noise grid has vgs 0.5, 1.0 and 2.0 and vds 0.1, 1.0 and 3.3
    assert np.isfinite(table.nfet(1.5, 2.0, 0.0, 1.0)["thermal"])
    assert np.isnan(table.nfet(1.5, 0.5, 0.0, 1.0)["thermal"])


def test_width_picks_the_nearest_finger_width():
    table = synthetic_table()
    per_um = table.nfet(1.0, 1.0, 0.0, 1.0)["id"]
    assert table.nfet(1.0, 1.0, 0.0, 1.0, w=3.4)["id"] == pytest.approx(3.4 * per_um)
    assert table.nfet(1.0, 1.0, 0.0, 1.0, w=3.6)["id"] == pytest.approx(2 * 3.6 * per_um)
    assert table.nfet(1.0, 1.0, 0.0, 1.0, w=3.4, nf=4)["id"] == pytest.approx(4 * 3.4 * per_um)
    assert table.nfet(1.0, 1.0, 0.0, 1.0, w=50.0)["id"] == pytest.approx(2 * 50 * per_um)


@pytest.mark.parametrize("argument, value", [
    ("vgs", 3.31), ("vgs", -0.01), ("vds", 3.31), ("vsb", 1.61), ("vsb", -0.01), ("l", 0.49), ("l", 4.01),
])
def test_lookup_outside_the_table_fails(argument, value):
    point = {"vgs": 1.0, "vds": 1.0, "vsb": 0.0, "l": 1.0, argument: value}
    with pytest.raises(ValueError, match=f"{argument} .* is outside the table"):
        synthetic_table().nfet(**point)


def test_vgs_for_id_inverts_the_lookup():
    table = synthetic_table()
    vgs = table.vgs_for_id("nfet", 1e-4, 1.65, 0.4, 1.5, w=5.0)
    assert table.nfet(vgs, 1.65, 0.4, 1.5, w=5.0)["id"] == pytest.approx(1e-4, rel=1e-3)
    with pytest.raises(ValueError, match="not reached"):
        table.vgs_for_id("nfet", 1e-9, 1.65, 0.4, 1.5)


def test_vgs_for_gm_over_id_is_above_the_peak():
    table = synthetic_table()
    # gm/id of the synthetic fet is 9 - 3 vgs + 0.3 vgs^2, which falls to 5 at 1.584 V
    assert table.vgs_for_gm_over_id("nfet", 5.0, 1.65) == pytest.approx(1.5844, abs=1e-3)


def test_crossing_takes_the_first_rise():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert devices.crossing(x, np.array([0.0, 2.0, 0.0, 4.0, 0.0]), 1.0, "y", 1.0) == 0.5
    assert devices.crossing(x, np.array([0.0, 0.0, 4.0, 0.0, 2.0]), 1.0, "y", 1.0) == 1.25


def test_passives_from_their_fits():
    table = synthetic_table()
    assert table.res_ohm(10.0) == pytest.approx(230 * 10 + 280)
    assert table.res_ohm(10.0, temp=37.0) == pytest.approx(230 * 10 * (1 - 2e-3 + 1e-4)
                                                           + 280 * 1.001)
    assert table.sheet_ohm() == pytest.approx(230 * 1.41)
    assert table.end_ohm() == pytest.approx(140)
    assert table.cap_f(10.0, 20.0) == pytest.approx(2e-15 * 200 + 0.15e-15 * 60 + 0.05e-15)


@pytest.mark.parametrize("sizes, farads, message", [
    ([[5, 5], [10, 10], [20, 20]], [5e-14, 2e-13, -8e-13], "positive"),
    ([[5, 5], [10, 10], [20, 20]], [5e-14, math.nan, 8e-13], "positive"),
    ([[5, 5], [10, 10]], [5e-14, 2e-13], "three"),
    ([[5, 5], [5, 5], [5, 5]], [5e-14, 5e-14, 5e-14], "do not separate"),
])
def test_capacitor_fit_fails_on_bad_data(sizes, farads, message):
    with pytest.raises(DeviceError, match=message):
        devices.fit_capacitor(sizes, farads)


@pytest.mark.parametrize("ohms, message", [
    ([[1e3, 2e3], [1e3, 2e3], [1e3, -2e3]], "positive"),
    ([[1e3, 2e3], [1e3, math.inf], [1e3, 2e3]], "positive"),
    ([[2e3, 1e3], [2e3, 1e3], [2e3, 1e3]], "does not grow"),
])
def test_resistor_fit_fails_on_bad_data(ohms, message):
    with pytest.raises(DeviceError, match=message):
        devices.fit_resistor([27, 17, 37], [5, 10], ohms)


# against ngspice

@pytest.fixture(scope="session")
def tt_cache(tmp_path_factory):
    cache = tmp_path_factory.mktemp("devices")
    devices.load("tt", cache=cache, grid=QUICK, scratch=tmp_path_factory.mktemp("runs"))
    return cache


@pytest.fixture()
def tt_table(tt_cache):
    return devices.load("tt", cache=tt_cache, grid=QUICK)


def direct(tmp_path, length, nfet_bias, pfet_bias):
    """Operating point and drain noise of a 5 um nfet and pfet, from a deck of their own."""
    corner = devices.read_corners()["tt"]
    header, _, _ = devices.model_header(corner)
    vgs, vds, vsb = nfet_bias
    vsg, vsd, vbs = pfet_bias
    nfet = "@m.xn.msky130_fd_pr__nfet_g5v0d10v5"
    pfet = "@m.xp.msky130_fd_pr__pfet_g5v0d10v5"
    names = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "vth", "vdsat")
    deck = "\n".join([
        "direct operating point of one nfet and one pfet",
        header,
        f"vs s 0 {vsb}",
        f"vg g s dc {vgs} ac 1",
        f"vd d s {vds}",
        "vsense d dn 0",
        f"xn dn g s 0 sky130_fd_pr__nfet_g5v0d10v5 l={length} w=5",
        "hsense out 0 vsense 1",
        "vbp bp 0 3.3",
        f"vsp bp sp {vbs}",
        f"vgp sp gp {vsg}",
        f"vdp sp dp {vsd}",
        f"xp dp gp sp bp sky130_fd_pr__pfet_g5v0d10v5 l={length} w=5",
        ".control",
        "set num_threads=1",
        "op",
        "echo nfet " + " ".join(f"$&{nfet}[{name}]" for name in names) + " $&vsense#branch",
        "echo pfet " + " ".join(f"$&{pfet}[{name}]" for name in names) + " $&vdp#branch",
        "noise v(out) vg lin 2 1 1000",
        "setplot noise1",
        "let low = onoise_spectrum[0]",
        "let high = onoise_spectrum[1]",
        "echo noise $&low $&high",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "direct.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("nfet", "pfet", "noise"):
            figures[fields[0]] = [abs(float(value)) for value in fields[1:]]
    assert set(figures) == {"nfet", "pfet", "noise"}, result.stdout
    keys = ("id", "gm", "gds", "gmb", "cgg", "cgd", "vth", "vdsat", "idrain")
    return (dict(zip(keys, figures["nfet"])), dict(zip(keys, figures["pfet"])),
            [value ** 2 for value in figures["noise"]])


def test_table_point_matches_a_direct_operating_point(tt_table, tmp_path):
    nfet, pfet, noise = direct(tmp_path, 1.0, (0.9, 1.65, 0.4), (1.2, 1.65, 0.4))
    table_nfet = tt_table.nfet(0.9, 1.65, 0.4, 1.0, w=5.0)
    table_pfet = tt_table.pfet(1.2, 1.65, 0.4, 1.0, w=5.0)
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgd", "vth", "vdsat", "idrain"):
        assert table_nfet[name] == pytest.approx(nfet[name], rel=0.01), name
        assert table_pfet[name] == pytest.approx(pfet[name], rel=0.01), name
    thermal, flicker = table_nfet["thermal"], table_nfet["flicker"]
    exponent = table_nfet["flicker_slope"]
    assert thermal + flicker == pytest.approx(noise[0], rel=0.01)
    assert thermal + flicker / 1000 ** exponent == pytest.approx(noise[1], rel=0.01)


def test_interpolated_point_matches_a_direct_operating_point(tt_table, tmp_path):
    nfet, pfet, _ = direct(tmp_path, 1.2, (0.93, 1.37, 0.3), (1.13, 1.37, 0.3))
    table_nfet = tt_table.nfet(0.93, 1.37, 0.3, 1.2, w=5.0)
    table_pfet = tt_table.pfet(1.13, 1.37, 0.3, 1.2, w=5.0)
    for name, tolerance in (("id", 0.01), ("gm", 0.02)):
        assert table_nfet[name] == pytest.approx(nfet[name], rel=tolerance), name
        assert table_pfet[name] == pytest.approx(pfet[name], rel=tolerance), name


def test_passive_figures(tt_table):
    assert 300 < tt_table.sheet_ohm() < 350
    assert tt_table.resistor["fit_error"] < 1e-3
    assert tt_table.capacitor["area"] == pytest.approx(2e-15, rel=0.01)
    assert tt_table.capacitor["fit_error"] < 1e-3
    notes = tt_table.meta["noise"]
    assert notes["pfet"]["not_positive"] == 0


def test_cache_is_reused_and_a_changed_corner_is_run_again(tt_cache, tmp_path, monkeypatch):
    before = {path.name: path.read_bytes() for path in tt_cache.iterdir()}
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", "exit 3")))
    assert devices.load("tt", cache=tt_cache, grid=QUICK).meta["key"]

    limits = tmp_path / "warm.limits.toml"
    limits.write_text(devices.LIMITS.read_text().replace("temp = 27", "temp = 30"))
    with pytest.raises(DeviceError, match="exited with 3"):
        devices.load("tt", limits, tt_cache, QUICK, scratch=tmp_path)
    assert {path.name: path.read_bytes() for path in tt_cache.iterdir()} == before


def test_garbled_cache_is_run_again(tt_cache, tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    shutil.copytree(tt_cache, cache)
    (cache / "tt.npz").write_bytes(b"garbled")
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", "exit 3")))
    with pytest.raises(DeviceError, match="exited with 3"):
        devices.load("tt", cache=cache, grid=QUICK, scratch=tmp_path)
    assert (cache / "tt.npz").read_bytes() == b"garbled"


def test_a_fresh_table_equals_the_one_read_back_from_the_cache(tt_cache, tmp_path, monkeypatch):
    # the arrays of a fresh run, a little off their single-precision copies in the cache
    with np.load(tt_cache / "tt.npz") as stored:
        arrays = {k: stored[k].astype(float) * (1 + 1e-12) if stored[k].ndim == 5 else stored[k]
                  for k in stored.files if k != "written_by"}
    meta = json.loads((tt_cache / "tt.json").read_text())
    meta.pop("written_by")
    monkeypatch.setattr(devices, "characterise", lambda *args, **kwargs: (arrays, meta))
    fresh = devices.load("tt", cache=tmp_path / "cache", grid=QUICK)
    cached = devices.load("tt", cache=tmp_path / "cache", grid=QUICK)
    for name in ("id", "gm", "gds"):
        assert fresh.nfet(0.93, 1.37, 0.3, 1.1, w=5.0)[name] == \
            cached.nfet(0.93, 1.37, 0.3, 1.1, w=5.0)[name], name
