"""Command line: arrhythmic-sizer size targets/NAME.yaml"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from . import bench, devices, headroom, layout, spice, target
from . import report as reporting
from .cells import vi_converter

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

    try:
        names = list(devices.read_corners(limits))
        # one ngspice run a corner, two at a time
        with ThreadPoolExecutor(2) as pool:
            loaded = pool.map(lambda name: devices.load(name, limits, build / "devices"), names)
            tables = dict(zip(names, loaded))
        design = vi_converter.size(goal, tables, build / "sizing" / "vi_converter")
    except (devices.DeviceError, spice.SimulationError, headroom.HeadroomError,
            vi_converter.TrimError) as error:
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
    write(views / "layout" / "vi_converter.tcl",
          layout.magic_tcl(cell, plan, "build/gds/vi_converter.gds", GENERATOR))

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


def report(args):
    try:
        text = reporting.vi_converter(args.build / "sizing" / "vi_converter.json",
                                      args.build / "signoff" / "asdm1")
    except reporting.ReportError as error:
        raise SystemExit(f"arrhythmic-sizer: {error}")
    write(Path("reports") / "vi_converter.md", text)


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
    reporting_command = commands.add_parser(
        "report", help="write reports/vi_converter.md from the sizing and the last sign-off run")
    reporting_command.add_argument("--build", type=Path, default=Path("build"))
    drawing = commands.add_parser("gds", help="run a cell's layout script through batch Magic")
    drawing.add_argument("cell")
    args = parser.parse_args(argv)
    {"size": size, "report": report, "gds": gds}[args.command](args)


if __name__ == "__main__":
    main(sys.argv[1:])
