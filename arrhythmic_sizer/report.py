"""Predicted against simulated figures of a cell, from the sizing record and a sign-off run."""

import csv
import datetime
import json
import re
import subprocess
from pathlib import Path

GENERATOR = "arrhythmic_sizer.report"
RUN_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)")


class ReportError(RuntimeError):
    pass


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: unreadable: {error}") from None


def run_figures(folder):
    """Figures that a bench run and its post-processing printed, by name."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise ReportError(f"{path}: unreadable: {error.strerror}") from None
        for line in lines:
            match = RUN_FIGURE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ReportError(f"{path}: {line.strip()!r} is not a number") from None
            match = ANALYSIS_TIME.match(line)
            if match:
                figures["analysis_s"] = float(match.group(1))
    return figures


def spec_values(path):
    try:
        with Path(path).open() as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise ReportError(f"{path}: unreadable: {error.strerror}") from None
    values = {}
    for row in rows:
        try:
            values[(row["row"], row["where"])] = float(row["value"])
        except (KeyError, ValueError):
            raise ReportError(f"{path}: garbled row {row}") from None
    return values


def run_label(signoff_dir, root="."):
    report = read_json(Path(signoff_dir) / "report.json")
    stamp = datetime.datetime.fromtimestamp((Path(signoff_dir) / "report.json").stat().st_mtime,
                                            datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=root, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ReportError("the commit of the run can't be read from git") from None
    state = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    return (f"`signoff run signoff/{report['name']}.toml` (signoff {report['version']}) of "
            f"{stamp:%Y-%m-%d %H:%M} UTC at {state}")


def number(value, digits=1):
    return f"{value:.{digits}f}"


def vi_converter(sizing_path, signoff_dir, root="."):
    record = read_json(sizing_path)
    signoff_dir = Path(signoff_dir)
    values = spec_values(signoff_dir / "spec" / "values.csv")
    predicted = record["predicted"]
    static = record["trim"]["static"]
    corners = list(predicted)
    runs = {corner: run_figures(signoff_dir / "spec" / "vi" / corner) for corner in corners}
    label = run_label(signoff_dir, root)

    def simulated(row, corner):
        if (row, corner) not in values:
            raise ReportError(f"the sign-off run has no {row} at {corner}")
        return values[(row, corner)]

    lines = [f"<!-- written by {GENERATOR} from the sizing record and a sign-off run -->",
             "# vi_converter: predicted against simulated", "",
             "The predictions come from the sizing run (`arrhythmic-sizer size "
             f"targets/{record['target']}.yaml`). The table column uses the device tables "
             "alone, and the sweep column the static ngspice sweeps of the schematic that the "
             "sizing makes to trim R2. Every simulated figure is from the vi bench on the "
             f"extracted netlist (capacitance only) in the run {label}.", "",
             "## Transconductance", "",
             "| Corner | Table (uS) | Sweep (uS) | Simulated (uS) | Simulated against table |",
             "|---|---|---|---|---|"]
    for corner in corners:
        g = runs[corner].get("gm_us")
        if g is None:
            raise ReportError(f"the vi run at {corner} printed no gm_us")
        lines.append(f"| {corner} | {number(predicted[corner]['g_us'], 2)} | "
                     f"{number(static[corner]['g_us'], 2)} | {number(g, 2)} | "
                     f"{number(simulated('vi_gm', corner), 2)} % |")

    lines += ["", "## Harmonics at 0.5 V peak differential and 312.5 kHz", "",
              "| Corner | HD3 sweep (dBc) | HD3 simulated (dBc) | HD5 sweep (dBc) | "
              "HD5 simulated (dBc) |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner} | {number(static[corner]['hd3_dbc'])} | "
                     f"{number(simulated('vi_hd3', corner))} | "
                     f"{number(static[corner]['hd5_dbc'])} | "
                     f"{number(simulated('vi_hd5', corner))} |")

    lines += ["", "## Operating point", "",
              "The output common mode is predicted as vref, the voltage of the diode stack "
              "that the CMFB compares the outputs with. The supply current is the sum of the "
              "bias unit's multiples in every branch, with the bias pin's own 10 uA left out.",
              "", "| Corner | Output common mode, table (V) | Simulated (V) | "
              "Supply current, predicted (uA) | Simulated (uA) | Worst margin (mV) |",
              "|---|---|---|---|---|---|"]
    margins = record["margins"]
    for corner in corners:
        run = runs[corner]
        for name in ("out_cm_v", "idda_ua"):
            if name not in run:
                raise ReportError(f"the vi run at {corner} printed no {name}")
        worst = min((m for m in margins if m["corner"] == corner), key=lambda m: m["volts"])
        lines.append(f"| {corner} | {number(predicted[corner]['nodes']['out'], 3)} | "
                     f"{number(run['out_cm_v'], 3)} | {number(record['supply_ua'])} | "
                     f"{number(run['idda_ua'])} | {number(1e3 * worst['volts'], 0)} "
                     f"({worst['device']}, {worst['point']}) |")

    slow = runs.get("ff_cold", {})
    if "analysis_s" not in slow or "tran_points" not in slow:
        raise ReportError("the vi run at ff_cold printed no analysis time or time points")
    lines += ["", "## Cost of the bench", "",
              f"At ff_cold the vi bench took {number(slow['analysis_s'], 2)} s of analysis "
              f"time and {slow['tran_points']:.0f} time points, at reltol=1e-4.", ""]
    return "\n".join(lines)
