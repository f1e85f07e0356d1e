"""Command line: arrhythmic-sizer size targets/NAME.yaml"""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from . import assembly, bench, devices, floorplans, headroom, layout, spice, target, theory, wiring
from . import report as reporting
from .cells import asdm1, bias_reference, current_comparator, gmc_integrator, level_down, vi_converter

GENERATOR = "arrhythmic_sizer"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def size(args):
    try:
        goal = target.read(args.target)
    except target.TargetError as error:
        raise SystemExit(f"arrhythmic-sizer: {error}")
    limits = Path(args.limits or f"signoff/{goal.name}.limits.toml")
    build = Path(args.build)

    # the sizing's ngspice runs are kept by their inputs, so a change to a view generator
    # reruns none of them
    with spice.caching(build / "cache" / "spice") as cache:
        size_cells(goal, limits, build, args.wiring)
    print(f"ngspice: {cache.runs} runs, {cache.hits} taken from {cache.folder}")


def size_cells(goal, limits, build, wiring_table):
    try:
        names = list(devices.read_corners(limits))
        # one ngspice run a corner, two at a time
        with ThreadPoolExecutor(2) as pool:
            loaded = pool.map(lambda name: devices.load(name, limits, build / "devices"), names)
            tables = dict(zip(names, loaded))
        design = vi_converter.size(goal, tables, build / "sizing" / "vi_converter",
                                   bias=lambda sizes: trim_reference(tables, sizes))
        integrator = gmc_integrator.size(goal, tables, design)
    except (devices.DeviceError, spice.SimulationError, headroom.HeadroomError,
            vi_converter.TrimError, vi_converter.OperatingPointError,
            gmc_integrator.OperatingPointError) as error:
        raise SystemExit(f"arrhythmic-sizer: {error}")

    # views, each with its generator in the first line; the floorplan adds the dummies
    cell = vi_converter.build(design.sizes)
    plan = vi_converter.floorplan(cell)
    views = build / "views"
    write(views / "netlist" / "vi_converter.spice", cell.spice(GENERATOR))
    write(views / "bench" / "vi.sp", bench.vi_deck(cm=goal.input.common_mode_v))
    predicted = {"written_by": GENERATOR,
                 "g_us": {name: round(1e6 * point.g, 3) for name, point in design.points.items()}}
    write(views / "bench" / "vi_converter.json", json.dumps(predicted, indent=1) + "\n")
    write_layout(build, cell, plan)

    record = {"written_by": GENERATOR, "target": goal.name, "sizes": asdict(design.sizes),
              "target_g_us": 1e6 * design.target_g, "predicted": design.predictions(),
              "supply_ua": 1e6 * vi_converter.supply_current(design.sizes),
              "margins": [dict(asdict(m), volts=m.volts) for p in design.points.values()
                          for m in p.margins],
              "trim": design.trim}
    write(build / "sizing" / "vi_converter.json", json.dumps(record, indent=1) + "\n")
    worst = design.worst_margin()
    print(f"vi_converter: G {1e6 * design.points['tt'].g:.2f} uS at tt, "
          f"worst margin {1e3 * worst.volts:.0f} mV ({worst.device} at {worst.corner}, "
          f"{worst.point})")

    try:
        scopes = wiring.read_table(wiring_table)
        gmc_cell = write_integrator(goal, tables, design, integrator, cell.spice(GENERATOR),
                                    build)
        comparator, comparator_cell = write_comparator(goal, tables, design, integrator, gmc_cell,
                                                       scopes, build)
        cells = {"vi_converter": cell, "gmc_integrator": gmc_cell,
                 "current_comparator": comparator_cell}
        bias, cells["bias_reference"] = write_bias(goal, tables, design, integrator, comparator,
                                                   cells, build)
        cells["level_down"] = write_level(goal, tables, comparator, build)
        write_top(goal, tables, design, integrator, comparator, bias, cells, scopes, wiring_table,
                  build)
        assembly.write_views(build, GENERATOR)
    except (spice.SimulationError, bench.BenchError, bias_reference.TrimError, ValueError) as error:
        raise SystemExit(f"arrhythmic-sizer: {error}")


