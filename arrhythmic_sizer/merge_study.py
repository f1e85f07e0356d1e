"""The merged extraction held against Magic's own: the mismatch of one merged group against its
fingers, the idle and tone figures of both netlists, and both netlists in one run.

The mismatch run holds every sample side by side: each copy of the fingers, of the merged
instance and of the merged instance without mult draws its own mismatch, so a fixed seed gives
the same samples every time.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from . import devices, extraction, measure, spice

GENERATOR = "arrhythmic_sizer.merge_study"
SAMPLES = 200
SEED = 1
TOLERANCE = 0.15
KINDS = ("fingers", "merged", "unscaled")
CURRENT = re.compile(r"^i\((v[fmu])(\d+)\)\s*=\s*(\S+)$", re.I)


class StudyError(ValueError):
    pass


def group_of(flat, gate, count):
    """The one group of count parallel fingers on the gate net of flat; the inner nets of a
    cell are named by their place, so the gate and the count pick the group."""
    merged = extraction.merge(flat)
    found = [group for group in merged.groups if group[0].gate == gate and len(group) == count]
    if len(found) != 1:
        raise StudyError(f"{len(found)} groups of {count} fingers have the gate {gate}")
    return found[0]


def mismatch_header(header):
    """The corner's model lines with the kit's mismatch switch on."""
    switched, count = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)0\b", r"\g<1>1", header)
    if count != 1:
        raise StudyError("the model lines hold no .param MC_MM_SWITCH=0 to switch on")
    return switched


def device(name, drain, finger):
    params = [f"{key}={extraction.shown(value)}" for key, value in finger.params.items()]
    return " ".join([name, drain, "g", "0", "0", finger.model, *params])


def deck(header, group, samples=SAMPLES, seed=SEED, gate_v=0.85, drain_v=1.65):
    """Fingers one by one, the merged instance (m and mult) and the merged instance with m
    alone, each in samples copies with a sense source on its drain."""
    count = len(group)
    merged = extraction.instance_line(group).split()
    params = [word for word in merged if "=" in word]
    unscaled = [word for word in params if not word.startswith("mult=")]
    lines = [f"* mismatch of {count} parallel fingers against their merged instance, "
             f"written by {GENERATOR}",
             header.rstrip(),
             f".option seed={seed}",
             f"vg g 0 {gate_v:g}",
             f"vd d 0 {drain_v:g}"]
    for copy in range(samples):
        lines.append(f"vf{copy} d df{copy} 0")
        lines += [device(f"xf{copy}_{index}", f"df{copy}", finger)
                  for index, finger in enumerate(group)]
        lines.append(f"vm{copy} d dm{copy} 0")
        lines.append(" ".join([f"xm{copy}", f"dm{copy}", "g 0 0", group[0].model, *params]))
        lines.append(f"vu{copy} d du{copy} 0")
        lines.append(" ".join([f"xu{copy}", f"du{copy}", "g 0 0", group[0].model, *unscaled]))
    lines += [".control", "op"]
    lines += [f"print i(v{kind}{copy})" for copy in range(samples) for kind in "fmu"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_currents(text, samples=SAMPLES):
    """Drain currents of every copy by kind; a missing, repeated or unread value fails."""
    found = {kind: {} for kind in KINDS}
    names = dict(zip("fmu", KINDS))
    for line in text.splitlines():
        match = CURRENT.match(line.strip())
        if not match:
            continue
        kind, copy = names[match.group(1)[1].lower()], int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise StudyError(f"cannot read {line.strip()!r}") from None
        if not math.isfinite(value) or copy in found[kind]:
            raise StudyError(f"{line.strip()!r} is not a finite current, or a second one")
        found[kind][copy] = value
    for kind, values in found.items():
        if sorted(values) != list(range(samples)):
            raise StudyError(f"{len(values)} of {samples} {kind} currents were printed")
    return {kind: [values[copy] for copy in range(samples)] for kind, values in found.items()}


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)), mean


def compare(currents, tolerance=TOLERANCE):
    """Sigma and mean of each kind, and whether the merged instance's sigma lies within
    tolerance of the fingers'."""
    figures = {}
    for kind in KINDS:
        figures[f"{kind}_sigma_ua"], figures[f"{kind}_mean_ua"] = (
            1e6 * value for value in sigma(currents[kind]))
    if not figures["fingers_sigma_ua"] > 0:
        raise StudyError("the fingers show no mismatch; is the mismatch switch on?")
    figures["merged_ratio"] = figures["merged_sigma_ua"] / figures["fingers_sigma_ua"]
    figures["unscaled_ratio"] = figures["unscaled_sigma_ua"] / figures["fingers_sigma_ua"]
    figures["within"] = abs(figures["merged_ratio"] - 1) <= tolerance
    return figures


