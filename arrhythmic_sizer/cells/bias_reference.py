"""Bias reference of asdm1: a beta multiplier on res_high_po with its start-up, mirrored to every cell, and the DAC's vref."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from .. import bench, headroom, loop, spice
from ..circuit import MODELS, Cell
from ..headroom import Margin
from ..ports import CELL_PORTS
from . import current_comparator, vi_converter

PORTS = CELL_PORTS["bias_reference"]

# each output feeds one cell's bias pin
OUTPUTS = {"ibv": "vi_converter", "ibg": "gmc_integrator", "ibc": "current_comparator"}

# mirror unit: half the bias unit, so that the core runs at 5 uA a branch
UNIT_A = loop.UNIT_A / 2

TEMPERATURES = current_comparator.TEMPERATURES

# tolerances of the benches' figures around their predictions, and the plan's budget
CURRENT_TOLERANCE_PCT = 5.0
VREF_TOLERANCE_PCT = 2.0
SUPPLY_BUDGET_UA = 60.0

# trim of the resistor and the vref diode against the schematic at the reference corner
TRIM_SPAN = (0.96, 1.0, 1.04)
TRIM_ROUNDS = 3
TRIM_DONE = 0.002
DESIGN_STEPS = 12


@dataclass
class Sizes:
    # core: nfet diode and the multiplied device, in units of the cells' bias device
    core_w: float = 5.0
    core_l: float = 4.0
    core_ratio: int = 4
    # pmos mirror unit; each output takes output_units of it
    mirror_w: float = 5.0
    mirror_l: float = 4.0
    output_units: int = 2
    # core resistor as res_high_po segments in series
    r_segment_l: float = 18.8
    r_segments: int = 5
    # vref diode, fed by one mirror unit; its finger width is trimmed for the comparator's vref
    vref_finger_w: float = 4.4
    vref_fingers: int = 2
    vref_l: float = 4.0
    # start-up: a weak pull-up against a sense device on vbn, and the device that joins
    # vbp to vbn while the core carries no current
    start_w: float = 1.0
    start_l: float = 1.0
    pull_w: float = 0.42
    pull_l: float = 5.0
    pull_segments: int = 4


def build(sizes: Sizes) -> Cell:
    s = sizes
    cell = Cell("bias_reference", list(PORTS))

    def fet(kind, name, d, g, src, w, l, nf=1):
        body = "vss" if kind == "nfet" else "vdda"
        cell.add(name, kind, {"d": d, "g": g, "s": src, "b": body}, w=w, l=l, nf=nf)

    # core: mn carries the unit at vgs, mk the same unit at vgs less its resistor's drop
    fet("nfet", "mn_0", "vbn", "vbn", "vss", s.core_w, s.core_l)
    for k in range(s.core_ratio):
        fet("nfet", f"mk_{k}", "vbp", "vbn", "rs", s.core_w, s.core_l)
    nets = ["rs"] + [f"rs_{k}" for k in range(1, s.r_segments)] + ["vss"]
    for k in range(s.r_segments):
        cell.add(f"rs_{k}", "res", {"p": nets[k], "n": nets[k + 1], "b": "vss"}, w=1.41,
                 l=s.r_segment_l)

    # pmos mirror: the core's diode and its twin, the outputs and the vref branch
    fet("pfet", "mpd_0", "vbp", "vbp", "vdda", s.mirror_w, s.mirror_l)
    fet("pfet", "mpn_0", "vbn", "vbp", "vdda", s.mirror_w, s.mirror_l)
    for port in OUTPUTS:
        for k in range(s.output_units):
            fet("pfet", f"mo{port[-1]}_{k}", port, "vbp", "vdda", s.mirror_w, s.mirror_l)
    fet("pfet", "mor_0", "vref", "vbp", "vdda", s.mirror_w, s.mirror_l)
    fet("nfet", "mvr", "vref", "vref", "vss", s.vref_finger_w, s.vref_l, s.vref_fingers)

    # start-up: su is high while vbn is low, and msu then pulls vbp down into vbn. The weak
    # pull-up is a series stack of short devices, which folds into less area than one long one
    nets = ["su"] + [f"sp_{k}" for k in range(1, s.pull_segments)] + ["vdda"]
    for k in range(s.pull_segments):
        fet("pfet", f"msp_{k}", nets[k], "vss", nets[k + 1], s.pull_w, s.pull_l)
    fet("nfet", "mse", "su", "vbn", "vss", s.core_w, s.core_l)
    fet("nfet", "msu", "vbp", "su", "vbn", s.start_w, s.start_l)
    return cell


def tolerances():
    return {"current_error_pct": CURRENT_TOLERANCE_PCT, "vref_error_pct": VREF_TOLERANCE_PCT,
            "idda_ua": SUPPLY_BUDGET_UA}


def resistance(table, sizes, temp=None):
    return sizes.r_segments * float(table.res_ohm(sizes.r_segment_l, temp))


def load_of(cell):
    """The bias pin's diode of a cell: width, length and fingers of the device on ibias."""
    found = [d for d in cell.devices
             if d.kind == "nfet" and d.nets["d"] == d.nets["g"] == "ibias" and not d.dummy]
    if len(found) != 1:
        raise ValueError(f"cell {cell.name}: {len(found)} diodes on ibias, expected one")
    device = found[0]
    return {"w": device.w, "l": device.l, "nf": device.nf}


