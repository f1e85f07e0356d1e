"""gm-C integrator of asdm1: MIM capacitors on the summing nodes and the output transconductor."""

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import headroom, loop, spice, theory
from ..circuit import Cell
from ..headroom import Margin
from ..ports import CELL_PORTS
from . import vi_converter

PORTS = CELL_PORTS["gmc_integrator"]
FINGER_UM = vi_converter.FINGER_UM

# the comparator's input sits near mid-supply, where the bench holds the outputs
OUT_FRACTION = 0.5

# design margin on g_c over the least that lets the loop oscillate, K Td >= pi/2 (D8),
# and the guard that the prediction keeps above the bench's row at every corner
GC_MARGIN = 1.25
GC_GUARD = 1.1

# largest departure from a straight line over the swing, in percent of the full-swing current
DEVIATION_PCT = 20.0

# candidate sizes searched by the sizing
PAIR_WIDTHS = (10.0, 15.0, 20.0)
PAIR_UNITS = (3, 4, 5, 6, 7, 8)
TAIL_WIDTHS = (5.0, 10.0, 15.0, 20.0)
LOAD_WIDTHS = (5.0, 10.0, 15.0, 20.0)

# tolerances of the bench's figures around their predictions; the capacitance leaves
# the cascodes' junctions and the wiring out, and the dc gain rests on output
# conductances, which the tables give less closely than currents
GC_TOLERANCE_PCT = 15.0
CAPACITANCE_TOLERANCE_PCT = 15.0
FU_TOLERANCE_PCT = 20.0
DC_GAIN_TOLERANCE_DB = 6.0
COMMON_MODE_TOLERANCE_MV = 50.0
SUPPLY_TOLERANCE_PCT = 10.0

# summing-node wiring and the converter's drain junctions, which the tables do not give;
# the first extraction of the cell put the node 0.23 pF above the table figure at tt
# (sign-off run of 2026-12-20, views of the first sizing), so the MIM units leave room for it
WIRING_F = 0.23e-12

# band over which the input-referred noise is averaged; its low edge bounds the flicker
NOISE_LOW_HZ = 1e3
NOISE_POINTS = 301

# nets whose operating point a noise run prints
PROBES = ("sump", "sumn")


@dataclass
class Sizes:
    # capacitors: units of a square cap_mim_m3_1 on each summing node
    cap_side: float = 9.5
    cap_units: int = 8
    # transconductor pair, units a side
    pair_w: float = 15.0
    pair_l: float = 1.0
    pair_units: int = 6
    # tail and loads in units of the bias current, mirrored from the bias pin
    tail_w: float = 10.0
    tail_l: float = 4.0
    load_w: float = 10.0
    load_l: float = 2.0
    # bias units that one pair unit carries
    pair_share: int = 2

    @property
    def tail_units(self):
        return 2 * self.pair_units * self.pair_share

    @property
    def load_units(self):
        return self.pair_units * self.pair_share


def fingers(width):
    return vi_converter.fingers(width)


def build(sizes: Sizes) -> Cell:
    s = sizes
    if s.cap_units < 2 or s.cap_units % 2:
        raise ValueError(f"gmc_integrator: {s.cap_units} MIM units a node; the array needs an "
                         "even count to put both nodes on one centroid")
    cell = Cell("gmc_integrator", list(PORTS))

    def fet(kind, name, d, g, src, w, l):
        count, finger = fingers(w)
        body = "vss" if kind == "nfet" else "vdda"
        cell.add(name, kind, {"d": d, "g": g, "s": src, "b": body}, w=finger, l=l, nf=count)

    # integrating capacitors, top plate on the summing node
    for k in range(s.cap_units):
        cell.add(f"c1_{k}", "cap", {"top": "sump", "bottom": "vss"}, w=s.cap_side, l=s.cap_side)
        cell.add(f"c2_{k}", "cap", {"top": "sumn", "bottom": "vss"}, w=s.cap_side, l=s.cap_side)

    # pair: sump steers its current away from outn, so outp rises with sump - sumn
    for k in range(s.pair_units):
        fet("nfet", f"m1_{k}", "outn", "sump", "tail", s.pair_w, s.pair_l)
        fet("nfet", f"m2_{k}", "outp", "sumn", "tail", s.pair_w, s.pair_l)

    # tail, bias diode and the replica's sink, one mirror
    for k in range(s.tail_units):
        fet("nfet", f"mt_{k}", "tail", "ibias", "vss", s.tail_w, s.tail_l)
    fet("nfet", "mb_0", "ibias", "ibias", "vss", s.tail_w, s.tail_l)
    fet("nfet", "mr_0", "vpl", "ibias", "vss", s.tail_w, s.tail_l)

    # loads mirrored from the replica diode, which carries one bias unit
    for k in range(s.load_units):
        fet("pfet", f"mp1_{k}", "outn", "vpl", "vdda", s.load_w, s.load_l)
        fet("pfet", f"mp2_{k}", "outp", "vpl", "vdda", s.load_w, s.load_l)
    fet("pfet", "mpr_0", "vpl", "vpl", "vdda", s.load_w, s.load_l)
    return cell


