"""Quantizer of asdm1: Traff comparators with a cross-coupled latch, the starved delay, the DAC drivers and the DAC."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import bench, headroom, loop, measure, spice, theory, wiring
from ..circuit import Cell
from ..ports import CELL_PORTS
from . import gmc_integrator, vi_converter

PORTS = CELL_PORTS["current_comparator"]

# idle-frequency window, the design point and the margin that every point keeps to the window
WINDOW_HZ = (40e6, 100e6)
DESIGN_HZ = 63e6
WINDOW_MARGIN = 0.15
TEMPERATURES = (-40.0, 27.0, 125.0)

# tolerances of the bench's figures around their predictions
DELAY_TOLERANCE_PCT = 10.0
DAC_TOLERANCE_PCT = 5.0
SUPPLY_BUDGET_UA = 450.0

# forward-path characterisation: a triangle on the integrator at the idle slope
TRIANGLE_PERIODS = 3
CHARACTERISATION_STEP_S = 20e-12

# nets of the forward path's deck outside the cells, which carry their wiring there; the
# summing nodes are driven and the dac's outputs held, so theirs is left out
FORWARD_NETS = ("outp", "outn", "drvp", "drvn", "ibg", "ibc", "vref")

# refinements of the mim load, and how near the design frequency they stop
REFINEMENTS = 4
REFINED = 0.01


@dataclass
class Sizes:
    # traff comparator: inverter units and the feedback followers
    inverter_n_w: float = 0.63
    inverter_p_w: float = 1.8
    inverter_l: float = 0.5
    inverter_units: int = 2
    follower_n_w: float = 4.0
    follower_p_w: float = 8.0
    follower_l: float = 0.5
    # transmission gate from the inverter's output back to its input, which makes the
    # comparator linear near its threshold (thesis section 5.5.1)
    feedback_w: float = 0.42
    feedback_l: float = 1.0
    # sinks on the inputs, which set the hysteresis: units of a bias device of this width
    hysteresis_units: int = 1
    hysteresis_w: float = 3.75
    # nand latch
    latch_n_w: float = 1.0
    latch_p_w: float = 2.0
    latch_l: float = 0.5
    # starved stage: current in bias units, switches and the mim load
    starve_units: int = 8
    starve_n_w: float = 2.0
    starve_p_w: float = 4.0
    starve_l: float = 1.0
    switch_n_w: float = 1.0
    switch_p_w: float = 2.0
    switch_l: float = 0.5
    load_side: float = 2.4
    # buffer and dac drivers
    buffer_n_w: float = 2.0
    buffer_p_w: float = 4.0
    driver_n_w: float = 4.0
    driver_p_w: float = 8.0
    gate_l: float = 0.5
    # dac: steering pair, source mirror with its cascodes and the half segments of their bias
    # chain, sinks and their degeneration
    steer_w: float = 2.0
    steer_l: float = 0.5
    source_w: float = 10.0
    source_l: float = 2.0
    source_units: int = 4
    cascode_w: float = 6.0
    cascode_l: float = 0.5
    cascode_units: int = 2
    cascode_segments: int = 5
    sink_w: float = 5.0
    sink_l: float = 4.0
    sink_units: int = 4
    r_segment_l: float = 19.52
    r_segments: int = 5
    # reference amplifier and its level shifters
    shift_w: float = 4.0
    shift_l: float = 1.0
    amp_pair_w: float = 4.0
    amp_pair_l: float = 2.0
    amp_load_w: float = 4.0
    amp_load_l: float = 4.0
    # bias unit, the same device as the other cells' bias mirrors
    unit_w: float = 5.0
    unit_l: float = 4.0


def build(sizes: Sizes) -> Cell:
    s = sizes
    cell = Cell("current_comparator", list(PORTS))

    def fet(kind, name, d, g, src, w, l):
        count, finger = vi_converter.fingers(w)
        body = "vss" if kind == "nfet" else "vdda"
        cell.add(name, kind, {"d": d, "g": g, "s": src, "b": body}, w=finger, l=l, nf=count)

    def nfet(*args):
        fet("nfet", *args)

    def pfet(*args):
        fet("pfet", *args)

    # bias diode, the hysteresis sinks and the starved stage's reference
    nfet("mbi_0", "ibias", "ibias", "vss", s.unit_w, s.unit_l)
    for k in range(s.hysteresis_units):
        nfet(f"mhp_{k}", "inp", "ibias", "vss", s.hysteresis_w, s.unit_l)
        nfet(f"mhn_{k}", "inn", "ibias", "vss", s.hysteresis_w, s.unit_l)
    nfet("mbc_0", "vbp", "ibias", "vss", s.unit_w, s.unit_l)
    pfet("mbp", "vbp", "vbp", "vdda", s.starve_p_w, s.starve_l)
    pfet("mbq", "vbn", "vbp", "vdda", s.starve_p_w, s.starve_l)
    nfet("mbn", "vbn", "vbn", "vss", s.starve_n_w, s.starve_l)

    for side, other in (("p", "n"), ("n", "p")):
        x, y, z, zo = f"in{side}", f"y{side}", f"z{side}", f"z{other}"

        # traff comparator: inverter, and followers that hold the input near its threshold
        for k in range(s.inverter_units):
            nfet(f"mia{side}_{k}", y, x, "vss", s.inverter_n_w, s.inverter_l)
            pfet(f"mib{side}_{k}", y, x, "vdda", s.inverter_p_w, s.inverter_l)
        nfet(f"mfn{side}", "vdda", y, x, s.follower_n_w, s.follower_l)
        pfet(f"mfp{side}", "vss", y, x, s.follower_p_w, s.follower_l)
        nfet(f"mtn{side}", y, "vdda", x, s.feedback_w, s.feedback_l)
        pfet(f"mtp{side}", y, "vss", x, s.feedback_w, s.feedback_l)

        # nand latch, cross-coupled between the channels: z is set when y falls
        pfet(f"mla{side}", z, y, "vdda", s.latch_p_w, s.latch_l)
        pfet(f"mlb{side}", z, zo, "vdda", s.latch_p_w, s.latch_l)
        nfet(f"mlc{side}", z, y, f"l{side}", s.latch_n_w, s.latch_l)
        nfet(f"mld{side}", f"l{side}", zo, "vss", s.latch_n_w, s.latch_l)

        # starved inverter into its mim load
        pfet(f"msp{side}", f"sp{side}", "vbp", "vdda", s.starve_units * s.starve_p_w, s.starve_l)
        pfet(f"mwp{side}", f"d{side}", z, f"sp{side}", s.switch_p_w, s.switch_l)
        nfet(f"mwn{side}", f"d{side}", z, f"sn{side}", s.switch_n_w, s.switch_l)
        nfet(f"msn{side}", f"sn{side}", "vbn", "vss", s.starve_units * s.starve_n_w, s.starve_l)
        cell.add(f"cl{side}_0", "cap", {"top": f"d{side}", "bottom": "vss"}, w=s.load_side,
                 l=s.load_side)

        # buffer and dac driver
        nfet(f"mea{side}", f"e{side}", f"d{side}", "vss", s.buffer_n_w, s.gate_l)
        pfet(f"meb{side}", f"e{side}", f"d{side}", "vdda", s.buffer_p_w, s.gate_l)
        # an inverter from the other channel's buffer output, as wide as the buffer: the pair
        # ties ep and en, so both drivers switch at one instant that both channels set, however
        # their delays differ by mismatch (half the width is overpowered by the first channel)
        nfet(f"mxn{side}", f"e{side}", f"e{other}", "vss", s.buffer_n_w, s.gate_l)
        pfet(f"mxp{side}", f"e{side}", f"e{other}", "vdda", s.buffer_p_w, s.gate_l)
        nfet(f"mda{side}", f"drv{side}", f"e{side}", "vss", s.driver_n_w, s.gate_l)
        pfet(f"mdb{side}", f"drv{side}", f"e{side}", "vdda", s.driver_p_w, s.gate_l)

    # dac: drvp low steers the source into sumn, which pulls sump - sumn down
    pfet("mswp", "sumn", "drvp", "dac", s.steer_w, s.steer_l)
    pfet("mswn", "sump", "drvn", "dac", s.steer_w, s.steer_l)
    for k in range(s.source_units):
        pfet(f"mds_{k}", "ps", "vgp", "vdda", s.source_w, s.source_l)
        pfet(f"mpd_{k}", "pd", "vgp", "vdda", s.source_w, s.source_l)

    # wide-swing cascodes, so that the mirror's drains stay put while the dac node follows
    # the summing node that it feeds. The reference current drops a fixed share of vref
    # across the chain rc below the mirror's gate, and its lower end is the cascodes' gate.
    # A bias from ibias would follow ibc, which moves with temperature apart from the dac.
    for k in range(s.cascode_units):
        pfet(f"mcs_{k}", "dac", "vcas", "ps", s.cascode_w, s.cascode_l)
        pfet(f"mcd_{k}", "vgp", "vcas", "pd", s.cascode_w, s.cascode_l)

    # reference: vref across r_dac, and sinks of half the current with twice the resistance
    for k in range(2 * s.sink_units):
        nfet(f"mr_{k}", "vcas", "vgr", "rr", s.sink_w, s.sink_l)
    for k in range(s.sink_units):
        nfet(f"mkp_{k}", "sump", "vgr", "rkp", s.sink_w, s.sink_l)
        nfet(f"mkn_{k}", "sumn", "vgr", "rkn", s.sink_w, s.sink_l)

    def chain(prefix, top, segments, bottom="vss", length=s.r_segment_l):
        nets = [top] + [f"{prefix}_{k}" for k in range(1, segments)] + [bottom]
        for k in range(segments):
            cell.add(f"{prefix}_{k}", "res", {"p": nets[k], "n": nets[k + 1], "b": "vss"},
                     w=1.41, l=length)

    chain("rr", "rr", s.r_segments)
    chain("rkp", "rkp", 2 * s.r_segments)
    chain("rkn", "rkn", 2 * s.r_segments)
    chain("rc", "vgp", s.cascode_segments, bottom="vcas", length=s.r_segment_l / 2)

    # amplifier: both inputs shifted up by matched pmos followers, so that an nmos pair can
    # drive the gate of mr, which sits a vgs above vref
    pfet("mua", "ua", "vbp", "vdda", s.starve_p_w / 2, s.starve_l)
    pfet("mub", "ub", "vbp", "vdda", s.starve_p_w / 2, s.starve_l)
    pfet("mfa", "vss", "vref", "ua", s.shift_w, s.shift_l)
    pfet("mfb", "vss", "rr", "ub", s.shift_w, s.shift_l)
    nfet("mot_0", "ot", "ibias", "vss", s.unit_w, s.unit_l)
    nfet("moa", "oa", "ua", "ot", s.amp_pair_w, s.amp_pair_l)
    nfet("mob", "vgr", "ub", "ot", s.amp_pair_w, s.amp_pair_l)
    pfet("moc", "oa", "oa", "vdda", s.amp_load_w, s.amp_load_l)
    pfet("mod", "vgr", "oa", "vdda", s.amp_load_w, s.amp_load_l)
    return cell


def supply_budget():
    return SUPPLY_BUDGET_UA


def tolerances():
    """Bounds of the bench's rows, as the sizing states them."""
    return {"delay_error_pct": DELAY_TOLERANCE_PCT, "idac_error_pct": DAC_TOLERANCE_PCT,
            "idda_ua": SUPPLY_BUDGET_UA, "window_margin": WINDOW_MARGIN}