# the same decks at tt on Magic's extraction and on the merged one
AGREEMENT = (("idle", "tt_temp_27", "fc_mhz", "pct", 0.2),
             ("idle", "tt_temp_27", "idda_ma", "pct", 0.5),
             ("idle", "tt_temp_27", "skew_ps", "abs", 1.0),
             ("tone", "tt", "skew_ps", "abs", 1.0),
             ("tone", "tt", "sndr_db", "abs", 0.5),
             ("tone", "tt", "sfdr_dbc", "abs", 0.5))
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def printed(folder):
    """Every figure that a run's deck and post printed as name = number; a figure that does
    not read as a finite number fails."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        try:
            text = path.read_text()
        except OSError as error:
            raise StudyError(f"{path}: unreadable: {error.strerror}") from None
        for line in text.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise StudyError(f"{path}: cannot read {line.strip()!r}") from None
                if not math.isfinite(value):
                    raise StudyError(f"{path}: {line.strip()!r} is not finite")
                figures[match.group(1)] = value
    return figures


def agreement(reference, merged):
    """Each figure of AGREEMENT on both netlists, its difference and whether it lies within
    its tolerance; reference and merged map (bench, point) to a run's printed figures."""
    rows = []
    for bench, point, name, kind, tolerance in AGREEMENT:
        try:
            a, b = reference[(bench, point)][name], merged[(bench, point)][name]
        except KeyError as error:
            raise StudyError(f"the {bench} run at {point} printed no {name} ({error})") from None
        difference = 100 * (b - a) / a if kind == "pct" else b - a
        rows.append({"bench": bench, "point": point, "figure": name, "reference": a,
                     "merged": b, "difference": difference, "unit": "%" if kind == "pct" else "",
                     "tolerance": tolerance, "within": abs(difference) <= tolerance})
    return rows


def read_runs(base):
    """The runs of AGREEMENT under a sign-off's sim folders, base.sim.BENCH/spec/BENCH/POINT."""
    return {(bench, point): printed(Path(f"{base}.sim.{bench}") / "spec" / bench / point)
            for bench, point, *_ in AGREEMENT}


# both extractions of asdm1 in one run, so that they share every time step, from the operating
# point with the modulator benches' kick and load
SIDE_STOP_S = 200e-9
SIDE_MAX_STEP = "200p"
SIDE_INTERVAL_MAX_PS = 1.0
SIDE_LEAST_EDGES = 10
SIDE_LOAD_FF = 15.3


def side_deck(header, reference, merged, vddd=1.8, cm=1.65):
    """asdm1 of Magic's extraction (renamed asdm1_fingers) and of the merged one, each with
    its own supplies and load, fed from one input."""
    renamed, count = re.subn(r"(?im)^(\.subckt\s+)asdm1(\s)", r"\g<1>asdm1_fingers\g<2>",
                             reference)
    if count != 1:
        raise StudyError("the reference netlist holds no subcircuit asdm1")
    kick = 0.005
    lines = [f"* asdm1 on Magic's extraction and on the merged one in one run, written by "
             f"{GENERATOR}", header.rstrip(), renamed.rstrip(), merged.rstrip(),
             f"vp inp 0 pwl(0 {cm + kick:g} 10n {cm + kick:g} 10.1n {cm:g})",
             f"vn inn 0 pwl(0 {cm - kick:g} 10n {cm - kick:g} 10.1n {cm:g})"]
    for suffix, cell in (("f", "asdm1_fingers"), ("m", "asdm1")):
        lines += [f"vdda{suffix} vdda{suffix} 0 3.3", f"vddd{suffix} vddd{suffix} 0 {vddd:g}",
                  f"x{suffix} vdda{suffix} vddd{suffix} 0 inp inn pwm{suffix} pwmb{suffix} {cell}",
                  f"c{suffix} pwm{suffix} 0 {SIDE_LOAD_FF:g}f",
                  f"cb{suffix} pwmb{suffix} 0 {SIDE_LOAD_FF:g}f"]
    lines += [".option reltol=1e-4", ".control", f"tran 20p {SIDE_STOP_S:g} 0 {SIDE_MAX_STEP}",
              "wrdata side.txt v(pwmf) v(pwmm)", ".endc", ".end", ""]
    return "\n".join(lines)


def side_figures(time, fingers, merged, vddd=1.8):
    """pwm's VDDD/2 crossings of both copies: their count, the mean offset of the merged copy's
    edges and the largest difference between the two copies' intervals from edge to edge, in ps.

    A free-running loop keeps any phase that its start gives it, so the offset is printed but
    the intervals, which carry the period and the duty cycle, are what the two must share."""
    a = measure.crossings(time, fingers, vddd / 2).times
    b = measure.crossings(time, merged, vddd / 2).times
    if len(a) != len(b) or len(a) < SIDE_LEAST_EDGES:
        raise StudyError(f"{len(a)} edges on Magic's extraction and {len(b)} on the merged one; "
                         f"at least {SIDE_LEAST_EDGES} of each, and as many, are needed")
    offset = b - a
    return {"edges": len(a), "edge_offset_ps": 1e12 * float(offset.mean()),
            "interval_difference_ps": 1e12 * float(max(abs(offset[1:] - offset[:-1])))}