def supply_current(sizes, unit=loop.UNIT_A):
    """Current from vdda: the tail and the replica branch; the bias pin's own current is left out."""
    return unit * (sizes.tail_units + 1)


def tolerances():
    """Bounds of the bench's rows, as the sizing states them."""
    return {"gc_least_ma_v": 1e3 * gc_row(), "deviation_pct": DEVIATION_PCT,
            "gc_error_pct": GC_TOLERANCE_PCT, "capacitance_error_pct": CAPACITANCE_TOLERANCE_PCT,
            "fu_error_pct": FU_TOLERANCE_PCT, "dc_gain_error_db": DC_GAIN_TOLERANCE_DB,
            "sum_cm_error_mv": COMMON_MODE_TOLERANCE_MV, "idda_error_pct": SUPPLY_TOLERANCE_PCT}


# operating point from the device tables

class OperatingPointError(ValueError):
    pass


@dataclass
class Point:
    """Operating point and small-signal figures of one corner."""

    corner: str
    nodes: dict
    gc: float
    deviation_pct: float
    mim: float
    parasitic: float
    leak: float
    supply: float
    offset_current: float
    margins: list = field(default_factory=list)

    @property
    def capacitance(self):
        return self.mim + self.parasitic

    def summary(self):
        c = self.capacitance
        return {"gc_ma_v": 1e3 * self.gc, "deviation_pct": self.deviation_pct,
                "capacitance_pf": 1e12 * c, "mim_pf": 1e12 * self.mim,
                "parasitic_ff": 1e15 * self.parasitic,
                "fu_mhz": self.gc / (2 * math.pi * c) / 1e6,
                "leak_ns": 1e9 * self.leak,
                "leak_pole_hz": self.leak / (2 * math.pi * c),
                "dc_gain_db": 20 * math.log10(self.gc / self.leak),
                "ktd": theory.unity_gain_frequency(self.gc, c) * loop.DELAY_S,
                "sum_cm_v": self.nodes["sum"], "supply_ua": 1e6 * self.supply,
                "offset_ua": 1e6 * self.offset_current,
                "nodes": {k: round(v, 4) for k, v in self.nodes.items()}}


def pair_current(bias, sizes, sum_cm, out, vd):
    """Tail node and the current of each side of the pair at differential inputs vd.

    The tail current is held at its design value, so the tail node is found, by
    bisection for every input at once, where the two sides together carry it.
    """
    s = sizes
    unit = loop.UNIT_A * s.pair_share
    table = bias.table
    vd = np.atleast_1d(np.asarray(vd, float))

    def sides(tail):
        one = table.fet("nfet", sum_cm + vd / 2 - tail, out - tail, tail, s.pair_l, s.pair_w,
                        noise=False)["id"]
        two = table.fet("nfet", sum_cm - vd / 2 - tail, out - tail, tail, s.pair_l, s.pair_w,
                        noise=False)["id"]
        return np.asarray(one), np.asarray(two)

    low = np.full(vd.shape, 0.05)
    high = np.full(vd.shape, min(sum_cm - 0.05, table.grid.vsb[-1]))
    for _ in range(40):
        middle = (low + high) / 2
        one, two = sides(middle)
        above = one + two > 2 * unit
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    tail = (low + high) / 2
    one, two = sides(tail)
    if np.any(np.abs(one + two - 2 * unit) > 1e-3 * unit):
        raise ValueError("the pair cannot carry its tail current within the table")
    return tail, one * s.pair_units, two * s.pair_units