# dac current and hysteresis from the device tables

class SizingError(ValueError):
    pass


def r_dac(table, sizes, temp=None):
    """Resistance of the dac's reference resistor, a chain of degeneration segments."""
    return sizes.r_segments * float(table.res_ohm(sizes.r_segment_l, temp))


def reference_voltage(table, sizes, current=loop.I_DAC_A):
    """The vref that gives the design current at the reference corner."""
    return current * r_dac(table, sizes)


@dataclass
class DacPoint:
    """Operating point of the dac's source: currents in amperes, voltages in volts."""

    reference: float
    current: float
    vsg: float
    vcas: float
    diode_vsd: float
    source_vsd: float
    dac: float


def bisect(function, low, high, steps=40):
    """The root of a function that rises from low to high."""
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return (low + high) / 2


def r_cascode(table, sizes, temp=None):
    """Resistance of the chain that sets the cascodes' gate below the mirror's."""
    return sizes.cascode_segments * float(table.res_ohm(sizes.r_segment_l / 2, temp))


def dac_point(table, sizes, vref, sum_cm, temp=None):
    """The source's operating point: vref over r_dac through the cascoded pmos mirror.

    The reference cascode carries the reference, which sets the mirror's gate and its drain
    voltage on that side, and the cascodes' gate sits the reference times r_cascode below the
    mirror's. The output cascode's drain sits on the summing node through a steering switch
    that is fully on.
    """
    s = sizes
    reference = vref / r_dac(table, s, temp)
    bias = vi_converter.bias_of(table)
    vdd = table.corner.vdd
    share = reference / s.source_units
    shift = reference * r_cascode(table, s, temp)

    def cascode(vsd, drain, vcas):
        """Current of the cascodes over a mirror drain vsd below vdd, their drain at drain."""
        return s.cascode_units * float(bias.fet(
            "pfet", vdd - vsd - vcas, max(vdd - vsd - drain, 0.0), vsd, s.cascode_l,
            s.cascode_w)["id"])

    # reference side: the mirror's gate that carries the reference at a drain vsd below vdd
    def gate(vsd):
        return bias.vgs("pfet", share, vsd, 0.0, s.source_l, s.source_w)

    diode_vsd = bisect(lambda vsd: reference - cascode(vsd, vdd - gate(vsd),
                                                       vdd - gate(vsd) - shift), 0.05, 1.5)
    vsg = gate(diode_vsd)
    vcas = vdd - vsg - shift
    mirrored = float(bias.fet("pfet", vsg, diode_vsd, 0.0, s.source_l, s.source_w)["id"])

    # drop across the switch: its gate is at vss and its drain on the summing node
    low, high = 0.0, 1.0
    for _ in range(40):
        drop = (low + high) / 2
        current = float(table.fet("pfet", sum_cm + drop, drop, 0.0, s.steer_l, s.steer_w,
                                  noise=False)["id"])
        low, high = (drop, high) if current < reference else (low, drop)
    dac = sum_cm + drop

    def source(vsd):
        return float(bias.fet("pfet", vsg, vsd, 0.0, s.source_l, s.source_w)["id"])

    source_vsd = bisect(lambda vsd: s.source_units * source(vsd) - cascode(vsd, dac, vcas),
                        0.05, vdd - dac)
    current = reference * source(source_vsd) / mirrored
    return DacPoint(reference, current, vsg, vcas, diode_vsd, source_vsd, dac)


