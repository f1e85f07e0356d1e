"""Predicted against simulated figures of a cell, from the sizing record and a sign-off run."""

import csv
import math
import re
from pathlib import Path

from . import extraction, loop, montecarlo
from .provenance import ReportError, read_json, run_label

GENERATOR = "arrhythmic_sizer.report"
RUN_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)")


def run_figures(folder, post="post.log"):
    """Figures that a bench run and its post-processing printed, by name; a command bench
    prints its own into command.log."""
    figures = {}
    for name in ("run.log", post):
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


def area_line(signoff_dir, cell, plan_um2):
    figures = read_json(Path(signoff_dir) / "report.json").get("figures", {})
    if f"{cell}.area_um2" not in figures:
        raise ReportError(f"the sign-off run gives no area of {cell}")
    return (f"The cell's layout covers {figures[f'{cell}.area_um2']:,.0f} um2 against the "
            f"plan's {plan_um2:,} um2.")


def cost_line(run, bench, where):
    if "analysis_s" not in run:
        raise ReportError(f"the {bench} run at {where} printed no analysis time")
    points = f" and {run['tran_points']:.0f} time points" if "tran_points" in run else ""
    return (f"The {bench} bench took {number(run['analysis_s'], 2)} s of analysis time{points} "
            f"at {where}.")


