"""Input V-I converter of asdm1: degenerated pair, cross-coupled pair, cascodes and CMFB."""

import itertools
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import harmonics, headroom, loop, spice
from ..circuit import Cell
from ..floorplans import vi_converter as floorplan  # re-exported for the layout view
from ..headroom import Margin
from ..ports import CELL_PORTS

PORTS = CELL_PORTS["vi_converter"]
FINGER_UM = 5.0

# candidate sizes searched by the sizing
TAIL_WIDTHS = (20.0, 30.0, 40.0, 60.0, 80.0, 100.0, 120.0, 160.0)
REF_WIDTHS = (5.0, 10.0, 20.0, 40.0)
VCN_WIDTHS = (1.0, 1.5, 2.0, 3.0, 4.0)
VCP_WIDTHS = (0.6, 0.8, 1.0, 1.5, 2.0)

# the tails sit on the swinging source nodes, and their current, which the swing moves near
# the knee of their output curve, adds a cubic term that follows temperature and the bias
# current. At 330 mV above vdsat at the tone's low peak (tails near weak inversion) one R2
# holds the cubic term at every corner and temperature, at 250 mV it did not
TAIL_GUARD_V = 0.18


@dataclass
class Sizes:
    # widths are totals in um, drawn as fingers of about FINGER_UM
    pair_w: float = 20.0
    pair_l: float = 1.0
    pair_units: int = 4
    aux_units: int = 1
    tail_w: float = 20.0
    tail_l: float = 2.0
    tail_units: int = 4
    aux_tail_units: int = 1
    bias_units: int = 1
    cascode_w: float = 10.0
    cascode_l: float = 1.0
    pcascode_w: float = 20.0
    pcascode_l: float = 1.0
    source_w: float = 16.0
    source_l: float = 4.0
    source_units: int = 4
    trim_w: float = 2.0
    trim_l: float = 1.0
    trim_units: int = 2
    # degeneration as res_high_po segments in series
    r1_segment_l: float = 20.0
    r1_segments: int = 5
    r2_segment_l: float = 19.5
    r2_segments: int = 15
    # cmfb amplifier and bias branches
    cmfb_w: float = 2.0
    cmfb_l: float = 2.0
    cmfb_tail_w: float = 10.0  # half the tail's width, for half its current
    load_w: float = 16.0
    load_l: float = 4.0
    ref_w: float = 20.0
    ref_l: float = 1.0
    vcn_w: float = 1.5
    vcn_l: float = 1.0
    vcp_w: float = 1.0
    vcp_l: float = 2.0


def fingers(width):
    """Finger count and finger width for a total width."""
    count = max(1, round(width / FINGER_UM))
    return count, width / count