def dac_current(table, sizes, vref, sum_cm, temp=None):
    """Current that the source steers."""
    return dac_point(table, sizes, vref, sum_cm, temp).current


def dac_margins(table, sizes, vref, sum_cm, swing=loop.SWING_V / 2):
    """Saturation margins of the source's mirror, its cascodes and the reference's follower,
    with the summing node swing volts either side of sum_cm."""
    s = sizes
    bias = vi_converter.bias_of(table)
    vdd = table.corner.vdd
    corner = table.corner.name
    margins = []
    for label, node in (("swing low", sum_cm - swing), ("swing high", sum_cm + swing)):
        point = dac_point(table, s, vref, node)
        margins.append(headroom.Margin("mds", "source", corner, label, point.source_vsd,
                                       bias.vdsat("pfet", point.vsg, point.source_vsd, 0.0,
                                                  s.source_l, s.source_w)))
        vsd = vdd - point.source_vsd - point.dac
        margins.append(headroom.Margin("mcs", "cascode", corner, label, vsd, bias.vdsat(
            "pfet", vdd - point.source_vsd - point.vcas, vsd, point.source_vsd, s.cascode_l,
            s.cascode_w)))
    margins.append(headroom.Margin("mpd", "source", corner, "quiescent", point.diode_vsd,
                                   bias.vdsat("pfet", point.vsg, point.diode_vsd, 0.0,
                                              s.source_l, s.source_w)))
    vsd = point.vsg - point.diode_vsd
    margins.append(headroom.Margin("mcd", "cascode", corner, "quiescent", vsd, bias.vdsat(
        "pfet", vdd - point.diode_vsd - point.vcas, vsd, point.diode_vsd, s.cascode_l,
        s.cascode_w)))
    vds = point.vcas - vref
    vgs = bias.vgs("nfet", point.reference / (2 * s.sink_units), vds, vref, s.sink_l, s.sink_w)
    margins.append(headroom.Margin("mr", "source", corner, "quiescent", vds,
                                   bias.vdsat("nfet", vgs, vds, vref, s.sink_l, s.sink_w)))
    return margins