# operating point from the device tables, at a corner's own temperature

class SolveError(ValueError):
    pass


@dataclass
class Point:
    """Outputs of the reference at one corner and temperature."""

    corner: str
    temp: float
    unit_ua: float
    outputs_ua: dict
    vref_v: float
    idda_ua: float
    nodes: dict = field(default_factory=dict)
    margins: list = field(default_factory=list)
    full_scale_v: float = math.nan

    def summary(self):
        result = {"unit_ua": self.unit_ua, "vref_v": self.vref_v, "idda_ua": self.idda_ua,
                  "full_scale_v": self.full_scale_v}
        result.update({f"{port}_ua": value for port, value in self.outputs_ua.items()})
        return result


def mirrored(bias, sizes, vsg, current, vsd):
    """Current of one mirror unit at vsd, against the diode's current at vsg."""
    s = sizes
    diode = float(bias.fet("pfet", vsg, vsg, 0.0, s.mirror_l, s.mirror_w)["id"])
    other = float(bias.fet("pfet", vsg, vsd, 0.0, s.mirror_l, s.mirror_w)["id"])
    return current * other / diode


def solve(table, sizes, loads):
    """The core's unit current, each output into its cell's bias diode, and vref.

    The core is solved for the current of mk, which must equal the current of the pmos diode
    that feeds it: mn's gate voltage less the resistor's drop drives mk, whose source sits on
    that drop. The start-up branch, whose stacked pull-up draws under 2 uA, is left out of
    the supply current; the schematic runs count it.
    """
    s = sizes
    vdd = table.corner.vdd
    bias = vi_converter.bias_of(table)
    r = resistance(table, s)
    mk_w = s.core_ratio * s.core_w

    def branch(current):
        vsg = bias.diode("pfet", current, s.mirror_l, s.mirror_w)
        vgs = vi_converter.converge(
            lambda vgs: bias.diode("nfet", mirrored(bias, s, vsg, current, vdd - vgs),
                                   s.core_l, s.core_w), 1.0)
        drop = current * r
        # a drop past mn's gate voltage, vbp or the table's body bias leaves no current in mk
        if vgs - drop <= 0 or vdd - vsg - drop <= 0 or drop > table.grid.vsb[-1]:
            return -current, vsg, vgs
        mk = bias.fet("nfet", vgs - drop, vdd - vsg - drop, drop, s.core_l, mk_w)
        return float(mk["id"]) - current, vsg, vgs

    # mk carries more than the diode at low current and less at high current
    low, high = math.log(0.2e-6), math.log(30e-6)
    if not (branch(math.exp(low))[0] > 0 > branch(math.exp(high))[0]):
        raise SolveError("the core has no operating point between 0.2 and 30 uA")
    for _ in range(50):
        middle = (low + high) / 2
        if branch(math.exp(middle))[0] > 0:
            low = middle
        else:
            high = middle
    unit = math.exp((low + high) / 2)
    _, vsg, vgs = branch(unit)
    drop = unit * r
    vbp = vdd - vsg

    outputs = {}
    for port, load in loads.items():
        pin = vi_converter.converge(
            lambda pin: table.vgs_for_id("nfet", s.output_units * mirrored(bias, s, vsg, unit,
                                                                           vdd - pin),
                                         pin, 0.0, load["l"], load["w"], load["nf"]), 1.0)
        outputs[port] = (pin, s.output_units * mirrored(bias, s, vsg, unit, vdd - pin))
    vref = vi_converter.converge(
        lambda v: table.vgs_for_id("nfet", mirrored(bias, s, vsg, unit, vdd - v), v, 0.0,
                                   s.vref_l, s.vref_finger_w, s.vref_fingers), 1.0)
    vref_a = mirrored(bias, s, vsg, unit, vdd - vref)
    feed = mirrored(bias, s, vsg, unit, vdd - vgs)
    idda = unit + feed + vref_a + sum(current for _, current in outputs.values())

    point = Point(table.corner.name, table.corner.temp, 1e6 * unit,
                  {port: 1e6 * current for port, (_, current) in outputs.items()}, vref,
                  1e6 * idda, {"vbn": vgs, "vbp": vbp, "rs": drop, "vref": vref})
    for port, (pin, _) in outputs.items():
        point.nodes[port] = pin
        vdsat = bias.vdsat("pfet", vsg, vdd - pin, 0.0, s.mirror_l, s.mirror_w)
        point.margins.append(Margin(f"mo{port[-1]}", "source", table.corner.name, "quiescent",
                                    vdd - pin, vdsat))
    vdsat = bias.vdsat("nfet", vgs - drop, vbp - drop, drop, s.core_l, mk_w)
    point.margins.append(Margin("mk", "source", table.corner.name, "quiescent", vbp - drop,
                                vdsat))
    return point


