import json
import tomllib

import pytest

from arrhythmic_sizer import bench, cli, devices, loop, spice
from arrhythmic_sizer.cells import bias_reference as br
from arrhythmic_sizer.cells import current_comparator as cc
from arrhythmic_sizer.cells import gmc_integrator, vi_converter
from arrhythmic_sizer.circuit import Cell
from entry_points import ROOT, run

LOADS = {"ibv": {"w": 5.0, "l": 4.0, "nf": 4}, "ibg": {"w": 5.0, "l": 4.0, "nf": 4},
         "ibc": {"w": 5.0, "l": 4.0, "nf": 1}}


@pytest.fixture(scope="module")
def table():
    return devices.load("tt")


def sizing_record():
    path = ROOT / "build" / "sizing" / "bias_reference.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return json.loads(path.read_text())


# topology

def test_every_port_reaches_a_device():
    cell = br.build(br.Sizes())
    assert [port for port in br.PORTS if port not in cell.nets()] == []


def test_the_start_up_joins_vbp_to_vbn_while_su_is_high():
    nets = {d.name: d.nets for d in br.build(br.Sizes()).devices}
    assert nets["msu"] == {"d": "vbp", "g": "su", "s": "vbn", "b": "vss"}
    sizes = br.Sizes()
    stack = [nets[f"msp_{k}"] for k in range(sizes.pull_segments)]
    assert stack[0]["d"] == "su" and stack[-1]["s"] == "vdda"
    assert all(a["s"] == b["d"] for a, b in zip(stack, stack[1:]))
    assert {(n["g"], n["b"]) for n in stack} == {("vss", "vdda")}
    assert nets["mse"] == {"d": "su", "g": "vbn", "s": "vss", "b": "vss"}


def test_every_mirror_unit_is_one_device_on_vbp():
    sizes = br.Sizes()
    units = [d for d in br.build(sizes).devices if d.kind == "pfet" and d.nets["g"] == "vbp"]
    assert {(d.w, d.l, d.nf) for d in units} == {(sizes.mirror_w, sizes.mirror_l, 1)}
    drains = [d.nets["d"] for d in units]
    assert {port: drains.count(port) for port in br.OUTPUTS} == {
        port: sizes.output_units for port in br.OUTPUTS}
    assert drains.count("vbp") == drains.count("vbn") == drains.count("vref") == 1


def test_the_core_multiplies_its_diode():
    sizes = br.Sizes()
    devices_by_name = {d.name: d for d in br.build(sizes).devices}
    multiplied = [d for name, d in devices_by_name.items() if name.startswith("mk_")]
    assert len(multiplied) == sizes.core_ratio
    assert all((d.w, d.l) == (devices_by_name["mn_0"].w, devices_by_name["mn_0"].l)
               for d in multiplied)


def test_each_output_feeds_the_diode_of_its_cell():
    cells = {"vi_converter": vi_converter.build(vi_converter.Sizes()),
             "gmc_integrator": gmc_integrator.build(gmc_integrator.Sizes()),
             "current_comparator": cc.build(cc.Sizes())}
    loads = {port: br.load_of(cells[name]) for port, name in br.OUTPUTS.items()}
    comparator = cc.Sizes()
    assert loads["ibc"] == {"w": comparator.unit_w, "l": comparator.unit_l, "nf": 1}
    assert all(load["l"] > 0 and load["w"] > 0 for load in loads.values())


@pytest.mark.parametrize("count", [0, 2])
def test_a_cell_without_exactly_one_bias_diode_is_refused(count):
    cell = Cell("probe", ["ibias", "vss"])
    for k in range(count):
        cell.add(f"m{k}", "nfet", {"d": "ibias", "g": "ibias", "s": "vss", "b": "vss"}, w=5, l=4)
    with pytest.raises(ValueError, match="diodes on ibias"):
        br.load_of(cell)


# the benches

def test_the_forced_bench_holds_the_core_then_lets_it_go():
    deck = bench.bias_deck("forced", LOADS)
    assert "shp xdut.vbp vdda hold 0 hold" in deck and "shn xdut.vbn 0 hold 0 hold" in deck
    assert f"pwl(0 1 {bench.BIAS_HOLD_S:g} 1 " in deck
    assert f"tran {bench.BIAS_FORCED_STEP} {bench.BIAS_FORCED_STOP_S:g} 0 " in deck