def hysteresis_current(table, sizes, node, unit=loop.UNIT_A):
    """Current of one input's sink, with its drain on the comparator's input at node volts,
    for a bias pin fed unit amperes."""
    s = sizes
    bias = vi_converter.bias_of(table)
    vgs = bias.diode("nfet", unit, s.unit_l, s.unit_w)
    diode = bias.fet("nfet", vgs, vgs, 0.0, s.unit_l, s.unit_w)
    sink = bias.fet("nfet", vgs, node, 0.0, s.unit_l, s.hysteresis_w)
    return s.hysteresis_units * unit * float(sink["id"]) / float(diode["id"])


def summing_capacitance(table, sizes, sum_cm):
    """Gate-drain capacitance that the steering switch and the sink add to each summing node."""
    s = sizes
    bias = vi_converter.bias_of(table)
    vdd = table.corner.vdd
    steer = bias.fet("pfet", vdd, 0.1, 0.0, s.steer_l, s.steer_w)
    sink = bias.fet("nfet", 1.0, sum_cm - 1.0, 0.0, s.sink_l, s.sink_w)
    return float(steer["cgd"]) + float(sink["cgd"])


# schematic runs of the forward path and of the bench

def point_header(corner, temp):
    """Model lines of a corner at another temperature."""
    text = spice.header(corner)
    if not re.search(r"^\.temp\s", text, re.M):
        raise SizingError(f"the model lines of {corner.name} set no temperature")
    return re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M)


def triangle(amplitude, period, periods, settle):
    """PWL points of a triangle from -amplitude, held for settle seconds first."""
    points = [(0.0, -amplitude), (settle, -amplitude)]
    for k in range(1, 2 * periods + 1):
        points.append((settle + k * period / 2, amplitude if k % 2 else -amplitude))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def ideal_bias(vdd, vref, unit=loop.UNIT_A):
    """Bench sources for the bias pins and the dac's reference."""
    return [f"vbias vbias 0 {vdd:g}", f"ibg vbias ibg {unit:g}", f"ibc vbias ibc {unit:g}",
            f"vref vref 0 {vref:.6g}"]


