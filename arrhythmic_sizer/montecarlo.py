"""Mismatch samples of the idle frequency: the long run of `make monte-carlo` beside the sign-off's."""

import argparse
import math
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

from .provenance import ReportError, revision, run_label

ROW = "idle_frequency_sigma"
SAMPLE = re.compile(r"sample_(\d+)")


class MonteCarloError(ValueError):
    pass


def samples(folder, bench="idle", corner="tt"):
    """The idle frequency of each mismatch sample of a sign-off folder, by number, from the
    figures that each sample's post printed (spec/BENCH/CORNER_sample_N/post.log)."""
    base = Path(folder) / "spec" / bench
    found = {}
    for run in sorted(base.glob(f"{corner}_sample_*")):
        number = SAMPLE.fullmatch(run.name[len(corner) + 1:])
        if not number:
            continue
        path = run / "post.log"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise MonteCarloError(f"{path}: unreadable: {error.strerror}") from None
        values = [line.split("=", 1)[1].strip() for line in lines
                  if line.split("=", 1)[0].strip() == "fc_mhz"]
        if len(values) != 1:
            raise MonteCarloError(f"{path}: {len(values)} fc_mhz lines, expected one")
        try:
            found[int(number.group(1))] = float(values[0])
        except ValueError:
            raise MonteCarloError(f"{path}: fc_mhz reads {values[0]!r}, not a number") from None
    if not found:
        raise MonteCarloError(f"{base}: no mismatch samples at {corner}")
    return found


def statistics(values, window):
    """Mean, sigma, the extreme samples and the one nearest the window's edge.

    A sample that gave no frequency (nan) counts as outside the window.
    """
    numbers = dict(values)
    if len(numbers) < 2:
        raise MonteCarloError("a sigma needs two samples or more")
    low, high = window
    finite = [v for v in numbers.values() if math.isfinite(v)]
    stopped = sorted(k for k, v in numbers.items() if not math.isfinite(v))
    if len(finite) < 2:
        raise MonteCarloError("fewer than two samples gave a frequency")
    mean = sum(finite) / len(finite)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in finite) / (len(finite) - 1))

    def margin(value):
        return min(value / low, high / value) - 1 if math.isfinite(value) else -math.inf

    worst = min(sorted(numbers), key=lambda k: margin(numbers[k]))
    lowest = min(sorted(numbers), key=lambda k: numbers[k] if math.isfinite(numbers[k]) else math.inf)
    highest = max(sorted(numbers), key=lambda k: numbers[k] if math.isfinite(numbers[k]) else -math.inf)
    return {"count": len(numbers), "mean": mean, "sigma": sigma, "stopped": stopped,
            "lowest": (lowest, numbers[lowest]), "highest": (highest, numbers[highest]),
            "worst": (worst, numbers[worst], margin(numbers[worst]))}


def report(long_run, signoff, label, signoff_label, window=(40.0, 100.0)):
    """A short report of the two sets of samples."""
    rows = []
    for name, figures, run in (("make monte-carlo", long_run, label),
                               ("sign-off", signoff, signoff_label)):
        worst, value, margin = figures["worst"]
        rows.append(f"| {name} | {figures['count']} | {figures['mean']:.2f} | "
                    f"{figures['sigma']:.3f} | {figures['lowest'][1]:.2f} | "
                    f"{figures['highest'][1]:.2f} | {worst} ({value:.2f} MHz, "
                    f"{100 * margin:.1f}% to the window) | {run} |")
    stopped = long_run["stopped"] + signoff["stopped"]
    lines = ["<!-- written by arrhythmic_sizer.montecarlo from two sign-off folders -->",
             "# Idle frequency over mismatch", "",
             "The idle bench of asdm1 at tt (27 C) on the extracted netlist, one run for each "
             "mismatch sample with the sign-off's fixed seeds. The long run comes from "
             "`make monte-carlo`, outside CI, and the sign-off's 40 samples from the row "
             f"{ROW}. The window is {window[0]:g} to {window[1]:g} MHz.", "",
             "| Run | Samples | Mean (MHz) | Sigma (MHz) | Lowest (MHz) | Highest (MHz) | "
             "Sample nearest the window's edge | Run of |",
             "|---|---|---|---|---|---|---|---|", *rows, ""]
    if stopped:
        lines.append(f"Samples that gave no frequency: {len(stopped)}.")
    else:
        lines.append("Every sample oscillated.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.montecarlo")
    parser.add_argument("long_run", type=Path, help="folder of `signoff sim ... idle --samples N`")
    parser.add_argument("signoff", type=Path, help="folder of the last `signoff run`")
    parser.add_argument("--signoff-label", help="default: the run named by its report.json")
    parser.add_argument("--long-label", help="default: the sim at the tree's commit, now")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        long_run = statistics(samples(args.long_run), (40.0, 100.0))
        signoff = statistics(samples(args.signoff), (40.0, 100.0))
    except MonteCarloError as error:
        sys.exit(f"monte-carlo: {error}")
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        label = args.signoff_label or run_label(args.signoff)
        long_label = args.long_label or (f"`signoff sim signoff/asdm1.toml idle --corner tt "
                                         f"--samples {long_run['count']}` at "
                                         f"{revision()}, {stamp}")
    except ReportError as error:
        sys.exit(f"monte-carlo: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report(long_run, signoff, long_label, label))
    print(f"monte-carlo: {long_run['count']} samples, mean {long_run['mean']:.2f} MHz, "
          f"sigma {long_run['sigma']:.3f} MHz; written to {args.out}")


if __name__ == "__main__":
    main()
