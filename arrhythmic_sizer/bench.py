"""Testbenches of the cells for the sign-off, and the figures computed after each run."""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import harmonics, loop, measure, spice, theory

GENERATOR = "arrhythmic_sizer.bench"

VI_RECORD = "vi_out.txt"
VI_PERIODS = 3
VI_FITTED = 2
VI_STEP = "10n"


class BenchError(RuntimeError):
    pass


def vi_deck(unit=loop.UNIT_A, cm=1.65, load=loop.C_INT_F):
    period = 1 / loop.TONE_HZ
    stop = VI_PERIODS * period
    start = (VI_PERIODS - VI_FITTED) * period
    half = loop.TONE_V / 2
    return f"""* vi_converter testbench, written by {GENERATOR}
* tone of {loop.TONE_V:g} V peak differential at {loop.TONE_HZ / 1e3:g} kHz, outputs held together
* through vsense and loaded with the integrating capacitance
vdda vdda 0 pwl(0 0 0.5u {{vdd}})
vbias vbias 0 {{vdd}}
ibias vbias ibias {unit:g}
vinp inp 0 sin({cm:g} {half:g} {loop.TONE_HZ:g})
vinn inn 0 sin({cm:g} {-half:g} {loop.TONE_HZ:g})
xdut vdda 0 inp inn outp outn ibias vi_converter
vsense outp outn 0
cloadp outp 0 {load:g}
cloadn outn 0 {load:g}
.control
tran {VI_STEP} {stop:.6g} 0 {VI_STEP}
let iout = -2*i(vsense)
wrdata {VI_RECORD} iout
meas tran idda avg i(vdda) from={start:.6g} to={stop:.6g}
meas tran outcm avg v(outp) from={start:.6g} to={stop:.6g}
let idda_ua = -1e6*idda
let tran_points = length(time)
echo "idda_ua = $&idda_ua"
echo "out_cm_v = $&outcm"
echo "tran_points = $&tran_points"
rusage time
.endc
.end
"""


def vi_post(root=Path("."), environ=os.environ):
    """Figures of a vi run: harmonics, transconductance and its error against the prediction."""
    folder = environ.get("SIGNOFF_DIR")
    corner = environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
    predicted_path = Path(root) / "bench" / "vi_converter.json"
    try:
        predicted = json.loads(predicted_path.read_text())["g_us"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"{predicted_path}: no predicted transconductance: {error}") from None
    if corner not in predicted:
        raise BenchError(f"{predicted_path}: no prediction for corner {corner}")

    time, value = harmonics.read_wrdata(Path(folder) / VI_RECORD)
    fitted = harmonics.fit(time, value, loop.TONE_HZ, VI_FITTED)
    result = harmonics.figures(fitted, loop.TONE_V)
    expected = float(predicted[corner])
    if not (expected > 0 and math.isfinite(expected)):
        raise BenchError(f"{predicted_path}: prediction {expected} for {corner} is not positive")
    return {"hd3_dbc": result["hd3_dbc"], "hd5_dbc": result["hd5_dbc"],
            "gm_us": result["gm_us"],
            "gm_error_pct": 100 * (result["gm_us"] - expected) / expected}


GMC_AC_RECORD = "gmc_ac.txt"
GMC_DC_RECORD = "gmc_dc.txt"
GMC_SWEEP_V = 0.2
GMC_RAMP_S = 4e-6
GMC_RAMP_STEP = "20n"
GMC_SLOPE_V = 0.005
GMC_LEAK_HZ = 1.0
GMC_CAPACITANCE_HZ = 1e6
GMC_SERVO_H = 1e9


def gmc_deck(unit=loop.UNIT_A, cm=1.65, out_fraction=0.5):
    sweep = GMC_SWEEP_V
    return f"""* gmc_integrator testbench, written by {GENERATOR}
* vi_converter and gmc_integrator joined at the summing nodes (xvi, xg), fed a differential
* ac current there; a second integrator (xh) reads a swept differential voltage on the
* first one's summing-node common mode. The transconductors' outputs are held at vdd/2.
* The voltage is swept by a slow ramp in a transient, because a dc sweep in the kit's
* compatibility mode restarts gmin stepping at every point and took 77 s at ff_cold.
vdda vdda 0 {{vdd}}
vddg vddg 0 {{vdd}}
vddh vddh 0 {{vdd}}
vbias vbias 0 {{vdd}}
ibv vbias ibv {unit:g}
ibg vbias ibg {unit:g}
ibh vbias ibh {unit:g}
vinp inp 0 {cm:g}
vinn inn 0 {cm:g}
xvi vdda 0 inp inn sump sumn ibv vi_converter
xg vddg 0 sump sumn outp outn ibg gmc_integrator
* a dc short across the summing nodes that is open above a millihertz
lservo sump sumn {GMC_SERVO_H:g}
iinp 0 sump dc 0 ac 0.5
iinn 0 sumn dc 0 ac -0.5
vop outp 0 {{vdd*{out_fraction:g}}}
von outn 0 {{vdd*{out_fraction:g}}}
vd vd 0 pwl(0 {-sweep:g} {GMC_RAMP_S:g} {sweep:g})
bp sumh_p 0 v = (v(sump) + v(sumn)) / 2 + v(vd) / 2
bn sumh_n 0 v = (v(sump) + v(sumn)) / 2 - v(vd) / 2
xh vddh 0 sumh_p sumh_n outh_p outh_n ibh gmc_integrator
voph outh_p 0 {{vdd*{out_fraction:g}}}
vonh outh_n 0 {{vdd*{out_fraction:g}}}
.control
op
let sum_cm_v = (v(sump) + v(sumn)) / 2
let idda_ua = -1e6 * i(vddg)
let offset_ua = 1e6 * (i(vop) + i(von)) / 2
echo "sum_cm_v = $&sum_cm_v"
echo "idda_ua = $&idda_ua"
echo "offset_ua = $&offset_ua"
ac dec 20 {GMC_LEAK_HZ:g} 1g
let zmag = mag(v(sump) - v(sumn))
let gainmag = mag(i(vop) - i(von))
wrdata {GMC_AC_RECORD} zmag gainmag
tran {GMC_RAMP_STEP} {GMC_RAMP_S:g} 0 {GMC_RAMP_STEP}
let idiff = i(voph) - i(vonh)
wrdata {GMC_DC_RECORD} v(vd) idiff
rusage time
.endc
.end
"""