def transfer(bias, sizes, sum_cm, out, swing=loop.SWING_V, points=31):
    """Differential output current of the pair over the swing, and its small-signal slope."""
    step = 1e-3
    levels = np.linspace(-swing, swing, points)
    _, one, two = pair_current(bias, sizes, sum_cm, out, np.concatenate([levels, [step, -step]]))
    currents = one - two
    slope = (currents[-2] - currents[-1]) / (2 * step)
    return levels, currents[:-2], float(slope)


def deviation(levels, currents, slope, swing=loop.SWING_V):
    """Largest departure from the line slope * v, in percent of the line's current at full swing."""
    return float(100 * np.max(np.abs(currents - slope * levels)) / (slope * swing))


def converter_leak(point, sizes, table, vin_cm):
    """Differential output conductance of the converter on each summing node.

    Each side is a cascode over its sources, so its conductance is the cascode's gds
    times the conductance below over the cascode's gm + gmb. The pair's drains see
    their source nodes degenerated by half of R1 or R2, because the middle of each
    resistor stays still for a differential signal. The CMFB senses through gates
    and adds none.
    """
    s = sizes
    vdd = table.corner.vdd
    n = point.nodes
    bias = vi_converter.bias_of(table)
    pair = bias.fet("nfet", vin_cm - n["s1"], n["d1"] - n["s1"], n["s1"], s.pair_l, s.pair_w)
    a1, a2 = vi_converter.degeneration(s, point, pair["gm"] + pair["gmb"])
    below_n = s.pair_units * pair["gds"] / a1 + s.aux_units * pair["gds"] / a2
    cascode = bias.fet("nfet", n["vcn"] - n["d1"], n["out"] - n["d1"], n["d1"], s.cascode_l,
                       s.cascode_w)
    leak_n = cascode["gds"] * below_n / (cascode["gm"] + cascode["gmb"] + cascode["gds"] + below_n)

    source = bias.fet("pfet", vdd - n["vpb"], vdd - n["pc1"], 0.0, s.source_l, s.source_w)
    trim = bias.fet("pfet", vdd - n["vcm"], vdd - n["pc1"], 0.0, s.trim_l, s.trim_w)
    below_p = s.source_units * source["gds"] + s.trim_units * trim["gds"]
    pcascode = bias.fet("pfet", n["pc1"] - n["vcp"], n["pc1"] - n["out"], vdd - n["pc1"],
                        s.pcascode_l, s.pcascode_w)
    leak_p = pcascode["gds"] * below_p / (pcascode["gm"] + pcascode["gmb"] + pcascode["gds"]
                                          + below_p)
    return float(leak_n + leak_p), float(cascode["cgd"] + pcascode["cgd"])


def operating_point(sizes, table, converter, converter_sizes, vin_cm):
    """Node voltages, margins and small-signal figures of a corner, from its device table."""
    try:
        return solve(sizes, table, converter, converter_sizes, vin_cm)
    except ValueError as error:
        raise OperatingPointError(f"gmc_integrator at {table.corner.name}: no operating point "
                                  f"within the device table: {error}") from None