def test_the_ramp_bench_raises_vdda_in_a_millisecond():
    deck = bench.bias_deck("ramp", LOADS)
    assert "vdda vdda 0 pwl(0 0 0.001 {vdd})" in deck
    assert f"tran {bench.BIAS_RAMP_STEP} {bench.BIAS_RAMP_STOP_S:g} 0 " in deck


def test_every_bias_bench_loads_each_output_with_its_diode():
    for kind in bench.BIAS_KINDS:
        deck = bench.bias_deck(kind, LOADS)
        assert "xlibv libv libv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=4" in deck
        assert "xlibc libc libc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4\n" in deck


def test_an_unknown_bias_bench_is_refused():
    with pytest.raises(bench.BenchError):
        bench.bias_deck("nokind", LOADS)


EXPECTED = {"ibv_ua": 10.0, "ibg_ua": 10.0, "ibc_ua": 10.0, "vref_v": 0.95}


def printed(ibv=10.0, ibg=10.0, ibc=10.0, vref=0.95):
    return {"ibv_ua": ibv, "ibg_ua": ibg, "ibc_ua": ibc, "vref_v": vref, "idda_ua": 46.0}


@pytest.mark.parametrize("values", [(10.3, 9.6, 10.0), (9.6, 10.3, 10.0), (10.0, 10.3, 9.6)])
def test_the_current_error_is_the_largest_magnitude_in_any_order(values):
    figures = br_figures(printed(*values))
    assert figures["current_error_pct"] == pytest.approx(4.0)


def br_figures(values):
    return bench.bias_figures(values, EXPECTED)


def test_a_high_and_a_low_output_count_alike():
    assert br_figures(printed(10.3))["current_error_pct"] == pytest.approx(3.0)
    assert br_figures(printed(9.7))["current_error_pct"] == pytest.approx(3.0)


def test_the_vref_error_is_a_magnitude_with_its_sign_beside_it():
    figures = br_figures(printed(vref=0.931))
    assert figures["vref_error_pct"] == pytest.approx(2.0)
    assert figures["vref_signed_error_pct"] == pytest.approx(-2.0)


def test_a_dead_reference_reads_a_full_error():
    figures = br_figures(printed(3e-6, 3e-6, 3e-6, 0.2))
    assert figures["current_error_pct"] == pytest.approx(100.0, abs=1e-3)


@pytest.mark.parametrize("missing", ["ibv_ua", "vref_v"])
def test_a_missing_figure_fails(missing):
    values = printed()
    del values[missing]
    with pytest.raises(bench.BenchError):
        bench.bias_figures(values, EXPECTED)


def test_a_zero_prediction_fails():
    with pytest.raises(bench.BenchError):
        bench.bias_figures(printed(), dict(EXPECTED, ibg_ua=0.0))


def write_prediction(root, corner="tt", temp="27"):
    (root / "bench").mkdir(parents=True, exist_ok=True)
    table = {corner: {temp: dict(EXPECTED, idda_ua=46.0)}}
    (root / "bench" / "bias_reference.json").write_text(json.dumps({"predicted": table}))


def post(tmp_path, log, temp="27", corner="tt"):
    write_prediction(tmp_path / "root")
    (tmp_path / "run.log").write_text(log)
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp}
    return bench.bias_post(tmp_path / "root", environ)


LOG = "ibv_ua = 10.2\nibg_ua = 9.9\nibc_ua = 10.0\nvref_v = 0.95\nidda_ua = 46.1\n"


def test_bias_post_reads_the_point_of_its_temperature(tmp_path):
    figures = post(tmp_path, LOG, temp="27.0")
    assert figures["current_error_pct"] == pytest.approx(2.0)
    assert figures["ibg_error_pct"] == pytest.approx(-1.0)


def test_bias_post_fails_at_a_temperature_without_a_prediction(tmp_path):
    with pytest.raises(bench.BenchError, match="no prediction"):
        post(tmp_path, LOG, temp="125")