def forward_deck(header, netlists, vdd, vref, sum_cm, slope, period=1 / DESIGN_HZ,
                 unit=loop.UNIT_A, sources=None, held=0.0):
    """gmc_integrator and current_comparator with the summing nodes driven by a triangle at
    the idle slope; the dac's outputs go to sources at the summing nodes' level, held apart
    by held volts. sources feed ibg, ibc and vref, from the bench unless given."""
    amplitude = slope * period / 4
    settle = 5e-9
    stop = settle + TRIANGLE_PERIODS * period
    lines = ["* forward path of asdm1, written by arrhythmic_sizer", header.rstrip()]
    lines += [text.rstrip() for text in netlists]
    lines += [f"vdda vdda 0 {vdd:g}"]
    lines += ideal_bias(vdd, vref, unit) if sources is None else sources
    lines += [f"vcm cm 0 {sum_cm:.6g}",
              f"vtri vd 0 pwl({triangle(amplitude, period, TRIANGLE_PERIODS, settle)})",
              "bp sump 0 v = v(cm) + v(vd) / 2", "bn sumn 0 v = v(cm) - v(vd) / 2",
              "xg vdda 0 sump sumn outp outn ibg gmc_integrator",
              "xc vdda 0 outp outn dacp dacn drvp drvn ibc vref current_comparator",
              f"vdp dacq 0 {sum_cm + held / 2:.6g}", f"vdn dacm 0 {sum_cm - held / 2:.6g}",
              f"rdp dacp dacq {bench.COMPARATOR_HOLD_OHM:g}",
              f"rdn dacn dacm {bench.COMPARATOR_HOLD_OHM:g}",
              ".control",
              f"tran {CHARACTERISATION_STEP_S:g} {stop:.6g} 0 {CHARACTERISATION_STEP_S:g}",
              "let idac = i(vdn) - i(vdp)",
              "wrdata forward.txt v(vd) idac",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", settle + period / 2


def forward_delays(time, vd, idac, start):
    """Rising and falling delays from the triangle's zero crossings to the dac current's."""
    keep = time >= start
    reference = measure.crossings(time[keep], vd[keep])
    response = measure.debounced(measure.crossings(time[keep], idac[keep]),
                                  bench.COMPARATOR_GUARD_S)
    return measure.delays(reference, response)


def annotated(cell, farads):
    """A cell's netlist with its junctions and the wiring of its nets, in farads."""
    return cell.spice("arrhythmic_sizer", junctions=True, wiring=farads)


def characterise_point(header, netlists, vdd, vref, sum_cm, slope, folder, period=1 / DESIGN_HZ,
                       sources=None):
    """Rising and falling delays of the forward path; a slow point is run again on a
    triangle of twice the period, so that its delay stays inside half a period."""
    for period in (period, 2 * period):
        deck, start = forward_deck(header, netlists, vdd, vref, sum_cm, slope, period,
                                   sources=sources)
        spice.run(deck, folder, "forward")
        time, values = spice.read_columns(Path(folder) / "forward.txt", 2)
        try:
            return forward_delays(time, values[:, 0], values[:, 1], start)
        except measure.MeasureError as error:
            reason = error
    raise SizingError(f"{folder}: the forward path gave no delay: {reason}")


# charge that the dac's switches move between the summing nodes, from two held levels
SWITCHED_HELD_V = 0.05


def period_charge(time, current, start, period, periods):
    """Mean charge a period of a current over whole periods from start."""
    stop = start + periods * period
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise SizingError(f"the record spans {time[0]:g} s to {time[-1]:g} s, not {start:g} s "
                          f"to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / periods)


def switched_capacitance(header, netlists, vdd, vref, sum_cm, slope, folder, period,
                         sources=None, held=SWITCHED_HELD_V):
    """Capacitance whose charge the dac's switches move from one summing node to the other
    at each edge, in farads.

    A node that follows the summing node that the dac feeds moves C (v_p - v_n) into the
    nodes at each edge, -2 C (v_p - v_n) a period in the differential current. The forward
    path is run with the dac's outputs held held volts apart either way, and C is taken
    from the change of its charge a period.
    """
    charges = []
    for sign, name in ((1, "held_high"), (-1, "held_low")):
        deck, start = forward_deck(header, netlists, vdd, vref, sum_cm, slope, period,
                                   sources=sources, held=sign * held)
        run_folder = Path(folder) / name
        spice.run(deck, run_folder, "forward")
        time, values = spice.read_columns(run_folder / "forward.txt", 2)
        charges.append(period_charge(time, values[:, 1], start, period, TRIANGLE_PERIODS - 1))

    # idac is i(vdn) - i(vdp), the current that leaves the dac's sumn output less its sump one
    capacitance = (charges[0] - charges[1]) / (4 * held)
    if not capacitance > 0:
        raise SizingError(f"{folder}: the dac's switches move {capacitance:g} F, a node that "
                          f"follows the summing nodes moves a positive one")
    return capacitance


# slopes either side of the idle slope, for the delay that the dac's edges see
INCREMENTAL_SPREAD = 0.25


def incremental_delay(header, netlists, vdd, vref, sum_cm, slope, folder, period, sources=None,
                      spread=INCREMENTAL_SPREAD):
    """Change of the capacitor voltage at the dac's edges with the slope, over the change of
    the slope, in seconds.

    An input v changes the slopes to S (1 +- v), and the voltage at the edge is the slope
    times the forward path's delay from the threshold's crossing. A part of the delay that
    falls as the slope rises, as a threshold does, leaves that voltage fixed.
    """
    levels = []
    for sign, name in ((1, "steep"), (-1, "shallow")):
        trial = slope * (1 + sign * spread)
        rise, fall = characterise_point(header, netlists, vdd, vref, sum_cm, trial,
                                        Path(folder) / name, period, sources=sources)
        levels.append(trial * (rise + fall) / 2)
    return (levels[0] - levels[1]) / (2 * spread * slope)


# loop prediction at every corner and temperature

@dataclass
class Point:
    """Loop figures of one corner at one temperature."""

    corner: str
    temp: float
    idac: float
    capacitance: float
    slope: float
    rise: float
    fall: float
    hysteresis: float
    leak: float
    fc: float = 0.0
    switched: float = math.nan
    incremental: float = math.nan

    @property
    def delay(self):
        """The forward path's delay at the idle slope, less the hysteresis's share."""
        return (self.rise + self.fall) / 2 - self.hysteresis / self.slope

    def loop(self):
        return theory.Loop(slope=self.slope, delay=self.delay, hysteresis=self.hysteresis,
                           leak=self.leak / self.capacitance)

    def summary(self):
        summary = {"idac_ua": 1e6 * self.idac, "capacitance_pf": 1e12 * self.capacitance,
                "slope_mv_ns": 1e-6 * self.slope, "rise_ns": 1e9 * self.rise,
                "fall_ns": 1e9 * self.fall, "delay_ns": 1e9 * self.delay,
                "hysteresis_mv": 1e3 * self.hysteresis,
                "hysteresis_delay_ns": 1e9 * self.hysteresis / self.slope,
                "fc_mhz": 1e-6 * self.fc}
        if math.isfinite(self.switched):
            summary["switched_ff"] = 1e15 * self.switched
        if math.isfinite(self.incremental):
            summary["incremental_delay_ns"] = 1e9 * self.incremental
        return summary


def slope_terms(table, sizes, integrator_point, vref, temp):
    """Capacitance of a summing node with the dac's overlap, and the dac current."""
    sum_cm = integrator_point.nodes["sum"]
    capacitance = integrator_point.capacitance + summing_capacitance(table, sizes, sum_cm)
    return capacitance, dac_current(table, sizes, vref, sum_cm, temp)


def loop_point(table, sizes, integrator_point, vref, temp, delays, unit=loop.UNIT_A):
    """The idle frequency of a point from its forward-path delays and the loop equations."""
    capacitance, idac = slope_terms(table, sizes, integrator_point, vref, temp)
    sink = hysteresis_current(table, sizes, integrator_point.nodes["out"], unit)
    hysteresis = 2 * (sink - integrator_point.offset_current) / integrator_point.gc
    point = Point(table.corner.name, temp, idac, capacitance, idac / capacitance, *delays,
                  hysteresis, integrator_point.leak)
    point.fc = theory.idle_frequency(point.loop())
    return point


def delay_for(frequency, point):
    """The forward-path delay at the idle slope, hysteresis included, that puts a point's idle
    frequency at frequency."""
    def error(delay):
        trial = replace(point, rise=delay, fall=delay)
        return theory.idle_frequency(trial.loop()) - frequency

    low = point.hysteresis / point.slope * 1.001 + 1e-12
    high = 1 / frequency
    if error(low) < 0 or error(high) > 0:
        raise SizingError(f"no delay puts the idle frequency at {frequency / 1e6:g} MHz")
    for _ in range(60):
        middle = (low + high) / 2
        if error(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def load_side(table, capacitance, low=1.5, high=10.0):
    """Side of the square mim load with the given capacitance."""
    if not table.cap_f(low, low) <= capacitance <= table.cap_f(high, high):
        raise SizingError(f"a load of {capacitance * 1e15:.1f} fF is outside the mim sides "
                          f"{low} to {high} um")
    return gmc_integrator.cap_side(capacitance, 0.0, 1, table, low=low, high=high)


@dataclass
class Design:
    sizes: Sizes
    vref: float
    points: list
    search: list = field(default_factory=list)
    bare: dict = field(default_factory=dict)
    margins: list = field(default_factory=list)

    def predictions(self):
        result = {}
        for point in self.points:
            result.setdefault(point.corner, {})[f"{point.temp:g}"] = point.summary()
        return result

    def worst(self):
        frequencies = {(p.corner, p.temp): p.fc for p in self.points}
        return theory.window_margin(frequencies, *WINDOW_HZ)

    def check(self):
        """Every point inside the window with the margin to spare, or an error naming the worst."""
        (corner, temp), margin = self.worst()
        if margin < WINDOW_MARGIN:
            raise SizingError(f"the idle frequency at {corner}, {temp:g} C leaves "
                              f"{100 * margin:.1f}% to the window, less than "
                              f"{100 * WINDOW_MARGIN:.0f}%")


def size(tables, integrator, gmc_cell, scopes, folder, reference="tt", workers=2):
    """The mim load of the starved stage that puts the idle frequency at the design point.

    The forward path is run at the reference corner for two loads; the delay that the
    loop equations need for the design frequency sets the load by interpolation in
    capacitance, and every corner and temperature is then run with that load. Every net
    carries the wiring of asdm1's last extraction from the table scopes.
    """
    folder = Path(folder)
    sizes = Sizes()
    table = tables[reference]
    corner = table.corner
    vref = reference_voltage(table, sizes)
    reference_point = integrator.points[reference]

    # the source's mirror and cascodes in saturation at every corner over the summing nodes' swing
    margins = [margin for name, point_table in tables.items()
               for margin in dac_margins(point_table, sizes, vref,
                                         integrator.points[name].nodes["sum"])]
    headroom.check(margins)

    def forward(trial, name, temp, bare=False, again=False):
        """The point's prediction; with again, the forward path is run a second time on a
        triangle of the predicted period, because the swing before each crossing moves the
        comparator's delay."""
        point_table = tables[name]
        capacitance, idac = slope_terms(point_table, trial, integrator.points[name], vref, temp)
        slope = idac / capacitance
        if bare:
            netlists = [gmc_cell.spice("arrhythmic_sizer"), build(trial).spice("arrhythmic_sizer")]
        else:
            netlists = [annotated(gmc_cell, wiring.inner(scopes, "xg")),
                        annotated(build(trial), wiring.inner(scopes, "xc"))]
        header = point_header(point_table.corner, temp)
        label = "bare" if bare else f"{trial.load_side:g}"
        period = 1 / DESIGN_HZ
        for turn in range(2 if again else 1):
            sources = ideal_bias(point_table.corner.vdd, vref)
            if not bare:
                sources += wiring.capacitors(wiring.top(scopes, FORWARD_NETS))
            delays = characterise_point(header, netlists, point_table.corner.vdd, vref,
                                        integrator.points[name].nodes["sum"], slope,
                                        folder / f"{name}_{temp:g}_{label}_{turn}", period,
                                        sources=sources)
            point = loop_point(point_table, trial, integrator.points[name], vref, temp, delays)
            period = 1 / point.fc
        return point

    # two loads at the reference point, then the load for the design frequency by
    # interpolation in capacitance, refined while the reference point misses it by 1%
    trials = [sizes, replace(sizes, load_side=sizes.load_side + 0.8)]
    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda trial: forward(trial, reference, corner.temp), trials))
    runs = list(zip(trials, found))
    for _ in range(REFINEMENTS):
        best = min(runs, key=lambda run: abs(run[1].fc - DESIGN_HZ))
        if abs(best[1].fc / DESIGN_HZ - 1) < REFINED:
            break
        (low, first), (high, second) = sorted(
            sorted(runs, key=lambda run: abs(run[1].fc - DESIGN_HZ))[:2],
            key=lambda run: run[0].load_side)
        wanted = delay_for(DESIGN_HZ, best[1])
        measured = [(p.rise + p.fall) / 2 for p in (first, second)]
        loads = [float(table.cap_f(t.load_side, t.load_side)) for t in (low, high)]
        if not measured[1] > measured[0]:
            raise SizingError("a larger mim load did not slow the forward path")
        target = loads[0] + (wanted - measured[0]) * (loads[1] - loads[0]) / (measured[1] - measured[0])
        trial = replace(sizes, load_side=load_side(table, target))
        if any(t.load_side == trial.load_side for t, _ in runs):
            break
        runs.append((trial, forward(trial, reference, corner.temp)))
    search = [{"load_side": trial.load_side, "fc_mhz": point.fc / 1e6,
               "rise_ns": point.rise * 1e9, "fall_ns": point.fall * 1e9} for trial, point in runs]
    sizes = min(runs, key=lambda run: abs(run[1].fc - DESIGN_HZ))[0]

    # every corner at every temperature, and the bare schematics at each corner's own
    # temperature, which the loop study on the schematics is held to
    jobs = [(name, temp, False) for name in tables for temp in TEMPERATURES]
    jobs += [(name, tables[name].corner.temp, True) for name in tables]
    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda job: forward(sizes, *job, again=True), jobs))
    points = [point for point, job in zip(found, jobs) if not job[2]]
    bare = {job[0]: point for point, job in zip(found, jobs) if job[2]}
    return Design(sizes, vref, points, search, bare, margins)