def solve(sizes, table, converter, converter_sizes, vin_cm):
    s = sizes
    vdd = table.corner.vdd
    unit = loop.UNIT_A
    out = OUT_FRACTION * vdd
    bias = vi_converter.bias_of(table)
    sum_cm = converter.nodes["out"]

    # bias diode, replica diode and the pair at rest
    vgs_bias = bias.diode("nfet", unit, s.tail_l, s.tail_w)
    vsg_load = bias.diode("pfet", unit, s.load_l, s.load_w)
    tail = float(pair_current(bias, s, sum_cm, out, 0.0)[0][0])
    pair = bias.fet("nfet", sum_cm - tail, out - tail, tail, s.pair_l, s.pair_w)

    # large signal over the swing
    levels, currents, slope = transfer(bias, s, sum_cm, out)
    spread = deviation(levels, currents, slope)

    # capacitance: MIM units, pair gates, converter cascode overlap, its cmfb gate, wiring
    mim = s.cap_units * float(table.cap_f(s.cap_side, s.cap_side))
    leak, overlap = converter_leak(converter, converter_sizes, table, vin_cm)
    cmfb = bias.fet("nfet", sum_cm - converter.nodes["ta"], 1.0, converter.nodes["ta"],
                    converter_sizes.cmfb_l, converter_sizes.cmfb_w)
    parasitic = s.pair_units * float(pair["cgg"]) + overlap + float(cmfb["cgg"]) + WIRING_F

    # quiescent current that each output leaves to its load
    load = bias.fet("pfet", vsg_load, vdd - out, 0.0, s.load_l, s.load_w)
    sink = bias.fet("nfet", vgs_bias, tail, 0.0, s.tail_l, s.tail_w)
    offset = s.load_units * float(load["id"]) - s.tail_units / 2 * float(sink["id"])

    nodes = {"sum": sum_cm, "tail": tail, "out": out, "ibias": vgs_bias, "vpl": vdd - vsg_load}
    point = Point(table.corner.name, nodes, slope, spread, mim, parasitic, leak,
                  supply_current(s), offset)

    def add(device, role, label, vds, vdsat):
        point.margins.append(Margin(device, role, table.corner.name, label, vds, vdsat))

    add("mt", "source", "quiescent", tail, bias.vdsat("nfet", vgs_bias, tail, 0.0, s.tail_l,
                                                     s.tail_w))
    for label, vd in (("quiescent", 0.0), ("swing high", loop.SWING_V),
                      ("swing low", -loop.SWING_V)):
        node = float(pair_current(bias, s, sum_cm, out, vd)[0][0])
        gate = sum_cm + abs(vd) / 2
        add("m1", "input", label, out - node, bias.vdsat("nfet", gate - node, out - node, node,
                                                         s.pair_l, s.pair_w))
    add("mp1", "source", "quiescent", vdd - out, bias.vdsat("pfet", vsg_load, vdd - out, 0.0,
                                                            s.load_l, s.load_w))
    add("mr", "source", "quiescent", vdd - vsg_load,
        bias.vdsat("nfet", vgs_bias, vdd - vsg_load, 0.0, s.tail_l, s.tail_w))
    return point


# sizing

@dataclass
class Design:
    sizes: Sizes
    points: dict
    c_int: float
    gc_row: float
    search: list = field(default_factory=list)

    def worst_margin(self):
        return headroom.worst(m for p in self.points.values() for m in p.margins)

    def predictions(self):
        return {name: point.summary() for name, point in self.points.items()}


def gc_row():
    """The bench's least g_c: the plan's 0.63 mA/V times the design margin."""
    return loop.GC_MINIMUM_S * GC_MARGIN


def cap_side(target, parasitic, units, table, grid=0.05, low=2.0, high=30.0):
    """Side of the square MIM unit that brings a node to target with its parasitics."""
    for _ in range(60):
        middle = (low + high) / 2
        if units * float(table.cap_f(middle, middle)) + parasitic < target:
            low = middle
        else:
            high = middle
    return round(round(low / grid) * grid, 2)


def points(sizes, tables, converters, converter_sizes, vin_cm):
    return {name: operating_point(sizes, table, converters[name], converter_sizes, vin_cm)
            for name, table in tables.items()}


def size(target, tables, converter_design, reference="tt"):
    """The least pair current whose g_c and linearity hold at every corner, then the
    narrowest tail and load units that keep their headroom.

    The MIM units are sized last, so that the reference corner's node, parasitics
    included, carries C_int.
    """
    vin_cm = target.input.common_mode_v
    converters = converter_design.points
    converter_sizes = converter_design.sizes
    least = gc_row() * GC_GUARD
    search = []

    def judge(trial):
        try:
            found = points(trial, tables, converters, converter_sizes, vin_cm)
        except OperatingPointError:
            return None
        margins = [m for p in found.values() for m in p.margins]
        row = {"pair_units": trial.pair_units, "pair_w": trial.pair_w, "tail_w": trial.tail_w,
               "load_w": trial.load_w,
               "least_gc_ma_v": 1e3 * min(p.gc for p in found.values()),
               "greatest_deviation_pct": max(p.deviation_pct for p in found.values()),
               "least_margin_mv": 1e3 * min(m.volts for m in margins)}
        search.append(row)
        return row

    chosen = None
    for units in PAIR_UNITS:
        for width in PAIR_WIDTHS:
            trial = replace(Sizes(), pair_units=units, pair_w=width)
            row = judge(trial)
            if row and row["least_gc_ma_v"] >= 1e3 * least and \
                    row["greatest_deviation_pct"] <= DEVIATION_PCT:
                chosen = trial
                break
        if chosen:
            break
    if chosen is None:
        raise headroom.HeadroomError("no pair size gives g_c and linearity at every corner")

    for name, widths in (("tail_w", TAIL_WIDTHS), ("load_w", LOAD_WIDTHS)):
        for width in widths:
            trial = replace(chosen, **{name: width})
            row = judge(trial)
            if row and row["least_margin_mv"] >= 1e3 * headroom.LIMIT_V:
                chosen = trial
                break

    # mim units for C_int at the reference corner
    reference_point = operating_point(chosen, tables[reference], converters[reference],
                                      converter_sizes, vin_cm)
    side = cap_side(loop.C_INT_F, reference_point.parasitic, chosen.cap_units, tables[reference])
    chosen = replace(chosen, cap_side=side)
    found = points(chosen, tables, converters, converter_sizes, vin_cm)
    headroom.check(m for p in found.values() for m in p.margins)
    return Design(chosen, found, loop.C_INT_F, gc_row(), search)