def bias_reference(sizing_path, signoff_dir, root="."):
    record = read_json(sizing_path)
    signoff_dir = Path(signoff_dir)
    values = spec_values(signoff_dir / "spec" / "values.csv")
    predicted = record["predicted"]
    tolerance = record["tolerances"]
    label = run_label(signoff_dir, root)

    def folder(bench, corner, temp):
        return signoff_dir / "spec" / bench / f"{corner}_temp_{temp}"

    def simulated(row, corner, temp):
        key = (row, f"{corner} temp={temp}")
        if key not in values:
            raise ReportError(f"the sign-off run has no {row} at {corner}, {temp} C")
        return values[key]

    runs = {(corner, temp): run_figures(folder("bias", corner, temp))
            for corner, points in predicted.items() for temp in points}
    needed = ("ibv_ua", "ibg_ua", "ibc_ua", "vref_v", "idda_ua", "current_error_pct",
              "vref_signed_error_pct")
    for (corner, temp), run in runs.items():
        missing = [name for name in needed if name not in run]
        if missing:
            raise ReportError(f"the bias run at {corner}, {temp} C printed no "
                              f"{', '.join(missing)}")

    lines = [f"<!-- written by {GENERATOR} from the sizing record and a sign-off run -->",
             "# bias_reference: predicted against simulated", "",
             "The predictions come from the sizing run (`arrhythmic-sizer size "
             f"targets/{record['target']}.yaml`). The device tables give the core's current, "
             "the outputs and vref at each corner's own temperature, and the sizing's operating "
             "points of the schematic give them at every corner and temperature, which is what "
             "the benches are held to. Every simulated figure is from the bias, bias_ramp and "
             f"bias_forced benches on the extracted netlist (capacitance only) in the run {label}. "
             "Each output drives a diode like the bias pin of the cell that it feeds.", "",
             "## Outputs", "",
             f"The rows hold each output current within {tolerance['current_error_pct']:g}% and "
             f"vref within {tolerance['vref_error_pct']:g}% of the prediction of its point. The "
             "error column is the largest of the three currents' errors.", "",
             "| Corner | Temperature (C) | Output predicted (uA) | ibv (uA) | ibg (uA) | "
             "ibc (uA) | Largest error | vref predicted (V) | Simulated (V) | Error | "
             "Supply predicted (uA) | Simulated (uA) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, temp), run in runs.items():
        p = predicted[corner][temp]
        lines.append(f"| {corner} | {temp} | {number(p['ibc_ua'], 2)} | {number(run['ibv_ua'], 2)} | "
                     f"{number(run['ibg_ua'], 2)} | {number(run['ibc_ua'], 2)} | "
                     f"{number(run['current_error_pct'], 3)} % | {number(p['vref_v'], 4)} | "
                     f"{number(run['vref_v'], 4)} | {run['vref_signed_error_pct']:+.2f} % | "
                     f"{number(p['idda_ua'])} | {number(run['idda_ua'])} |")

    lines += ["", "## Device tables against the schematic", "",
              "The tables solve the core from the diode's and the multiplied device's currents "
              "and the resistor's drop, and leave the start-up branch out, so their supply "
              "current is the schematic's less the start-up pull-up's.", "",
              "| Corner | Temperature (C) | Unit, table (uA) | Schematic (uA) | vref, table (V) | "
              "Schematic (V) | Supply, table (uA) | Schematic (uA) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, p in record["table"].items():
        temp = record["corner_temps"][corner]
        q = predicted[corner][temp]
        lines.append(f"| {corner} | {temp} | {number(p['unit_ua'], 3)} | {number(q['unit_ua'], 3)} "
                     f"| {number(p['vref_v'], 4)} | {number(q['vref_v'], 4)} | "
                     f"{number(p['idda_ua'])} | {number(q['idda_ua'])} |")

    lines += ["", "## Start-up", "",
              "bias_ramp raises VDDA from zero to full value in 1 ms and reads the outputs over "
              "the last 20 us of 1.2 ms. bias_forced holds the core's gates at the rails, so that "
              "it carries no current, lets them go after 1 us, and reads the outputs over the "
              "last 1 us of 20 us. Each figure is the largest error of the three currents "
              "against the prediction of the point.", "",
              "| Corner | Temperature (C) | After the ramp | After the forced state |",
              "|---|---|---|---|"]
    for corner, temp in runs:
        lines.append(f"| {corner} | {temp} | "
                     f"{number(simulated('bias_startup_ramp', corner, temp), 3)} % | "
                     f"{number(simulated('bias_startup_forced', corner, temp), 3)} % |")

    lines += ["", "## Full scale", "",
              "Full scale is the peak differential input at which the converter's current equals "
              "the DAC's: vref over R_dac through the DAC's mirror, over the converter's "
              "transconductance, with the converter's effective resistance taken along its "
              "res_high_po segments from the corner's temperature. It is predicted from the "
              "schematic's vref at each point.", "",
              "| Corner | -40 C (V) | 27 C (V) | 125 C (V) |", "|---|---|---|---|"]
    for corner, points in predicted.items():
        cells = " | ".join(number(points[t]["full_scale_v"], 3) for t in ("-40", "27", "125"))
        lines.append(f"| {corner} | {cells} |")

    ff = record["corner_temps"]["ff_cold"]
    lines += ["", "## Cost and area", "",
              cost_line(run_figures(folder("bias_ramp", "ff_cold", ff)), "bias_ramp",
                        f"ff_cold, {ff} C") + " " +
              cost_line(run_figures(folder("bias_forced", "ff_cold", ff)), "bias_forced",
                        f"ff_cold, {ff} C") + " " +
              area_line(signoff_dir, "bias_reference", 2500), ""]
    return "\n".join(lines)


def level_down(sizing_path, signoff_dir, root="."):
    record = read_json(sizing_path)
    signoff_dir = Path(signoff_dir)
    values = spec_values(signoff_dir / "spec" / "values.csv")
    predicted = record["predicted"]
    corners = list(predicted)
    runs = {corner: run_figures(signoff_dir / "spec" / "level" / corner) for corner in corners}
    label = run_label(signoff_dir, root)
    needed = ("pwm_rise_ps", "pwm_fall_ps", "pwm_skew_ps", "pwmb_skew_ps", "pair_skew_ps",
              "pwm_rise_time_ps", "pwm_fall_time_ps", "iddd_ua")
    for corner, run in runs.items():
        missing = [name for name in needed if name not in run]
        if missing:
            raise ReportError(f"the level run at {corner} printed no {', '.join(missing)}")
    load = record["load"]
    sizes = record["sizes"]
    lines = [f"<!-- written by {GENERATOR} from the sizing record and a sign-off run -->",
             "# level_down: predicted against simulated", "",
             "The predictions come from the sizing run (`arrhythmic-sizer size "
             f"targets/{record['target']}.yaml`), which runs the level bench on the schematic "
             "with its junctions at every corner. Every simulated figure is from the level bench "
             f"on the extracted netlist (capacitance only) in the run {label}. The bench drives "
             "copies of the comparator's DAC drivers, each loaded with its steering switch, "
             "from complementary edges at 63 MHz, and loads each pin with the decimator's "
             f"input, {record['load_ff']:g} fF: the D input of a sky130_fd_sc_hd__dfxtp_1 "
             f"({load['flip_flop_ff']:g} fF) and {load['wire_um']:g} um of met2 at "
             f"{load['wire_ff_per_um']:g} fF/um. The pull-ups are {sizes['up_w']:g} um and the "
             f"pull-downs {sizes['down_w']:g} um, both {sizes['l']:g} um long.", "",
             "## Delays at pwm", "",
             "Each delay runs from the crossing of the DAC driver pair to pwm's own VDDD/2 "
             "crossing. The skew is the rising less the falling delay, and its row holds it "
             f"within {record['tolerances']['skew_ps']:g} ps.", "",
             "| Corner | Rise predicted (ps) | Simulated (ps) | Fall predicted (ps) | "
             "Simulated (ps) | Skew predicted (ps) | Simulated (ps) |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        p, run = predicted[corner], runs[corner]
        lines.append(f"| {corner} | {number(p['pwm_rise_ps'])} | {number(run['pwm_rise_ps'])} | "
                     f"{number(p['pwm_fall_ps'])} | {number(run['pwm_fall_ps'])} | "
                     f"{p['pwm_skew_ps']:+.1f} | {run['pwm_skew_ps']:+.1f} |")

    lines += ["", "## pwm_b, the pair and the edges", "",
              "pwm_b's delays run from the same crossing to its own VDDD/2 crossing, and the "
              "pair's to the crossing of pwm and pwm_b. Transition times are 10 to 90% of VDDD.",
              "", "| Corner | pwm_b skew (ps) | Pair skew (ps) | pwm rise time (ps) | "
              "pwm fall time (ps) | pwm_b rise time (ps) | pwm_b fall time (ps) | "
              "VDDD current (uA) |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        run = runs[corner]
        lines.append(f"| {corner} | {run['pwmb_skew_ps']:+.1f} | {run['pair_skew_ps']:+.1f} | "
                     f"{number(run['pwm_rise_time_ps'])} | {number(run['pwm_fall_time_ps'])} | "
                     f"{number(run['pwmb_rise_time_ps'])} | {number(run['pwmb_fall_time_ps'])} "
                     f"| {number(run['iddd_ua'], 2)} |")

    supplies = ("1.62", "1.8", "1.98")
    lines += ["", "## Skew against VDDD", "",
              "The row level_skew holds pwm's skew at every corner with VDDD at each of its "
              "three values.", "", "| Corner | " +
              " | ".join(f"{v} V (ps)" for v in supplies) + " |", "|---|---|---|---|"]
    for corner in corners:
        found = []
        for supply in supplies:
            key = ("level_skew", f"{corner} vddd={supply}")
            if key not in values:
                raise ReportError(f"the sign-off run has no level_skew at {corner} with VDDD "
                                  f"at {supply} V")
            found.append(f"{values[key]:+.2f}")
        lines.append(f"| {corner} | " + " | ".join(found) + " |")

    samples = sorted((where, value) for (row, where), value in values.items()
                     if row == "level_skew_mismatch")
    if len(samples) != 6:
        raise ReportError(f"the sign-off run has {len(samples)} mismatch samples of "
                          "level_skew_mismatch, expected 6")
    lines += ["", "## Mismatch", "",
              "pwm's skew over the six mismatch samples at tt: " +
              ", ".join(f"{value:+.2f} ps" for _, value in samples) + ".", ""]

    slow = runs["ff_cold"]
    lines += ["## Cost and area", "",
              cost_line(slow, "level", "ff_cold") + " " + area_line(signoff_dir, "level_down", 400),
              ""]
    return "\n".join(lines)


PLAN_UM2 = {"vi_converter": 5000, "gmc_integrator": 4000, "current_comparator": 5000,
            "bias_reference": 2500, "level_down": 400}
PLAN_TOTAL_UM2 = 34000
PLAN_SUPPLY_UA = {"vi_converter": 350, "gmc_integrator": 250, "current_comparator": 450,
                  "bias_reference": 60, "level_down": 40}
IDLE_BUDGET_S = 25.0
STARTUP_BUDGET_S = 60.0
# the modulator benches at ff_cold on Magic's extraction, finger by finger, before the merge:
# analysis seconds and time points
BEFORE_MERGE_LABEL = "sign-off run of CI at commit c490b5d, 2026-12-21"
BEFORE_MERGE = {"idle": (67.5, 3315), "startup": (75.1, 6432), "tone": (655.8, 38619)}
MOSFET = re.compile(r"^x\S*\s.*\bsky130_fd_pr__[np]fet_g5v0d10v5\b", re.I)


def mosfets(path, cell="asdm1"):
    """MOSFETs in a cell's subcircuit of an extracted netlist, dummies included."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: unreadable: {error.strerror}") from None
    inside, count, found = False, 0, False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and MOSFET.match(line):
            count += 1
    if not found:
        raise ReportError(f"{path}: no subcircuit {cell}")
    return count


CI_TIMES = {
    "build_s": re.compile(r"^ci: make all took (\d+) s wall$"),
    "tests_s": re.compile(r"^tests: (\d+) s wall$"),
    "signoff_s": re.compile(r"^sign-off: (\d+) s wall$"),
    "all_cpu_min": re.compile(r"^ci: CPU time of every process started, user and system: "
                              r"([\d.]+) min"),
    "two_core_min": re.compile(r"^ci: CPU time of every process .* projects to ([\d.]+) min"),
}
SHELL_TIMES = re.compile(r"^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$")


def ci_times(path):
    """The wall times of CI's build, tests and sign-off, the sign-off's user and system CPU
    (the second line of the shell's times after it) and the CPU of all of CI, from what
    .ci/run printed; any of them missing fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: unreadable: {error.strerror}") from None
    found = {}
    for index, line in enumerate(lines):
        for name, pattern in CI_TIMES.items():
            match = pattern.match(line.strip())
            if match:
                found[name] = float(match.group(1))
        if line.startswith("sign-off: CPU time from the shell's times"):
            shell = [SHELL_TIMES.match(text.strip()) for text in lines[index + 1:index + 3]]
            if len(shell) != 2 or not all(shell):
                raise ReportError(f"{path}: the shell's times after the sign-off do not read")
            minutes, seconds, system_minutes, system_seconds = shell[1].groups()
            found["signoff_user_min"] = int(minutes) + float(seconds) / 60
            found["signoff_system_min"] = int(system_minutes) + float(system_seconds) / 60
    missing = [name for name in list(CI_TIMES) + ["signoff_user_min"] if name not in found]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return found


TONE_BUDGET_S = 200.0
TONE_FIGURES = ("tone_dbfs", "sndr_db", "sfdr_dbc", "hd2_dbc", "hd3_dbc", "sndr_pair_db",
                "sfdr_pair_dbc", "hd3_driver_dbc", "drift_dbfs", "full_scale_v", "skew_ps",
                "predicted_sndr_db", "predicted_sfdr_dbc", "predicted_hd3_dbc", "analysis_s",
                "tran_points")
TONE_SAMPLES = 6
TONE_CROSSING = "ss, low res and cap, 125 C"


def tone_runs(signoff_dir, corners, extra=()):
    """The tone bench's runs at each corner and over the mismatch samples at tt, then the runs
    of extra, each a name, a folder below spec/ and the log of its figures."""
    folders = [(folder, Path("tone") / folder, "post.log") for folder in
               list(corners) + [f"tt_sample_{k}" for k in range(1, TONE_SAMPLES + 1)]]
    runs = {}
    for name, folder, post in folders + [(name, Path(folder), post) for name, folder, post in extra]:
        run = run_figures(Path(signoff_dir) / "spec" / folder, post)
        missing = [figure for figure in TONE_FIGURES if figure not in run]
        if missing:
            raise ReportError(f"the tone run at {name} printed no {', '.join(missing)}")
        runs[name] = run
    return runs


def tone_section(signoff_dir, corners, label, root=".", extra=()):
    """The tone table, predicted beside simulated, at every corner and mismatch sample, and at
    the points of extra."""
    runs = tone_runs(signoff_dir, corners, extra)
    bench_path = Path(root) / "bench" / "asdm1.json"
    try:
        expected = float(read_json(bench_path)["predicted"]["tt"]["full_scale_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{bench_path}: no predicted full scale at tt: {error}") from None
    lines = ["## Tone", "",
             "The tone bench starts from the DC operating point and applies a 312.5 kHz tone at "
             "-6 dBFS of the corner's predicted full scale from t = 0, with the front end's noise "
             "as a held Gaussian source of 20 ns steps. It records one tone period after 0.1 us "
             "of settling and the cascade's reach. Figures are read at pwm's own VDDD/2 crossing "
             "with the decimator's load on the pin. The noise source's own draw is taken out of "
             "the band's bins and counted at its expected power, the band average of the .noise "
             "run of the assembled front end. The prediction adds the noise, the converter's "
             "third harmonic, the loop's own third harmonic (the charge that the DAC's switches "
             "move at each edge, over the summing node's capacitance, times the delay that the "
             "edges see and the edge rate) and the second harmonic of the run's own skew from "
             f"the driver pair to pwm. Every simulated figure is from the run {label}. The "
             "rows after the samples are each corner at the other two of -40, 27 and 125 C, "
             "with the tone and the predicted terms of the corner's own temperature, and the "
             "bench tone_crossing, the same deck with ss transistors, low res and cap at "
             "125 C.", "",
             "| Run | Tone (dBFS) | SNDR (dB) | Predicted | SFDR (dBc) | Predicted | HD3 (dBc) | "
             "Predicted | HD2 (dBc) | SNDR, SFDR at the pair | HD3 at the drivers | Drift (dBFS) | "
             "Full scale (V) | Skew (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for folder, run in runs.items():
        where = folder.replace("tt_sample_", "tt, sample ")
        lines.append(
            f"| {where} | {run['tone_dbfs']:.2f} | {number(run['sndr_db'])} | "
            f"{number(run['predicted_sndr_db'])} | {number(run['sfdr_dbc'])} | "
            f"{number(run['predicted_sfdr_dbc'])} | {number(run['hd3_dbc'])} | "
            f"{number(run['predicted_hd3_dbc'])} | {number(run['hd2_dbc'])} | "
            f"{number(run['sndr_pair_db'])}, {number(run['sfdr_pair_dbc'])} | "
            f"{number(run['hd3_driver_dbc'])} | {number(run['drift_dbfs'])} | "
            f"{run['full_scale_v']:.4f} | {run['skew_ps']:+.1f} |")
    worst = min(runs, key=lambda name: runs[name]["sfdr_dbc"])
    lowest = min(runs, key=lambda name: runs[name]["sndr_db"])
    tt = runs["tt"]
    lines += ["", f"The least SFDR is {number(runs[worst]['sfdr_dbc'])} dBc at "
              f"{worst.replace('tt_sample_', 'tt, sample ')} and the least SNDR "
              f"{number(runs[lowest]['sndr_db'])} dB at "
              f"{lowest.replace('tt_sample_', 'tt, sample ')}, against the rows' 60 dBc and "
              f"55 dB. The full scale at tt, the tone's amplitude over its measured level, is "
              f"{tt['full_scale_v']:.4f} V against the prediction's {expected:.4f} V. The drift "
              "column is what the change of the record's filtered value over one record would "
              "leak into the 625 kHz bin, so a record that still settles shows there.", ""]
    return {"lines": lines, **runs}


def asdm1(sizing_path, signoff_dir, root=".", times=None):
    """The whole modulator: the idle frequency against its prediction at every point, the
    startup runs, the supply and area of each cell, the MOSFET count and the cost."""
    record = read_json(sizing_path)
    signoff_dir = Path(signoff_dir)
    values = spec_values(signoff_dir / "spec" / "values.csv")
    figures = read_json(signoff_dir / "report.json").get("figures", {})
    predicted = record["predicted"]
    label = run_label(signoff_dir, root)
    low, high = record["window_mhz"]

    def value(row, where):
        if (row, where) not in values:
            raise ReportError(f"the sign-off run has no {row} at {where}")
        return values[(row, where)]

    idle = {(corner, temp): run_figures(signoff_dir / "spec" / "idle" / f"{corner}_temp_{temp}")
            for corner, temps in predicted.items() for temp in temps}
    startup = {corner: run_figures(signoff_dir / "spec" / "startup" / corner) for corner in predicted}
    for where, run in list(idle.items()) + list(startup.items()):
        missing = [name for name in ("fc_mhz", "fc_pair_mhz", "fc_error_pct", "idda_ma",
                                     "skew_ps", "analysis_s", "tran_points") if name not in run]
        if missing:
            raise ReportError(f"the run at {where} printed no {', '.join(missing)}")

    lines = [f"<!-- written by {GENERATOR} from the sizing record and a sign-off run -->",
             "# asdm1: predicted against simulated", "",
             "The predictions come from the sizing run (`arrhythmic-sizer size "
             f"targets/{record['target']}.yaml`). The idle frequency is Tsypkin's, from the delay "
             "of the forward path (gmc_integrator and current_comparator fed by bias_reference, "
             "with level_down and the decimator's load on the DAC drivers) at the point's own "
             "idle slope, which the sizing runs in ngspice on the schematics with every device's "
             "junctions and the wiring of the last extraction of asdm1 "
             f"({record['wiring'].lstrip('# ')}). The slope is the DAC current from the point's "
             "own vref over r_dac, over the summing node's capacitance. Every simulated figure "
             "is from the idle and startup benches on the extracted netlist of asdm1 "
             f"(capacitance only) in the run {label}.", "",
             "## Idle frequency", "",
             "The idle bench starts from the DC operating point with both supplies at full value, "
             "kicks the input by 10 mV for 10 ns and reads 0.2 us after 0.1 us. fc is read at "
             "pwm's own VDDD/2 crossing, with the crossing of pwm and pwm_b beside it, and the "
             "error is the magnitude of simulated less predicted, over simulated. The window is "
             f"{low:g} to {high:g} MHz. The prediction row holds the error at each corner's own "
             "temperature within 15%.", "",
             "| Corner | Temperature (C) | Predicted (MHz) | Simulated at pwm (MHz) | At the pair "
             "(MHz) | Error | Supply (mA) | Skew, drivers to pwm (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    worst = None
    for (corner, temp), run in idle.items():
        expected = predicted[corner][temp]["fc_mhz"]
        error = 100 * abs(run["fc_mhz"] - expected) / run["fc_mhz"]
        if worst is None or error > worst[2]:
            worst = (corner, temp, error)
        lines.append(f"| {corner} | {temp} | {number(expected, 2)} | {number(run['fc_mhz'], 2)} | "
                     f"{number(run['fc_pair_mhz'], 2)} | {number(error, 1)} % | "
                     f"{number(run['idda_ma'], 3)} | {run['skew_ps']:+.1f} |")
    lines += ["", f"The largest error is {number(worst[2], 1)}% at {worst[0]}, {worst[1]} C.", ""]

    lines += ["## Start-up", "",
              "The startup bench ramps VDDA from zero in 200 ns, kicks the input 50 ns later and "
              "reads 0.2 us after 0.8 us, once at each corner. Its rows hold fc to the window and "
              "to the prediction like the idle bench's.", "",
              "| Corner | Predicted (MHz) | From the operating point (MHz) | After the ramp (MHz) | "
              "Error |", "|---|---|---|---|---|"]
    for corner, run in startup.items():
        own = record["corner_temps"][corner]
        lines.append(f"| {corner} | {number(predicted[corner][own]['fc_mhz'], 2)} | "
                     f"{number(idle[(corner, own)]['fc_mhz'], 2)} | {number(run['fc_mhz'], 2)} | "
                     f"{number(run['fc_error_pct'], 1)} % |")

    try:
        found = montecarlo.samples(signoff_dir)
        spread = montecarlo.statistics(found, (low, high))
    except montecarlo.MonteCarloError as error:
        raise ReportError(str(error)) from None
    skews = []
    for sample in found:
        run = run_figures(signoff_dir / "spec" / "idle" / f"tt_sample_{sample}")
        if "skew_ps" not in run:
            raise ReportError(f"mismatch sample {sample} printed no skew_ps")
        skews.append(run["skew_ps"])
    lines += ["", "## Mismatch", "",
              f"Over the sign-off's {spread['count']} mismatch samples at tt, the idle frequency "
              f"reads {number(spread['mean'], 2)} MHz on average with a sigma of "
              f"{number(spread['sigma'], 3)} MHz (the stretch row idle_frequency_sigma), from "
              f"{number(spread['lowest'][1], 2)} to {number(spread['highest'][1], 2)} MHz, and "
              f"skew_ps reads {min(skews):+.1f} to {max(skews):+.1f} ps. The 200 samples of "
              "`make monte-carlo` are in the report *Idle frequency over mismatch*.", ""]

    benches = {"vi_converter": ("vi", "tt", "idda_ua"), "gmc_integrator": ("gmc", "tt", "idda_ua"),
               "current_comparator": ("comparator", "tt", "idda_ua"),
               "bias_reference": ("bias", "tt_temp_27", "idda_ua"),
               "level_down": ("level", "tt", "iddd_ua")}
    supplies = {}
    for cell, (bench, folder, name) in benches.items():
        run = run_figures(signoff_dir / "spec" / bench / folder)
        if name not in run:
            raise ReportError(f"the {bench} run at {folder} printed no {name}")
        supplies[cell] = run[name]
    lines += ["## Supply current and area", "",
              "Each cell's supply current is from its own bench on its extracted netlist at tt, "
              "27 C, in the same run: the vi, gmc and comparator benches' VDDA current (the "
              "comparator's under its input steps, the integrator's without its bias pin), the "
              "bias bench's VDDA current with its outputs, and level_down's VDDD current at "
              "63 MHz. The whole is the idle bench's VDDA current. Areas are the layouts' in "
              "the same run.", "",
              "| Cell | Supply (uA) | Plan (uA) | Area (um2) | Plan (um2) |",
              "|---|---|---|---|---|"]
    for cell, plan in PLAN_UM2.items():
        area = figures.get(f"{cell}.area_um2")
        if area is None:
            raise ReportError(f"the sign-off run gives no area of {cell}")
        lines.append(f"| {cell} | {number(supplies[cell])} | {PLAN_SUPPLY_UA[cell]} | "
                     f"{area:,.0f} | {plan:,} |")
    whole = figures.get("asdm1.area_um2")
    if whole is None:
        raise ReportError("the sign-off run gives no area of asdm1")
    tt = idle[("tt", "27")]
    lines += [f"| asdm1 | {number(1e3 * tt['idda_ma'])} (VDDA) | 1,150 | {whole:,.0f} | "
              f"{PLAN_TOTAL_UM2:,} |", "",
              f"The specification allows 2 mA and 60,000 um2. The VDDA current is highest at "
              f"{max(idle, key=lambda k: idle[k]['idda_ma'])[0]}, "
              f"{max(idle, key=lambda k: idle[k]['idda_ma'])[1]} C: "
              f"{number(max(r['idda_ma'] for r in idle.values()), 3)} mA.", ""]

    # the sndr and sfdr rows at the other temperatures, and the crossing's bench
    extra = [(f"{corner}, {temp} C", f"tone/{corner}_temp_{temp}", "post.log")
             for corner, temps in predicted.items() for temp in temps
             if temp != record["corner_temps"][corner]]
    extra.append((TONE_CROSSING, "tone_crossing/ss_hot", "command.log"))
    tone = tone_section(signoff_dir, predicted, label, root, extra)
    lines += tone["lines"]

    cells_netlist = signoff_dir / "spec" / "idle" / "tt_temp_27" / "cells.spice"
    count = mosfets(cells_netlist)
    magic = mosfets(Path(root) / extraction.flat_path("asdm1"), "asdm1_flat")
    ff = {"idle": idle[("ff_cold", record["corner_temps"]["ff_cold"])],
          "startup": startup["ff_cold"], "tone": tone["ff_cold"]}
    lines += ["## Cost", "",
              f"The benches simulate the project's own extraction of asdm1, Magic's flat "
              f"extraction with parallel fingers merged and shorted dummies dropped, which holds "
              f"{count} MOSFETs. Magic's extraction of the same layout writes {magic} MOSFETs, "
              f"a finger each and dummies included, and the plan allows 200. The table gives "
              f"the analysis time and the time points of each modulator bench at ff_cold "
              f"({record['corner_temps']['ff_cold']} C), before the merge on Magic's extraction "
              f"({BEFORE_MERGE_LABEL}) and after it in this run.", "",
              "| Bench | Before (s) | Time points | After (s) | Time points | Budget (s) |",
              "|---|---|---|---|---|---|"]
    for bench, budget in (("idle", IDLE_BUDGET_S), ("startup", STARTUP_BUDGET_S),
                          ("tone", TONE_BUDGET_S)):
        seconds, points = BEFORE_MERGE[bench]
        lines.append(f"| {bench} | {number(seconds, 1)} | {points} | "
                     f"{number(ff[bench]['analysis_s'], 1)} | {ff[bench]['tran_points']:.0f} | "
                     f"{budget:g} |")
    if times:
        lines += ["", f"In the CI run that made this sign-off run, the build took "
                  f"{times['build_s']:.0f} s wall, the tests {times['tests_s']:.0f} s and the "
                  f"sign-off {times['signoff_s']:.0f} s, with "
                  f"{number(times['signoff_user_min'])} min of user and "
                  f"{number(times['signoff_system_min'])} min of system CPU time for `signoff run` "
                  "and every process it started, from the shell's times. Every process of CI "
                  f"took {number(times['all_cpu_min'])} CPU minutes, which projects to "
                  f"{number(times['two_core_min'])} min on 2 cores."]
    else:
        lines += ["", "CI's own times are not in this report, because it was written without "
                  "the log of the CI run."]
    lines.append("")
    return "\n".join(lines)