def build(sizes: Sizes) -> Cell:
    s = sizes
    cell = Cell("vi_converter", list(PORTS))

    def fet(kind, name, d, g, src, w, l):
        count, finger = fingers(w)
        body = "vss" if kind == "nfet" else "vdda"
        cell.add(name, kind, {"d": d, "g": g, "s": src, "b": body}, w=finger, l=l, nf=count)

    def nfet(*args):
        fet("nfet", *args)

    def pfet(*args):
        fet("pfet", *args)

    # input pairs: main degenerated pair and the cross-coupled pair
    for k in range(s.pair_units):
        nfet(f"m1_{k}", "d1", "inp", "s1", s.pair_w, s.pair_l)
        nfet(f"m2_{k}", "d2", "inn", "s2", s.pair_w, s.pair_l)
    for k in range(s.aux_units):
        nfet(f"m3_{k}", "d2", "inp", "s3", s.pair_w, s.pair_l)
        nfet(f"m4_{k}", "d1", "inn", "s4", s.pair_w, s.pair_l)

    # degeneration resistors as series chains
    def chain(prefix, a, b, segments, length):
        nets = [a] + [f"{prefix}_{k}" for k in range(1, segments)] + [b]
        for k in range(segments):
            cell.add(f"{prefix}_{k}", "res", {"p": nets[k], "n": nets[k + 1], "b": "vss"},
                     w=1.41, l=length)

    chain("r1", "s1", "s2", s.r1_segments, s.r1_segment_l)
    chain("r2", "s3", "s4", s.r2_segments, s.r2_segment_l)

    # tail sinks mirrored from the bias pin
    for k in range(s.tail_units):
        nfet(f"mt1_{k}", "s1", "ibias", "vss", s.tail_w, s.tail_l)
        nfet(f"mt2_{k}", "s2", "ibias", "vss", s.tail_w, s.tail_l)
    for k in range(s.aux_tail_units):
        nfet(f"mt3_{k}", "s3", "ibias", "vss", s.tail_w, s.tail_l)
        nfet(f"mt4_{k}", "s4", "ibias", "vss", s.tail_w, s.tail_l)
    for k in range(s.bias_units):
        nfet(f"mb0_{k}", "ibias", "ibias", "vss", s.tail_w, s.tail_l)

    # output cascodes, and sources onto the summing nodes
    nfet("mc1", "outp", "vcn", "d1", s.cascode_w, s.cascode_l)
    nfet("mc2", "outn", "vcn", "d2", s.cascode_w, s.cascode_l)
    pfet("mpc1", "outp", "vcp", "pc1", s.pcascode_w, s.pcascode_l)
    pfet("mpc2", "outn", "vcp", "pc2", s.pcascode_w, s.pcascode_l)
    for k in range(s.source_units):
        pfet(f"mp1_{k}", "pc1", "vpb", "vdda", s.source_w, s.source_l)
        pfet(f"mp2_{k}", "pc2", "vpb", "vdda", s.source_w, s.source_l)
    for k in range(s.trim_units):
        pfet(f"mq1_{k}", "pc1", "vcm", "vdda", s.trim_w, s.trim_l)
        pfet(f"mq2_{k}", "pc2", "vcm", "vdda", s.trim_w, s.trim_l)

    # cmfb: two pairs against vref, the vref halves set the trim sources
    nfet("ma1", "cmx", "outp", "ta", s.cmfb_w, s.cmfb_l)
    nfet("ma2", "vcm", "vref", "ta", s.cmfb_w, s.cmfb_l)
    nfet("mb1", "cmx", "outn", "tb", s.cmfb_w, s.cmfb_l)
    nfet("mb2", "vcm", "vref", "tb", s.cmfb_w, s.cmfb_l)
    nfet("mta", "ta", "ibias", "vss", s.cmfb_tail_w, s.tail_l)
    nfet("mtb", "tb", "ibias", "vss", s.cmfb_tail_w, s.tail_l)
    pfet("mlx", "cmx", "cmx", "vdda", s.trim_w, s.trim_l)
    pfet("mly", "vcm", "vcm", "vdda", s.trim_w, s.trim_l)

    # bias branches: pmos bias, vref stack, cascode gates
    nfet("mnb", "vpb", "ibias", "vss", s.tail_w, s.tail_l)
    pfet("mpb", "vpb", "vpb", "vdda", s.load_w, s.load_l)
    pfet("mpr", "vref", "vpb", "vdda", s.load_w, s.load_l)
    nfet("mr1", "vref", "vref", "vr1", s.ref_w, s.ref_l)
    nfet("mr2", "vr1", "vr1", "vss", s.ref_w, s.ref_l)
    pfet("mpn", "vcn", "vpb", "vdda", s.load_w, s.load_l)
    nfet("mcn1", "vcn", "vcn", "vcn1", s.vcn_w, s.vcn_l)
    nfet("mcn2", "vcn1", "vcn1", "vss", s.vcn_w, s.vcn_l)
    nfet("mnp", "vcp", "ibias", "vss", s.tail_w, s.tail_l)
    pfet("mpp", "vcp", "vcp", "vdda", s.vcp_w, s.vcp_l)
    return cell


# operating point from the device tables

