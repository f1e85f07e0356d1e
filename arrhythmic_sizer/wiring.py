"""Wiring capacitance of each net, from the extracted netlists of asdm1 and its cells."""

import re
import sys
from datetime import datetime, timezone
from pathlib import Path

from . import provenance
from .ports import CELL_PORTS

TABLE = Path("wiring") / "asdm1.txt"
TOP = "asdm1"

# cells whose benches run on their own extraction, so their ports need the cell's own share
CELL_SCOPES = ("current_comparator",)

# nets that matched no schematic net, such as the inner nodes of a resistor chain that LVS
# merges, come out of the extraction named by position; the sizing cannot name them, and their
# names move with the floorplan, so the table leaves them out
UNNAMED = re.compile(r"^net_\d+(?:_\d+)+$")

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?f?$", re.I)


class WiringError(ValueError):
    pass


def value_of(text):
    """A SPICE number in farads, such as 1.5f, 2e-15 or 0.3fF."""
    match = NUMBER.match(text.strip())
    if not match:
        raise WiringError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def logical_lines(text):
    """Lines with their + continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_extracted(path, cell):
    """Sum of every capacitor on each net of cell's subcircuit, in fF.

    A capacitor between two nets counts in full on both, as it loads each of them when the
    other is quiet. Only the top cell of a flat extraction is read.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: unreadable: {error.strerror}") from None

    # signoff extract hands back the project's own extraction where the configuration names
    # one, and its inner nets carry Magic's names by place, not the schematic's
    if any(line.startswith("*") and "extracted by the project" in line
           for line in text.splitlines()[:3]):
        raise WiringError(f"{path} is the project's own extraction, whose inner nets are not "
                          "named as in the schematic; extract with a configuration without "
                          "extracted (make wiring)")
    inside = False
    found = False
    nets = {}
    capacitors = 0
    for line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) < 2:
                raise WiringError(f"{path}: a .subckt line without a name")
            inside = fields[1] == cell
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        values = [f for f in fields[3:] if "=" not in f]
        if len(fields) < 4 or len(values) != 1:
            raise WiringError(f"{path}: cannot read the capacitor {line!r}")
        farads = value_of(values[0])
        for field in fields[3:]:
            if field.lower().startswith("m="):
                farads *= value_of(field[2:])
        if not farads >= 0:
            raise WiringError(f"{path}: negative capacitance in {line!r}")
        for net in {fields[1], fields[2]}:
            nets[net] = nets.get(net, 0.0) + 1e15 * farads
        capacitors += 1
    if not found:
        raise WiringError(f"{path}: no subcircuit {cell}")
    if capacitors == 0:
        raise WiringError(f"{path}: the subcircuit {cell} holds no capacitor, so it was not "
                          "extracted with parasitics")
    return nets


def table_text(scopes, source, generator="arrhythmic-sizer wiring"):
    """The table: a first line naming its generator and the extraction, then one scope per
    block, each net with its capacitance in fF."""
    lines = [f"# wiring capacitance of each net in fF, written by {generator} from {source}"]
    for scope, nets in scopes.items():
        lines.append(f"[{scope}]")
        lines += [f"{net} {value:.2f}" for net, value in sorted(nets.items())]
    return "\n".join(lines) + "\n"


def read_table(path):
    """Scopes of a wiring table, each a map of net to fF; any unread line fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WiringError(f"{path}: unreadable: {error.strerror}") from None
    if not lines or not lines[0].startswith("# wiring capacitance"):
        raise WiringError(f"{path}: not a wiring table")
    scopes = {}
    scope = None
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        match = re.fullmatch(r"\[(\w+)\]", line.strip())
        if match:
            scope = scopes.setdefault(match.group(1), {})
            continue
        fields = line.split()
        if scope is None or len(fields) != 2:
            raise WiringError(f"{path}: line {number} is not a net and a value: {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise WiringError(f"{path}: line {number}: {fields[1]!r} is not a number") from None
        if not value >= 0:
            raise WiringError(f"{path}: line {number}: {value} fF is not a capacitance")
        scope[fields[0]] = value
    if TOP not in scopes:
        raise WiringError(f"{path}: no [{TOP}] block")
    return scopes


def inner(scopes, instance):
    """The wiring of an instance's own nets in the top cell, named as inside the cell, in F."""
    prefix = instance + "_"
    return {net[len(prefix):]: 1e-15 * value for net, value in scopes[TOP].items()
            if net.startswith(prefix)}


def top(scopes, nets):
    """The wiring of nets of the top cell, in F; a net missing from the table fails."""
    missing = [net for net in nets if net not in scopes[TOP]]
    if missing:
        raise WiringError(f"the wiring table has no net {missing[0]} of {TOP}")
    return {net: 1e-15 * scopes[TOP][net] for net in nets}


def ports(scopes, cell, names):
    """The wiring of a cell's ports in its own extraction, in F."""
    if cell not in scopes:
        raise WiringError(f"the wiring table has no block [{cell}]")
    missing = [net for net in names if net not in scopes[cell]]
    if missing:
        raise WiringError(f"the wiring table has no port {missing[0]} of {cell}")
    return {net: 1e-15 * scopes[cell][net] for net in names}


def capacitors(farads, ground="0"):
    """Deck lines that add the wiring of nets to ground."""
    return [f"cwire_{net} {net} {ground} {value:.4g}" for net, value in sorted(farads.items())]


def add_arguments(parser):
    parser.add_argument("--extracted", type=Path, default=Path("build") / "extracted",
                        help="folder of `signoff extract`'s netlists, default build/extracted")
    parser.add_argument("--out", type=Path, default=TABLE, help=f"default {TABLE}")


def run(args):
    """Writes the table from the extracted netlists of the top cell and of CELL_SCOPES."""
    try:
        nets = read_extracted(args.extracted / f"{TOP}.spice", TOP)
        scopes = {TOP: {net: value for net, value in nets.items() if not UNNAMED.match(net)}}
        for cell in CELL_SCOPES:
            nets = read_extracted(args.extracted / f"{cell}.spice", cell)
            scopes[cell] = {net: nets.get(net, 0.0) for net in CELL_PORTS[cell]}
    except WiringError as error:
        sys.exit(f"arrhythmic-sizer wiring: {error}")
    try:
        commit = provenance.revision()
    except provenance.ReportError as error:
        sys.exit(f"arrhythmic-sizer wiring: {error}")
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    names = ", ".join(f"{args.extracted}/{cell}.spice" for cell in (TOP,) + CELL_SCOPES)
    source = f"`signoff extract` of the layout at {commit} ({stamp}): {names}"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(table_text(scopes, source))
    print(f"wiring: {len(scopes[TOP])} nets of {TOP} written to {args.out}")