def trim_reference(tables, sizes, reference="tt"):
    """The reference that feeds the converter's bias pin in its trim: bias_reference's core
    and mirror with the segment length that the device tables give for the bias unit at the
    reference corner, its other outputs held at 1 V.

    The converter's cubic term follows the unit current, which the core makes rise with
    temperature, so the sweeps take it from such a core and not from an ideal source.
    """
    cell = vi_converter.build(sizes)
    loads = {"ibv": bias_reference.load_of(cell)}
    try:
        core = bias_reference.unit_sizes(tables[reference], loads)
    except ValueError as error:
        raise SystemExit(f"arrhythmic-sizer: the converter's trim reference: {error}")
    netlist = bias_reference.build(core).spice(GENERATOR)
    instance = ["xb{index} vdda 0 ib{index} ibg{index} ibc{index} vref{index} bias_reference",
                "vg{index} ibg{index} 0 1", "vc{index} ibc{index} 0 1"]
    return netlist, instance


def write_layout(build, cell, plan):
    """The cell's Magic script, and its outline and port labels for asdm1's assembly."""
    router = layout.routed(cell, plan)
    write(build / "views" / "layout" / f"{cell.name}.tcl",
          layout.tcl_script(router, f"build/gds/{cell.name}.gds", GENERATOR))
    write(build / "sizing" / "outlines" / f"{cell.name}.json", assembly.outline_json(router, GENERATOR))


def write_integrator(goal, tables, converter, design, converter_netlist, build):
    """Views, predictions and sizing record of gmc_integrator, with the noise check at tt."""
    cell = gmc_integrator.build(design.sizes)
    plan = floorplans.gmc_integrator(cell)
    netlist = cell.spice(GENERATOR)
    views = build / "views"
    write(views / "netlist" / "gmc_integrator.spice", netlist)
    write_layout(build, cell, plan)
    write(views / "bench" / "gmc.sp", bench.gmc_deck(cm=goal.input.common_mode_v,
                                                     out_fraction=gmc_integrator.OUT_FRACTION))
    kept = ("gc_ma_v", "deviation_pct", "fu_mhz", "capacitance_pf", "dc_gain_db", "sum_cm_v",
            "supply_ua")
    # four digits serve tolerances of 10 to 20% and 6 dB
    predicted = {name: {key: float(f"{value:.4g}") for key, value in summary.items() if key in kept}
                 for name, summary in design.predictions().items()}
    write(views / "bench" / "gmc_integrator.json",
          json.dumps({"written_by": GENERATOR, "predicted": predicted}, indent=1) + "\n")

    # noise of the front end: the estimate at every corner, and ngspice's .noise at tt
    vin_cm = goal.input.common_mode_v
    noise = {}
    for name, table in tables.items():
        total, shares = gmc_integrator.noise_estimate(design, converter.points[name],
                                                      converter.sizes, table, vin_cm,
                                                      goal.band_hz)
        noise[name] = {"estimate_nv": 1e9 * total ** 0.5,
                       "shares_nv": {k: 1e9 * v ** 0.5 for k, v in shares.items()}}
    reference = tables["tt"]
    simulated = gmc_integrator.simulated_noise(
        spice.header(reference.corner), [converter_netlist, netlist], vin_cm,
        reference.corner.vdd, goal.band_hz, build / "sizing" / "gmc_integrator" / "noise")
    noise["tt"]["simulated_nv"] = 1e9 * simulated ** 0.5

    record = {"written_by": GENERATOR, "target": goal.name, "sizes": asdict(design.sizes),
              "tail_units": design.sizes.tail_units, "load_units": design.sizes.load_units,
              "c_int_pf": 1e12 * design.c_int, "gc_row_ma_v": 1e3 * design.gc_row,
              "gc_margin": gmc_integrator.GC_MARGIN, "wiring_pf": 1e12 * gmc_integrator.WIRING_F,
              "tolerances": gmc_integrator.tolerances(),
              "predicted": design.predictions(),
              "margins": [dict(asdict(m), volts=m.volts) for p in design.points.values()
                          for m in p.margins],
              "noise": noise, "noise_band_hz": [gmc_integrator.NOISE_LOW_HZ, goal.band_hz],
              "search": design.search}
    write(build / "sizing" / "gmc_integrator.json", json.dumps(record, indent=1) + "\n")
    tt = design.points["tt"]
    worst = design.worst_margin()
    print(f"gmc_integrator: g_c {1e3 * tt.gc:.3f} mA/V and C {1e12 * tt.capacitance:.3f} pF at "
          f"tt, noise {noise['tt']['estimate_nv']:.1f} nV/rtHz estimated and "
          f"{noise['tt']['simulated_nv']:.1f} simulated, worst margin {1e3 * worst.volts:.0f} mV "
          f"({worst.device} at {worst.corner})")
    return cell