class Bias:
    """Device figures of one corner's table, remembered, with the diode and stack solutions."""

    def __init__(self, table):
        self.table = table
        self.memo = {}

    def remember(self, key, compute):
        if key not in self.memo:
            self.memo[key] = compute()
        return self.memo[key]

    def fet(self, kind, vgs, vds, vsb, l, w):
        count, finger = fingers(w)
        key = ("fet", kind, round(vgs, 5), round(vds, 5), round(vsb, 5), l, w)
        return self.remember(key, lambda: self.table.fet(kind, vgs, vds, vsb, l, finger, count,
                                                         noise=False))

    def vgs(self, kind, current, vds, vsb, l, w):
        count, finger = fingers(w)
        key = ("vgs", kind, current, round(vds, 5), round(vsb, 5), l, w)
        return self.remember(key, lambda: self.table.vgs_for_id(kind, current, vds, vsb, l,
                                                               finger, count))

    def diode(self, kind, current, l, w, vsb=0.0):
        return converge(lambda vgs: self.vgs(kind, current, vgs, vsb, l, w), 1.0)

    def stack(self, current, l, w):
        """Two nfet diodes in series: the top one's source sits on the lower one's gate."""
        lower = self.diode("nfet", current, l, w)
        upper = converge(lambda vgs: self.vgs("nfet", current, vgs, lower, l, w), lower)
        return lower + upper

    def vdsat(self, kind, vgs, vds, vsb, l, w):
        return float(self.fet(kind, vgs, vds, vsb, l, w)["vdsat"])


BIASES = {}


def bias_of(table):
    return BIASES.setdefault(id(table), Bias(table))


def converge(step, start, tolerance=1e-5, count=12):
    """Fixed point of step from start, or an error when it does not settle."""
    value = start
    for _ in range(count):
        new = step(value)
        if abs(new - value) < tolerance:
            return new
        value = new
    raise ValueError(f"no fixed point within {count} steps (last {value:.4f} V)")


def resistance(table, sizes):
    r1 = sizes.r1_segments * float(table.res_ohm(sizes.r1_segment_l))
    r2 = sizes.r2_segments * float(table.res_ohm(sizes.r2_segment_l))
    return r1, r2


def degeneration(sizes, point, gm_total):
    """A = 1 + N (g_m + g_mb) R / 2 of the main and of the cross-coupled pair."""
    return (1 + sizes.pair_units * gm_total * point.r1 / 2,
            1 + sizes.aux_units * gm_total * point.r2 / 2)


def pair_gain(gm, gmb, gt, units, r):
    """Differential transconductance of a source-degenerated pair with its tails' conductance."""
    return units * gm * (2 / r + gt) / (2 / r + gt + units * (gm + gmb))


@dataclass
class Point:
    """Operating point and small-signal figures of one corner."""

    corner: str
    nodes: dict
    gm: float
    gmb: float
    tail_gds: float
    r1: float
    r2: float
    g1: float
    g2: float
    margins: list = field(default_factory=list)

    @property
    def g(self):
        return self.g1 - self.g2

    def summary(self):
        return {"g_us": 1e6 * self.g, "r_eff_kohm": 1e-3 / self.g, "r1_kohm": 1e-3 * self.r1,
                "r2_kohm": 1e-3 * self.r2, "nodes": {k: round(v, 4) for k, v in self.nodes.items()}}


class OperatingPointError(ValueError):
    pass


def operating_point(sizes, table, vin_cm, tone_v=loop.TONE_V, unit=loop.UNIT_A):
    """Node voltages, margins and transconductance of a corner, from its device table."""
    try:
        return solve(sizes, table, vin_cm, tone_v, unit)
    except ValueError as error:
        raise OperatingPointError(f"vi_converter at {table.corner.name}: no operating point "
                                  f"within the device table: {error}") from None