def test_bias_post_fails_at_a_corner_without_a_prediction(tmp_path):
    with pytest.raises(bench.BenchError, match="no prediction"):
        post(tmp_path, LOG, corner="nocorner")


@pytest.mark.parametrize("log", [LOG.replace("ibc_ua = 10.0\n", ""),
                                 LOG.replace("vref_v = 0.95", "vref_v = garbled"),
                                 LOG.replace("idda_ua = 46.1", "idda_ua = nan"), ""])
def test_bias_post_fails_on_a_missing_or_garbled_line(tmp_path, log):
    with pytest.raises(bench.BenchError):
        post(tmp_path, log)


def test_bias_post_fails_without_its_folder():
    assert run("bench", "bias").returncode != 0


# the sizing's own operating points

def op_log(lines):
    return "\n".join(lines) + "\n"


GOOD = ["0 27 ibv 1e-05", "0 27 ibg 1e-05", "0 27 ibc 1e-05", "0 27 vref 0.955",
        "0 27 core 4.99E-06", "- 27 idda -4.6e-05"]


def test_the_operating_points_are_read_per_copy_and_temperature():
    found = br.read_ops(op_log(GOOD), 1, LOADS, [27.0])
    assert found[(0, 27.0)] == {"ibv": 1e-05, "ibg": 1e-05, "ibc": 1e-05, "vref": 0.955,
                                "core": 4.99e-06, "idda": 4.6e-05}


@pytest.mark.parametrize("lines", [GOOD[1:], GOOD[:-1], GOOD[:4] + GOOD[5:],
                                   GOOD[:3] + ["0 27 vref nan"] + GOOD[4:],
                                   GOOD[:3] + ["0 27 vref garbled"] + GOOD[4:], []])
def test_a_missing_or_garbled_operating_point_fails(lines):
    with pytest.raises(spice.SimulationError):
        br.read_ops(op_log(lines), 1, LOADS, [27.0])


# the table's solution and the hand checks at tt

def test_the_table_finds_the_core_of_the_sizing(table):
    record = sizing_record()
    sizes = br.Sizes(**record["sizes"])
    point = br.solve(table, sizes, record["loads"])
    assert point.unit_ua == pytest.approx(br.UNIT_A * 1e6, rel=0.03)
    assert point.nodes["rs"] == pytest.approx(point.unit_ua * 1e-6 * br.resistance(table, sizes),
                                              rel=1e-6)


def test_vref_from_the_device_table_against_the_schematic_at_tt(table):
    """The hand check of vref: the diode's vgs at the mirror's current, from the device table
    alone, within 1% of the schematic's operating point that the sizing ran."""
    record = sizing_record()
    point = br.solve(table, br.Sizes(**record["sizes"]), record["loads"])
    simulated = record["predicted"]["tt"]["27"]["vref_v"]
    assert point.vref_v == pytest.approx(simulated, rel=0.01)
    assert point.vref_v == pytest.approx(record["vref_target_v"], rel=0.01)


def test_full_scale_at_tt_against_vref_times_the_resistance_ratio(table):
    """The hand check of the predicted full scale: vref times the converter's effective
    resistance over R_dac, within 1.5% of the tool's figure, which adds the mirror's drain
    voltage and the summing-node level."""
    record = sizing_record()
    comparator = json.loads((ROOT / "build" / "sizing" / "current_comparator.json").read_text())
    converter = json.loads((ROOT / "build" / "sizing" / "vi_converter.json").read_text())
    tt = record["predicted"]["tt"]["27"]
    r_eff = 1 / (converter["predicted"]["tt"]["g_us"] * 1e-6)
    r_dac = comparator["r_dac_kohm"] * 1e3
    assert tt["full_scale_v"] == pytest.approx(tt["vref_v"] * r_eff / r_dac, rel=0.015)


def test_the_predicted_spread_follows_the_reference():
    record = sizing_record()
    tt = record["predicted"]["tt"]
    # a constant-gm core: more current when hot. Each output is two units of the mirror, whose
    # drain stands higher than the core diode's, so it carries a little more than two units
    assert tt["-40"]["ibc_ua"] < tt["27"]["ibc_ua"] < tt["125"]["ibc_ua"]
    for points in record["predicted"].values():
        for figures in points.values():
            ratio = figures["ibc_ua"] / (2 * figures["unit_ua"])
            assert 1.0 < ratio < 1.02


