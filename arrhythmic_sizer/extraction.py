"""The project's own extraction: Magic's flat netlist of a cell with parallel fingers merged.

Magic writes every finger of a transistor as a device of its own. Fingers that share all four
nets, the model, w and l are written here as one instance with m = N, which ngspice multiplies
exactly, and mult = N, which the kit's models read only to scale the mismatch of the group's one
draw as 1/sqrt(l w mult), as the sum of N independent fingers. Each finger keeps its own w,
because the kit's models evaluate w-dependent terms (the systematic vth shift, nrd and nrs)
from the instance's w, so the nf form with the group's total width is not the same device.
The diffusion areas and perimeters of a group are summed over its fingers and written as their
mean, which m multiplies back to the sum. A dummy with all four terminals on one net is dropped,
and the parasitic capacitors between each pair of nets are summed into one.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .layout.generator import run_magic

GENERATOR = "arrhythmic_sizer.extraction"
SCRIPT = Path("extract") / "flat.tcl"
MERGED = Path("build") / "merged"
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class ExtractionError(ValueError):
    pass


def number(text):
    """A SPICE number, such as 1.82714k, 0.58 or 9.7e-16."""
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def shown(value):
    return f"{value:.10g}"


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict

    def key(self):
        """What parallel fingers share: nets with drain and source in either order, model
        and every parameter but the diffusion's."""
        others = tuple(sorted((k, v) for k, v in self.params.items() if k not in AREAS))
        return (self.model, self.gate, self.body, *sorted((self.drain, self.source)), others)

    def oriented(self):
        """The same finger with the lower-named of drain and source first."""
        if self.drain <= self.source:
            return self
        params = {SWAPPED.get(k, k): v for k, v in self.params.items()}
        return Transistor(self.name, self.source, self.gate, self.drain, self.body, self.model,
                          params)

    @property
    def shorted(self):
        return self.drain == self.gate == self.source == self.body


@dataclass
class Flat:
    """Magic's flat netlist of one cell, its nets renamed for ngspice."""

    name: str
    ports: list
    transistors: list = field(default_factory=list)
    others: list = field(default_factory=list)
    capacitors: dict = field(default_factory=dict)
    names: dict = field(default_factory=dict)

    def net(self, name):
        """A subcell's label (xg/ibias or xg.ibias) as xg_ibias, and Magic's positional
        names without their #; two nets that would share a name fail."""
        renamed = re.sub(r"[/.]", "_", name).replace("#", "")
        if self.names.setdefault(renamed, name) != name:
            raise ExtractionError(f"the nets {self.names[renamed]} and {name} would both be "
                                  f"named {renamed}")
        return renamed