def solve(sizes, table, vin_cm, tone_v, unit):
    s = sizes
    vdd = table.corner.vdd
    bias = bias_of(table)
    n_main, n_aux = s.pair_units, s.aux_units
    cascode_a = (n_main + n_aux) * unit

    # bias nodes
    vgs_bias = bias.diode("nfet", unit, s.tail_l, s.tail_w)
    vref = bias.stack(unit, s.ref_l, s.ref_w)
    vcn = bias.stack(unit, s.vcn_l, s.vcn_w)
    vsg_pb = bias.diode("pfet", unit, s.load_l, s.load_w)
    vcp = vdd - bias.diode("pfet", unit, s.vcp_l, s.vcp_w)
    cmfb_a = unit * s.cmfb_tail_w / s.tail_w
    vsg_cm = bias.diode("pfet", cmfb_a, s.trim_l, s.trim_w)
    out = vref

    # input pair source and cascode source, solved together
    def nodes(pair):
        s1, d1 = pair
        return (vin_cm - bias.vgs("nfet", unit, d1 - s1, s1, s.pair_l, s.pair_w),
                vcn - bias.vgs("nfet", cascode_a, out - d1, d1, s.cascode_l, s.cascode_w))

    pair = (vin_cm - 1.0, out - 0.8)
    for _ in range(12):
        new = nodes(pair)
        if max(abs(a - b) for a, b in zip(new, pair)) < 1e-5:
            break
        pair = new
    else:
        raise ValueError("input pair and cascode sources do not settle")
    s1, d1 = new
    pc1 = converge(lambda pc1: vcp + bias.vgs("pfet", cascode_a, pc1 - out, vdd - pc1,
                                              s.pcascode_l, s.pcascode_w), out + 0.8)

    # small signal of the pair unit and of a tail unit
    vgs_pair = vin_cm - s1
    pair = bias.fet("nfet", vgs_pair, d1 - s1, s1, s.pair_l, s.pair_w)
    tail = bias.fet("nfet", vgs_bias, s1, 0.0, s.tail_l, s.tail_w)
    r1, r2 = resistance(table, s)
    gm, gmb = float(pair["gm"]), float(pair["gmb"])
    g1 = pair_gain(gm, gmb, s.tail_units * float(tail["gds"]), n_main, r1)
    g2 = pair_gain(gm, gmb, s.aux_tail_units * float(tail["gds"]), n_aux, r2)

    # source node at the tone peaks, with the unit current moved by the signal
    swing = {}
    for sign, label in ((1, "tone high"), (-1, "tone low")):
        current = unit + sign * g1 * tone_v / 2 / n_main
        gate = vin_cm + sign * tone_v / 2
        swing[label] = converge(lambda node: gate - bias.vgs("nfet", current, d1 - node, node,
                                                             s.pair_l, s.pair_w),
                                s1 + sign * tone_v / 2)

    nodes = {"s1": s1, "d1": d1, "out": out, "pc1": pc1, "vcn": vcn, "vcp": vcp,
             "vref": vref, "vpb": vdd - vsg_pb, "vcm": vdd - vsg_cm, "ibias": vgs_bias,
             "s1_high": swing["tone high"], "s1_low": swing["tone low"]}
    point = Point(table.corner.name, nodes, gm, gmb, float(tail["gds"]), r1, r2, g1, g2)

    def add(device, role, label, vds, vdsat):
        point.margins.append(Margin(device, role, table.corner.name, label, vds, vdsat))

    def nmos(device, role, label, vgs, vds, vsb, l, w):
        add(device, role, label, vds, bias.vdsat("nfet", vgs, vds, vsb, l, w))

    def pmos(device, role, label, vsg, vsd, vsb, l, w):
        add(device, role, label, vsd, bias.vdsat("pfet", vsg, vsd, vsb, l, w))

    for label, node in (("quiescent", s1), ("tone low", swing["tone low"])):
        nmos("mt1", "source", label, vgs_bias, node, 0.0, s.tail_l, s.tail_w)
    for label, node in (("quiescent", s1), ("tone high", swing["tone high"])):
        gate = vin_cm + (tone_v / 2 if label == "tone high" else 0.0)
        nmos("m1", "input", label, gate - node, d1 - node, node, s.pair_l, s.pair_w)
    vgs_c = vcn - d1
    nmos("mc1", "cascode", "quiescent", vgs_c, out - d1, d1, s.cascode_l, s.cascode_w)
    pmos("mpc1", "cascode", "quiescent", pc1 - vcp, pc1 - out, vdd - pc1, s.pcascode_l,
         s.pcascode_w)
    pmos("mp1", "source", "quiescent", vsg_pb, vdd - pc1, 0.0, s.source_l, s.source_w)
    pmos("mq1", "source", "quiescent", vsg_cm, vdd - pc1, 0.0, s.trim_l, s.trim_w)
    pmos("mpr", "source", "quiescent", vsg_pb, vdd - vref, 0.0, s.load_l, s.load_w)
    pmos("mpn", "source", "quiescent", vsg_pb, vdd - vcn, 0.0, s.load_l, s.load_w)
    nmos("mnp", "source", "quiescent", vgs_bias, vcp, 0.0, s.tail_l, s.tail_w)
    nmos("mnb", "source", "quiescent", vgs_bias, vdd - vsg_pb, 0.0, s.tail_l, s.tail_w)
    ta = converge(lambda ta: vref - bias.vgs("nfet", cmfb_a / 2, vdd - vsg_cm - ta, ta,
                                             s.cmfb_l, s.cmfb_w), 0.6)
    point.nodes["ta"] = ta
    nmos("mta", "source", "quiescent", vgs_bias, ta, 0.0, s.tail_l, s.cmfb_tail_w)
    return point