def test_the_sign_offs_rows_are_the_sizings_tolerances():
    config = tomllib.loads((ROOT / "signoff" / "asdm1.toml").read_text())
    rows = {row["name"]: row for row in config["spec"] if row.get("cell") == "bias_reference"}
    stated = br.tolerances()
    for name in ("bias_currents", "bias_startup_ramp", "bias_startup_forced"):
        assert rows[name]["max"] == stated["current_error_pct"], name
        assert rows[name]["at"] == {"temp": list(br.TEMPERATURES)}, name
    assert rows["bias_vref"]["max"] == stated["vref_error_pct"]
    assert rows["bias_supply"]["max"] == stated["idda_ua"]
    faults = {f["name"]: f for f in config["fault"]}
    assert faults["bias_startup_removed"]["fails"] == "spec:bias_startup_forced"


def test_the_fault_patch_says_what_it_is():
    text = (ROOT / "tests" / "faults" / "bias_startup_removed.patch").read_text()
    assert text.startswith("Deliberate test bug")
    assert '-    fet("nfet", "msu", "vbp", "su", "vbn", s.start_w, s.start_l)' in text


# the trim against the schematic, with its operating points made up

def fake_ops(current_at, vref_at):
    """run_ops that returns outputs of current_at(length) and vref of vref_at(width)."""
    calls = []

    def run_ops(corner, variants, loads, temps, folder):
        calls.append(variants)
        middle = variants[len(variants) // 2 + 1].vref_finger_w
        return {(k, temps[0]): {**{port: current_at(v.r_segment_l) for port in loads},
                                "vref": vref_at(v.vref_finger_w, middle), "idda": 46e-6}
                for k, v in enumerate(variants)}
    return run_ops, calls


def diode(width, middle):
    """vref of 0.95 V at the default finger width, falling 10 mV per um."""
    return 0.95 - 0.01 * (width - br.Sizes().vref_finger_w)


def square_law(length, scale):
    return 10e-6 * scale * (18.0 / length) ** 2


@pytest.mark.parametrize("scale", [1.0019, 0.9981])
def test_a_trim_inside_its_bound_stops_at_once(monkeypatch, table, scale):
    run_ops, calls = fake_ops(lambda l: square_law(l, scale), diode)
    monkeypatch.setattr(br, "run_ops", run_ops)
    sizes, record = br.trim(br.Sizes(r_segment_l=18.0), table, LOADS, 0.95, "unused")
    assert len(calls) == 1 and sizes.r_segment_l == 18.0


@pytest.mark.parametrize("scale", [1.0021, 0.9979])
def test_a_trim_just_outside_its_bound_takes_another_round(monkeypatch, table, scale):
    run_ops, calls = fake_ops(lambda l: square_law(l, scale), diode)
    monkeypatch.setattr(br, "run_ops", run_ops)
    sizes, record = br.trim(br.Sizes(r_segment_l=18.0), table, LOADS, 0.95, "unused")
    assert len(calls) == 2 and len(record) == 2
    assert sizes.r_segment_l == pytest.approx(18.0 * scale ** 0.5, abs=0.006)


def test_a_trim_moves_the_vref_diode(monkeypatch, table):
    run_ops, calls = fake_ops(lambda l: square_law(l, 1.0), lambda w, middle: 1.0 - 0.01 * w)
    monkeypatch.setattr(br, "run_ops", run_ops)
    sizes, _ = br.trim(br.Sizes(r_segment_l=18.0, vref_finger_w=4.0), table, LOADS, 0.95,
                       "unused")
    assert sizes.vref_finger_w == pytest.approx(5.0, abs=0.01)


def test_a_resistor_that_raises_the_current_is_refused(monkeypatch, table):
    run_ops, _ = fake_ops(lambda l: 10e-6 * (l / 17.0) ** 2, diode)
    monkeypatch.setattr(br, "run_ops", run_ops)
    with pytest.raises(br.TrimError, match="longer resistor"):
        br.trim(br.Sizes(r_segment_l=18.0), table, LOADS, 0.95, "unused")


def test_a_trim_that_never_settles_fails(monkeypatch, table):
    # vref reads 1% high at whatever width is tried, so every round moves the diode again
    run_ops, calls = fake_ops(lambda l: square_law(l, 1.0),
                              lambda w, middle: 0.9595 - 0.01 * (w - middle))
    monkeypatch.setattr(br, "run_ops", run_ops)
    with pytest.raises(br.TrimError, match="after"):
        br.trim(br.Sizes(r_segment_l=18.0), table, LOADS, 0.95, "unused")
    assert len(calls) == br.TRIM_ROUNDS



# the forced bench's hold

HELD = "ibv_held_ua = 6.2e-06\nibg_held_ua = 6.1e-06\nibc_held_ua = 6.1e-06\n"


def forced_post(tmp_path, log):
    write_prediction(tmp_path / "root")
    (tmp_path / "run.log").write_text(log)
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}
    return bench.bias_forced_post(tmp_path / "root", environ)