# input-referred noise of the converter and the integrator together

def noise_sources(design, converter_point, converter_sizes, table, vin_cm):
    """Drain noise of each source that reaches the output, with its gain to the output.

    Each entry is (name, count, thermal A^2/Hz, flicker A^2/Hz at 1 Hz, slope, gain, after),
    where after marks the transconductor's own sources, which reach the output through
    g_c and so are referred back through the capacitor's admittance.
    Common-mode sources (bias diodes, the CMFB, the transconductor's tail and replica)
    and the cascodes, whose noise the high impedance below them degenerates, are left out.
    """
    cs = converter_sizes
    n = converter_point.nodes
    vdd = table.corner.vdd
    sources = []

    def fet(kind, vgs, vds, vsb, l, w):
        count, finger = fingers(w)
        return table.fet(kind, vgs, vds, vsb, l, finger, count)

    pair = fet("nfet", vin_cm - n["s1"], n["d1"] - n["s1"], n["s1"], cs.pair_l, cs.pair_w)
    a1, a2 = vi_converter.degeneration(cs, converter_point, float(pair["gm"] + pair["gmb"]))
    tail = fet("nfet", n["ibias"], n["s1"], 0.0, cs.tail_l, cs.tail_w)
    source = fet("pfet", vdd - n["vpb"], vdd - n["pc1"], 0.0, cs.source_l, cs.source_w)
    trim = fet("pfet", vdd - n["vcm"], vdd - n["pc1"], 0.0, cs.trim_l, cs.trim_w)

    def add(name, count, device, gain, after=False):
        sources.append((name, 2 * count, float(device["thermal"]), float(device["flicker"]),
                        float(device["flicker_slope"]), gain, after))

    add("vi_converter mp", cs.source_units, source, 1.0)
    add("vi_converter mq", cs.trim_units, trim, 1.0)
    add("vi_converter mt main", cs.tail_units, tail, (a1 - 1) / a1)
    add("vi_converter mt cross", cs.aux_tail_units, tail, (a2 - 1) / a2)
    add("vi_converter m1", cs.pair_units, pair, 1 / a1)
    add("vi_converter m3", cs.aux_units, pair, 1 / a2)
    for name, r, a in (("vi_converter r1", converter_point.r1, a1),
                       ("vi_converter r2", converter_point.r2, a2)):
        sources.append((name, 1, table.four_kt / r, 0.0, 1.0, 2 * (a - 1) / a, False))

    s = design.sizes
    point = design.points[table.corner.name]
    node = point.nodes
    gm_pair = fet("nfet", node["sum"] - node["tail"], node["out"] - node["tail"], node["tail"],
                  s.pair_l, s.pair_w)
    load = fet("pfet", vdd - node["vpl"], vdd - node["out"], 0.0, s.load_l, s.load_w)
    add("gmc_integrator m1", s.pair_units, gm_pair, 1.0, True)
    add("gmc_integrator mp1", s.load_units, load, 1.0, True)
    return sources


def input_noise(sources, frequency, g, gc, capacitance, leak):
    """Input-referred density (V^2/Hz) at each frequency, summed over the sources."""
    f = np.asarray(frequency, float)
    admittance = np.abs(2j * math.pi * f * capacitance + leak)
    total = np.zeros_like(f)
    for _, count, thermal, flicker, slope, gain, after in sources:
        density = count * gain ** 2 * (thermal + flicker / f ** slope)
        if after:
            density = density * (admittance / gc) ** 2
        total += density
    return total / g ** 2