# sizing

@dataclass
class Design:
    sizes: Sizes
    target_g: float
    points: dict
    trim: dict = field(default_factory=dict)

    def worst_margin(self):
        return headroom.worst(m for p in self.points.values() for m in p.margins)

    def predictions(self):
        return {name: point.summary() for name, point in self.points.items()}


def points(sizes, tables, vin_cm):
    return {name: operating_point(sizes, table, vin_cm) for name, table in tables.items()}


def least(margins, devices):
    chosen = [m.volts for m in margins if m.device in devices]
    return min(chosen) if chosen else math.inf


def all_margins(sizes, tables, vin_cm):
    """Every margin at every corner, or None where a corner has no operating point."""
    try:
        return [m for p in points(sizes, tables, vin_cm).values() for m in p.margins]
    except OperatingPointError:
        return None


def choose_bias(sizes, tables, vin_cm):
    """Tail width first, then the bias diodes that leave the most margin at the worst corner."""
    for width in TAIL_WIDTHS:
        trial = replace(sizes, tail_w=width, cmfb_tail_w=width / 2)
        margins = all_margins(trial, tables, vin_cm)
        if margins and least(margins, {"mt1"}) >= headroom.LIMIT_V + TAIL_GUARD_V:
            sizes = trial
            break
    else:
        raise headroom.HeadroomError("no tail width keeps the tails saturated at the tone peaks")

    best, best_value = None, -math.inf
    for ref_w, vcn_w, vcp_w in itertools.product(REF_WIDTHS, VCN_WIDTHS, VCP_WIDTHS):
        trial = replace(sizes, ref_w=ref_w, vcn_w=vcn_w, vcp_w=vcp_w)
        margins = all_margins(trial, tables, vin_cm)
        if margins is None:
            continue
        value = min(m.volts for m in margins)
        if value > best_value:
            best, best_value = trial, value
    if best is None:
        raise headroom.HeadroomError("no bias diode sizes give an operating point at every corner")
    return best


def analytic_degeneration(sizes, table, target_g, vin_cm):
    """R1 for the target transconductance and R2 for the square-law null of the cubic term.

    Both pairs are made of one unit device at one current density, so the cubic terms
    cancel when N2/N1 = (A2/A1)^4 with A = 1 + N (gm + gmb) R / 2.
    """
    point = operating_point(sizes, table, vin_cm)
    gm_total = point.gm + point.gmb
    per_segment = float(table.res_ohm(sizes.r1_segment_l)) / sizes.r1_segment_l
    ratio = (sizes.aux_units / sizes.pair_units) ** 0.25

    def resistors(r1):
        a1 = 1 + sizes.pair_units * gm_total * r1 / 2
        a2 = a1 * ratio
        r2 = 2 * (a2 - 1) / (sizes.aux_units * gm_total)
        return r1, r2

    def gain(r1):
        r1, r2 = resistors(r1)
        return (pair_gain(point.gm, point.gmb, 0.0, sizes.pair_units, r1)
                - pair_gain(point.gm, point.gmb, 0.0, sizes.aux_units, r2))

    low, high = 1e3, 1e6
    for _ in range(60):
        middle = math.sqrt(low * high)
        if gain(middle) > target_g:
            low = middle
        else:
            high = middle
    r1, r2 = resistors(low)
    return replace(sizes,
                   r1_segment_l=segment(r1, sizes.r1_segments, table),
                   r2_segment_l=segment(r2, sizes.r2_segments, table))


def segment(total, segments, table):
    """Drawn length of one segment so that the chain has the total resistance."""
    per = total / segments
    low, high = 1.0, 400.0
    for _ in range(60):
        middle = (low + high) / 2
        if float(table.res_ohm(middle)) < per:
            low = middle
        else:
            high = middle
    return round(low, 2)


# trim of the cross-coupled pair against ngspice