def write_comparator(goal, tables, converter, integrator, gmc_cell, scopes, build):
    """Sizing, views and predictions of current_comparator, with the idle frequency of the loop."""
    folder = build / "sizing" / "current_comparator"
    design = current_comparator.size(tables, integrator, gmc_cell, scopes, folder / "forward")
    cell = current_comparator.build(design.sizes)
    plan = floorplans.current_comparator(cell)
    views = build / "views"
    write(views / "netlist" / "current_comparator.spice", cell.spice(GENERATOR))
    write_layout(build, cell, plan)

    # the bench holds the dac's outputs at the summing nodes' level of the typical corner
    sum_v = round(integrator.points["tt"].nodes["sum"], 2)
    write(views / "bench" / "comparator.sp", bench.comparator_deck(design.vref, sum_v))
    write(views / "bench" / "loop.sp", bench.loop_deck(design.vref, cm=goal.input.common_mode_v))
    expected = current_comparator.bench_predictions(tables, design, integrator, sum_v, scopes,
                                                    folder / "bench")
    idle = design.predictions()
    predicted = {name: {key: float(f"{value:.4g}") for key, value in figures.items()}
                 for name, figures in expected.items()}
    for name in predicted:
        predicted[name]["idle_mhz"] = {temp: float(f"{point['fc_mhz']:.4g}")
                                       for temp, point in idle[name].items()}
        predicted[name]["idle_bare_mhz"] = float(f"{design.bare[name].fc / 1e6:.4g}")
    write(views / "bench" / "current_comparator.json",
          json.dumps({"written_by": GENERATOR, "vref_v": float(f"{design.vref:.4g}"),
                      "predicted": predicted}, indent=1) + "\n")

    # noise of the dac on the summing nodes, with the front end's estimate beside it
    vin_cm = goal.input.common_mode_v
    noise = {}
    for name, table in tables.items():
        point = integrator.points[name]
        sources = current_comparator.noise_sources(table, design.sizes, design.vref,
                                                   point.nodes["sum"])
        front, _ = gmc_integrator.noise_estimate(integrator, converter.points[name],
                                                 converter.sizes, table, vin_cm, goal.band_hz)
        dac, shares = gmc_integrator.band_noise(sources, point, converter.points[name].g,
                                                goal.band_hz)
        shares = {source: 1e9 * value ** 0.5 for source, value in shares.items()}
        noise[name] = {"dac_nv": 1e9 * dac ** 0.5, "front_end_nv": 1e9 * front ** 0.5,
                       "total_nv": 1e9 * (front + dac) ** 0.5, "shares_nv": shares}

    record = {"written_by": GENERATOR, "target": goal.name, "sizes": asdict(design.sizes),
              "vref_v": design.vref, "r_dac_kohm": 1e-3 * current_comparator.r_dac(
                  tables["tt"], design.sizes),
              "tolerances": current_comparator.tolerances(),
              "window_mhz": [f / 1e6 for f in current_comparator.WINDOW_HZ],
              "idle": idle, "idle_bare": {name: point.summary() for name, point in design.bare.items()},
              "bench": expected, "bench_sum_v": sum_v,
              "bench_step_ua": 1e6 * bench.COMPARATOR_STEP_A, "noise": noise,
              "margins": [dict(asdict(m), volts=m.volts) for m in design.margins],
              "search": design.search}
    write(build / "sizing" / "current_comparator.json", json.dumps(record, indent=1) + "\n")
    (corner, temp), margin = design.worst()
    tt = idle["tt"]["27"]
    low = headroom.worst(design.margins)
    print(f"current_comparator: idle {tt['fc_mhz']:.1f} MHz at tt, least margin to the window "
          f"{100 * margin:.1f}% ({corner} at {temp:g} C), mim load {design.sizes.load_side:g} um, "
          f"vref {design.vref:.4f} V, dac noise {noise['tt']['dac_nv']:.1f} nV/rtHz at tt, "
          f"worst margin {1e3 * low.volts:.0f} mV ({low.device} at {low.corner})")
    design.check()
    return design, cell