# the bench's figures on the schematic, the prediction that the bench is held to

def bench_run(header, netlist, vdd, vref, sum_v, folder):
    """Figures of the comparator bench, run on the schematic with a corner's model lines."""
    deck = spice.on_schematic(bench.comparator_deck(vref, sum_v), header, [netlist], {"vdd": vdd})
    spice.run(deck, folder, "comparator")
    time, values = spice.read_columns(Path(folder) / "comparator.txt", 3)
    return bench.comparator_figures(time, values[:, 0], values[:, 1], values[:, 2])


def bench_predictions(tables, design, integrator, sum_v, scopes, folder, workers=2):
    """Predicted figures of the bench at each corner: delays from the schematic with the
    wiring of the cell's own extraction on its ports, the dac current and the hysteresis
    from the device tables."""
    farads = wiring.inner(scopes, "xc") | wiring.ports(scopes, "current_comparator", PORTS)
    netlist = annotated(build(design.sizes), farads)

    def one(name):
        table = tables[name]
        return name, bench_run(spice.header(table.corner), netlist, table.corner.vdd,
                               design.vref, sum_v, Path(folder) / name)

    with ThreadPoolExecutor(workers) as pool:
        runs = dict(pool.map(one, tables))
    result = {}
    for name, table in tables.items():
        point = integrator.points[name]
        sink = hysteresis_current(table, design.sizes, point.nodes["out"])
        result[name] = {
            "delay_rise_ns": runs[name]["delay_rise_ns"],
            "delay_fall_ns": runs[name]["delay_fall_ns"],
            "driver_skew_ps": runs[name]["driver_skew_ps"],
            "idac_ua": 1e6 * dac_current(table, design.sizes, design.vref, sum_v),
            "hysteresis_ua": 2e6 * sink,
            "hysteresis_schematic_ua": runs[name]["hysteresis_ua"],
            "gc_ma_v": 1e3 * point.gc}
    return result