def predictions(root, name, corner):
    path = Path(root) / "bench" / name
    try:
        table = json.loads(path.read_text())["predicted"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no predictions: {error}") from None
    if not isinstance(table, dict) or corner not in table:
        raise BenchError(f"{path}: no prediction for corner {corner}")
    return table[corner]


def crossing_down(x, y, level):
    """First x where y falls through level, interpolated on log x."""
    below = np.nonzero(y < level)[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError(f"the curve does not fall through {level:g} inside the record")
    k = below[0]
    fraction = (y[k - 1] - level) / (y[k - 1] - y[k])
    return float(10 ** (math.log10(x[k - 1]) + fraction * (math.log10(x[k]) - math.log10(x[k - 1]))))


def at(x, y, point):
    if not x[0] <= point <= x[-1]:
        raise BenchError(f"{point:g} is outside the record ({x[0]:g} to {x[-1]:g})")
    return float(np.interp(math.log10(point), np.log10(x), y))


def gmc_figures(ac, dc, swing=loop.SWING_V):
    """Integrator figures from the ac magnitudes and the swept transconductor.

    ac holds frequency, |v(sump) - v(sumn)| and |i(outp) - i(outn)| for a unit
    differential current; dc holds the swept differential voltage and output current.
    g_c is the slope of a straight line fitted within GMC_SLOPE_V of zero, and the
    deviation is the largest departure from that line over the swing, in percent of
    the line's current change at full swing.
    """
    frequency, impedance, gain = ac
    level, current = dc
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the ac record needs three or more rising frequencies")
    if np.any(impedance <= 0) or np.any(gain <= 0):
        raise BenchError("the ac record holds a zero magnitude")
    leak = 1 / at(frequency, impedance, GMC_LEAK_HZ)
    capacitance = 1 / (2 * math.pi * GMC_CAPACITANCE_HZ
                       * at(frequency, impedance, GMC_CAPACITANCE_HZ))
    unity = crossing_down(frequency, gain, 1.0)

    if level.size < 5 or np.any(np.diff(level) <= 0):
        raise BenchError("the swept voltage must rise through the record")
    if not (level[0] < -swing and level[-1] > swing):
        raise BenchError(f"the sweep must span more than +-{swing:g} V")
    near = np.abs(level) <= GMC_SLOPE_V
    if np.count_nonzero(near) < 3 or level[near][0] > 0 or level[near][-1] < 0:
        raise BenchError(f"the sweep holds fewer than three points within {GMC_SLOPE_V:g} V "
                         "of zero on both sides")
    gc, intercept = np.polyfit(level[near], current[near], 1)
    if not gc > 0:
        raise BenchError(f"the transconductance reads {gc:g} S, not positive")
    inside = np.abs(level) <= swing * (1 + 1e-9)
    spread = np.max(np.abs(current[inside] - gc * level[inside] - intercept)) / (gc * swing)
    return {"gc_ma_v": 1e3 * float(gc), "deviation_pct": 100 * float(spread),
            "fu_mhz": unity / 1e6, "capacitance_pf": 1e12 * capacitance,
            "leak_ns": 1e9 * leak, "leak_pole_hz": leak / (2 * math.pi * capacitance),
            "dc_gain_db": 20 * math.log10(at(frequency, gain, GMC_LEAK_HZ))}


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed_figures(path, names):
    """Figures that the deck printed as name = number, each of names required."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: unreadable: {error.strerror}") from None
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{path}: no finite {', '.join(missing)}")
    return found


def percent(value, expected):
    return 100 * (value - expected) / expected


def gmc_post(root=Path("."), environ=os.environ):
    """Figures of a gmc run and their errors against the prediction of the corner."""
    folder = environ.get("SIGNOFF_DIR")
    corner = environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
    expected = predictions(root, "gmc_integrator.json", corner)
    frequency, values = spice.read_columns(Path(folder) / GMC_AC_RECORD, 2)
    _, swept = spice.read_columns(Path(folder) / GMC_DC_RECORD, 2)
    figures = gmc_figures((frequency, values[:, 0], values[:, 1]), (swept[:, 0], swept[:, 1]))
    printed = printed_figures(Path(folder) / "run.log", ("sum_cm_v", "idda_ua"))
    try:
        figures.update({
            "sum_cm_error_mv": 1e3 * (printed["sum_cm_v"] - expected["sum_cm_v"]),
            "idda_error_pct": percent(printed["idda_ua"], expected["supply_ua"]),
            "gc_error_pct": percent(figures["gc_ma_v"], expected["gc_ma_v"]),
            "fu_error_pct": percent(figures["fu_mhz"], expected["fu_mhz"]),
            "capacitance_error_pct": percent(figures["capacitance_pf"], expected["capacitance_pf"]),
            "dc_gain_error_db": figures["dc_gain_db"] - expected["dc_gain_db"],
        })
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise BenchError(f"prediction for {corner} lacks a figure: {error}") from None
    return figures


COMPARATOR_RECORD = "comparator.txt"
COMPARATOR_STEP = "10p"
COMPARATOR_MAX_STEP = "20p"
COMPARATOR_SETTLE_S = 10e-9
COMPARATOR_PLATEAU_S = 5e-9

# stimulus: differential current steps of +-COMPARATOR_STEP_A a side, then a slow triangle
# of +-COMPARATOR_RAMP_A a side for the hysteresis
COMPARATOR_STEP_A = 30e-6
COMPARATOR_STEP_PERIOD_S = 40e-9
COMPARATOR_STEP_EDGE_S = 0.2e-9
COMPARATOR_STEP_PERIODS = 3
COMPARATOR_RAMP_A = 40e-6
COMPARATOR_RAMP_S = 400e-9

# the dac's outputs are held through a small resistor, because an ideal source on the node
# rings in its current for a few time points after each edge; crossings of the dac current
# closer than the guard are one edge all the same
COMPARATOR_HOLD_OHM = 100.0
COMPARATOR_GUARD_S = 0.5e-9


def comparator_timing():
    """Edge times of the step phase and the span of the ramp phase of the comparator bench."""
    period = COMPARATOR_STEP_PERIOD_S
    edges = [COMPARATOR_SETTLE_S + k * period / 2 for k in range(2 * COMPARATOR_STEP_PERIODS)]
    ramp_start = COMPARATOR_SETTLE_S + COMPARATOR_STEP_PERIODS * period
    return edges, ramp_start, ramp_start + 2 * COMPARATOR_RAMP_S


def comparator_stimulus():
    """PWL of the current into inp: the steps, then the slow triangle."""
    edges, ramp_start, stop = comparator_timing()
    half = COMPARATOR_STEP_EDGE_S / 2
    level = -COMPARATOR_STEP_A
    points = [(0.0, level)]
    for time in edges:
        points += [(time - half, level), (time + half, -level)]
        level = -level
    points += [(ramp_start - 1e-9, level), (ramp_start, -COMPARATOR_RAMP_A),
               (ramp_start + COMPARATOR_RAMP_S, COMPARATOR_RAMP_A), (stop, -COMPARATOR_RAMP_A)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points), stop


def comparator_deck(vref, sum_v, unit=loop.UNIT_A):
    stimulus, stop = comparator_stimulus()
    edges, ramp_start, _ = comparator_timing()
    return f"""* current_comparator testbench, written by {GENERATOR}
* differential current steps into the inputs, then a slow triangle for the hysteresis;
* the dac's outputs are held at the summing nodes' level by vsp and vsn through 100 ohm,
* so that the sources do not ring in their current after each edge
vdda vdda 0 {{vdd}}
vbias vbias 0 {{vdd}}
ibias vbias ibias {unit:g}
vref vref 0 {vref:.6g}
iinp 0 xp pwl({stimulus})
binn 0 xn i = -i(vmp)
vmp xp inp 0
vmn xn inn 0
xdut vdda 0 inp inn dacp dacn drvp drvn ibias vref current_comparator
vsp dacq 0 {sum_v:.6g}
vsn dacm 0 {sum_v:.6g}
rsp dacp dacq {COMPARATOR_HOLD_OHM:g}
rsn dacn dacm {COMPARATOR_HOLD_OHM:g}
.control
tran {COMPARATOR_STEP} {stop:.6g} 0 {COMPARATOR_MAX_STEP}
let iin = i(vmp) - i(vmn)
let idac = i(vsn) - i(vsp)
let drive = v(drvn) - v(drvp)
wrdata {COMPARATOR_RECORD} iin idac drive
meas tran idda avg i(vdda) from={edges[0]:.6g} to={ramp_start:.6g}
let idda_ua = -1e6 * idda
let tran_points = length(time)
echo "idda_ua = $&idda_ua"
echo "tran_points = $&tran_points"
rusage time
.endc
.end
"""


def comparator_figures(time, iin, idac, drive, timing=None):
    """Delays, hysteresis and dac current of a comparator run.

    The step phase gives the rising and falling delays from the input current's zero
    crossing to the dac current's and to the driver pair's crossing, and the dac current
    from the plateaus before each edge. The ramp phase gives the input currents at which
    the dac current crosses on the way up and down.
    """
    edges, ramp_start, stop = timing or comparator_timing()
    steps = (time >= edges[0] - COMPARATOR_SETTLE_S / 2) & (time < ramp_start)
    if np.count_nonzero(steps) < 10 or time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the record ends at {time[-1]:g} s, before the bench's {stop:g} s")
    def settled(value, keep):
        return measure.debounced(measure.crossings(time[keep], value[keep]), COMPARATOR_GUARD_S)

    try:
        reference = settled(iin, steps)
        rise, fall = measure.delays(reference, settled(idac, steps))
        drive_rise, drive_fall = measure.delays(reference, settled(drive, steps))
    except measure.MeasureError as error:
        raise BenchError(f"the step phase gives no delay: {error}") from None
    if reference.times.size != len(edges):
        raise BenchError(f"{reference.times.size} input edges in the step phase, expected "
                         f"{len(edges)}")

    highs, lows = [], []
    for k, edge in enumerate(edges):
        window = (time > edge - COMPARATOR_PLATEAU_S) & (time < edge - 0.5e-9)
        if np.count_nonzero(window) < 3:
            raise BenchError(f"too few points on the plateau before the edge at {edge:g} s")
        (lows if k % 2 == 0 else highs).append(float(np.mean(idac[window])))
    idac_half = (np.mean(highs) - np.mean(lows)) / 2
    if not idac_half > 0:
        raise BenchError("the dac current does not follow the input's sign")

    ramp = time >= ramp_start
    crossed = settled(idac, ramp)
    if crossed.times.size != 2:
        raise BenchError(f"the dac current crosses {crossed.times.size} times during the "
                         "ramp, expected twice")
    at = np.interp(crossed.times, time, iin)
    up, down = (at[0], at[1]) if crossed.initial == 0 else (at[1], at[0])
    return {"delay_rise_ns": 1e9 * rise, "delay_fall_ns": 1e9 * fall,
            "delay_difference_ps": 1e12 * (rise - fall),
            "driver_rise_ns": 1e9 * drive_rise, "driver_fall_ns": 1e9 * drive_fall,
            "driver_skew_ps": 1e12 * (drive_rise - drive_fall),
            "idac_ua": 1e6 * idac_half, "hysteresis_ua": 1e6 * (up - down) / 2}


def comparator_post(root=Path("."), environ=os.environ):
    """Figures of a comparator run and their errors against the prediction of the corner."""
    folder = environ.get("SIGNOFF_DIR")
    corner = environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
    expected = predictions(root, "current_comparator.json", corner)
    time, values = spice.read_columns(Path(folder) / COMPARATOR_RECORD, 3)
    figures = comparator_figures(time, values[:, 0], values[:, 1], values[:, 2])
    printed = printed_figures(Path(folder) / "run.log", ("idda_ua",))
    try:
        figures.update({
            "hysteresis_mv": figures["hysteresis_ua"] / expected["gc_ma_v"],
            "delay_rise_error_pct": percent(figures["delay_rise_ns"], expected["delay_rise_ns"]),
            "delay_fall_error_pct": percent(figures["delay_fall_ns"], expected["delay_fall_ns"]),
            "idac_error_pct": percent(figures["idac_ua"], expected["idac_ua"]),
            "idda_ua": printed["idda_ua"],
        })
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise BenchError(f"prediction for {corner} lacks a figure: {error}") from None
    return figures


LOOP_RECORD = "loop.txt"
LOOP_RAMP_S = 0.2e-6
LOOP_KICK_V = 0.01
LOOP_KICK_S = 10e-9
LOOP_SETTLE_S = 0.5e-6
LOOP_SPAN_S = 1e-6
LOOP_STEP = "20p"


def loop_deck(vref, cm=1.65, unit=loop.UNIT_A):
    """vi_converter, gmc_integrator and current_comparator joined as in asdm1, biased and
    referenced from bench sources, at zero input after the start kick."""
    kick = LOOP_RAMP_S + 50e-9
    stop = LOOP_SETTLE_S + LOOP_SPAN_S
    return f"""* loop of asdm1 on the bench, written by {GENERATOR}
* supply ramp, a {1e3 * LOOP_KICK_V:g} mV differential kick for {1e9 * LOOP_KICK_S:g} ns, then zero input
vdda vdda 0 pwl(0 0 {LOOP_RAMP_S:g} {{vdd}})
vbias vbias 0 {{vdd}}
ibv vbias ibv {unit:g}
ibg vbias ibg {unit:g}
ibc vbias ibc {unit:g}
vref vref 0 {vref:.6g}
vcm cm 0 {cm:g}
vkick kick 0 pwl(0 0 {kick:.6g} 0 {kick + 0.1e-9:.6g} {LOOP_KICK_V:g} {kick + LOOP_KICK_S:.6g} {LOOP_KICK_V:g} {kick + LOOP_KICK_S + 0.1e-9:.6g} 0)
ep inp cm kick 0 0.5
en inn cm kick 0 -0.5
xvi vdda 0 inp inn sump sumn ibv vi_converter
xg vdda 0 sump sumn outp outn ibg gmc_integrator
xc vdda 0 outp outn sump sumn drvp drvn ibc vref current_comparator
.control
tran {LOOP_STEP} {stop:.6g} 0 {LOOP_STEP}
wrdata {LOOP_RECORD} v(drvn) v(drvp)
meas tran idda avg i(vdda) from={LOOP_SETTLE_S:g} to={stop:.6g}
let idda_ma = -1e3 * idda
let tran_points = length(time)
echo "idda_ma = $&idda_ma"
echo "tran_points = $&tran_points"
rusage time
.endc
.end
"""


def run_point(environ):
    """The run's folder, corner and temperature, as the sign-off sets them for a post."""
    folder = environ.get("SIGNOFF_DIR")
    corner = environ.get("SIGNOFF_CORNER")
    temp = environ.get("SIGNOFF_TEMP")
    if not folder or not corner or temp is None:
        raise BenchError("SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_TEMP must be set")
    return folder, corner, temp


def loop_post(root=Path("."), environ=os.environ):
    """Idle frequency of a loop run from the driver pair's crossings, against the prediction."""
    folder, corner, temp = run_point(environ)
    expected = predictions(root, "current_comparator.json", corner)
    try:
        predicted = float(expected["idle_mhz"][f"{float(temp):g}"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"no predicted idle frequency for {corner} at {temp} C: {error}") from None
    time, values = spice.read_columns(Path(folder) / LOOP_RECORD, 2)

    # the start-up may chatter, so only the settled record is read
    keep = time >= LOOP_SETTLE_S
    edges = measure.pair_crossings(time[keep], values[keep, 0], values[keep, 1])
    fc, reason = measure.idle_frequency(edges, LOOP_SETTLE_S, LOOP_SETTLE_S + LOOP_SPAN_S)
    if reason:
        print(f"* {reason}")
    figures = {"fc_mhz": fc / 1e6, "predicted_mhz": predicted,
               "fc_error_pct": measure.frequency_error_pct(fc, predicted * 1e6)}

    # the same loop equations on the bare schematics, for a run on the schematics
    bare = expected.get("idle_bare_mhz")
    if bare is not None:
        figures.update({"bare_predicted_mhz": float(bare),
                        "bare_error_pct": measure.frequency_error_pct(fc, float(bare) * 1e6)})
    return figures


BIAS_OUTPUTS = ("ibv", "ibg", "ibc")
BIAS_RAMP_S = 1e-3
BIAS_RAMP_STOP_S = 1.2e-3
BIAS_RAMP_STEP = "1u"
BIAS_RAMP_MAX_STEP = "10u"
BIAS_RAMP_READ_S = 20e-6
BIAS_HOLD_S = 1e-6
BIAS_FORCED_STOP_S = 20e-6
BIAS_FORCED_STEP = "10n"
BIAS_FORCED_MAX_STEP = "100n"
BIAS_FORCED_READ_S = 1e-6
# the outputs while the core is held, as a share of their prediction; a hold that reaches no
# net of the netlist leaves the core running
BIAS_HELD_SPAN = (0.5, 0.9)
BIAS_HELD_MAX_PCT = 1.0
BIAS_KINDS = ("op", "ramp", "forced")
BIAS_PRINTED = tuple(f"{port}_ua" for port in BIAS_OUTPUTS) + ("vref_v", "idda_ua")


def bias_loads(loads, prefix=""):
    """Diodes like the cells' bias pins, one on each output behind an ammeter."""
    lines = []
    for port, load in loads.items():
        size = f"w={load['w'] * load['nf']:g} l={load['l']:g}"
        if load["nf"] > 1:
            size += f" nf={load['nf']}"
        lines += [f"vm{prefix}{port} {prefix}{port} {prefix}l{port} 0",
                  f"xl{prefix}{port} {prefix}l{port} {prefix}l{port} 0 0 "
                  f"sky130_fd_pr__nfet_g5v0d10v5 {size}"]
    return lines


def bias_deck(kind, loads):
    """bias_reference alone, each output into a diode like its cell's bias pin.

    op is the operating point at full VDDA. ramp raises VDDA from zero in a millisecond, and
    forced holds the core's gates at the rails, so that it carries no current, and lets them
    go after BIAS_HOLD_S; both read the outputs at the end of the run.
    """
    if kind not in BIAS_KINDS:
        raise BenchError(f"no bias bench {kind!r}")
    about = {"op": "operating point at full VDDA",
             "ramp": f"VDDA ramped from zero in {BIAS_RAMP_S * 1e3:g} ms",
             "forced": (f"the core held at zero current by switches on vbp and vbn for "
                        f"{BIAS_HOLD_S * 1e6:g} us, then released")}[kind]
    lines = [f"* bias_reference testbench, written by {GENERATOR}",
             f"* {about}; each output into a diode like its cell's bias pin"]
    if kind == "ramp":
        lines.append(f"vdda vdda 0 pwl(0 0 {BIAS_RAMP_S:g} {{vdd}})")
    else:
        lines.append("vdda vdda 0 {vdd}")
    lines.append("xdut vdda 0 ibv ibg ibc vref bias_reference")
    lines += bias_loads(loads)
    if kind == "forced":
        release = BIAS_HOLD_S
        lines += [f"vhold hold 0 pwl(0 1 {release:g} 1 {release * 1.001:g} 0)",
                  ".model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12",
                  "shp xdut.vbp vdda hold 0 hold",
                  "shn xdut.vbn 0 hold 0 hold"]
    lines.append(".control")
    values = [(f"{port}_ua", f"i(vm{port})", "1e6 * ") for port in loads]
    values += [("vref_v", "v(vref)", ""), ("idda_ua", "i(vdda)", "-1e6 * ")]
    if kind == "op":
        lines.append("op")
        lines += [f"let {name} = {scale}{vector}" for name, vector, scale in values]
    else:
        stop, read, step, most = ((BIAS_RAMP_STOP_S, BIAS_RAMP_READ_S, BIAS_RAMP_STEP,
                                   BIAS_RAMP_MAX_STEP) if kind == "ramp" else
                                  (BIAS_FORCED_STOP_S, BIAS_FORCED_READ_S, BIAS_FORCED_STEP,
                                   BIAS_FORCED_MAX_STEP))
        lines.append(f"tran {step} {stop:g} 0 {most}")
        for name, vector, scale in values:
            end = name.rsplit("_", 1)[0] + "_end"
            lines += [f"meas tran {end} avg {vector} from={stop - read:g} to={stop:g}",
                      f"let {name} = {scale}{end}"]
        lines += ["let tran_points = length(time)", 'echo "tran_points = $&tran_points"']
    if kind == "forced":
        start, end = (BIAS_HOLD_S * share for share in BIAS_HELD_SPAN)
        for port in loads:
            lines += [f"meas tran {port}_held avg i(vm{port}) from={start:g} to={end:g}",
                      f"let {port}_held_ua = 1e6 * {port}_held"]
        values += [(f"{port}_held_ua", None, None) for port in loads]
    lines += [f'echo "{name} = $&{name}"' for name, _, _ in values]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_figures(printed, expected):
    """Each output's error against its prediction, the largest of the currents' errors and
    vref's, in percent; the largest is a magnitude, so that a low and a high output count
    alike."""
    figures = {}
    errors = []
    try:
        for port in BIAS_OUTPUTS:
            error = percent(printed[f"{port}_ua"], expected[f"{port}_ua"])
            figures[f"{port}_error_pct"] = error
            errors.append(abs(error))
        vref_error = percent(printed["vref_v"], expected["vref_v"])
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise BenchError(f"the prediction or the run lacks a figure: {error}") from None
    figures.update({"current_error_pct": max(errors), "vref_error_pct": abs(vref_error),
                    "vref_signed_error_pct": vref_error})
    return figures


def bias_point(root, environ):
    """The run's folder and the prediction of its corner and temperature."""
    folder, corner, temp = run_point(environ)
    table = predictions(root, "bias_reference.json", corner)
    try:
        return Path(folder), table[f"{float(temp):g}"]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"no prediction for {corner} at {temp} C: {error}") from None


def bias_post(root=Path("."), environ=os.environ):
    """Errors of a bias run's outputs against the prediction of its corner and temperature."""
    folder, expected = bias_point(root, environ)
    return bias_figures(printed_figures(folder / "run.log", BIAS_PRINTED), expected)


def held_share(printed, expected):
    """The largest output current while the core is held, in percent of its prediction; a
    share above BIAS_HELD_MAX_PCT means that the core kept its current and fails."""
    try:
        held = max(100 * abs(printed[f"{port}_held_ua"]) / expected[f"{port}_ua"]
                   for port in BIAS_OUTPUTS)
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise BenchError(f"the prediction or the run lacks a figure: {error}") from None
    if not held <= BIAS_HELD_MAX_PCT:
        raise BenchError(f"an output carries {held:.3g}% of its current while the core is "
                         f"held, so the hold did not reach the core's vbp and vbn")
    return held


def bias_forced_post(root=Path("."), environ=os.environ):
    """The bias post, with the outputs' share of their current while the core is held."""
    folder, expected = bias_point(root, environ)
    held = tuple(f"{port}_held_ua" for port in BIAS_OUTPUTS)
    printed = printed_figures(folder / "run.log", BIAS_PRINTED + held)
    figures = bias_figures(printed, expected)
    figures["held_pct"] = held_share(printed, expected)
    return figures


LEVEL_RECORD = "level.txt"
LEVEL_HZ = 63e6
LEVEL_FIRST_S = 2e-9
LEVEL_PERIODS = 3
LEVEL_EDGE_S = 150e-12
LEVEL_STEP = "1p"
LEVEL_MAX_STEP = "10p"
LEVEL_SUM_V = 2.0


def level_timing():
    """First input edge, start of the measured span and end of the run of the level bench."""
    period = 1 / LEVEL_HZ
    return LEVEL_FIRST_S, LEVEL_FIRST_S + period, LEVEL_FIRST_S + LEVEL_PERIODS * period


def level_copy(drivers, load_ff, cell, suffix):
    """One level_down with its own copies of the dac drivers, their steering switches and the
    decimator's load; nets and sources carry suffix."""
    d = drivers
    n = "sky130_fd_pr__nfet_g5v0d10v5"
    p = "sky130_fd_pr__pfet_g5v0d10v5"
    k = suffix
    return [f"vddd{k} vddd{k} 0 {{vddd}}",
            f"xdap{k} drvp{k} ep 0 0 {n} w={d['n_w']:g} l={d['l']:g}",
            f"xdbp{k} drvp{k} ep vdda vdda {p} w={d['p_w']:g} l={d['l']:g}",
            f"xdan{k} drvn{k} en 0 0 {n} w={d['n_w']:g} l={d['l']:g}",
            f"xdbn{k} drvn{k} en vdda vdda {p} w={d['p_w']:g} l={d['l']:g}",
            f"xswp{k} sum drvp{k} dac{k} vdda {p} w={d['steer_w']:g} l={d['steer_l']:g}",
            f"xswn{k} sum drvn{k} dac{k} vdda {p} w={d['steer_w']:g} l={d['steer_l']:g}",
            f"idac{k} vdda dac{k} 40u",
            f"xdut{k} vddd{k} 0 drvp{k} drvn{k} pwm{k} pwm_b{k} {cell}",
            f"cpwm{k} pwm{k} 0 {load_ff:g}f",
            f"cpwmb{k} pwm_b{k} 0 {load_ff:g}f"]


def level_deck(drivers, load_ff, cells=None, max_step=LEVEL_MAX_STEP):
    """Complementary edges at the idle frequency through copies of the dac drivers into
    level_down; with cells, each named variant gets drivers of its own."""
    first, start, stop = level_timing()
    period = 1 / LEVEL_HZ
    width = period / 2 - LEVEL_EDGE_S
    if cells is None:
        named = [("", "level_down")]
    else:
        named = [(f"_{k}", cell) for k, cell in enumerate(cells)]
    lines = [f"* level_down testbench, written by {GENERATOR}",
             f"* complementary edges at {LEVEL_HZ / 1e6:g} MHz through copies of the comparator's dac drivers,",
             "* each loaded with its steering switch; pwm and pwm_b carry the decimator's input load",
             "vdda vdda 0 {vdd}",
             f"vep ep 0 pulse(0 {{vdd}} {first:.6g} {LEVEL_EDGE_S:g} {LEVEL_EDGE_S:g} {width:.6g} {period:.6g})",
             f"ven en 0 pulse({{vdd}} 0 {first:.6g} {LEVEL_EDGE_S:g} {LEVEL_EDGE_S:g} {width:.6g} {period:.6g})",
             f"vsum sum 0 {LEVEL_SUM_V:g}"]
    for suffix, cell in named:
        lines += level_copy(drivers, load_ff, cell, suffix)
    lines += [".control", f"tran {LEVEL_STEP} {stop:.6g} 0 {max_step}"]
    for suffix, _ in named:
        record = LEVEL_RECORD if suffix == "" else f"level{suffix}.txt"
        lines += [f"wrdata {record} v(drvp{suffix}) v(drvn{suffix}) v(pwm{suffix}) v(pwm_b{suffix})",
                  f"meas tran iddd{suffix} avg i(vddd{suffix}) from={start:.6g} to={stop:.6g}",
                  f"meas tran vddd_v{suffix} avg v(vddd{suffix}) from={start:.6g} to={stop:.6g}",
                  f"let iddd_ua{suffix} = -1e6 * iddd{suffix}",
                  f"echo \"iddd_ua{suffix} = $&iddd_ua{suffix}\"",
                  f"echo \"vddd_v{suffix} = $&vddd_v{suffix}\""]
    lines += ["let tran_points = length(time)", "echo \"tran_points = $&tran_points\"",
              "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transition_times(time, value, low, high, start):
    """Mean 10 to 90% rise and fall times of value over time >= start."""
    keep = time >= start
    lower = measure.crossings(time[keep], value[keep], low)
    upper = measure.crossings(time[keep], value[keep], high)

    def spans(begins, ends):
        index = np.searchsorted(ends, begins)
        usable = index < ends.size
        if not np.any(usable):
            raise BenchError("no edge crosses both levels")
        lengths = ends[index[usable]] - begins[usable]
        if np.any(lengths >= np.diff(np.append(begins, np.inf))[usable]):
            raise BenchError("an edge does not reach the far level before the next edge")
        return float(np.mean(lengths))

    return spans(lower.rising(), upper.rising()), spans(upper.falling(), lower.falling())


def level_figures(time, drvp, drvn, pwm, pwm_b, vddd, timing=None):
    """Delays from the driver pair's crossing to pwm's and pwm_b's own VDDD/2 crossings and to
    the output pair's crossing, their rise less fall differences, and the transition times.

    pwm rises when drvp crosses above drvn, and pwm_b falls then, so pwm_b's delays are read
    from the reversed pair.
    """
    _, start, stop = timing or level_timing()
    if not (vddd > 0 and math.isfinite(vddd)):
        raise BenchError(f"VDDD of {vddd} V is not a supply")
    if time.size < 10 or time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the record ends at {time[-1]:g} s, before the bench's {stop:g} s")
    keep = time >= start
    try:
        reference = measure.pair_crossings(time[keep], drvp[keep], drvn[keep])
        reversed_pair = measure.pair_crossings(time[keep], drvn[keep], drvp[keep])
        if reference.times.size < 3:
            raise BenchError(f"{reference.times.size} driver edges after {start:g} s, the "
                             "bench needs three")
        figures = {}
        for name, signal, base in (("pwm", measure.crossings(time[keep], pwm[keep], vddd / 2),
                                    reference),
                                   ("pwmb", measure.crossings(time[keep], pwm_b[keep], vddd / 2),
                                    reversed_pair),
                                   ("pair", measure.pair_crossings(time[keep], pwm[keep],
                                                                   pwm_b[keep]), reference)):
            rise, fall = measure.delays(base, signal)
            figures.update({f"{name}_rise_ps": 1e12 * rise, f"{name}_fall_ps": 1e12 * fall,
                            f"{name}_skew_ps": 1e12 * (rise - fall)})
        for name, signal in (("pwm", pwm), ("pwmb", pwm_b)):
            rise, fall = transition_times(time, signal, 0.1 * vddd, 0.9 * vddd, start)
            figures.update({f"{name}_rise_time_ps": 1e12 * rise,
                            f"{name}_fall_time_ps": 1e12 * fall})
    except measure.MeasureError as error:
        raise BenchError(f"the level record gives no delay: {error}") from None
    return figures


def level_figures_from(folder, index):
    """Figures of one copy of a sized level deck, from its record and the run's log."""
    printed = printed_figures(Path(folder) / "level.log", (f"iddd_ua_{index}", f"vddd_v_{index}"))
    time, values = spice.read_columns(Path(folder) / f"level_{index}.txt", 4)
    figures = level_figures(time, *values.T, printed[f"vddd_v_{index}"])
    figures["iddd_ua"] = printed[f"iddd_ua_{index}"]
    return figures


def level_post(root=Path("."), environ=os.environ):
    """Figures of a level run: delays, skews, transition times and VDDD's current."""
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR must be set")
    printed = printed_figures(Path(folder) / "run.log", ("iddd_ua", "vddd_v"))
    time, values = spice.read_columns(Path(folder) / LEVEL_RECORD, 4)
    figures = level_figures(time, *values.T, printed["vddd_v"])
    figures["iddd_ua"] = printed["iddd_ua"]
    return figures


# modulator benches on asdm1

MODULATOR_KICK_V = 0.01
MODULATOR_KICK_S = 10e-9
MODULATOR_SPAN_S = 0.2e-6
MODULATOR_STEP = "20p"
MODULATOR_MAX_STEP = "200p"
ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\) = (\S+)\s*$")


@dataclass(frozen=True)
class Timing:
    """Supply ramp of VDDA, start of the kick and the settling before the record, in seconds."""

    ramp: float
    kick: float
    settle: float

    @property
    def stop(self):
        return self.settle + MODULATOR_SPAN_S


MODULATOR_BENCHES = {"idle": Timing(ramp=0.0, kick=1e-9, settle=0.1e-6),
                     "startup": Timing(ramp=0.2e-6, kick=0.2e-6 + 50e-9, settle=0.8e-6)}


def modulator_lines(drive, load_ff):
    """asdm1 driven differentially about cm by the voltage of net drive, with the decimator's
    load on both outputs."""
    return "\n".join([f"ep inp cm {drive} 0 0.5", f"en inn cm {drive} 0 -0.5",
                      "xdut vdda vddd 0 inp inn pwm pwm_b asdm1",
                      f"cpwm pwm 0 {load_ff:g}f", f"cpwmb pwm_b 0 {load_ff:g}f"])


def modulator_deck(name, load_ff, cm=1.65):
    """asdm1 at zero input after a kick, loaded on both outputs with load_ff femtofarads."""
    timing = MODULATOR_BENCHES[name]
    kick = timing.kick
    end = kick + MODULATOR_KICK_S
    if timing.ramp:
        about = f"VDDA ramped from zero in {1e9 * timing.ramp:g} ns with VDDD at full value"
        vdda = f"vdda vdda 0 pwl(0 0 {timing.ramp:g} {{vdd}})"
    else:
        about = "operating point with both supplies at full value"
        vdda = "vdda vdda 0 {vdd}"
    return f"""* asdm1 {name} testbench, written by {GENERATOR}
* {about}, a {1e3 * MODULATOR_KICK_V:g} mV differential kick for {1e9 * MODULATOR_KICK_S:g} ns
* at {1e9 * kick:g} ns, then zero input; each output carries the decimator's load
{vdda}
vddd vddd 0 {{vddd}}
vcm cm 0 {cm:g}
vkick kick 0 pwl(0 0 {kick:.6g} 0 {kick + 0.1e-9:.6g} {MODULATOR_KICK_V:g} {end:.6g} {MODULATOR_KICK_V:g} {end + 0.1e-9:.6g} 0)
{modulator_lines("kick", load_ff)}
.control
tran {MODULATOR_STEP} {timing.stop:.6g} 0 {MODULATOR_MAX_STEP}
wrdata {name}.txt v(pwm) v(pwm_b) v(xdut.drvp) v(xdut.drvn)
meas tran idda avg i(vdda) from={timing.settle:.6g} to={timing.stop:.6g}
meas tran iddd avg i(vddd) from={timing.settle:.6g} to={timing.stop:.6g}
meas tran vddd_v avg v(vddd) from={timing.settle:.6g} to={timing.stop:.6g}
let idda_ma = -1e3 * idda
let iddd_ua = -1e6 * iddd
let tran_points = length(time)
echo "idda_ma = $&idda_ma"
echo "iddd_ua = $&iddd_ua"
echo "vddd_v = $&vddd_v"
echo "tran_points = $&tran_points"
rusage time
.endc
.end
"""


def idle_deck(load_ff, cm=1.65):
    return modulator_deck("idle", load_ff, cm)


def startup_deck(load_ff, cm=1.65):
    return modulator_deck("startup", load_ff, cm)


def analysis_seconds(path):
    """Analysis time that ngspice's rusage printed in a run's log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: unreadable: {error.strerror}") from None
    found = [match.group(1) for match in map(ANALYSIS_TIME.match, lines) if match]
    if not found:
        raise BenchError(f"{path}: no analysis time")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise BenchError(f"{path}: analysis time {found[-1]!r} is not a number") from None
    if not (seconds >= 0 and math.isfinite(seconds)):
        raise BenchError(f"{path}: analysis time {seconds} is not a duration")
    return seconds


def modulator_figures(time, pwm, pwm_b, drvp, drvn, vddd, timing):
    """Idle frequency at pwm's own VDDD/2 crossing and at the output pair's crossing, and the
    delays from the driver pair's crossing to pwm's, over the record after the settling.

    A loop that has stopped is not an error: a figure that needs edges is nan, and its reason
    is returned with the figures.
    """
    if not (vddd > 0 and math.isfinite(vddd)):
        raise BenchError(f"VDDD of {vddd} V is not a supply")
    if time[0] > timing.settle or time[-1] < timing.stop * (1 - 1e-6):
        raise BenchError(f"the record spans {time[0]:g} s to {time[-1]:g} s, not the bench's "
                         f"{timing.settle:g} s to {timing.stop:g} s")
    keep = time >= timing.settle
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"the record holds fewer than two points after {timing.settle:g} s")
    span = time[keep]
    reasons = []
    edges = {"pwm": measure.crossings(span, pwm[keep], vddd / 2),
             "pair": measure.pair_crossings(span, pwm[keep], pwm_b[keep]),
             "driver": measure.pair_crossings(span, drvp[keep], drvn[keep])}
    frequency = {}
    for name in ("pwm", "pair", "driver"):
        frequency[name], reason = measure.idle_frequency(edges[name], timing.settle, timing.stop)
        if reason:
            reasons.append(f"{name}: {reason}")

    rise = fall = math.nan
    if not any(math.isnan(frequency[name]) for name in ("pwm", "driver")):
        try:
            rise, fall = measure.delays(edges["driver"], edges["pwm"])
        except measure.MeasureError as error:
            reasons.append(f"pwm does not follow the driver pair: {error}")
    figures = {"fc_mhz": frequency["pwm"] / 1e6, "fc_pair_mhz": frequency["pair"] / 1e6,
               "skew_ps": 1e12 * (rise - fall), "rise_delay_ps": 1e12 * rise,
               "fall_delay_ps": 1e12 * fall}
    return figures, reasons


def modulator_post(name, root=Path("."), environ=os.environ):
    """Figures of an idle or startup run against the prediction of its corner and temperature."""
    folder, corner, temp = run_point(environ)
    timing = MODULATOR_BENCHES[name]
    table = predictions(root, "asdm1.json", corner)
    try:
        predicted = float(table["idle_mhz"][f"{float(temp):g}"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"no predicted idle frequency for {corner} at {temp} C: {error}") from None
    if not (predicted > 0 and math.isfinite(predicted)):
        raise BenchError(f"the predicted idle frequency for {corner} at {temp} C is {predicted}")

    log = Path(folder) / "run.log"
    printed = printed_figures(log, ("idda_ma", "vddd_v", "tran_points"))
    seconds = analysis_seconds(log)
    try:
        time, values = spice.read_columns(Path(folder) / f"{name}.txt", 4)
        figures, reasons = modulator_figures(time, *values.T, printed["vddd_v"], timing)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise BenchError(f"the {name} record: {error}") from None
    for reason in reasons:
        print(f"* {reason}")

    fc = figures["fc_mhz"] * 1e6
    result = {"fc_mhz": figures["fc_mhz"], "fc_pair_mhz": figures["fc_pair_mhz"],
              "predicted_mhz": predicted,
              "fc_error_pct": measure.frequency_error_pct(fc, predicted * 1e6),
              "idda_ma": printed["idda_ma"]}
    result.update({key: figures[key] for key in ("skew_ps", "rise_delay_ps", "fall_delay_ps")})
    result.update({"analysis_s": seconds, "tran_points": printed["tran_points"]})
    return result


def idle_post(root=Path("."), environ=os.environ):
    return modulator_post("idle", root, environ)


def startup_post(root=Path("."), environ=os.environ):
    return modulator_post("startup", root, environ)


# tone bench on asdm1

TONE_RECORD = "tone.txt"
TONE_SAMPLE_HZ = 10e6
TONE_ORDER = 4
TONE_BAND_HZ = 1e6
TONE_SETTLE_S = 0.1e-6
TONE_FRACTION = 0.5
TONE_NOISE_STEP_S = 20e-9
# past the record's end, for the sample one record on that the drift reads
TONE_TAIL_S = 10e-9

# corners are told apart in the deck by their vddd, the one parameter set by corner
TONE_KEY_SPLIT = (1.71, 1.89)


@dataclass(frozen=True)
class TonePoint:
    """A corner's vddd, its predicted full scale in volts and its front end's noise in V/rtHz."""

    vddd: float
    full_scale_v: float
    noise_v_rthz: float

    @property
    def tone_v(self):
        return round(TONE_FRACTION * self.full_scale_v, 4)

    @property
    def sigma_v(self):
        return float(f"{measure.trrandom_sigma(self.noise_v_rthz ** 2, TONE_NOISE_STEP_S):.4g}")


# the long form outside CI: a DC phase at two levels, then eight tone periods
TONE_LONG_PERIODS = 8
TONE_DC_FRACTION = 0.25
TONE_DC_S = 0.5e-6
TONE_DC_SETTLE_S = 0.15e-6


def tone_timing(long=False):
    """First sample, sample count and end of the run, in seconds and points."""
    periods = TONE_LONG_PERIODS if long else 1
    points = periods * round(TONE_SAMPLE_HZ / loop.TONE_HZ)
    start = (2 * TONE_DC_S if long else 0.0) + TONE_SETTLE_S + TONE_ORDER / TONE_SAMPLE_HZ
    return start, points, start + points / TONE_SAMPLE_HZ + TONE_TAIL_S


def dc_windows():
    """The DC phase's two levels in units of full scale, each with the span that its duty
    cycle is read over."""
    return [(sign * TONE_DC_FRACTION, level * TONE_DC_S + TONE_DC_SETTLE_S, (level + 1) * TONE_DC_S)
            for level, sign in enumerate((-1, 1))]


def keyed(points, value):
    """A parameter expression that picks each corner's value by its vddd."""
    low, high = TONE_KEY_SPLIT
    chosen = {}
    for name, point in points.items():
        band = "low" if point.vddd < low else "high" if point.vddd > high else "middle"
        if band in chosen:
            raise BenchError(f"corners {chosen[band][0]} and {name} share a vddd band, so the "
                             f"tone deck cannot tell them apart")
        chosen[band] = (name, value(point))
    if set(chosen) != {"low", "middle", "high"}:
        raise BenchError(f"the tone deck needs one corner in each vddd band, not {sorted(chosen)}")
    return (f"{{vddd < {low:g} ? {chosen['low'][1]:g} : vddd > {high:g} ? "
            f"{chosen['high'][1]:g} : {chosen['middle'][1]:g}}}")


def tone_deck(points, load_ff, cm=1.65, long=False):
    """asdm1 under a tone at -6 dBFS of each corner's predicted full scale, with its noise.

    The long form holds the input at two DC levels first, for the full scale, and records
    eight tone periods.
    """
    start, count, stop = tone_timing(long)
    period = count / TONE_SAMPLE_HZ
    name = "tone_long" if long else "tone"
    noise = f"vnoise noise 0 trrandom(2 {TONE_NOISE_STEP_S:g} 0 {{noise_v}} 0)"
    if long:
        low, high = dc_windows()
        edge = high[1] - TONE_DC_SETTLE_S
        tone_start = 2 * TONE_DC_S
        about = (f"operating point with both supplies at full value; {TONE_DC_FRACTION:g} of the "
                 f"corner's predicted full scale\n* below and then above zero for "
                 f"{1e6 * TONE_DC_S:g} us each, then from {1e6 * tone_start:g} us a "
                 f"{loop.TONE_HZ / 1e3:g} kHz tone at")
        level = keyed(points, lambda point: round(TONE_DC_FRACTION * point.full_scale_v, 4))
        extra = f".param dc_v = {level}\n.csparam dc_v = {{dc_v}}\n"
        stimulus = (f"vdc dc 0 pwl(0 {{-dc_v}} {edge:g} {{-dc_v}} {edge + 1e-10:g} {{dc_v}} "
                    f"{tone_start:g} {{dc_v}} {tone_start + 1e-10:g} 0)\n"
                    f"vtone tone 0 sin(0 {{tone_v}} {loop.TONE_HZ:g} {tone_start:g})\n"
                    f"{noise}\n"
                    "bin in 0 v=v(dc)+v(tone)+v(noise)")
        echo = 'echo "dc_v = $&dc_v"\n'
    else:
        about = f"operating point with both supplies at full value; from t = 0 a {loop.TONE_HZ / 1e3:g} kHz tone at"
        stimulus = (f"vtone tone 0 sin(0 {{tone_v}} {loop.TONE_HZ:g})\n"
                    f"{noise}\n"
                    "bin in 0 v=v(tone)+v(noise)")
        extra = echo = ""
    return f"""* asdm1 {name.replace('_', ' ')} testbench, written by {GENERATOR}
* {about}
* {20 * math.log10(TONE_FRACTION):.0f} dBFS of the corner's predicted full scale and the front end's noise, a
* gaussian source held for {1e9 * TONE_NOISE_STEP_S:g} ns a value; each output carries the decimator's load.
* The corners are told apart by vddd, and the draw follows the run's own seed.
.param tone_v = {keyed(points, lambda point: point.tone_v)}
.param noise_v = {keyed(points, lambda point: point.sigma_v)}
.csparam tone_v = {{tone_v}}
.csparam noise_v = {{noise_v}}
{extra}vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vcm cm 0 {cm:g}
{stimulus}
{modulator_lines("in", load_ff)}
.control
tran {MODULATOR_STEP} {stop:.6g} 0 {MODULATOR_MAX_STEP}
wrdata {name}.txt v(pwm) v(pwm_b) v(xdut.drvp) v(xdut.drvn) v(noise)
meas tran idda avg i(vdda) from={start:.6g} to={start + period:.6g}
meas tran vddd_v avg v(vddd) from={start:.6g} to={start + period:.6g}
let idda_ma = -1e3 * idda
let tran_points = length(time)
echo "tone_v = $&tone_v"
echo "noise_v = $&noise_v"
{echo}echo "idda_ma = $&idda_ma"
echo "vddd_v = $&vddd_v"
echo "tran_points = $&tran_points"
rusage time
.endc
.end
"""


def tone_figures(time, pwm, pwm_b, drvp, drvn, noise, vddd, tone_v, density, long=False):
    """Tone figures at pwm's own VDDD/2 crossing, with the pair's and the driver pair's
    beside them, the noise source's draw taken out of each, and the drift of the record.
    The long form adds pwm's SNDR from its own noise bins."""
    if not (vddd > 0 and math.isfinite(vddd)):
        raise BenchError(f"VDDD of {vddd} V is not a supply")
    start, points, stop = tone_timing(long)
    if time[0] > 0 or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the record spans {time[0]:g} s to {time[-1]:g} s, not the bench's "
                         f"0 s to {stop:g} s")
    source = measure.Source(time, noise, density, tone_v)
    readings = {"": measure.crossings(time, pwm, vddd / 2),
                "pair_": measure.pair_crossings(time, pwm, pwm_b),
                "driver_": measure.pair_crossings(time, drvp, drvn)}
    result = {}
    for prefix, edges in readings.items():
        figures = measure.tone_figures(edges, TONE_SAMPLE_HZ, start, points, TONE_ORDER,
                                       loop.TONE_HZ, TONE_BAND_HZ, source)
        amplitude = 10 ** (figures["tone_dbfs"] / 20)
        leak = measure.drift_leak(edges, TONE_SAMPLE_HZ, start, points, TONE_ORDER,
                                  source=source, transfer=amplitude / tone_v)
        figures["drift_dbfs"] = 20 * math.log10(max(leak, 1e-12))
        figures["full_scale_v"] = tone_v / amplitude
        if prefix:
            figures = {key: value for key, value in figures.items()
                       if key.split("_")[0] in ("tone", "sndr", "sfdr", "hd2", "hd3", "drift")}
        for key, value in figures.items():
            name, _, unit = key.rpartition("_")
            result[f"{name}_{prefix.rstrip('_')}_{unit}" if prefix else key] = value

    # pwm's rise less fall delay from the driver pair's crossing, after the settling, which
    # holds the loop's first edges from the operating point
    keep = time >= start - TONE_ORDER / TONE_SAMPLE_HZ
    rise, fall = measure.delays(measure.pair_crossings(time[keep], drvp[keep], drvn[keep]),
                                measure.crossings(time[keep], pwm[keep], vddd / 2))
    result["skew_ps"] = 1e12 * (rise - fall)
    if long:
        own = measure.tone_figures(readings[""], TONE_SAMPLE_HZ, start, points, TONE_ORDER,
                                   loop.TONE_HZ, TONE_BAND_HZ)
        result["sndr_bins_db"] = own["sndr_db"]
        result["sfdr_bins_dbc"] = own["sfdr_dbc"]
    return result


def dc_full_scale(time, pwm, vddd, dc_v):
    """Full scale in volts from pwm's duty cycle at the long form's two DC levels."""
    edges = measure.crossings(time, pwm, vddd / 2)
    (low, low_start, low_stop), (high, high_start, high_stop) = dc_windows()
    scale = dc_v / TONE_DC_FRACTION
    return measure.full_scale(low * scale, measure.duty(edges, low_start, low_stop),
                              high * scale, measure.duty(edges, high_start, high_stop))


def tone_predicted(table, corner, temp, skew):
    """The sizing's SNDR and SFDR of a corner with the HD2 of the run's own skew."""
    try:
        noise = (1e-9 * float(table["noise_nv"])) ** 2 * TONE_BAND_HZ \
            / float(table["full_scale_v"]) ** 2
        thirds = [10 ** (float(table[key]) / 20) for key in ("converter_hd3_dbc", "loop_hd3_dbc")]
        fc = 1e6 * float(table["idle_mhz"][f"{float(temp):g}"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"no predicted terms of the tone for {corner} at {temp} C: {error}") from None
    second = theory.skew_hd2(skew, fc, TONE_FRACTION)
    sndr, sfdr = theory.tone_figures(TONE_FRACTION, noise, {2: [second], 3: thirds})
    result = {"predicted_sndr_db": sndr, "predicted_sfdr_dbc": sfdr,
              "predicted_hd3_dbc": 20 * math.log10(sum(thirds))}
    if second > 0:
        result["predicted_hd2_dbc"] = 20 * math.log10(second)
    return result


def tone_post(root=Path("."), environ=os.environ, long=False):
    """Figures of a tone run, with the corner's predictions beside them."""
    folder, corner, temp = run_point(environ)
    table = predictions(root, "asdm1.json", corner)
    try:
        full_scale = float(table["full_scale_v"])
        noise = 1e-9 * float(table["noise_nv"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"no predicted full scale or noise for {corner}: {error}") from None
    point = TonePoint(1.0, full_scale, noise)

    log = Path(folder) / "run.log"
    names = ("tone_v", "noise_v", "idda_ma", "vddd_v", "tran_points") + (("dc_v",) if long else ())
    printed = printed_figures(log, names)
    expected = {"tone_v": point.tone_v, "noise_v": point.sigma_v}
    if long:
        expected["dc_v"] = round(TONE_DC_FRACTION * full_scale, 4)
    for name, value in expected.items():
        if abs(printed[name] - value) > 1e-6 * value:
            raise BenchError(f"the deck gave {name} = {printed[name]:g}, where corner {corner} "
                             f"expects {value:g}")
    seconds = analysis_seconds(log)
    record = Path(folder) / ("tone_long.txt" if long else TONE_RECORD)
    try:
        time, values = spice.read_columns(record, 5)
        figures = tone_figures(time, *values.T, printed["vddd_v"], point.tone_v, noise ** 2, long)
        if long:
            figures["full_scale_tone_v"] = figures["full_scale_v"]
            figures["full_scale_v"] = dc_full_scale(time, values[:, 0], printed["vddd_v"],
                                                    printed["dc_v"])
    except (spice.SimulationError, measure.MeasureError) as error:
        raise BenchError(f"the tone record: {error}") from None

    figures["full_scale_error_pct"] = percent(figures["full_scale_v"], full_scale)
    figures.update(tone_predicted(table, corner, temp, 1e-12 * figures["skew_ps"]))
    figures.update({"idda_ma": printed["idda_ma"], "analysis_s": seconds,
                    "tran_points": printed["tran_points"]})
    return figures


def tone_long_post(root=Path("."), environ=os.environ):
    return tone_post(root, environ, long=True)


POSTS = {"vi": vi_post, "gmc": gmc_post, "comparator": comparator_post, "loop": loop_post,
         "bias": bias_post, "bias_forced": bias_forced_post, "level": level_post,
         "idle": idle_post, "startup": startup_post, "tone": tone_post,
         "tone_long": tone_long_post}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.bench")
    parser.add_argument("bench", choices=sorted(POSTS))
    args = parser.parse_args(argv)
    try:
        figures = POSTS[args.bench]()
    except (BenchError, harmonics.HarmonicsError, spice.SimulationError, ValueError) as error:
        sys.exit(f"bench {args.bench}: {error}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