def write_bias(goal, tables, converter, integrator, comparator, cells, build):
    """Sizing, views and predictions of bias_reference, with the full scale that its vref gives."""
    folder = build / "sizing" / "bias_reference"
    design = bias_reference.size(tables, cells, comparator.vref, folder)
    cell = bias_reference.build(design.sizes)
    plan = floorplans.bias_reference(cell)
    views = build / "views"
    write(views / "netlist" / "bias_reference.spice", cell.spice(GENERATOR))
    write_layout(build, cell, plan)
    for kind, name in (("op", "bias"), ("ramp", "bias_ramp"), ("forced", "bias_forced")):
        write(views / "bench" / f"{name}.sp", bench.bias_deck(kind, design.loads))

    # full scale: vref over R_dac through the dac's mirror, over the converter's transconductance
    for point in design.points + list(design.table_points.values()):
        name = point.corner
        point.full_scale_v = bias_reference.full_scale(
            tables[name], comparator.sizes, point.vref_v, integrator.points[name].nodes["sum"],
            converter.points[name].g, converter.sizes.r1_segment_l, point.temp)

    kept = ("ibv_ua", "ibg_ua", "ibc_ua", "vref_v", "idda_ua")
    predicted = {corner: {temp: {key: float(f"{figures[key]:.5g}") for key in kept}
                          for temp, figures in points.items()}
                 for corner, points in design.predictions().items()}
    write(views / "bench" / "bias_reference.json",
          json.dumps({"written_by": GENERATOR, "predicted": predicted}, indent=1) + "\n")
    record = {"written_by": GENERATOR, "target": goal.name, **bias_reference.record(design)}
    write(build / "sizing" / "bias_reference.json", json.dumps(record, indent=1) + "\n")
    tt = design.predictions()["tt"]["27"]
    spread = [p.full_scale_v for p in design.points]
    print(f"bias_reference: outputs {tt['ibc_ua']:.2f} uA and vref {tt['vref_v']:.4f} V at tt, "
          f"{tt['idda_ua']:.1f} uA from vdda, full scale {min(spread):.3f} to "
          f"{max(spread):.3f} V over the corners and temperatures, "
          f"resistor segments {design.sizes.r_segment_l:g} um")
    return design, cell