# noise of the dac on the summing nodes

def noise_sources(table, sizes, vref, sum_cm, unit=loop.UNIT_A):
    """Drain noise of the dac's devices on the summing nodes, in the integrator's source form.

    The source and its mirror's input are steered from node to node at the idle frequency, so
    only their white noise stays in the band, and so does the reference's that sets them. The
    cascodes' own noise is left out, because the mirror's output resistance degenerates it.
    The sinks stay on their nodes, and their degeneration divides their own noise by
    (1 + gm R)^2, while a resistor's noise current reaches the drain as gm R / (1 + gm R).
    unit is the current into the bias pin.
    """
    s = sizes
    bias = vi_converter.bias_of(table)
    point = dac_point(table, s, vref, sum_cm)
    current = point.current
    count, finger = vi_converter.fingers(s.source_w)
    source = table.fet("pfet", point.vsg, point.source_vsd, 0.0, s.source_l, finger, count)
    diode = table.fet("pfet", point.vsg, point.diode_vsd, 0.0, s.source_l, finger, count)

    sink_unit = current / 2 / s.sink_units
    resistor = 2 * r_dac(table, s)
    source_node = vref
    vgs = bias.diode("nfet", sink_unit, s.sink_l, s.sink_w, vsb=source_node)
    count, finger = vi_converter.fingers(s.sink_w)
    sink = table.fet("nfet", vgs, sum_cm - source_node, source_node, s.sink_l, finger, count)
    degeneration = 1 / (1 + s.sink_units * float(sink["gm"]) * resistor)
    return [
        ("current_comparator mds", s.source_units, float(source["thermal"]), 0.0, 1.0, 1.0, False),
        ("current_comparator mpd", s.source_units, float(diode["thermal"]), 0.0, 1.0, 1.0, False),
        ("current_comparator mk", 2 * s.sink_units, float(sink["thermal"]),
         float(sink["flicker"]), float(sink["flicker_slope"]), degeneration, False),
        ("current_comparator rk", 2, table.four_kt / resistor, 0.0, 1.0, 1 - degeneration, False),
    ] + reference_noise_sources(table, s, vref, unit)