# the specification's temperatures, at which the sweeps hold the cubic term at every corner
TEMPERATURES = (-40.0, 27.0, 125.0)
# the sizing refuses a converter whose static HD3 at 0.5 V peak differential is above this
# at any corner and temperature: the vi_hd3 row's -70 dBc less room for the loop's own HD3,
# which adds to it in the tone bench
STATIC_HD3_DBC = -74.0
TRIM_SPAN = (0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15)
TRIM_ROUNDS = 4
SWEEP_V = 0.6
SWEEP_STEP_V = 0.002


def sweep_deck(variants, header, vin_cm, unit=loop.UNIT_A, vdd=3.3, bias=None):
    """One dc sweep of the differential input over several sized copies of the cell.

    Each copy's bias pin takes an ideal unit current, or with bias, a pair of its reference's
    netlist and the lines of one copy of the reference (with {index} in its net names), the
    current that the chip's reference gives at the deck's corner and temperature.
    """
    lines = ["* vi_converter trim sweep, written by arrhythmic_sizer", header.rstrip()]
    for index, sizes in enumerate(variants):
        cell = build(sizes)
        cell.name = f"vi_converter_{index}"
        lines.append(cell.spice("arrhythmic_sizer").rstrip())
    if bias is not None:
        lines.append(bias[0].rstrip())
    lines += [f"vdda vdda 0 {vdd}", f"vcm cm 0 {vin_cm}", "ep inp cm vd 0 0.5",
              "en inn cm vd 0 -0.5", "vd vd 0 0"]
    vectors = []
    for index in range(len(variants)):
        lines += [f"x{index} vdda 0 inp inn op{index} on{index} ib{index} vi_converter_{index}",
                  f"vs{index} op{index} on{index} 0"]
        if bias is None:
            lines.append(f"ib{index} vdda ib{index} {unit}")
        else:
            lines += [line.replace("{index}", str(index)) for line in bias[1]]
        vectors.append(f"io{index}")
    lines += [".control", f"dc vd {-SWEEP_V} {SWEEP_V} {SWEEP_STEP_V}"]
    lines += [f"let io{index} = -2*i(vs{index})" for index in range(len(variants))]
    lines += [f"wrdata sweep.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(variants, corner, folder, vin_cm, tone_v=loop.TONE_V, bias=None):
    """Transconductance and signed cubic ratio of each copy from a static sweep."""
    deck = sweep_deck(variants, spice.header(corner), vin_cm, vdd=corner.vdd, bias=bias)
    spice.run(deck, folder, "sweep")
    level, currents = spice.read_columns(Path(folder) / "sweep.txt", len(variants))
    results = []
    for column in currents.T:
        fitted = harmonics.static(level, column, tone_v)
        results.append({"g": fitted.amplitude[0] * math.cos(fitted.phase[0]) / tone_v,
                        "b3": harmonics.signed_ratio(fitted, 3),
                        "b5": harmonics.signed_ratio(fitted, 5),
                        "hd3_dbc": fitted.hd_dbc(3), "hd5_dbc": fitted.hd_dbc(5)})
    return results


def null(lengths, ratios):
    """Segment length where the cubic ratio crosses zero, by linear interpolation."""
    for k in range(len(lengths) - 1):
        a, b = ratios[k], ratios[k + 1]
        if a == 0:
            return lengths[k]
        if a * b < 0:
            return lengths[k] + (lengths[k + 1] - lengths[k]) * a / (a - b)
    return None


def trim(sizes, corners, folder, target_g, vin_cm, reference="tt", bias=None):
    """Set R2 at the null of the cubic term, then scale both chains for the transconductance.

    corners are the points of the sweeps, each corner at each temperature of the
    specification. The null is taken halfway between the points' extreme cubic ratios, so
    that no point is left far off it, and the transconductance is set at the reference point.
    """
    record = []
    for round_index in range(TRIM_ROUNDS):
        lengths = [round(sizes.r2_segment_l * f, 2) for f in TRIM_SPAN]
        variants = [replace(sizes, r2_segment_l=length) for length in lengths]
        folders = [Path(folder) / f"round{round_index}_{corner.name}" for corner in corners]
        with ThreadPoolExecutor(2) as pool:
            results = dict(zip((c.name for c in corners),
                               pool.map(lambda pair: sweep(variants, pair[0], pair[1], vin_cm,
                                                           bias=bias),
                                        zip(corners, folders))))
        table = np.array([[r["b3"] for r in results[c.name]] for c in corners])
        centre = (table.max(axis=0) + table.min(axis=0)) / 2
        found = null(lengths, list(centre))
        record.append({"r2_segment_l": lengths,
                       "b3": {name: [r["b3"] for r in rows] for name, rows in results.items()},
                       "g_us": [1e6 * r["g"] for r in results[reference]]})
        if found is None:
            # move the span towards the smaller cubic ratio and try again
            step = lengths[-1] / lengths[0]
            best = lengths[int(np.argmin(np.abs(centre)))]
            sizes = replace(sizes, r2_segment_l=round(best * (step if best == lengths[-1]
                                                              else 1 / step), 2))
            continue
        gains = [r["g"] for r in results[reference]]
        g = float(np.interp(found, lengths, gains))
        scale = g / target_g
        sizes = replace(sizes, r1_segment_l=round(sizes.r1_segment_l * scale, 2),
                        r2_segment_l=round(found * scale, 2))
        if abs(scale - 1) < 0.005:
            return sizes, record
    raise TrimError(f"no null of the cubic term within {TRIM_ROUNDS} rounds of sweeps")


class TrimError(RuntimeError):
    pass


def static_worst(results, limit=STATIC_HD3_DBC):
    """The point of the highest static HD3, or an error where it is above limit or where a
    point has no finite figure."""
    if not results:
        raise TrimError("no static sweep of the trimmed converter")
    for name, figures in results.items():
        value = figures.get("hd3_dbc") if isinstance(figures, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"the static sweep at {name} gave no HD3")
    worst = max(results, key=lambda name: results[name]["hd3_dbc"])
    if results[worst]["hd3_dbc"] > limit:
        raise TrimError(f"the trimmed converter's static HD3 is {results[worst]['hd3_dbc']:.2f} "
                        f"dBc at {worst}, above {limit:g} dBc")
    return worst


def point_name(corner, temp):
    return f"{corner}_{temp:g}"


def sweep_points(tables, temps):
    """Every corner at every temperature, named CORNER_TEMP."""
    return [replace(table.corner, name=point_name(name, temp), temp=temp)
            for name, table in tables.items() for temp in temps]


def size(target, tables, folder, trim_corner="tt", temps=TEMPERATURES, bias=None):
    """Sized converter with its predicted figures at every corner.

    bias(sizes) gives the reference that feeds the bias pin in the sweeps (see sweep_deck),
    or None for an ideal unit current.
    """
    vin_cm = target.input.common_mode_v
    target_g = loop.transconductance(target)
    sizes = choose_bias(Sizes(), tables, vin_cm)
    sizes = analytic_degeneration(sizes, tables[trim_corner], target_g, vin_cm)
    analytic = asdict(sizes)
    feed = bias(sizes) if bias is not None else None
    points_of_sweeps = sweep_points(tables, temps)
    reference = point_name(trim_corner, tables[trim_corner].corner.temp)
    sizes, record = trim(sizes, points_of_sweeps, Path(folder) / "trim", target_g, vin_cm,
                         reference, feed)
    predicted = points(sizes, tables, vin_cm)
    headroom.check(m for point in predicted.values() for m in point.margins)

    def static_sweep(corner):
        result = sweep([sizes], corner, Path(folder) / f"static_{corner.name}", vin_cm,
                       bias=feed)[0]
        return corner.name, {"g_us": 1e6 * result["g"], "hd3_dbc": result["hd3_dbc"],
                             "hd5_dbc": result["hd5_dbc"], "b3": result["b3"]}

    with ThreadPoolExecutor(2) as pool:
        over = dict(pool.map(static_sweep, points_of_sweeps))
    static = {name: over[point_name(name, table.corner.temp)] for name, table in tables.items()}
    static_worst(over)
    return Design(sizes, target_g, predicted,
                  {"analytic": analytic, "rounds": record, "static": static,
                   "static_points": over})


def supply_current(sizes, unit=loop.UNIT_A):
    """Current from vdda: both output branches, the four bias branches and the CMFB tails."""
    branches = 2 * (sizes.pair_units + sizes.aux_units) + 4
    return unit * (branches + 2 * sizes.cmfb_tail_w / sizes.tail_w)