# schematic runs: the trim at the reference corner and the prediction at every point

def op_deck(header, variants, loads, vdd, temps):
    """Operating point of several sized copies of the cell, each into its own loads, at each
    temperature."""
    lines = ["* bias_reference operating points, written by arrhythmic_sizer", header.rstrip()]
    for index, sizes in enumerate(variants):
        cell = build(sizes)
        cell.name = f"bias_reference_{index}"
        lines.append(cell.spice("arrhythmic_sizer").rstrip())
    lines.append(f"vdda vdda 0 {vdd:g}")
    for index in range(len(variants)):
        prefix = f"v{index}_"
        lines.append(f"x{index} vdda 0 {prefix}ibv {prefix}ibg {prefix}ibc {prefix}vref "
                     f"bias_reference_{index}")
        lines += bench.bias_loads(loads, prefix)
    lines += [".control"]
    for temp in temps:
        lines += [f"set temp = {temp:g}", "op"]
        for index in range(len(variants)):
            prefix = f"v{index}_"
            for port in loads:
                lines.append(f"echo \"{index} {temp:g} {port} $&i(vm{prefix}{port})\"")
            lines.append(f"echo \"{index} {temp:g} vref $&v({prefix}vref)\"")
            lines += [f"let core{index} = abs(@m.x{index}.xmpd_0.m{MODELS['pfet']}[id])",
                      f"echo \"{index} {temp:g} core $&core{index}\""]
        lines.append(f"echo \"- {temp:g} idda $&i(vdda)\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


OP_LINE = re.compile(r"^(\d+|-) (-?[\d.]+) (\w+) (\S+)$")


def read_ops(log, count, loads, temps):
    """Figures of an op_deck's log: per variant and temperature, each output, vref and the
    core's current in mpd, and the supply current of all variants together."""
    found = {}
    for line in log.splitlines():
        match = OP_LINE.match(line.strip())
        if match:
            key = (match.group(1), float(match.group(2)), match.group(3))
            try:
                found[key] = float(match.group(4))
            except ValueError:
                raise spice.SimulationError(f"operating point: {line.strip()!r} is not a "
                                            "number") from None
    result = {}
    for index in range(count):
        for temp in temps:
            names = list(loads) + ["vref", "core"]
            missing = [n for n in names if (str(index), float(temp), n) not in found]
            if missing or ("-", float(temp), "idda") not in found:
                raise spice.SimulationError(f"operating point of copy {index} at {temp:g} C "
                                            f"lacks {', '.join(missing) or 'idda'}")
            values = {n: found[(str(index), float(temp), n)] for n in names}
            values["idda"] = -found[("-", float(temp), "idda")]
            if not all(math.isfinite(v) for v in values.values()):
                raise spice.SimulationError(f"operating point of copy {index} at {temp:g} C "
                                            "is not finite")
            result[(index, float(temp))] = values
    return result


def run_ops(corner, variants, loads, temps, folder):
    header = spice.header(corner)
    log = spice.run(op_deck(header, variants, loads, corner.vdd, temps), folder, "op")
    return read_ops(log, len(variants), loads, temps)


def trim(sizes, table, loads, vref_target, folder):
    """Segment length for outputs of the bias unit and vref diode fingers for the comparator's
    vref, from operating points of the schematic at the reference corner.

    The current follows 1/R^2 and vref the diode's width nearly linearly over a few percent,
    so each round interpolates over three copies of each and stops once both are within
    TRIM_DONE.
    """
    corner = table.corner
    record = []
    for round_index in range(TRIM_ROUNDS):
        lengths = [round(sizes.r_segment_l * f, 2) for f in TRIM_SPAN]
        widths = [round(sizes.vref_finger_w * f, 2) for f in TRIM_SPAN]
        variants = [replace(sizes, r_segment_l=length) for length in lengths]
        variants += [replace(sizes, vref_finger_w=width) for width in widths]
        ops = run_ops(corner, variants, loads, [corner.temp], Path(folder) / f"round{round_index}")
        currents = [sum(ops[(k, corner.temp)][p] for p in loads) / len(loads)
                    for k in range(len(lengths))]
        vrefs = [ops[(len(lengths) + k, corner.temp)]["vref"] for k in range(len(widths))]
        record.append({"r_segment_l": lengths, "output_ua": [1e6 * c for c in currents],
                       "vref_finger_w": widths, "vref_v": vrefs})
        current = currents[1]
        vref = vrefs[1]
        if (abs(current / loop.UNIT_A - 1) < TRIM_DONE
                and abs(vref / vref_target - 1) < TRIM_DONE):
            return sizes, record

        # current against log length, and vref against width, each on its own three copies
        slope = ((math.log(currents[2]) - math.log(currents[0]))
                 / (math.log(lengths[2]) - math.log(lengths[0])))
        if not slope < 0:
            raise TrimError("a longer resistor did not lower the outputs' current")
        length = lengths[1] * math.exp(math.log(loop.UNIT_A / current) / slope)
        gain = (vrefs[2] - vrefs[0]) / (widths[2] - widths[0])
        if not gain < 0:
            raise TrimError("a wider vref diode did not lower vref")
        width = widths[1] + (vref_target - vref) / gain
        sizes = replace(sizes, r_segment_l=round(length, 2), vref_finger_w=round(width, 2))
    raise TrimError(f"the outputs and vref are not within {100 * TRIM_DONE:g}% of their "
                    f"targets after {TRIM_ROUNDS} rounds")


class TrimError(RuntimeError):
    pass


@dataclass
class Design:
    sizes: Sizes
    vref_target: float
    loads: dict
    table_points: dict
    points: list
    trim: list = field(default_factory=list)

    def predictions(self):
        result = {}
        for point in self.points:
            result.setdefault(point.corner, {})[f"{point.temp:g}"] = point.summary()
        return result

    def worst_margin(self):
        return headroom.worst(m for p in self.table_points.values() for m in p.margins)


def size(tables, cells, vref_target, folder, reference="tt", workers=2):
    """Resistor and vref diode from the device tables at the reference corner, trimmed on the
    schematic, then every corner and temperature from operating points of the schematic.

    cells maps each output to the cell whose bias pin it feeds.
    """
    folder = Path(folder)
    loads = {port: load_of(cells[name]) for port, name in OUTPUTS.items()}
    table = tables[reference]
    try:
        sizes = design_sizes(table, loads, vref_target)
    except ValueError as error:
        raise SolveError(f"bias_reference at {reference}: {error}") from None
    sizes, record = trim(sizes, table, loads, vref_target, folder / "trim")

    table_points = {}
    for name, corner_table in tables.items():
        try:
            table_points[name] = solve(corner_table, sizes, loads)
        except ValueError as error:
            raise SolveError(f"bias_reference at {name}: {error}") from None
    headroom.check(m for p in table_points.values() for m in p.margins)

    def corner_ops(name):
        return name, run_ops(tables[name].corner, [sizes], loads, TEMPERATURES,
                             folder / "points" / name)

    with ThreadPoolExecutor(workers) as pool:
        ops = dict(pool.map(corner_ops, tables))
    points = []
    for name in tables:
        for temp in TEMPERATURES:
            values = ops[name][(0, float(temp))]
            points.append(Point(name, float(temp), 1e6 * values["core"],
                                {port: 1e6 * values[port] for port in loads}, values["vref"],
                                1e6 * values["idda"]))
    return Design(sizes, vref_target, loads, table_points, points, record)


def unit_sizes(table, loads):
    """Sizes whose segment length gives the outputs the bias unit, from the device tables."""
    sizes = Sizes()

    def output(length):
        point = solve(table, replace(sizes, r_segment_l=length), loads)
        return sum(point.outputs_ua.values()) / len(point.outputs_ua) / 1e6

    # the current follows 1/R^2 closely enough for a fixed-point step
    length = sizes.r_segment_l
    for _ in range(DESIGN_STEPS):
        new = length * math.sqrt(output(length) / loop.UNIT_A)
        if abs(new / length - 1) < 1e-4:
            break
        length = new
    else:
        raise SolveError(f"the segment length for outputs of the bias unit does not settle "
                         f"(last {length:.2f} um)")
    return replace(sizes, r_segment_l=round(new, 2))


def design_sizes(table, loads, vref_target):
    """Segment length and vref finger width from the device tables alone."""
    sizes = unit_sizes(table, loads)

    def vref(width):
        return solve(table, replace(sizes, vref_finger_w=width), loads).vref_v

    # secant in the finger width
    widths = [sizes.vref_finger_w, 1.1 * sizes.vref_finger_w]
    errors = [vref(width) - vref_target for width in widths]
    for _ in range(DESIGN_STEPS):
        if errors[-1] == errors[-2]:
            break
        width = widths[-1] - errors[-1] * (widths[-1] - widths[-2]) / (errors[-1] - errors[-2])
        if not 0.42 <= width <= 20.0:
            raise SolveError(f"no vref diode finger from 0.42 to 20 um gives {vref_target:.4f} V")
        widths.append(width)
        errors.append(vref(width) - vref_target)
        if abs(errors[-1]) < 1e-5:
            return replace(sizes, vref_finger_w=round(width, 2))
    raise SolveError(f"the vref diode's width for {vref_target:.4f} V does not settle")


def full_scale(table, comparator_sizes, vref, sum_cm, g, segment_l, temp):
    """Peak differential input at which the converter's current equals the DAC's.

    The DAC's current is vref over R_dac through its mirror, and the converter's effective
    resistance 1/g follows its res_high_po segments from the corner's temperature to temp.
    """
    idac = current_comparator.dac_current(table, comparator_sizes, vref, sum_cm, temp)
    scale = float(table.res_ohm(segment_l, temp)) / float(table.res_ohm(segment_l))
    return idac * scale / g


def noise_sources(table, sizes, point, to_dac):
    """Drain noise of the devices that move vref, in the integrator's source form.

    vref's noise reaches the summing nodes through the dac's steered current, to_dac
    amperes a volt, so only its white part stays in the band. The core's unit current
    carries the noise of mn, mk, rs and the mirror, each through the loop that the
    core closes, and mor mirrors it into the vref diode. The outputs into the cells'
    bias pins reach the converter, the integrator and the comparator's reference alike
    on both sides, so they add no differential noise and are left out.
    """
    s = sizes
    vdd = table.corner.vdd
    n = point.nodes
    vsg = vdd - n["vbp"]
    vbn, drop, vref = n["vbn"], n["rs"], n["vref"]
    r = resistance(table, s)
    diode = table.fet("pfet", vsg, vsg, 0.0, s.mirror_l, s.mirror_w)
    twin = table.fet("pfet", vsg, vdd - vbn, 0.0, s.mirror_l, s.mirror_w)
    feed = table.fet("pfet", vsg, vdd - vref, 0.0, s.mirror_l, s.mirror_w)
    core = table.fet("nfet", vbn, vbn, 0.0, s.core_l, s.core_w)
    multiplied = table.fet("nfet", vbn - drop, n["vbp"] - drop, drop, s.core_l, s.core_w)
    load = table.fet("nfet", vref, vref, 0.0, s.vref_l, s.vref_finger_w, s.vref_fingers)

    # core: mk's current against the noise currents, with mpn and mor mirroring mpd
    g_p = float(diode["gm"])
    twin_ratio = float(twin["gm"]) / g_p
    feed_ratio = float(feed["gm"]) / g_p
    g_k = s.core_ratio * float(multiplied["gm"])
    g_source = g_k + s.core_ratio * float(multiplied["gmb"])
    x = g_k / float(core["gm"])
    loop_gain = 1 + g_source * r - twin_ratio * x
    if loop_gain <= 0:
        raise ValueError(f"bias_reference at {table.corner.name}: the core's loop has no "
                         f"stable point in the tables ({loop_gain:.3f})")
    through = feed_ratio / loop_gain
    volts = 1 / (float(load["gm"]) + float(load["gds"]) + float(feed["gds"]))
    gain = volts * to_dac

    def entry(name, count, device, coefficient):
        return (f"bias_reference {name}", count, float(device["thermal"]), 0.0, 1.0,
                coefficient * gain, False)

    return [
        entry("mn", 1, core, through * x),
        entry("mk", s.core_ratio, multiplied, through),
        ("bias_reference rs", 1, table.four_kt / r, 0.0, 1.0, through * g_source * r * gain,
         False),
        entry("mpd", 1, diode, feed_ratio * (twin_ratio * x / loop_gain + 1)),
        entry("mpn", 1, twin, through * x),
        entry("mor", 1, feed, 1.0),
        entry("mvr", 1, load, 1.0),
    ]


def record(design):
    return {"sizes": asdict(design.sizes), "vref_target_v": design.vref_target,
            "loads": design.loads, "tolerances": tolerances(), "trim": design.trim,
            "table": {name: point.summary() | {"nodes": point.nodes}
                      for name, point in design.table_points.items()},
            "corner_temps": {name: f"{point.temp:g}" for name, point in design.table_points.items()},
            "predicted": design.predictions(),
            "margins": [dict(asdict(m), volts=m.volts) for p in design.table_points.values()
                        for m in p.margins]}