def reference_noise_sources(table, sizes, vref, unit=loop.UNIT_A):
    """White drain noise of r_dac, the amplifier and its level shifters, in the source form.

    The amplifier holds rr at vref, so r_dac's noise current flows in mr and on through the
    mirror, and every other source moves rr: the pair's and the loads' through the pair's gm
    and the followers' gain, the shifters' and their current sources' through the followers'
    gm. mr's own noise is held down by the loop and left out.
    """
    s = sizes
    vdd = table.corner.vdd
    bias = vi_converter.bias_of(table)
    r = r_dac(table, s)

    def fet(kind, vgs, vds, vsb, l, w):
        count, finger = vi_converter.fingers(w)
        return table.fet(kind, vgs, vds, vsb, l, finger, count)

    # followers, each fed half the bias unit by a source of half the starved stage's diode
    shifted = unit / 2
    ua = vi_converter.converge(
        lambda node: vref + bias.vgs("pfet", shifted, node, vdd - node, s.shift_l, s.shift_w),
        vref + 1.0)
    follower = fet("pfet", ua - vref, ua, vdd - ua, s.shift_l, s.shift_w)
    vsg = bias.diode("pfet", unit, s.starve_l, s.starve_p_w)
    feed = fet("pfet", vsg, vdd - ua, 0.0, s.starve_l, s.starve_p_w / 2)
    gm_follower = float(follower["gm"])
    gain = gm_follower / (gm_follower + float(follower["gmb"]))

    # pair and loads, half the tail each; the tail mirrors the bias pin one to one
    half = unit / 2
    vsg_load = bias.diode("pfet", half, s.amp_load_l, s.amp_load_w)
    drain = vdd - vsg_load
    tail = vi_converter.converge(
        lambda node: ua - bias.vgs("nfet", half, drain - node, node, s.amp_pair_l, s.amp_pair_w),
        ua - 1.0)
    pair = fet("nfet", ua - tail, drain - tail, tail, s.amp_pair_l, s.amp_pair_w)
    load = fet("pfet", vsg_load, vsg_load, 0.0, s.amp_load_l, s.amp_load_w)
    to_pair = 1 / (float(pair["gm"]) * gain * r)
    to_follower = 1 / (gm_follower * r)

    def entry(name, device, gain):
        return (f"current_comparator {name}", 2, float(device["thermal"]), 0.0, 1.0, gain, False)

    return [("current_comparator rr", 1, table.four_kt / r, 0.0, 1.0, 1.0, False),
            entry("moa and mob", pair, to_pair), entry("moc and mod", load, to_pair),
            entry("mfa and mfb", follower, to_follower), entry("mua and mub", feed, to_follower)]
