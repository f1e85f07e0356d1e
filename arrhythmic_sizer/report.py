"""Predicted against simulated figures of a cell, from the sizing record and a sign-off run."""

import csv
import datetime
import json
import math
import re
import subprocess
from pathlib import Path

from . import loop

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


def gmc_integrator(sizing_path, signoff_dir, root="."):
    record = read_json(sizing_path)
    signoff_dir = Path(signoff_dir)
    predicted = record["predicted"]
    corners = list(predicted)
    runs = {corner: run_figures(signoff_dir / "spec" / "gmc" / corner) for corner in corners}
    label = run_label(signoff_dir, root)
    needed = ("gc_ma_v", "deviation_pct", "capacitance_pf", "fu_mhz", "dc_gain_db",
              "leak_pole_hz", "sum_cm_v", "idda_ua", "offset_ua")
    for corner, run in runs.items():
        missing = [name for name in needed if name not in run]
        if missing:
            raise ReportError(f"the gmc run at {corner} printed no {', '.join(missing)}")

    def error(value, expected):
        return f"{100 * (value - expected) / expected:+.1f} %"

    lines = [f"<!-- written by {GENERATOR} from the sizing record and a sign-off run -->",
             "# gmc_integrator: predicted against simulated", "",
             "The predictions come from the sizing run (`arrhythmic-sizer size "
             f"targets/{record['target']}.yaml`), from the device tables alone. Every simulated "
             "figure but the noise is from the gmc bench on the extracted netlists of "
             f"vi_converter and gmc_integrator (capacitance only) in the run {label}.", "",
             "## Transconductor", "",
             f"The row asks for g_c of at least {record['gc_row_ma_v']:.4f} mA/V, the plan's "
             f"0.63 mA/V times the margin of {record['gc_margin']:g}. The deviation is the "
             "largest departure of the output current from its tangent at zero input, over "
             "+-150 mV, in percent of the tangent's current change at 150 mV.",
             "", "| Corner | g_c predicted (mA/V) | Simulated (mA/V) | Error | "
             "Deviation predicted (%) | Simulated (%) |", "|---|---|---|---|---|---|"]
    for corner in corners:
        p, run = predicted[corner], runs[corner]
        lines.append(f"| {corner} | {number(p['gc_ma_v'], 3)} | {number(run['gc_ma_v'], 3)} | "
                     f"{error(run['gc_ma_v'], p['gc_ma_v'])} | {number(p['deviation_pct'])} | "
                     f"{number(run['deviation_pct'])} |")

    lines += ["", "## Integrator", "",
              "The capacitance of each summing node is read at 1 MHz, the DC gain at 1 Hz, and "
              "the unity-gain frequency where the current gain from the summing nodes to the "
              "transconductor's outputs falls through one. The prediction counts the MIM units, "
              "the transconductor's gates, the converter's cascode overlap and its CMFB gate, "
              f"and an allowance of {record['wiring_pf']:g} pF for the wiring and the drain "
              "junctions, which the device tables do not give. "
              "K Td is 2 pi f_u times the plan's 4 ns, and must be at least pi/2.", "",
              "| Corner | C predicted (pF) | Simulated (pF) | f_u predicted (MHz) | "
              "Simulated (MHz) | DC gain predicted (dB) | Simulated (dB) | "
              "Leak pole predicted (kHz) | Simulated (kHz) | K Td simulated |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        p, run = predicted[corner], runs[corner]
        ktd = 2 * math.pi * run["fu_mhz"] * 1e6 * loop.DELAY_S
        lines.append(f"| {corner} | {number(p['capacitance_pf'], 3)} | "
                     f"{number(run['capacitance_pf'], 3)} | {number(p['fu_mhz'])} | "
                     f"{number(run['fu_mhz'])} | {number(p['dc_gain_db'])} | "
                     f"{number(run['dc_gain_db'])} | {number(p['leak_pole_hz'] / 1e3, 2)} | "
                     f"{number(run['leak_pole_hz'] / 1e3, 2)} | "
                     f"{number(ktd, 2)} |")

    lines += ["", "## Operating point", "",
              "The summing-node common mode is the converter's vref, which its CMFB holds. The "
              "supply current is the tail's and the replica branch's, with the bias pin's own "
              "10 uA left out. The offset is the quiescent current that each output leaves to "
              "its load, the loads' current less half the tail's.", "",
              "| Corner | Common mode predicted (V) | Simulated (V) | Supply predicted (uA) | "
              "Simulated (uA) | Offset predicted (uA) | Simulated (uA) | Worst margin (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        p, run = predicted[corner], runs[corner]
        worst = min((m for m in record["margins"] if m["corner"] == corner),
                    key=lambda m: m["volts"])
        lines.append(f"| {corner} | {number(p['sum_cm_v'], 3)} | {number(run['sum_cm_v'], 3)} | "
                     f"{number(p['supply_ua'])} | {number(run['idda_ua'])} | "
                     f"{number(p['offset_ua'], 2)} | {number(run['offset_ua'], 2)} | "
                     f"{number(1e3 * worst['volts'], 0)} ({worst['device']}, {worst['point']}) |")

    noise = record["noise"]
    low, high = record["noise_band_hz"]
    if "simulated_nv" not in noise.get("tt", {}):
        raise ReportError("the sizing record holds no simulated noise at tt")
    lines += ["", "## Noise", "",
              f"Input-referred density of vi_converter and gmc_integrator together, averaged "
              f"over {low / 1e3:g} kHz to {high / 1e6:g} MHz, flicker included. The simulated figure is "
              "ngspice's .noise of the two schematics at tt, run by the sizing. The plan's "
              "budget is 130 nV/rtHz.", "",
              "| Source | Estimate at tt (nV/rtHz) |", "|---|---|"]
    for name, value in sorted(noise["tt"]["shares_nv"].items(), key=lambda item: -item[1]):
        lines.append(f"| {name} | {number(value)} |")
    lines += [f"| all, estimated | {number(noise['tt']['estimate_nv'])} |",
              f"| all, .noise | {number(noise['tt']['simulated_nv'])} |", "",
              "| Corner | Estimate (nV/rtHz) |", "|---|---|"]
    for corner in corners:
        lines.append(f"| {corner} | {number(noise[corner]['estimate_nv'])} |")

    slow = runs.get("ff_cold", {})
    if "analysis_s" not in slow:
        raise ReportError("the gmc run at ff_cold printed no analysis time")
    figures = read_json(signoff_dir / "report.json").get("figures", {})
    if "gmc_integrator.area_um2" not in figures:
        raise ReportError("the sign-off run gives no area of gmc_integrator")
    lines += ["", "## Cost and area", "",
              f"At ff_cold the gmc bench took {number(slow['analysis_s'], 2)} s of analysis time "
              "for its operating point, AC sweep and 4 us ramp, at reltol=1e-4. The cell's "
              f"layout covers {figures['gmc_integrator.area_um2']:,.0f} um2 against the plan's "
              "4,000 um2.", ""]
    return "\n".join(lines)


def current_comparator(sizing_path, signoff_dir, root="."):
    record = read_json(sizing_path)
    signoff_dir = Path(signoff_dir)
    expected = record["bench"]
    idle = record["idle"]
    corners = list(expected)
    runs = {corner: run_figures(signoff_dir / "spec" / "comparator" / corner)
            for corner in corners}
    label = run_label(signoff_dir, root)
    needed = ("delay_rise_ns", "delay_fall_ns", "delay_difference_ps", "driver_skew_ps",
              "hysteresis_ua", "hysteresis_mv", "idac_ua", "idda_ua")
    for corner, run in runs.items():
        missing = [name for name in needed if name not in run]
        if missing:
            raise ReportError(f"the comparator run at {corner} printed no {', '.join(missing)}")

    def error(value, predicted):
        return f"{100 * (value - predicted) / predicted:+.1f} %"

    tolerance = record["tolerances"]
    low, high = record["window_mhz"]
    lines = [f"<!-- written by {GENERATOR} from the sizing record and a sign-off run -->",
             "# current_comparator: predicted against simulated", "",
             "The predictions come from the sizing run (`arrhythmic-sizer size "
             f"targets/{record['target']}.yaml`). The idle frequency is Tsypkin's, from the "
             "forward path's delay at the idle slope, which the sizing runs in ngspice on the "
             "schematics of gmc_integrator and current_comparator at every corner and "
             "temperature, with every device's junctions and the wiring table of the last "
             "extraction, and from the slope, leak and hysteresis of the device tables. The "
             "bench's delays are predicted by the same bench on the schematic with the same "
             "junctions and wiring, and the DAC current and the hysteresis from the device "
             "tables alone. Every simulated figure "
             "is from the comparator bench on the extracted netlist (capacitance only) in the "
             f"run {label}.", "",
             "## Idle frequency", "",
             f"The window is {low:g} to {high:g} MHz, and every point must keep "
             f"{100 * tolerance['window_margin']:.0f}% to it. The hysteresis is referred to the "
             "capacitor voltage, and the period of a pure integrator would be 4 (Td + eps/S).",
             "", "| Corner | Temperature (C) | I_dac (uA) | S (mV/ns) | Td (ns) | eps (mV) | "
             "eps/S (ns) | fc predicted (MHz) |", "|---|---|---|---|---|---|---|---|"]
    for corner, points in idle.items():
        for temp, p in points.items():
            lines.append(f"| {corner} | {temp} | {number(p['idac_ua'])} | "
                         f"{number(p['slope_mv_ns'], 2)} | {number(p['delay_ns'], 3)} | "
                         f"{number(p['hysteresis_mv'], 2)} | "
                         f"{number(p['hysteresis_delay_ns'], 3)} | {number(p['fc_mhz'], 2)} |")

    lines += ["", "## Delays", "",
              "Each delay runs from the zero crossing of the differential input current, "
              f"steps of +-{record['bench_step_ua']:g} uA a side, to the zero crossing of the DAC's "
              "differential current. The driver skew is the rising less the falling delay to "
              "the crossing of the DAC driver pair. The rows hold each delay within "
              f"{tolerance['delay_error_pct']:g}% of the annotated schematic's.", "",
              "| Corner | Rise predicted (ns) | Simulated (ns) | Error | Fall predicted (ns) | "
              "Simulated (ns) | Error | Rise less fall (ps) | Driver skew (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        p, run = expected[corner], runs[corner]
        lines.append(f"| {corner} | {number(p['delay_rise_ns'], 3)} | "
                     f"{number(run['delay_rise_ns'], 3)} | "
                     f"{error(run['delay_rise_ns'], p['delay_rise_ns'])} | "
                     f"{number(p['delay_fall_ns'], 3)} | {number(run['delay_fall_ns'], 3)} | "
                     f"{error(run['delay_fall_ns'], p['delay_fall_ns'])} | "
                     f"{number(run['delay_difference_ps'], 1)} | "
                     f"{number(run['driver_skew_ps'], 1)} |")

    lines += ["", "## DAC, hysteresis and supply", "",
              f"vref is {record['vref_v']:.4f} V and R_dac {record['r_dac_kohm']:.2f} kOhm at "
              "tt. The DAC current is predicted as vref over R_dac through the source mirror at "
              f"the bench's summing-node level of {record['bench_sum_v']:g} V, and held within "
              f"{tolerance['idac_error_pct']:g}%. The hysteresis is half the difference of the "
              "differential input currents at which the DAC switches on a slow ramp. The table "
              "predicts it as twice one input's sink; the schematic column is the bench on the "
              "annotated schematic, where the feedback gate and the ramp's own rate add to it. "
              "It is referred to the capacitor voltage through the integrator's g_c. The "
              "supply current leaves the bias pin's 10 uA out, and its budget is "
              f"{tolerance['idda_ua']:g} uA.", "",
              "| Corner | I_dac predicted (uA) | Simulated (uA) | Error | Hysteresis, table "
              "(uA) | Schematic (uA) | Simulated (uA) | Simulated (mV) | Supply (uA) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        p, run = expected[corner], runs[corner]
        lines.append(f"| {corner} | {number(p['idac_ua'], 2)} | {number(run['idac_ua'], 2)} | "
                     f"{error(run['idac_ua'], p['idac_ua'])} | {number(p['hysteresis_ua'], 2)} | "
                     f"{number(p['hysteresis_schematic_ua'], 2)} | "
                     f"{number(run['hysteresis_ua'], 2)} | {number(run['hysteresis_mv'], 2)} | "
                     f"{number(run['idda_ua'])} |")

    noise = record["noise"]
    lines += ["", "## Noise", "",
              "Input-referred density of the DAC's devices on the summing nodes, averaged over "
              "the band like the front end's estimate. The source and its mirror diode are "
              "steered at the idle frequency, so only their white noise is counted.", "",
              "| Corner | DAC (nV/rtHz) | vi_converter and gmc_integrator (nV/rtHz) | "
              "All (nV/rtHz) |", "|---|---|---|---|"]
    for corner in corners:
        n = noise[corner]
        lines.append(f"| {corner} | {number(n['dac_nv'])} | {number(n['front_end_nv'])} | "
                     f"{number(n['total_nv'])} |")

    slow = runs.get("ff_cold", {})
    if "analysis_s" not in slow or "tran_points" not in slow:
        raise ReportError("the comparator run at ff_cold printed no analysis time or time points")
    figures = read_json(signoff_dir / "report.json").get("figures", {})
    areas = {}
    for cell in ("vi_converter", "gmc_integrator", "current_comparator"):
        if f"{cell}.area_um2" not in figures:
            raise ReportError(f"the sign-off run gives no area of {cell}")
        areas[cell] = figures[f"{cell}.area_um2"]
    lines += ["", "## Cost and area", "",
              f"At ff_cold the comparator bench took {number(slow['analysis_s'], 2)} s of "
              f"analysis time and {slow['tran_points']:.0f} time points, at reltol=1e-4. The "
              f"cell covers {areas['current_comparator']:,.0f} um2 with its guard ring, "
              "against the plan's 5,000 um2 inside the ring. With vi_converter "
              f"({areas['vi_converter']:,.0f} um2, plan 5,000) and gmc_integrator "
              f"({areas['gmc_integrator']:,.0f} um2, plan 4,000) the three cells take "
              f"{sum(areas.values()):,.0f} um2 of the 60,000 um2 that asdm1 may cover.", ""]
    return "\n".join(lines)