def write_level(goal, tables, comparator, build):
    """Sizing and views of level_down, from the level bench on the schematic at every corner."""
    design = level_down.size(tables, comparator.sizes, build / "sizing" / "level_down")
    cell = level_down.build(design.sizes)
    plan = floorplans.level_down(cell)
    views = build / "views"
    write(views / "netlist" / "level_down.spice", cell.spice(GENERATOR))
    write_layout(build, cell, plan)
    write(views / "bench" / "level.sp", bench.level_deck(design.drivers, level_down.LOAD_FF))
    record = {"written_by": GENERATOR, "target": goal.name, **design.record()}
    write(build / "sizing" / "level_down.json", json.dumps(record, indent=1) + "\n")
    skews = ", ".join(f"{p['pwm_skew_ps']:+.1f}" for p in design.predicted.values())
    print(f"level_down: pull-up {design.sizes.up_w:g} um against pull-down "
          f"{design.sizes.down_w:g} um, pwm's rise less fall {skews} ps at "
          f"{', '.join(design.predicted)}, load {level_down.LOAD_FF:g} fF")
    return cell


def write_top(goal, tables, converter, integrator, comparator, bias, cells, scopes, wiring_table,
              build):
    """The idle frequency, the front end's noise and the tone's terms of asdm1 at every corner,
    where the idle, startup and tone benches read them, and the sizing record of the whole."""
    folder = build / "sizing" / "asdm1"
    points = asdm1.predict(tables, integrator, comparator, bias, cells, scopes, folder / "forward",
                           level_down.LOAD_FF)
    summaries = asdm1.predictions(points)
    cm = goal.input.common_mode_v
    noise = asdm1.noise(tables, converter, integrator, comparator, bias, cells, cm, goal.band_hz,
                        folder / "noise")
    shown = ", ".join(f"{name} {figures['estimate_nv']:.1f} and {figures['simulated_nv']:.1f} "
                       f"({figures['error_pct']:+.1f}%)" for name, figures in noise.items())
    print(f"asdm1: front-end noise estimated and by .noise {shown} nV/rtHz")
    asdm1.check_noise(noise)
    predicted = {name: {"idle_mhz": {temp: float(f"{figures['fc_mhz']:.4g}")
                                     for temp, figures in temps.items()},
                        "noise_nv": float(f"{noise[name]['simulated_nv']:.4g}"),
                        "noise_estimate_nv": float(f"{noise[name]['estimate_nv']:.4g}")}
                 for name, temps in summaries.items()}
    views = build / "views"
    write(views / "bench" / "idle.sp", bench.idle_deck(level_down.LOAD_FF, cm=cm))
    write(views / "bench" / "startup.sp", bench.startup_deck(level_down.LOAD_FF, cm=cm))

    # the tone at -6 dBFS of each corner's full scale at its own temperature, with its noise,
    # and the terms of its SNDR
    own = {(p.corner, p.temp): p for p in points}
    tone, terms = {}, {}
    for name, table in tables.items():
        entry = predicted[name]
        entry["full_scale_v"] = float(f"{bias.table_points[name].full_scale_v:.5g}")
        tone[name] = bench.TonePoint(dict(table.corner.params)["vddd"], entry["full_scale_v"],
                                     1e-9 * entry["noise_nv"])
        terms[name] = asdm1.tone_terms(own[(name, table.corner.temp)],
                                       converter.trim["static"][name]["hd3_dbc"],
                                       1e-9 * entry["noise_nv"], entry["full_scale_v"],
                                       goal.band_hz)
        entry["converter_hd3_dbc"] = float(f"{20 * math.log10(terms[name]['converter_hd3']):.4g}")
        entry["loop_hd3_dbc"] = float(f"{20 * math.log10(terms[name]['loop_hd3']):.4g}")
        entry["noise_dbfs"] = float(f"{10 * math.log10(terms[name]['noise_fs2']):.4g}")
        sndr, sfdr = asdm1.tone_figures(terms[name])
        entry["sndr_db"], entry["sfdr_dbc"] = float(f"{sndr:.4g}"), float(f"{sfdr:.4g}")
    write(views / "bench" / "tone.sp", bench.tone_deck(tone, level_down.LOAD_FF, cm=cm))
    write(views / "bench" / "tone_long.sp",
          bench.tone_deck(tone, level_down.LOAD_FF, cm=cm, long=True))
    write(views / "bench" / "asdm1.json",
          json.dumps({"written_by": GENERATOR, "predicted": predicted}, indent=1) + "\n")
    frequencies = {(p.corner, p.temp): p.fc for p in points}
    (corner, temp), margin = theory.window_margin(frequencies, *current_comparator.WINDOW_HZ)
    record = {"written_by": GENERATOR, "target": goal.name, "predicted": summaries,
              "corner_temps": {name: f"{table.corner.temp:g}" for name, table in tables.items()},
              "window_mhz": [f / 1e6 for f in current_comparator.WINDOW_HZ],
              "least_margin": {"corner": corner, "temp": temp, "margin": margin},
              "noise": noise, "noise_band_hz": [gmc_integrator.NOISE_LOW_HZ, goal.band_hz],
              "wiring": Path(wiring_table).read_text().splitlines()[0]}
    write(build / "sizing" / "asdm1.json", json.dumps(record, indent=1) + "\n")
    listed = ", ".join(f"{p.corner} {p.temp:g} C {p.fc / 1e6:.1f}" for p in points)
    print(f"asdm1: idle frequency {listed} MHz, least margin to the window "
          f"{100 * margin:.1f}% ({corner} at {temp:g} C)")