def side(args):
    try:
        corners = devices.read_corners(args.limits)
        if args.corner not in corners:
            raise StudyError(f"{args.limits} has no corner {args.corner}")
        texts = []
        for path in (args.reference, args.merged):
            try:
                texts.append(Path(path).read_text())
            except OSError as error:
                raise StudyError(f"{path}: unreadable: {error.strerror}") from None
        deck_text = side_deck(spice.header(corners[args.corner]), *texts)
        spice.run(deck_text, args.folder, "side")
        time, values = measure.read_record(args.folder / "side.txt", 2)
        figures = side_figures(time, values[:, 0], values[:, 1])
    except (StudyError, devices.DeviceError, spice.SimulationError,
            measure.MeasureError) as error:
        raise SystemExit(f"merge_study: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if not figures["interval_difference_ps"] <= SIDE_INTERVAL_MAX_PS:
        raise SystemExit(f"merge_study: pwm's intervals differ by "
                         f"{figures['interval_difference_ps']:.3g} ps between the extractions, "
                         f"beyond {SIDE_INTERVAL_MAX_PS:g} ps")


def mismatch(args):
    try:
        corners = devices.read_corners(args.limits)
        if args.corner not in corners:
            raise StudyError(f"{args.limits} has no corner {args.corner}")
        group = group_of(extraction.read_flat(args.flat), args.gate, args.fingers)
        header = mismatch_header(spice.header(corners[args.corner]))
        log = spice.run(deck(header, group, args.samples), args.folder, "mismatch")
        figures = compare(read_currents(log, args.samples))
    except (StudyError, extraction.ExtractionError, devices.DeviceError,
            spice.SimulationError) as error:
        raise SystemExit(f"merge_study: {error}")
    print(f"{len(group)} fingers of {group[0].model} w={extraction.shown(group[0].params['w'])} "
          f"l={extraction.shown(group[0].params['l'])} on the gate {args.gate}, "
          f"{args.samples} samples at {args.corner}")
    for name, value in figures.items():
        if name != "within":
            print(f"{name} = {value:.5g}")
    if not figures["within"]:
        raise SystemExit(f"merge_study: the merged instance's sigma is "
                         f"{100 * (figures['merged_ratio'] - 1):+.1f}% off the fingers', "
                         f"beyond {100 * TOLERANCE:g}%")


def agree(args):
    try:
        rows = agreement(read_runs(args.reference), read_runs(args.merged))
    except StudyError as error:
        raise SystemExit(f"merge_study: {error}")
    for row in rows:
        print(f"{row['bench']} {row['point']} {row['figure']}: {row['reference']:.6g} on "
              f"Magic's extraction, {row['merged']:.6g} merged, difference "
              f"{row['difference']:+.3g}{row['unit']} (within {row['tolerance']:g}"
              f"{row['unit']}: {'yes' if row['within'] else 'no'})")
    missed = [row["figure"] for row in rows if not row["within"]]
    if missed:
        raise SystemExit(f"merge_study: outside the tolerance: {' '.join(missed)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.merge_study")
    commands = parser.add_subparsers(dest="command", required=True)
    sampled = commands.add_parser("mismatch", help="sigma of one merged group against its "
                                                   "fingers over fixed-seed samples")
    sampled.add_argument("flat", type=Path, help="Magic's flat netlist of the cell")
    sampled.add_argument("--gate", required=True)
    sampled.add_argument("--fingers", type=int, required=True)
    sampled.add_argument("--limits", type=Path, default=Path("signoff/asdm1.limits.toml"))
    sampled.add_argument("--corner", default="tt")
    sampled.add_argument("--folder", type=Path, default=Path("build/study/merge_mismatch"))
    sampled.add_argument("--samples", type=int, default=SAMPLES)
    compared = commands.add_parser("agree", help="the idle and tone runs at tt on both "
                                                 "extractions against their tolerances")
    compared.add_argument("reference", help="the sim folders' prefix of Magic's extraction, "
                                            "such as build/signoff/asdm1_fingers")
    compared.add_argument("merged", help="the same of the merged extraction")
    together = commands.add_parser("side", help="both extractions of asdm1 in one run, with "
                                                "pwm's edges compared")
    together.add_argument("reference", type=Path, help="Magic's extraction of asdm1")
    together.add_argument("merged", type=Path, help="the merged extraction of asdm1")
    together.add_argument("--limits", type=Path, default=Path("signoff/asdm1.limits.toml"))
    together.add_argument("--corner", default="tt")
    together.add_argument("--folder", type=Path, default=Path("build/study/merge_side"))
    args = parser.parse_args(argv)
    {"mismatch": mismatch, "agree": agree, "side": side}[args.command](args)


if __name__ == "__main__":
    main(sys.argv[1:])