def logical_lines(text, path):
    lines = []
    for raw in text.splitlines():
        # Magic marks a floating net with an inline comment
        line = raw.partition(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}: a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_flat(path):
    """The one subcircuit of Magic's flat netlist; any line it cannot place fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: unreadable: {error.strerror}") from None
    flat = None
    ended = False
    for line in logical_lines(text, path):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if flat is not None or len(fields) < 2:
                raise ExtractionError(f"{path}: more than one subcircuit, or one without a name")
            flat = Flat(fields[1], [])
            flat.ports = [flat.net(port) for port in fields[2:]]
            continue
        if flat is None or ended:
            if head == ".end" and ended:
                continue
            raise ExtractionError(f"{path}: {line!r} lies outside the subcircuit")
        if head == ".ends":
            ended = True
        elif head.startswith("x"):
            read_instance(flat, fields, line, path)
        elif head.startswith("c"):
            read_capacitor(flat, fields, line, path)
        else:
            raise ExtractionError(f"{path}: cannot read {line!r}")
    if flat is None or not ended:
        raise ExtractionError(f"{path}: no complete subcircuit")
    if not flat.transistors:
        raise ExtractionError(f"{path}: the subcircuit {flat.name} holds no transistor")
    return flat


def read_instance(flat, fields, line, path):
    words = [f for f in fields[1:] if "=" not in f]
    params = {}
    for item in fields[1:]:
        if "=" in item:
            key, _, value = item.partition("=")
            params[key.lower()] = value
    if not words:
        raise ExtractionError(f"{path}: cannot read {line!r}")
    model = words[-1]
    nets = [flat.net(word) for word in words[:-1]]
    if not MOSFET.match(model):
        flat.others.append((fields[0], nets, model, params))
        return
    if len(words) != 5:
        raise ExtractionError(f"{path}: a transistor needs four nets: {line!r}")
    if "w" not in params or "l" not in params or "m" in params or "mult" in params:
        raise ExtractionError(f"{path}: a finger needs w and l and no multiplier: {line!r}")
    for key, value in params.items():
        params[key] = number(value)
        if key in AREAS and not params[key] >= 0:
            raise ExtractionError(f"{path}: negative {key} in {line!r}")
    flat.transistors.append(Transistor(fields[0], *nets, model, params))


def read_capacitor(flat, fields, line, path):
    if len(fields) != 4:
        raise ExtractionError(f"{path}: cannot read the capacitor {line!r}")
    farads = number(fields[3])
    if not farads >= 0:
        raise ExtractionError(f"{path}: negative capacitance in {line!r}")
    ends = [flat.net(fields[1]), flat.net(fields[2])]
    if ends[0] != ends[1] and farads > 0:
        pair = tuple(sorted(ends))
        flat.capacitors[pair] = flat.capacitors.get(pair, 0.0) + farads


@dataclass
class Merged:
    groups: list
    dropped: list

    @property
    def fingers(self):
        return sum(len(group) for group in self.groups)


def merge(flat):
    """Groups of parallel fingers, in the order of their first finger, and the dummies dropped."""
    used = used_nets(flat)

    # a shorted dummy goes only where its net stays in the netlist, so that no node is left
    # with capacitors alone
    groups, dropped = {}, []
    for transistor in flat.transistors:
        if transistor.shorted and transistor.drain in used:
            dropped.append(transistor)
            continue
        groups.setdefault(transistor.key(), []).append(transistor.oriented())
    return Merged(list(groups.values()), dropped)


def instance_line(group):
    first = group[0]
    count = len(group)
    words = [first.name, first.drain, first.gate, first.source, first.body, first.model]
    params = dict((k, v) for k, v in first.params.items() if k not in AREAS)
    if count > 1:
        params["m"] = count
        params["mult"] = count
    for key in AREAS:
        if any(key in finger.params for finger in group):
            params[key] = sum(finger.params.get(key, 0.0) for finger in group) / count
    return " ".join(words + [f"{key}={shown(value)}" for key, value in params.items()])


def held_to_fingers(flat, text, tolerance=1e-6):
    """Reads a merged netlist back and holds it to the fingers of flat: for every model, gate,
    body, drain and source pair and l, the same total width (m w) and finger count, the same
    diffusion areas and perimeters in sum, and mult equal to m (1 in nf form, where w is the
    whole width already). Returns the number of instances; any difference fails."""
    expected, found = {}, {}

    def add(table, key, width, fingers, areas):
        entry = table.setdefault(key, {"width": 0.0, "fingers": 0, **dict.fromkeys(AREAS, 0.0)})
        entry["width"] += width
        entry["fingers"] += fingers
        for name in AREAS:
            entry[name] += areas.get(name, 0.0)

    used = used_nets(flat)
    for finger in flat.transistors:
        if not finger.shorted or finger.drain not in used:
            finger = finger.oriented()
            key = (finger.model, finger.gate, finger.body, finger.drain, finger.source,
                   finger.params["l"])
            add(expected, key, finger.params["w"], 1, finger.params)
    instances = 0
    for line in logical_lines(text, "the merged netlist"):
        fields = line.split()
        words = [f for f in fields if "=" not in f]
        if not fields[0].lower().startswith("x") or not MOSFET.match(words[-1]):
            continue
        params = {k.lower(): number(v) for k, _, v in (f.partition("=") for f in fields if "=" in f)}
        m, nf = params.get("m", 1.0), params.get("nf", 1.0)
        mult = params.get("mult", 1.0)
        if mult != (m if nf == 1 else 1.0):
            raise ExtractionError(f"{fields[0]}: mult {shown(mult)} with m {shown(m)} and nf "
                                  f"{shown(nf)}; the mismatch of its group is not its fingers'")
        drain, gate, source, body = words[1:5]
        if drain > source:
            drain, source = source, drain
            params = {SWAPPED.get(k, k): v for k, v in params.items()}
        add(found, (words[-1], gate, body, drain, source, params["l"]), m * params["w"],
            round(m * nf), {name: m * params.get(name, 0.0) for name in AREAS})
        instances += 1
    for key in sorted(set(expected) | set(found), key=str):
        a, b = expected.get(key), found.get(key)
        if a is None or b is None or a["fingers"] != b["fingers"] or any(
                abs(a[name] - b[name]) > tolerance * max(1.0, abs(a[name]))
                for name in ("width", *AREAS)):
            raise ExtractionError(f"the merged devices on {key[1:5]} with l={shown(key[5])} "
                                  f"do not sum to their fingers: {b} against {a}")
    return instances


def used_nets(flat):
    """The ports and every net of a device that stays in the netlist."""
    used = set(flat.ports)
    for transistor in flat.transistors:
        if not transistor.shorted:
            used.update((transistor.drain, transistor.gate, transistor.source, transistor.body))
    for _, nets, _, _ in flat.others:
        used.update(nets)
    return used


def schematic_ports(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: unreadable: {error.strerror}") from None
    for line in logical_lines(text, path):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            return fields[2:]
    raise ExtractionError(f"{path}: no subcircuit {cell}")


def netlist_text(flat, merged, cell, ports, source):
    if sorted(flat.ports) != sorted(ports):
        raise ExtractionError(f"the layout's ports {' '.join(flat.ports) or '(none)'} are not "
                              f"the schematic's {' '.join(ports)}")
    lines = [f"* {cell}, extracted by Magic from {source} with parallel fingers merged, "
             f"written by {GENERATOR}",
             f"* {merged.fingers} fingers in {len(merged.groups)} instances, "
             f"{len(merged.dropped)} shorted dummies dropped",
             f".subckt {cell} {' '.join(ports)}"]
    lines += [instance_line(group) for group in merged.groups]
    lines += [" ".join([name, *nets, model] + [f"{k}={v}" for k, v in params.items()])
              for name, nets, model, params in flat.others]
    lines += [f"C{index} {a} {b} {shown(farads)}"
              for index, ((a, b), farads) in enumerate(sorted(flat.capacitors.items()))]
    lines += [".ends", ""]
    return "\n".join(lines)


def flat_path(cell, merged=MERGED):
    """Where Magic's flat netlist of a cell lies, beside the merged one."""
    return Path(merged) / "work" / cell / f"{cell}_flat.spice"