def report(args):
    writers = {"vi_converter": reporting.vi_converter, "gmc_integrator": reporting.gmc_integrator,
               "current_comparator": reporting.current_comparator,
               "bias_reference": reporting.bias_reference, "level_down": reporting.level_down,
               "asdm1": reporting.asdm1}
    texts = {}
    try:
        times = reporting.ci_times(args.ci_log) if args.ci_log else None
    except reporting.ReportError as error:
        raise SystemExit(f"arrhythmic-sizer: {error}")
    for name, writer in writers.items():
        extra = {"times": times} if name == "asdm1" else {}
        try:
            texts[name] = writer(args.build / "sizing" / f"{name}.json",
                                 args.build / "signoff" / "asdm1", **extra)
        except reporting.ReportError as error:
            raise SystemExit(f"arrhythmic-sizer: {name}: {error}")
    for name, text in texts.items():
        write(Path("reports") / f"{name}.md", text)


def gds(args):
    # the scripts write build/gds from the project root, whatever --build the sizing had
    script = Path("build") / "views" / "layout" / f"{args.cell}.tcl"
    if not script.is_file():
        raise SystemExit(f"arrhythmic-sizer: no layout script {script}; run size first")
    try:
        layout.run_script(script, f"build/gds/{args.cell}.gds", args.cell)
    except RuntimeError as error:
        raise SystemExit(f"arrhythmic-sizer: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arrhythmic-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size the modulator of a target and write its views")
    sizing.add_argument("target", type=Path)
    sizing.add_argument("--limits", type=Path, help="default: signoff/NAME.limits.toml")
    sizing.add_argument("--build", type=Path, default=Path("build"))
    sizing.add_argument("--wiring", type=Path, default=wiring.TABLE,
                        help=f"wiring table of the last extraction, default {wiring.TABLE}")
    reporting_command = commands.add_parser(
        "report", help="write the cells' reports from the sizing and the last sign-off run")
    reporting_command.add_argument("--build", type=Path, default=Path("build"))
    reporting_command.add_argument(
        "--ci-log", type=Path,
        help="what .ci/run printed in the run whose sign-off the reports read, for its times")
    drawing = commands.add_parser("gds", help="run a cell's layout script through batch Magic")
    drawing.add_argument("cell")
    table = commands.add_parser(
        "wiring", help="write the wiring table from `signoff extract` of asdm1 and its cells")
    wiring.add_arguments(table)
    args = parser.parse_args(argv)
    {"size": size, "report": report, "gds": gds, "wiring": wiring.run}[args.command](args)


if __name__ == "__main__":
    main(sys.argv[1:])