def band_average(frequency, density, low, high):
    """Mean of a density over low..high in linear frequency, from samples on any grid."""
    f = np.asarray(frequency, float)
    d = np.asarray(density, float)
    if f.size < 2 or f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"the density covers {f[0]:g} to {f[-1]:g} Hz, not {low:g} to {high:g}")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    f, d = f[inside], d[inside]
    return float(np.sum((d[1:] + d[:-1]) / 2 * np.diff(f)) / (f[-1] - f[0]))


def band_noise(sources, point, converter_g, band):
    """Band-averaged input-referred density (V^2/Hz) of sources, and the share of each."""
    f = np.logspace(math.log10(NOISE_LOW_HZ), math.log10(band), NOISE_POINTS)
    args = (converter_g, point.gc, point.capacitance, point.leak)
    total = band_average(f, input_noise(sources, f, *args), NOISE_LOW_HZ, band)
    shares = {source[0]: band_average(f, input_noise([source], f, *args), NOISE_LOW_HZ, band)
              for source in sources}
    return total, shares


def noise_estimate(design, converter_point, converter_sizes, table, vin_cm, band):
    """Band-averaged input-referred density (V^2/Hz) and the share of each source."""
    sources = noise_sources(design, converter_point, converter_sizes, table, vin_cm)
    return band_noise(sources, design.points[table.corner.name], converter_point.g, band)


def noise_deck(header, netlists, vin_cm, vdd, band, unit=loop.UNIT_A, sources=None,
               title="vi_converter and gmc_integrator", probes=PROBES):
    """A .noise run of the converter and the integrator joined, referred to the input.

    The output is the transconductor's differential current, turned into a voltage
    by two noiseless current-controlled sources across the held outputs. sources feed
    ibv and ibg and may add cells on the summing nodes; bench currents unless given.
    The operating point of the probed nets is printed first.
    """
    lines = [f"* {title} noise, written by arrhythmic_sizer",
             header.rstrip()] + [text.rstrip() for text in netlists]
    out = OUT_FRACTION * vdd
    bias = [f"vbias vbias 0 {vdd:g}", f"ibv vbias ibv {unit:g}", f"ibg vbias ibg {unit:g}"]
    lines += [f"vdda vdda 0 {vdd:g}", f"vcm cm 0 {vin_cm:g}",
              "ep inp cm vd 0 0.5", "en inn cm vd 0 -0.5", "vd vd 0 dc 0 ac 1"]
    lines += bias if sources is None else sources
    lines += ["xvi vdda 0 inp inn sump sumn ibv vi_converter",
              "xg vdda 0 sump sumn outp outn ibg gmc_integrator",
              "lservo sump sumn 1e9",
              f"vop outp 0 {out:g}", f"von outn 0 {out:g}",
              "hp sense mid vop 1", "hn mid 0 von -1",
              ".control", "set num_threads=1", "op"]
    lines += [f'echo "probe {net} $&v({net})"' for net in probes]
    # the summary count makes ngspice keep every device's noise, and sqrnoise keeps a
    # negative density negative instead of NaN
    lines += ["set sqrnoise", "set filetype=binary",
              f"noise v(sense) vd dec 20 {NOISE_LOW_HZ:g} {band:g} 1",
              "setplot noise1",
              "write noise.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


PROBE_LINE = re.compile(r"^probe (\w+) (\S+)$")


def noise_run(header, netlists, vin_cm, vdd, band, folder, probes=PROBES, **options):
    """ngspice's .noise of noise_deck: its record and the probed nets' voltages."""
    deck = noise_deck(header, netlists, vin_cm, vdd, band, probes=probes, **options)
    log = spice.run(deck, folder, "noise")
    found = {}
    for line in log.splitlines():
        match = PROBE_LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                message = f"{folder}: {line.strip()!r} is not a voltage"
                raise spice.SimulationError(message) from None
    missing = [net for net in probes if net not in found]
    if missing:
        raise spice.SimulationError(f"{folder}: the log gives no voltage of {missing[0]}")
    return spice.read_noise(Path(folder) / "noise.raw"), found


def simulated_noise(header, netlists, vin_cm, vdd, band, folder):
    """Band average of the input-referred density (V^2/Hz) from ngspice's .noise."""
    record, _ = noise_run(header, netlists, vin_cm, vdd, band, folder)
    return band_average(record.frequency, record.referred(), NOISE_LOW_HZ, band)