def extract(cell, gds, schematic, out, script=SCRIPT):
    """Runs Magic's flat extraction of a built GDS and writes the merged netlist; returns the
    flat netlist and its merge."""
    gds, out = Path(gds), Path(out)
    spice = flat_path(cell, out.parent)
    work = spice.parent
    work.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise ExtractionError(f"no layout {gds}; run make gds first")
    if not Path(script).is_file():
        raise ExtractionError(f"no extraction script {script}")
    if spice.exists():
        spice.unlink()
    runner = work / "run.tcl"
    runner.write_text(f"set cell {cell}\nset gds {{{gds.resolve()}}}\n"
                      f"source {{{Path(script).resolve()}}}\n")
    try:
        run_magic(runner, work, work / "extract.log")
    except RuntimeError as error:
        raise ExtractionError(str(error)) from None
    flat = read_flat(spice)
    merged = merge(flat)
    text = netlist_text(flat, merged, cell, schematic_ports(schematic, cell), gds.name)
    held_to_fingers(flat, text)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return flat, merged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.extraction",
                                     description="Magic's flat extraction of a built cell, "
                                                 "with its parallel fingers merged")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="default: build/gds/CELL.gds")
    parser.add_argument("--schematic", type=Path,
                        help="the cell's schematic, for its port order; default "
                             "build/views/netlist/CELL.spice")
    parser.add_argument("--out", type=Path, help="default: build/merged/CELL.spice")
    parser.add_argument("--script", type=Path, default=SCRIPT)
    args = parser.parse_args(argv)
    try:
        flat, merged = extract(args.cell, args.gds or Path("build/gds") / f"{args.cell}.gds",
                               args.schematic or Path("build/views/netlist") / f"{args.cell}.spice",
                               args.out or MERGED / f"{args.cell}.spice", args.script)
    except ExtractionError as error:
        raise SystemExit(f"extraction: {args.cell}: {error}")
    print(f"{args.cell}: {len(flat.transistors)} transistors, {len(merged.dropped)} shorted "
          f"dummies dropped, {merged.fingers} fingers in {len(merged.groups)} instances")


if __name__ == "__main__":
    main(sys.argv[1:])