def test_the_forced_bench_reads_each_output_while_the_core_is_held():
    deck = bench.bias_deck("forced", LOADS)
    for port in LOADS:
        assert f"meas tran {port}_held avg i(vm{port}) from=5e-07 to=9e-07" in deck
        assert f'echo "{port}_held_ua = $&{port}_held_ua"' in deck
    assert "_held" not in bench.bias_deck("ramp", LOADS)


def test_the_held_nets_are_the_probes_that_the_layout_labels():
    from arrhythmic_sizer import floorplans
    cell = br.build(br.Sizes())
    probes = floorplans.bias_reference(cell).probes
    deck = bench.bias_deck("forced", LOADS)
    assert sorted(probes) == ["vbn", "vbp"]
    assert all(f" xdut.{net} " in deck for net in probes)


def test_the_forced_post_gives_the_held_share(tmp_path):
    figures = forced_post(tmp_path, LOG + HELD)
    assert figures["held_pct"] == pytest.approx(6.2e-5)
    assert figures["current_error_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("held, passes", [(0.099, True), (0.101, False), (-0.101, False)])
@pytest.mark.parametrize("port", ["ibv", "ibg", "ibc"])
def test_an_output_just_past_one_percent_while_held_fails(held, passes, port):
    printed = {f"{p}_held_ua": 1e-6 for p in ("ibv", "ibg", "ibc")}
    printed[f"{port}_held_ua"] = held
    if passes:
        assert bench.held_share(printed, EXPECTED) == pytest.approx(abs(held) * 10)
    else:
        with pytest.raises(bench.BenchError, match="hold did not reach"):
            bench.held_share(printed, EXPECTED)


@pytest.mark.parametrize("held", [HELD.replace("ibg_held_ua = 6.1e-06\n", ""),
                                  HELD.replace("6.1e-06", "garbled", 1), ""])
def test_a_forced_run_without_its_held_currents_fails(tmp_path, held):
    with pytest.raises(bench.BenchError):
        forced_post(tmp_path, LOG + held)


def test_the_converters_trim_reference_has_the_unit_of_the_sizings_core(table):
    """The core that feeds the converter's bias pin in its trim gives the bias unit by the
    device tables, with the segment length that design_sizes starts from, within the 3% that
    the schematic's trim moves it."""
    record = sizing_record()
    core = br.unit_sizes(table, {"ibv": record["loads"]["ibv"]})
    point = br.solve(table, core, {"ibv": record["loads"]["ibv"]})
    assert point.outputs_ua["ibv"] == pytest.approx(1e6 * loop.UNIT_A, rel=1e-3)
    assert core.r_segment_l == pytest.approx(record["sizes"]["r_segment_l"], rel=0.03)
    path = ROOT / "build" / "sizing" / "vi_converter.json"
    sizes = vi_converter.Sizes(**json.loads(path.read_text())["sizes"])
    netlist, lines = cli.trim_reference({"tt": table}, sizes)
    assert netlist.count(".subckt bias_reference") == 1
    assert f"l={core.r_segment_l:g}" in netlist
    assert all("{index}" in line for line in lines)
