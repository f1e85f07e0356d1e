"""Magic Tcl layout of a cell: generated devices in guarded arrays, routed in channels, MIM units in a grid above.

MIM units can also sit in a band as a group of their own, and a cell can be closed in a substrate tap ring.
"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .circuit import MODELS, fmt

# lengths are integer nanometres on the 5 nm grid
GRID = 5
DEVICE_GAP = 600
RING_CLEAR = 500
RING_WIDTH = 290
CONTACT = 170
CONTACT_INSET = 600
WELL_SURROUND = 330
GROUP_GAP = 2000
WELL_BRIDGE = 3000
ROW_CLEAR = 400
MIN_CHANNEL = 1500
LINE_PITCH = 460
HALF_GAP = 800
TRACK_WIDTH = 300
SPAN_GAP = 400
VIA1 = 260
VIA1_PAD = 160
VIA2 = 280
VIA2_PAD = 185
TRUNK_WIDTH = 400
TRUNK_END = 200
TRUNK_PITCH = 800
STUB_WIDTH = 260
MIN_STUB = 140
LABEL_LENGTH = 600
EDGE = 1000

# guard ring inside the outline, clear of every well and ring within
GUARD_CLEAR = 1200
TIE_OFFSET = 600

# mim units in a band drop to the tracks on their own columns; every other metal3 keeps MIM_CLEAR from
# their sheets (capm.2b, and capm.11 as Magic has it), and the via stack on a top plate's track is
# widened to 2 MIM_PAD square for met3.6
MIM_CLEAR = 1200
MIM_PAD = 250

# mim capacitor array above the routed block
CAP_COLUMN_GAP = 2000
CAP_ROW_GAP = 1000
SHEET_MARGIN = 500
SHEET_CLEAR = 2500
VIA3 = 320
VIA4 = 1180
VIA4_SURROUND = 120
JOG_WIDTH = 500
JOG_CLEAR = 1000
JOG_PITCH = 2000
STRAP_WIDTH = 1600
STRAP_OFFSET = 1700
BAR_GAP = 2000
OVERLAP = 100

RING_LAYERS = {
    "nfet": ("mvpsd", "mvpsc"),
    "pfet": ("mvnsd", "mvnsc"),
    "res": ("psd", "psc"),
}
ROUTED_KINDS = ("nfet", "pfet", "res", "cap")
RES_PITCH_UM = 2.0
ROW_ALLOWANCE_UM = 4.0
CAP_ALLOWANCE_UM = (1.9, 0.4)
CAP_SIDE_MAX_UM = 20.0


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2


@dataclass
class Pin:
    """A metal1 contact of a generated device, reached from above or below."""

    terminal: str
    rect: Rect
    side: str


@dataclass
class Shape:
    """What the generator drew for one parameter set, in the device cell's coordinates."""

    cell: str
    bbox: Rect
    pins: list


@dataclass
class Group:
    """An array of devices of one kind inside its own guard ring; rows bottom first.

    The devices named in flipped are drawn as their mirror images.
    """

    name: str
    rows: list
    flipped: frozenset = frozenset()


@dataclass
class CapArray:
    """Matched MIM units in a grid above the routed block; rows bottom first, None for an empty slot."""

    name: str
    rows: list


@dataclass
class Floorplan:
    """Bands of groups, bottom band first and groups left to right, and the capacitors above them.

    With guard set to the substrate net, a p-tap ring closes around the whole cell.

    With symmetric set, every band is centred on the cell's axis and the trunk columns and track lines are
    handed out in an order that reads the same from both sides, so that a floorplan drawn as its own mirror
    image is routed as one. The nets of each pair in twins then take mirrored columns where they are free and
    share their track lines. Quiet nets get their columns first and keep the columns on either side free of
    other trunks. Each net in rails, outermost first, runs in two trunks at the outermost free columns
    instead of one near its pins, with its tracks across the cell between them.
    """

    bands: list
    caps: CapArray = None
    guard: str = None
    symmetric: bool = False
    quiet: tuple = ()
    rails: tuple = ()
    twins: tuple = ()


# patterns and dummies

def unit_names(cell, prefix):
    """The units of one logical device, such as m1_0..m1_3 for prefix m1."""
    pattern = re.compile(re.escape(prefix) + r"_(\d+)$")
    found = [(int(m.group(1)), d.name) for d in cell.devices
             if (m := pattern.match(d.name)) and not d.dummy]
    if not found:
        raise ValueError(f"cell {cell.name}: no units named {prefix}_N")
    return [name for _, name in sorted(found)]


def unit_groups(cell, pattern):
    """Unit lists of the logical devices whose prefix matches pattern, in the cell's order."""
    found = {}
    for device in cell.devices:
        match = re.fullmatch(r"(.+)_\d+", device.name)
        if match and not device.dummy and re.fullmatch(pattern, match.group(1)):
            found.setdefault(match.group(1), None)
    if not found:
        raise ValueError(f"cell {cell.name}: no units match {pattern}")
    return [unit_names(cell, prefix) for prefix in found]


def common_centroid(units, rows):
    """Rows of unit names (bottom first) in which every device is point-symmetric about the centre.

    A device with an odd unit count has one unit without a mirrored partner,
    placed on the most central free slot, so its centroid misses the centre by
    that slot's offset divided by its unit count. Empty slots are None and take
    the outermost mirrored pairs.
    """
    if rows < 1:
        raise ValueError("an array needs at least one row")
    lists = [list(u) for u in units if u]
    names = [n for u in lists for n in u]
    if not names:
        raise ValueError("an array needs at least one unit")
    if len(set(names)) != len(names):
        raise ValueError("a unit is listed twice")
    columns = -(-len(names) // rows)
    slots = rows * columns
    empty = -1

    def spread(index):
        r, c = divmod(index, columns)
        return (2 * r - rows + 1) ** 2 + (2 * c - columns + 1) ** 2

    pairs = [(i, slots - 1 - i) for i in range(slots // 2)]
    by_centre = sorted(pairs, key=lambda p: (spread(p[0]), p[0]))
    grid = [None] * slots
    singles = [k for k, u in enumerate(lists) if len(u) % 2]
    padding = slots - len(names)

    # unpaired units nearest the centre
    if slots % 2:
        grid[slots // 2] = singles.pop(0) if singles else empty
        padding -= grid[slots // 2] == empty
    free = list(by_centre)
    while singles:
        first, second = free.pop(0)
        grid[first] = singles.pop(0)
        if singles:
            grid[second] = singles.pop(0)
        else:
            grid[second] = empty
            padding -= 1

    # padding on the outermost pairs
    for _ in range(padding // 2):
        first, second = free.pop()
        grid[first] = grid[second] = empty

    # the other units as mirrored pairs, devices interleaved in proportion
    need = [len(u) // 2 for u in lists]
    total = sum(need)
    placed = [0] * len(lists)
    for step, (first, second) in enumerate(sorted(free)):
        k = max((j for j in range(len(lists)) if placed[j] < need[j]),
                key=lambda j: (need[j] * (step + 1) / total - placed[j], -j))
        placed[k] += 1
        grid[first] = grid[second] = k

    # unit names in reading order
    taken = [iter(u) for u in lists]
    return [[None if grid[r * columns + c] == empty else next(taken[grid[r * columns + c]])
             for c in range(columns)] for r in range(rows)]


def add_dummies(cell, rows, prefix):
    """Fill the empty slots and both ends of every row with dummies, all terminals on the body net.

    A dummy is one finger of its neighbour's width and length.
    """
    members = [d for d in cell.devices if any(d.name in row for row in rows)]
    kind = _one(prefix, "kind", {d.kind for d in members})
    net = _one(prefix, "body net", {d.nets.get("b") for d in members})
    if net is None:
        raise ValueError(f"array {prefix}: {kind} devices have no body terminal for dummies")
    devices = {d.name: d for d in cell.devices}
    count = 0
    filled = []
    for row in rows:
        if all(name is None for name in row):
            raise ValueError(f"array {prefix}: a row has no unit")
        out = []
        for position, name in enumerate([None] + list(row) + [None]):
            if name is not None:
                out.append(name)
                continue
            neighbour = _nearest(row, position - 1)
            template = devices[neighbour]
            dummy = f"{prefix}_dummy{count}"
            count += 1
            cell.add(dummy, kind, {t: net for t in template.nets}, w=template.w,
                     l=template.l, dummy=True)
            out.append(dummy)
        filled.append(out)
    return filled


def _one(name, what, values):
    if len(values) != 1:
        raise ValueError(f"group {name}: needs exactly one {what}, has {sorted(map(str, values))}")
    return values.pop()


def _nearest(row, index):
    best = None
    for k, name in enumerate(row):
        if name is not None and (best is None or abs(k - index) < abs(best[0] - index)):
            best = (k, name)
    return best[1]


def array(cell, name, units, rows, mirrored=False):
    """A common-centroid group with its dummies, which are added to the cell.

    A mirrored array draws the units right of each row's middle as mirror images, so that each row
    reads the same from both ends.
    """
    filled = add_dummies(cell, common_centroid(units, rows), name)
    flipped = frozenset(n for row in filled for n in row[(len(row) + 1) // 2:]) if mirrored else frozenset()
    return Group(name, filled, flipped)


def mirror(group, name, twin):
    """The mirror image of a group: rows read backwards, each device replaced by twin(device) and flipped."""
    rows = [[twin(n) for n in reversed(row)] for row in group.rows]
    return Group(name, rows, frozenset(n for row in rows for n in row))


def cap_array(cell, name, units):
    """A common-centroid grid of MIM units, the one nearest to a square.

    Whole rows of one device, in an order that reads the same from both ends,
    keep each node's strap off the other node's plates. Where the counts allow
    no such order, the devices share rows.
    """
    devices = {d.name: d for d in cell.devices}
    names = [n for u in units for n in u]
    for n in names:
        if n not in devices:
            raise ValueError(f"cap array {name}: {n} is not in cell {cell.name}")
        if devices[n].kind != "cap":
            raise ValueError(f"cap array {name}: {n} is a {devices[n].kind}, not a cap")
    if not names:
        raise ValueError(f"cap array {name}: no units")
    pitch_x = max(devices[n].w for n in names) + CAP_ALLOWANCE_UM[0] + CAP_COLUMN_GAP / 1000
    pitch_y = max(devices[n].l for n in names) + CAP_ALLOWANCE_UM[1] + CAP_ROW_GAP / 1000

    def cost(rows, columns):
        empty = rows * columns - len(names)
        return abs(math.log(columns * pitch_x / (rows * pitch_y))) + empty / len(names)

    whole = [c for c in range(1, len(names) + 1) if _whole_rows(units, c) is not None]
    if whole:
        columns = min(whole, key=lambda c: (cost(len(names) // c, c), c))
        return CapArray(name, _whole_rows(units, columns))
    rows = min(range(1, len(names) + 1), key=lambda r: (cost(r, -(-len(names) // r)), r))
    return CapArray(name, common_centroid(units, rows))


def _whole_rows(units, columns):
    """Rows of one device each, ordered to read the same from both ends; None where the counts forbid it."""
    lists = [list(u) for u in units if u]
    if any(len(u) % columns for u in lists):
        return None
    tokens = [[(k, r) for r in range(len(u) // columns)] for k, u in enumerate(lists)]
    if sum(len(t) % 2 for t in tokens) > 1:
        return None
    order = common_centroid(tokens, 1)[0]
    return [lists[k][r * columns:(r + 1) * columns] for k, r in order]


def estimated_width(device):
    """Width in um that the generator will draw, near enough to balance rows."""
    if device.kind in ("nfet", "pfet"):
        return device.nf * (device.l + 0.29) + 0.29
    if device.kind == "cap":
        return device.w + CAP_ALLOWANCE_UM[0]
    return RES_PITCH_UM - DEVICE_GAP / 1000


def _row_width(cell, units):
    """Width in um of one row of an array against its column count, dummies included."""
    devices = {d.name: d for d in cell.devices}
    names = [n for u in units for n in u]
    gap = DEVICE_GAP / 1000
    pitch = max(estimated_width(devices[n]) for n in names) + gap
    finger = max(estimated_width(devices[n]) / devices[n].nf for n in names) + gap
    return lambda columns: columns * pitch + 2 * finger


def array_rows(cell, units, least=2):
    """The row count, from least on, that brings an array with its dummies nearest to a square."""
    devices = {d.name: d for d in cell.devices}
    names = [n for u in units for n in u]
    row_width = _row_width(cell, units)
    height = max(_tall(devices[n]) for n in names) + ROW_ALLOWANCE_UM

    def cost(rows):
        columns = -(-len(names) // rows)
        width = row_width(columns)
        return abs(math.log(width / (rows * height))) + (rows * columns - len(names)) / len(names)

    return min(range(least, max(least, len(names)) + 1), key=lambda rows: (cost(rows), rows))


def estimated_array_width(cell, units, rows):
    """Width in um of an array with its dummies, ring aside."""
    return _row_width(cell, units)(-(-sum(len(u) for u in units) // rows))


def fitting_rows(cell, units, width_um, least=2):
    """The fewest rows, from least on, that keep an array with its dummies within width_um."""
    count = sum(len(u) for u in units)
    row_width = _row_width(cell, units)
    for rows in range(least, count + 1):
        if row_width(-(-count // rows)) <= width_um:
            return rows
    return max(least, count)


def estimated_cap_width(cell, caps):
    """Width in um of a cap array with its bars, near enough to size the block under it."""
    devices = {d.name: d for d in cell.devices}
    side = max(devices[n].w for row in caps.rows for n in row if n is not None)
    pitch = side + CAP_ALLOWANCE_UM[0] + CAP_COLUMN_GAP / 1000
    bars = 2 * (STRAP_WIDTH + BAR_GAP) + VIA4_SURROUND + VIA4
    return len(caps.rows[0]) * pitch - CAP_COLUMN_GAP / 1000 + bars / 1000


def estimated_height(cell, group):
    """Height in um of a group with its ring, near enough to match neighbours."""
    devices = {d.name: d for d in cell.devices}
    rows = [max(_tall(devices[n]) for n in row) for row in group.rows]
    return sum(rows) + ROW_ALLOWANCE_UM * len(rows)


def _tall(device):
    return device.l if device.kind == "res" else device.w


def remaining(cell, groups, kind):
    """Devices of one kind that none of the groups holds, in the cell's order."""
    placed = {name for group in groups for row in group.rows for name in row}
    return [d.name for d in cell.devices if d.kind == kind and d.name not in placed]


def stack(cell, name, names, rows=1, height_um=None):
    """A group of unmatched devices, the tallest in the bottom row, rows of about equal width.

    With height_um, rows are added while the group stays within that height.
    """
    devices = {d.name: d for d in cell.devices}
    if not names:
        raise ValueError(f"group {name}: no devices")
    ordered = sorted(names, key=lambda n: (-_tall(devices[n]), names.index(n)))
    total = sum(estimated_width(devices[n]) for n in ordered)

    def split(count):
        result = [[] for _ in range(count)]
        done = 0.0
        for n in ordered:
            result[min(int(done * count / total), count - 1)].append(n)
            done += estimated_width(devices[n])
        return Group(name, [r for r in result if r])

    group = split(min(rows, len(ordered)))
    if height_um is not None:
        for count in range(rows + 1, len(ordered) + 1):
            taller = split(count)
            if estimated_height(cell, taller) > height_um:
                break
            group = taller
    return group


def check_floorplan(cell, floorplan):
    """Every device of the cell placed exactly once, each group of one routed kind."""
    devices = {d.name: d for d in cell.devices}
    seen = {}
    groups = set()
    for band in floorplan.bands:
        if not band:
            raise ValueError("floorplan: a band has no group")
        for group in band:
            if group.name in groups:
                raise ValueError(f"floorplan: two groups are named {group.name}")
            groups.add(group.name)
            if not group.rows or not all(group.rows):
                raise ValueError(f"floorplan: group {group.name} has an empty row")
            kinds = set()
            for row in group.rows:
                for name in row:
                    if name not in devices:
                        raise ValueError(f"floorplan: {name} in group {group.name} is not in cell {cell.name}")
                    if name in seen:
                        raise ValueError(f"floorplan: {name} placed in {seen[name]} and {group.name}")
                    seen[name] = group.name
                    kinds.add(devices[name].kind)
            kind = _one(group.name, "kind", kinds)
            if kind == "cap" and len(group.rows) > 1:
                raise ValueError(f"floorplan: group {group.name} holds capacitors in more than one row; "
                                 "a grid of them belongs in the cap array")
            _one(group.name, "body net", {devices[n].nets.get("b") for row in group.rows for n in row})
            if kind not in ROUTED_KINDS:
                raise ValueError(f"floorplan: group {group.name} holds {kind} devices, which are not routed yet")
    if floorplan.caps is not None:
        _check_caps(cell, floorplan.caps, seen)
    if floorplan.guard is not None and floorplan.guard not in cell.ports:
        raise ValueError(f"floorplan: guard ring net {floorplan.guard} is not a port of cell {cell.name}")
    missing = [name for name in devices if name not in seen]
    if missing:
        raise ValueError(f"floorplan: devices not placed: {' '.join(missing)}")


def _check_caps(cell, caps, seen):
    """MIM units of one size, with one bottom net and at most two top nets, each once in the grid."""
    devices = {d.name: d for d in cell.devices}
    name = caps.name
    if not caps.rows or len({len(row) for row in caps.rows}) != 1:
        raise ValueError(f"cap array {name}: rows must be of one length")
    units = []
    for row in caps.rows:
        for unit in row:
            if unit is None:
                continue
            if unit not in devices:
                raise ValueError(f"cap array {name}: {unit} is not in cell {cell.name}")
            if unit in seen:
                raise ValueError(f"floorplan: {unit} placed in {seen[unit]} and {name}")
            if devices[unit].kind != "cap":
                raise ValueError(f"cap array {name}: {unit} is a {devices[unit].kind}, not a cap")
            seen[unit] = name
            units.append(devices[unit])
    if not units:
        raise ValueError(f"cap array {name}: no units")
    w, l = _one(name, "unit size", {(d.w, d.l) for d in units})
    if max(w, l) > CAP_SIDE_MAX_UM:
        raise ValueError(f"cap array {name}: units of {fmt(w)} x {fmt(l)} um exceed the {fmt(CAP_SIDE_MAX_UM)} um "
                         "side that capm.6 allows")
    bottom = _one(name, "bottom net", {d.nets["bottom"] for d in units})
    tops = sorted({d.nets["top"] for d in units})
    if len(tops) > 2:
        raise ValueError(f"cap array {name}: top plates on {len(tops)} nets ({' '.join(tops)}), "
                         "but the straps reach two at most")
    if bottom in tops:
        raise ValueError(f"cap array {name}: {bottom} is on both plates")


# device generators

def generator_params(device):
    """Generator name and the parameters that differ from its defaults."""
    if device.kind in ("nfet", "pfet"):
        params = {"w": fmt(device.w), "l": fmt(device.l), "nf": str(device.nf),
                  "guard": "0", "topc": "1", "botc": "0"}
    elif device.kind == "res":
        params = {"l": fmt(device.l), "guard": "0"}
    else:
        params = {"w": fmt(device.w), "l": fmt(device.l)}
    return MODELS[device.kind], params


def shape_key(device):
    model, params = generator_params(device)
    return model + "".join(f" {k}={v}" for k, v in sorted(params.items()))


def _gencell_lines(model, params, instance):
    lines = [f"set params [sky130::{model}_defaults]"]
    lines += [f"dict set params {k} {v}" for k, v in params.items()]
    lines.append(f"magic::gencell sky130::{model} {instance} {{*}}$params")
    return lines


def magic_command(script):
    rc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise RuntimeError(f"no Magic startup file at {rc}; is PDK_ROOT set?")
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on the PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]


def run_magic(script, cwd, log):
    """Batch Magic on a script from cwd; fails on a non-zero exit or a Tcl error."""
    done = subprocess.run(magic_command(Path(script).resolve()), cwd=cwd, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0 or "Error while reading" in text or "invalid command name" in text:
        tail = "\n".join(text.splitlines()[-8:])
        raise RuntimeError(f"magic failed on {script} (exit {done.returncode}):\n{tail}")
    return text


def device_shapes(devices, workdir=None):
    """Runs the generator once per parameter set and reads back pins and outline."""
    wanted = {}
    for device in devices:
        wanted.setdefault(shape_key(device), device)
    keys = sorted(wanted)
    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        lines = ["load probe", "box values 0 0 0 0"]
        for index, key in enumerate(keys):
            model, params = generator_params(wanted[key])
            lines += _gencell_lines(model, params, f"probe{index}")
        lines.append("set out [open cells.txt w]")
        lines += [f"puts $out \"probe{k} [instance list celldef probe{k}]\"" for k in range(len(keys))]
        lines += ["close $out", "writeall force", "quit -noprompt"]
        script = Path(folder, "probe.tcl")
        script.write_text("\n".join(lines) + "\n")
        run_magic(script, folder, Path(folder, "probe.log"))
        names = {}
        for line in Path(folder, "cells.txt").read_text().splitlines():
            parts = line.split()
            if len(parts) != 2:
                raise RuntimeError(f"device probe: the generator placed no cell for {parts[0]}")
            names[parts[0]] = parts[1]
        shapes = {}
        for index, key in enumerate(keys):
            cell = names[f"probe{index}"]
            shapes[key] = read_shape(Path(folder, cell + ".mag"), wanted[key].kind, cell)
    return shapes


def read_mag(path):
    """Rectangles by layer from a .mag file, in nanometres."""
    text = Path(path).read_text()
    scale = 10
    match = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    if match:
        scale = 10 * int(match.group(1)) // int(match.group(2))
    layers = {}
    layer = None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
            continue
        if line.startswith("rect ") and layer not in (None, "checkpaint"):
            x0, y0, x1, y1 = (int(v) * scale for v in line.split()[1:5])
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return layers


def merge(rects):
    """Bounding boxes of the touching clusters of rectangles."""
    clusters = []
    for rect in rects:
        joined = [c for c in clusters if any(rect.touches(r) for r in c)]
        merged = [rect] + [r for c in joined for r in c]
        clusters = [c for c in clusters if c not in joined] + [merged]
    boxes = []
    for c in clusters:
        box = c[0]
        for r in c[1:]:
            box = box.union(r)
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.x0, b.y0))


def read_shape(path, kind, cell):
    layers = read_mag(path)
    paint = [r for name, rects in layers.items() if name not in ("labels", "properties") for r in rects]
    if not paint:
        raise RuntimeError(f"generated cell {cell} has no shapes")
    bbox = paint[0]
    for r in paint[1:]:
        bbox = bbox.union(r)
    metal = merge(layers.get("metal1", []))

    def over(layer_names):
        rects = [r for n in layer_names for r in layers.get(n, [])]
        return [m for m in metal if any(m.touches(r) for r in rects)]

    pins = []
    if kind in ("nfet", "pfet"):
        gates = over(["polycont"])
        stripes = [m for m in over([n for n in layers if n.endswith("diffc")]) if m not in gates]
        if not gates or len(stripes) < 2:
            raise RuntimeError(f"generated cell {cell}: found {len(gates)} gate and {len(stripes)} diffusion contacts")
        pins += [Pin("g", g, "up") for g in gates]
        for index, stripe in enumerate(sorted(stripes, key=lambda m: m.x0)):
            pins.append(Pin("d" if index % 2 == 0 else "s", stripe, "down"))
    elif kind == "res":
        ends = sorted(over(["xpolycontact"]), key=lambda m: m.y0)
        if len(ends) != 2:
            raise RuntimeError(f"generated cell {cell}: found {len(ends)} resistor contacts")
        pins += [Pin("bottom", ends[0], "down"), Pin("top", ends[1], "up")]
    elif kind == "cap":
        contacts = layers.get("mimcapcontact", [])
        plates = [m for m in merge(layers.get("metal4", []) + contacts) if any(m.touches(r) for r in contacts)]
        sheets = merge(layers.get("metal3", []))
        if len(plates) != 1 or len(sheets) != 1:
            raise RuntimeError(f"generated cell {cell}: found {len(plates)} top and {len(sheets)} bottom plates")
        pins += [Pin("top", plates[0], "up"), Pin("bottom", sheets[0], "down")]
    else:
        raise RuntimeError(f"generated cell {cell}: {kind} pins are not read yet")
    return Shape(cell, bbox, pins)


# placement and routing

def _snap(value):
    return int(round(value / GRID)) * GRID


def _um(value):
    return f"{value / 1000:.3f}um"


@dataclass
class _Placed:
    device: object
    shape: Shape
    group: Group
    band: int
    row: int
    x: int = 0
    y: int = 0
    flipped: bool = False


@dataclass
class _Wire:
    net: str
    local: Rect
    side: str
    half: tuple
    owner: object = None
    column: int = None

    @property
    def rect(self):
        if self.owner is None:
            return self.local
        return self.local.moved(self.owner.x, self.owner.y)

    @property
    def x(self):
        return self.rect.cx if self.column is None else self.column


@dataclass
class _Drawing:
    layers: list = field(default_factory=list)

    def paint(self, layer, rect):
        self.layers.append((layer, rect))


def _orient_resistors(placed):
    """Which end of each resistor takes p, so that chained ends meet on one side."""
    sides = {}
    nets = {}
    for item in placed:
        device = item.device
        if device.kind != "res":
            nets[device.name] = dict(device.nets)
            continue
        p, n = device.nets["p"], device.nets["n"]
        keep = (p, "top") in sides or (n, "bottom") in sides
        flip = (p, "bottom") in sides or (n, "top") in sides
        top, bottom = (n, p) if flip and not keep else (p, n)
        sides[(top, "top")] = True
        sides[(bottom, "bottom")] = True
        nets[device.name] = {"top": top, "bottom": bottom}
    return nets


class _Router:
    """Bands of groups; the channels between bands are shared, those inside a group are its own.

    A half-channel is ("g", band, side) between bands or ("l", group, row, side)
    inside a group, side 0 for the pins below it and 1 for those above. Every
    half has an ordinal that grows upwards, so that trunks in one column can be
    kept apart before any height is known.
    """

    def __init__(self, cell, floorplan, shapes):
        self.cell = cell
        self.floorplan = floorplan
        self.devices = {d.name: d for d in cell.devices}
        self.groups = {}
        self.band_of = {}
        self.kinds = {}
        self.bodies = {}
        self.placed = []
        for b, band in enumerate(floorplan.bands):
            for group in band:
                self.groups[group.name] = group
                self.band_of[group.name] = b
                self.kinds[group.name] = self.devices[group.rows[0][0]].kind
                self.bodies[group.name] = self.devices[group.rows[0][0]].nets.get("b")
                for r, row in enumerate(group.rows):
                    for name in row:
                        device = self.devices[name]
                        self.placed.append(_Placed(device, shapes[shape_key(device)], group, b, r,
                                                   flipped=name in group.flipped))
        self.nets = _orient_resistors(self.placed)
        self.twin = {}
        for first, second in floorplan.twins:
            self.twin[first], self.twin[second] = second, first
        self.guard = floorplan.guard
        self.edge = EDGE + RING_WIDTH + GUARD_CLEAR if self.guard else EDGE
        self.ring_ties = []

        # the array's nets leave at the top edge, every other port at the bottom
        self.caps = floorplan.caps
        self.edges = {}
        self.spans = {}
        self.sheet_on_ring = False
        if self.caps is not None:
            units = [self.devices[n] for row in self.caps.rows for n in row if n is not None]
            self.cap_shape = shapes[shape_key(units[0])]
            self.cap_bottom = units[0].nets["bottom"]
            self.cap_tops = list(dict.fromkeys(d.nets["top"] for d in units))
            self.edges = {net: "bottom" for net in cell.ports}
            self.edges.update({net: "top" for net in [self.cap_bottom] + self.cap_tops})

            # a sheet on the ring's net is tied to the ring at the top instead of by a trunk of its own,
            # which would need a column free from the bottom band to the sheet
            if self.guard == self.cap_bottom:
                self.sheet_on_ring = True
                self.edges[self.cap_bottom] = "bottom"

        self.ordinal = {}
        k = 0
        for b, band in enumerate(floorplan.bands):
            self.ordinal[("g", b, 0)] = k
            self.ordinal[("g", b, 1)] = k + 1
            k += 2
            for group in band:
                for c in range(len(group.rows) - 1):
                    self.ordinal[("l", group.name, c, 0)] = k + 3 * c + 1
                    self.ordinal[("l", group.name, c, 1)] = k + 3 * c + 2
            k += 3 * max(len(g.rows) for g in band) - 2
        bands = len(floorplan.bands)
        self.ordinal[("g", bands, 0)] = k
        self.ordinal[("g", bands, 1)] = k + 1
        self.top_ordinal = k + 1

    def order(self, half):
        # halves of two groups in one band share an ordinal, so the name breaks the tie
        return self.ordinal[half], repr(half)

    def half_of(self, group, row, side):
        band = self.band_of[group.name]
        if side == "up":
            return ("g", band + 1, 0) if row == len(group.rows) - 1 else ("l", group.name, row, 0)
        return ("g", band, 1) if row == 0 else ("l", group.name, row - 1, 1)

    # x placement
    def place_x(self):
        self.group_box = {}
        right = 0
        ends = []
        for band in self.floorplan.bands:
            x = self.edge
            previous = None
            for group in band:
                kind = self.kinds[group.name]
                items = [item for item in self.placed if item.group is group]
                widths = {}
                for item in items:
                    widths.setdefault(item.row, []).append(item.shape.bbox.width)
                inner = max(sum(w) + DEVICE_GAP * (len(w) - 1) for w in widths.values())
                margin = MIM_CLEAR if kind == "cap" else RING_WIDTH + RING_CLEAR
                if kind == "pfet":
                    x += WELL_SURROUND
                if previous is not None:
                    x += GROUP_GAP + (WELL_SURROUND if previous == "pfet" else 0)
                x0 = _snap(x)
                for row, w in widths.items():
                    cursor = _snap(x0 + margin + (inner - sum(w) - DEVICE_GAP * (len(w) - 1)) // 2)
                    for item in items:
                        if item.row == row:
                            item.x = cursor - item.shape.bbox.x0
                            cursor = _snap(cursor + item.shape.bbox.width + DEVICE_GAP)
                x = _snap(x0 + inner + 2 * margin)
                self.group_box[group.name] = [x0, None, x, None]
                previous = kind
            if previous == "pfet":
                x += WELL_SURROUND
            right = max(right, x)
            ends.append(x)
        self.width = _snap(right + self.edge)
        if self.floorplan.symmetric:
            self.width += self.width % (2 * GRID)
            shifts = [_snap((self.width - self.edge - end) / 2) for end in ends]
            for band, shift in zip(self.floorplan.bands, shifts):
                for group in band:
                    self.group_box[group.name][0] += shift
                    self.group_box[group.name][2] += shift
            for item in self.placed:
                item.x += shifts[item.band]

    def columns(self):
        if not self.floorplan.symmetric:
            return list(range(self.edge + TRUNK_PITCH, self.width - self.edge, TRUNK_PITCH))
        axis = self.width // 2
        reach = (axis - self.edge - TRUNK_PITCH) // TRUNK_PITCH
        return [axis + k * TRUNK_PITCH for k in range(-reach, reach + 1)]

    def middle(self, xs):
        """The median of xs, or for a symmetric floorplan the mean of the two middle values, which mirrors."""
        xs = sorted(xs)
        if not self.floorplan.symmetric:
            return xs[len(xs) // 2]
        return (xs[(len(xs) - 1) // 2] + xs[len(xs) // 2]) // 2

    def collect_pins(self):
        self.wires = []
        columns = self.columns()
        for item in self.placed:
            nets = self.nets[item.device.name]
            box = item.shape.bbox
            for pin in item.shape.pins:
                half = self.half_of(item.group, item.row, pin.side)
                rect = pin.rect
                if item.flipped:
                    rect = Rect(box.x0 + box.x1 - rect.x1, rect.y0, box.x0 + box.x1 - rect.x0, rect.y1)
                wire = _Wire(nets[pin.terminal], rect, pin.side, half, item)
                if item.device.kind == "cap":
                    wire.column = _mim_column(item.device.name, wire.rect, pin.side, columns, self.width // 2)
                self.wires.append(wire)
        self.ties = []
        for name, group in self.groups.items():
            if self.kinds[name] == "cap":
                continue
            x0, _, x1, _ = self.group_box[name]
            for cx in (x0 + RING_WIDTH // 2, x1 - RING_WIDTH // 2):
                tie = _Wire(self.bodies[name], Rect(cx - 115, 0, cx + 115, 0), "down",
                            ("g", self.band_of[name], 1))
                self.ties.append((name, tie))
                self.wires.append(tie)

    def plan_trunks(self):
        pins = {}
        for wire in self.wires:
            pins.setdefault(wire.net, {}).setdefault(wire.half, []).append(wire.x)
        for net in self.cell.ports:
            if net not in pins:
                raise ValueError(f"port {net} of cell {self.cell.name} reaches no device")
        columns = self.columns()
        taken = {c: [] for c in columns}

        # mim units: their drops hold their columns in the channel, and no trunk crosses a sheet
        for wire in self.wires:
            if wire.column is not None:
                taken[wire.column].append((self.ordinal[wire.half],) * 2)
        for item in self.placed:
            if item.device.kind == "cap":
                sheet = item.shape.bbox.moved(item.x, item.y)
                across = (self.ordinal[("g", item.band, 1)] + 0.5, self.ordinal[("g", item.band + 1, 0)] - 0.5)
                reach = TRUNK_WIDTH // 2 + MIM_CLEAR
                for column in columns:
                    if sheet.x0 - reach < column < sheet.x1 + reach:
                        taken[column].append(across)

        axis = self.width // 2
        symmetric = self.floorplan.symmetric

        def allocate(net, halves, prefer, low_x, high_x, low=None, high=None):
            ordinals = [self.ordinal[h] for h in halves]
            low = min(ordinals) if low is None else low
            high = max(ordinals) if high is None else high
            if symmetric:
                order = sorted(columns, key=lambda c: (abs(c - prefer), abs(c - axis)))
            else:
                order = sorted(columns, key=lambda c: (abs(c - prefer), c))
            spread = (-TRUNK_PITCH, 0, TRUNK_PITCH) if net in self.floorplan.quiet else (0,)
            for column in order:
                if low_x <= column <= high_x and all(high < a or low > b for d in spread
                                                     for a, b in taken.get(column + d, [])):
                    for d in spread:
                        taken.setdefault(column + d, []).append((low, high))
                    return column
            raise ValueError(f"no free trunk column for net {net}")

        self.trunks = []
        self.landings = {}
        nets = sorted(pins)
        if symmetric:
            # quiet nets first, then those nearest the axis, so that twins meet the same taken columns
            # on either side
            nets.sort(key=lambda net: (net not in self.floorplan.quiet,
                                       round(abs(self.middle([x for xs in pins[net].values() for x in xs]) - axis)
                                             / TRUNK_PITCH)))
        rails = [net for net in self.floorplan.rails if net in pins]
        ordered = []
        for net in rails + nets:
            for name in (net, self.twin.get(net)):
                if name in pins and name not in ordered:
                    ordered.append(name)
        shared_column = {}
        for net in ordered:
            halves = pins[net]
            local = {}
            for h in halves:
                if h[0] == "l":
                    local.setdefault(h[1], []).append(h)
            shared = [h for h in halves if h[0] == "g"]
            port = net in self.cell.ports or net in self.edges

            # group trunks: inner channels down or up to the band's channel
            for name, inner in sorted(local.items()):
                connect = sorted(inner, key=self.ordinal.get)
                if port or shared or len(local) > 1:
                    band = self.band_of[name]
                    below, above = ("g", band, 1), ("g", band + 1, 0)
                    landing = above if above in halves and below not in halves else below
                    connect.append(landing)
                    if landing not in shared:
                        shared.append(landing)
                if len(connect) < 2:
                    continue
                xs = [x for h in inner for x in halves[h]]
                x0, _, x1, _ = self.group_box[name]
                column = allocate(net, connect, self.middle(xs), x0 + TRUNK_WIDTH, x1 - TRUNK_WIDTH)
                self.trunks.append((net, column, connect, None))
                for h in connect:
                    self.landings.setdefault((h, net), []).append(column)

            # shared trunk: channels between bands, and the edge for a port
            shared.sort(key=self.ordinal.get)
            edge = self.edges.get(net)
            if port and edge is None:
                low, high = self.ordinal[shared[0]], self.ordinal[shared[-1]]
                edge = "bottom" if low <= self.top_ordinal - high else "top"
            if len(shared) < 2 and edge is None:
                continue
            xs = ([x for h in shared for x in halves.get(h, [])]
                  + [x for h in shared for x in self.landings.get((h, net), [])])
            low = -1 if edge == "bottom" else None
            high = self.top_ordinal + 1 if edge == "top" else None
            low_x, high_x = self.spans.get(net, (0, self.width))
            if net in rails:
                prefers = [columns[0], columns[-1]]
            elif self.twin.get(net) in shared_column:
                prefers = [self.width - shared_column[self.twin[net]]]
            else:
                prefers = [self.middle(xs)]
            for prefer in prefers:
                column = allocate(net, shared, prefer, low_x, high_x, low, high)
                self.trunks.append((net, column, shared, edge))
                for h in shared:
                    self.landings.setdefault((h, net), []).append(column)
            shared_column[net] = column

    def pack_tracks(self):
        spans = {}

        def extend(key, x0, x1):
            old = spans.get(key)
            spans[key] = (min(x0, old[0]), max(x1, old[1])) if old else (x0, x1)

        for wire in self.wires:
            pad = VIA1_PAD if wire.column is None else VIA2_PAD
            extend((wire.half, wire.net), wire.x - pad, wire.x + pad)
        for key, columns in self.landings.items():
            for column in columns:
                extend(key, column - VIA2_PAD, column + VIA2_PAD)
        self.lines = {}
        self.line_of = {}
        if self.floorplan.symmetric:
            self.pack_outside_in(spans)
            return
        for h in sorted({h for h, _ in spans}, key=self.order):
            ends = []
            for net, (x0, x1) in sorted(((n, v) for (hh, n), v in spans.items() if hh == h),
                                        key=lambda t: (t[1][0], t[0])):
                for index, end in enumerate(ends):
                    if end + SPAN_GAP <= x0:
                        ends[index] = x1
                        break
                else:
                    index = len(ends)
                    ends.append(x1)
                self.line_of[(h, net)] = (index, x0, x1)
            self.lines[h] = len(ends)

    def pack_outside_in(self, spans):
        """Track lines of a symmetric floorplan, on which mirrored spans meet the same lines.

        Spans are taken by how far their far end lies from the axis, each on the first line where it fits,
        together with its twin where the two do not overlap. Line 0 lies farthest from the pins, so that the
        short spans, which come last, lie nearest them.
        """
        axis = self.width // 2

        def clear(line, x0, x1):
            return all(x1 + SPAN_GAP <= a or b + SPAN_GAP <= x0 for a, b in line)

        for h in sorted({h for h, _ in spans}, key=self.order):
            lines = []
            for net, (x0, x1) in sorted(((n, v) for (hh, n), v in spans.items() if hh == h),
                                        key=lambda t: (-max(axis - t[1][0], t[1][1] - axis), t[0])):
                if (h, net) in self.line_of:
                    continue
                group = [(net, x0, x1)]
                partner = self.twin.get(net)
                if (h, partner) in spans and clear([(x0, x1)], *spans[(h, partner)]):
                    group.append((partner, *spans[(h, partner)]))
                index = next((k for k, line in enumerate(lines) if all(clear(line, a, b) for _, a, b in group)),
                             len(lines))
                if index == len(lines):
                    lines.append([])
                for name, a, b in group:
                    lines[index].append((a, b))
                    self.line_of[(h, name)] = (index, a, b)
            self.lines[h] = len(lines)

            # the pins of a lower half come from below, where its line 0 would lie
            if h[-1] == 0:
                for key in [key for key in self.line_of if key[0] == h]:
                    index, a, b = self.line_of[key]
                    self.line_of[key] = (len(lines) - 1 - index, a, b)

    def channel(self, lower, upper, y):
        """Track lines of two facing halves above y; returns the top of the last track."""
        previous = None
        for h in (lower, upper):
            count = self.lines.get(h, 0)
            if not count:
                continue
            y = previous + HALF_GAP if previous is not None else y + ROW_CLEAR + TRACK_WIDTH // 2
            for k in range(count):
                self.line_y[(h, k)] = y + k * LINE_PITCH
            previous = y + (count - 1) * LINE_PITCH
            y = previous + TRACK_WIDTH // 2
        return y

    def place_y(self):
        ring = RING_CLEAR + RING_WIDTH
        self.line_y = {}
        self.strips = []
        row_bottom = {}
        y = self.edge
        for b, band in enumerate(self.floorplan.bands):
            start = y
            y = self.channel(("g", b, 0), ("g", b, 1), y) + ROW_CLEAR
            if b > 0:
                y = max(y, start + MIN_CHANNEL)
            bottom = _snap(y)
            top = bottom
            for group in band:
                heights = [0] * len(group.rows)
                for item in self.placed:
                    if item.group is group:
                        heights[item.row] = max(heights[item.row], item.shape.bbox.height)
                margin = MIM_CLEAR if self.kinds[group.name] == "cap" else ring
                inner = bottom + margin
                for r in range(len(group.rows)):
                    row_bottom[(group.name, r)] = _snap(inner)
                    inner = _snap(inner) + heights[r]
                    if r < len(group.rows) - 1:
                        # a tap strip across every inner channel keeps all diffusion near a tap (LU.2, LU.3)
                        above = max(self.channel(("l", group.name, r, 0), ("l", group.name, r, 1), inner)
                                    + ROW_CLEAR, inner + 2 * RING_CLEAR + RING_WIDTH)
                        self.strips.append((group.name, _snap((inner + above - RING_WIDTH) // 2)))
                        inner = above
                box = self.group_box[group.name]
                box[1], box[3] = bottom, _snap(inner + margin)
                top = max(top, box[3])
            y = top
        bands = len(self.floorplan.bands)
        end = self.channel(("g", bands, 0), ("g", bands, 1), y)
        self.height = _snap(end + (ROW_CLEAR if end > y else 0) + self.edge)
        for item in self.placed:
            item.y = row_bottom[(item.group.name, item.row)] - item.shape.bbox.y0
        for name, tie in self.ties:
            y0 = self.group_box[name][1]
            tie.local = Rect(tie.local.x0, y0, tie.local.x1, y0 + RING_WIDTH)

    def draw(self):
        out = _Drawing()
        vias = _Drawing()

        # wells and rings
        wells = []
        for name in self.groups:
            kind = self.kinds[name]
            if kind == "cap":
                continue
            x0, y0, x1, y1 = self.group_box[name]
            if kind == "pfet":
                wells.append(Rect(x0 - WELL_SURROUND, y0 - WELL_SURROUND,
                                  x1 + WELL_SURROUND, y1 + WELL_SURROUND))
            _ring(out, vias, Rect(x0, y0, x1, y1), *RING_LAYERS[kind])
        for name, y in self.strips:
            x0, _, x1, _ = self.group_box[name]
            _strip(out, vias, Rect(x0, y, x1, y + RING_WIDTH), *RING_LAYERS[self.kinds[name]])
        for well in _bridge(wells):
            out.layers.insert(0, ("nwell", well))

        # stubs down or up to the tracks
        for wire in self.wires:
            line, _, _ = self.line_of[(wire.half, wire.net)]
            y = self.line_y[(wire.half, line)]
            if wire.column is not None:
                _mim_drop(out, vias, wire, y)
                continue
            cx = wire.rect.cx
            half = max(MIN_STUB, min(wire.rect.width, STUB_WIDTH)) // 2
            if wire.side == "up":
                out.paint("m1", Rect(cx - half, wire.rect.y1 - 100, cx + half, y + VIA1_PAD))
            else:
                out.paint("m1", Rect(cx - half, y - VIA1_PAD, cx + half, wire.rect.y0 + 100))
            out.paint("m1", Rect(cx - VIA1 // 2, y - VIA1_PAD, cx + VIA1 // 2, y + VIA1_PAD))
            vias.paint("via1", Rect(cx - VIA1 // 2, y - VIA1 // 2, cx + VIA1 // 2, y + VIA1 // 2))

        # tracks and trunks
        for (h, net), (line, x0, x1) in sorted(self.line_of.items(), key=lambda t: (self.order(t[0][0]), t[0][1])):
            y = self.line_y[(h, line)]
            out.paint("m2", Rect(x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2))
        self.labels = []
        labelled = set()
        for net, column, halves, edge in self.trunks:
            ys = [self.line_y[(h, self.line_of[(h, net)][0])] for h in halves]
            bottom = 0 if edge == "bottom" else min(ys) - TRUNK_END
            top = self.height if edge == "top" else max(ys) + TRUNK_END
            half = TRUNK_WIDTH // 2
            out.paint("m3", Rect(column - half, bottom, column + half, top))
            for y in ys:
                vias.paint("via2", Rect(column - VIA2 // 2, y - VIA2 // 2, column + VIA2 // 2, y + VIA2 // 2))
            if net == self.guard and edge is not None:
                self.ring_ties.append((column, edge))
            if net in labelled:
                continue
            if edge == "bottom":
                self.labels.append((net, Rect(column - half, 0, column + half, LABEL_LENGTH), "metal3"))
                labelled.add(net)
            elif edge == "top":
                self.labels.append((net, Rect(column - half, top - LABEL_LENGTH, column + half, top), "metal3"))
                labelled.add(net)
        out.layers += vias.layers
        return out

    # mim capacitor array
    def cap_grid(self):
        """Pitches of the cap grid and its width and height."""
        bbox = self.cap_shape.bbox
        rows = self.caps.rows
        pitch_x, pitch_y = bbox.width + CAP_COLUMN_GAP, bbox.height + CAP_ROW_GAP
        return pitch_x, pitch_y, len(rows[0]) * pitch_x - CAP_COLUMN_GAP, len(rows) * pitch_y - CAP_ROW_GAP

    def place_caps_x(self):
        """Centres the cap grid and its bars over the block, widening the cell where they are wider."""
        _, _, width, _ = self.cap_grid()
        left = STRAP_WIDTH + BAR_GAP + VIA4_SURROUND + VIA4
        span = left + width + BAR_GAP + STRAP_WIDTH
        shift = max(0, -(-(span + 2 * self.edge - self.width) // (2 * GRID)) * GRID)
        if shift:
            for item in self.placed:
                item.x += shift
            for box in self.group_box.values():
                box[0] += shift
                box[2] += shift
            self.width += 2 * shift
        self.grid_x0 = _snap((self.width - span) / 2) + left
        self.bar_x = (self.grid_x0 - left, self.grid_x0 + width + BAR_GAP)

        # the bottom net's trunk runs straight up into the sheet
        if not self.sheet_on_ring:
            self.spans[self.cap_bottom] = (self.grid_x0 + TRUNK_WIDTH, self.grid_x0 + width - TRUNK_WIDTH)

    def draw_caps(self):
        caps = self.caps
        shape = self.cap_shape
        bbox = shape.bbox
        plate = next(pin.rect for pin in shape.pins if pin.terminal == "top")
        pitch_x, pitch_y, width, height = self.cap_grid()
        columns = {net: column for net, column, _, edge in self.trunks if edge == "top"}
        for net in ([] if self.sheet_on_ring else [self.cap_bottom]) + self.cap_tops:
            if net not in columns:
                raise ValueError(f"cap array {caps.name}: net {net} reaches no transistor")
        tops = sorted(self.cap_tops, key=columns.get)

        # a row shared by both nodes takes two straps, one above the other
        shared = any(len({self.devices[n].nets["top"] for n in row if n is not None}) > 1 for row in caps.rows)
        offsets = dict(zip(tops, (STRAP_OFFSET, -STRAP_OFFSET) if shared else (0, 0)))
        if max(offsets.values()) + VIA4 // 2 > plate.height // 2:
            raise ValueError(f"cap array {caps.name}: top plates {plate.height / 1000} um high "
                             "are too short for their straps")
        out = _Drawing()
        vias = _Drawing()

        # jog levels over the block, then the grid
        block = self.height
        jogs = {net: block + JOG_CLEAR + k * JOG_PITCH for k, net in enumerate(tops)}
        x0 = self.grid_x0
        y0 = block + JOG_CLEAR + (len(tops) - 1) * JOG_PITCH + SHEET_CLEAR + SHEET_MARGIN
        x1, y1 = x0 + width, y0 + height
        sheet = Rect(x0 - SHEET_MARGIN, y0 - SHEET_MARGIN, x1 + SHEET_MARGIN, y1 + SHEET_MARGIN)
        self.height = sheet.y1 + self.edge
        bars = {net: Rect(x, jogs[net] - VIA4 // 2 - VIA4_SURROUND, x + STRAP_WIDTH, self.height)
                for net, x in zip(tops, self.bar_x)}

        # units, each top plate led out to a via4 on its left, since Magic does not stack via4 on a mimcap contact
        reach = {}
        for r, row in enumerate(caps.rows):
            for c, name in enumerate(row):
                slot = Rect(x0 + c * pitch_x, y0 + r * pitch_y,
                            x0 + c * pitch_x + bbox.width, y0 + r * pitch_y + bbox.height)
                if name is None:
                    out.paint("m3", slot)
                    continue
                device = self.devices[name]
                item = _Placed(device, shape, caps, len(self.floorplan.bands), r,
                               slot.x0 - bbox.x0, slot.y0 - bbox.y0)
                self.placed.append(item)
                net = device.nets["top"]
                top = plate.moved(item.x, item.y)
                y = _snap((top.y0 + top.y1) / 2) + offsets[net]
                pad = Rect(slot.x0 - VIA4, y - VIA4 // 2, slot.x0, y + VIA4 // 2)
                out.paint("m4", Rect(pad.x0, pad.y0, top.x0 + OVERLAP, pad.y1))
                vias.paint("via4", pad)
                low, high, _ = reach.get((r, net), (pad.x0, pad.x1, y))
                reach[(r, net)] = (min(low, pad.x0), max(high, pad.x1), y)

        # metal5 straps along the rows to a bar at each side
        for (r, net), (low, high, y) in sorted(reach.items()):
            bar = bars[net]
            if net == tops[0]:
                out.paint("m5", Rect(bar.x0, y - STRAP_WIDTH // 2, high + VIA4_SURROUND, y + STRAP_WIDTH // 2))
            else:
                out.paint("m5", Rect(low - VIA4_SURROUND, y - STRAP_WIDTH // 2, bar.x1, y + STRAP_WIDTH // 2))
        for bar in bars.values():
            out.paint("m5", bar)

        # bottom plates joined into one metal3 sheet
        inner = OVERLAP
        out.paint("m3", Rect(sheet.x0, sheet.y0, sheet.x1, y0 + inner))
        out.paint("m3", Rect(sheet.x0, y1 - inner, sheet.x1, sheet.y1))
        for r in range(len(caps.rows) - 1):
            out.paint("m3", Rect(sheet.x0, y0 + r * pitch_y + bbox.height - inner,
                                 sheet.x1, y0 + (r + 1) * pitch_y + inner))
        out.paint("m3", Rect(sheet.x0, y0, x0 + inner, y1))
        for c in range(len(caps.rows[0]) - 1):
            out.paint("m3", Rect(x0 + c * pitch_x + bbox.width - inner, y0, x0 + (c + 1) * pitch_x + inner, y1))
        out.paint("m3", Rect(x1 - inner, y0, sheet.x1, y1))

        # trunks up to the sheet and jogs over to the bars
        half = TRUNK_WIDTH // 2
        if not self.sheet_on_ring:
            column = columns[self.cap_bottom]
            out.paint("m3", Rect(column - half, block, column + half, sheet.y0 + SHEET_MARGIN))
        for net in tops:
            column, y, bar = columns[net], jogs[net], bars[net]
            out.paint("m3", Rect(column - half, block, column + half, y + TRUNK_END))
            out.paint("m4", Rect(min(column, bar.cx) - JOG_WIDTH // 2, y - JOG_WIDTH // 2,
                                 max(column, bar.cx) + JOG_WIDTH // 2, y + JOG_WIDTH // 2))
            vias.paint("via3", Rect(column - VIA3 // 2, y - VIA3 // 2, column + VIA3 // 2, y + VIA3 // 2))
            vias.paint("via4", Rect(bar.cx - VIA4 // 2, y - VIA4 // 2, bar.cx + VIA4 // 2, y + VIA4 // 2))

        # ports at the top edge, on the bars and on a tab of the sheet; a sheet on the ring's net is tied
        # to the ring by its tab and keeps its port at the bottom
        tab = Rect(sheet.cx - half, sheet.y1 - SHEET_MARGIN, sheet.cx + half, self.height)
        out.paint("m3", tab)
        self.labels = [label for label in self.labels if label[0] not in columns]
        ends = [(net, bars[net], "metal5") for net in tops]
        if self.sheet_on_ring:
            self.ring_ties.append((tab.cx, "top"))
        else:
            ends.append((self.cap_bottom, tab, "metal3"))
        for net, rect, layer in ends:
            if net in self.cell.ports:
                self.labels.append((net, Rect(rect.x0, self.height - LABEL_LENGTH, rect.x1, self.height), layer))
        self.drawing.layers += out.layers + vias.layers

    def draw_guard(self):
        if not self.ring_ties:
            raise ValueError(f"guard ring: net {self.guard} reaches no edge of cell {self.cell.name}")
        out = _Drawing()
        vias = _Drawing()
        _guard(out, vias, Rect(EDGE, EDGE, self.width - EDGE, self.height - EDGE), self.ring_ties)
        self.drawing.layers += out.layers + vias.layers


def _mim_column(name, rect, side, columns, axis):
    """The trunk column nearest the middle of a mim plate that leaves room for its drop, on a tie the one
    nearer the cell's axis, so that mirrored units take mirrored columns."""
    margin = JOG_WIDTH // 2 if side == "up" else TRUNK_WIDTH // 2
    fitting = [c for c in columns if rect.x0 + margin <= c <= rect.x1 - margin]
    if not fitting:
        raise ValueError(f"mim unit {name}: its {'top' if side == 'up' else 'bottom'} plate spans no trunk column")
    return min(fitting, key=lambda c: (abs(c - rect.cx), abs(c - axis)))


def _mim_drop(out, vias, wire, y):
    """A metal3 tab from the bottom plate down to its track, or a metal4 lead from the top plate up to a via stack."""
    c = wire.column
    half = TRUNK_WIDTH // 2
    if wire.side == "down":
        out.paint("m3", Rect(c - half, y - TRUNK_END, c + half, wire.rect.y0 + OVERLAP))
    else:
        out.paint("m4", Rect(c - JOG_WIDTH // 2, wire.rect.y1 - OVERLAP, c + JOG_WIDTH // 2, y + JOG_WIDTH // 2))
        out.paint("m3", Rect(c - MIM_PAD, y - MIM_PAD, c + MIM_PAD, y + MIM_PAD))
        vias.paint("via3", Rect(c - VIA3 // 2, y - VIA3 // 2, c + VIA3 // 2, y + VIA3 // 2))
    vias.paint("via2", Rect(c - VIA2 // 2, y - VIA2 // 2, c + VIA2 // 2, y + VIA2 // 2))


def _ring(out, vias, box, diffusion, contact):
    """A tap ring whose outer edge is box, with li on top and contacts along each side."""
    w = RING_WIDTH
    sides = [Rect(box.x0, box.y0, box.x1, box.y0 + w), Rect(box.x0, box.y1 - w, box.x1, box.y1),
             Rect(box.x0, box.y0, box.x0 + w, box.y1), Rect(box.x1 - w, box.y0, box.x1, box.y1)]
    for side in sides:
        out.paint(diffusion, side)
    inset = (w - CONTACT) // 2
    for side in sides:
        out.paint("li", Rect(side.x0 + inset, side.y0 + inset, side.x1 - inset, side.y1 - inset))
    for k, side in enumerate(sides):
        if k < 2:
            strip = Rect(side.x0 + CONTACT_INSET, side.y0 + inset, side.x1 - CONTACT_INSET, side.y1 - inset)
        else:
            strip = Rect(side.x0 + inset, side.y0 + CONTACT_INSET, side.x1 - inset, side.y1 - CONTACT_INSET)
        if strip.width >= CONTACT and strip.height >= CONTACT:
            vias.paint(contact, strip)

    # ties at the lower corners, reached by the vss or vdda stubs
    for cx in (box.x0 + w // 2, box.x1 - w // 2):
        cy = box.y0 + w // 2
        out.paint("li", Rect(cx - w // 2, cy - w // 2, cx + w // 2, cy + w // 2))
        out.paint("m1", Rect(cx - 115, cy - 145, cx + 115, cy + 145))
        vias.paint("mcon", Rect(cx - 85, cy - 85, cx + 85, cy + 85))


def _guard(out, vias, box, ties):
    """A substrate tap ring whose outer edge is box, with li and metal1 closed over it.

    Ties are (x, edge) where a metal3 wire of the ring's net crosses the bottom or top side.
    """
    _ring(out, vias, box, "mvpsd", "mvpsc")
    w = RING_WIDTH
    sides = [Rect(box.x0, box.y0, box.x1, box.y0 + w), Rect(box.x0, box.y1 - w, box.x1, box.y1),
             Rect(box.x0, box.y0, box.x0 + w, box.y1), Rect(box.x1 - w, box.y0, box.x1, box.y1)]
    for side in sides:
        out.paint("m1", side)

    # mcon over the licon strips, so that no point of the ring is far from either
    inset = (w - CONTACT) // 2
    for k, side in enumerate(sides):
        if k < 2:
            strip = Rect(side.x0 + CONTACT_INSET, side.y0 + inset, side.x1 - CONTACT_INSET, side.y1 - inset)
        else:
            strip = Rect(side.x0 + inset, side.y0 + CONTACT_INSET, side.x1 - inset, side.y1 - CONTACT_INSET)
        vias.paint("mcon", strip)

    # via2 on the crossing wire, via1 beside it on the ring
    for x, edge in ties:
        y = box.y0 + w // 2 if edge == "bottom" else box.y1 - w // 2
        out.paint("m2", Rect(x - VIA2_PAD, y - TRACK_WIDTH // 2, x + TIE_OFFSET + VIA1_PAD, y + TRACK_WIDTH // 2))
        vias.paint("via2", Rect(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2))
        vias.paint("via1", Rect(x + TIE_OFFSET - VIA1 // 2, y - VIA1 // 2, x + TIE_OFFSET + VIA1 // 2, y + VIA1 // 2))


def _strip(out, vias, box, diffusion, contact):
    """A horizontal tap joined to both sides of its ring."""
    inset = (RING_WIDTH - CONTACT) // 2
    out.paint(diffusion, box)
    out.paint("li", Rect(box.x0 + inset, box.y0 + inset, box.x1 - inset, box.y1 - inset))
    strip = Rect(box.x0 + CONTACT_INSET, box.y0 + inset, box.x1 - CONTACT_INSET, box.y1 - inset)
    if strip.width >= CONTACT:
        vias.paint(contact, strip)


def _bridge(wells):
    """Wells, plus a fill wherever two of them face each other closer than WELL_BRIDGE."""
    out = list(wells)
    for i, a in enumerate(wells):
        for b in wells[i + 1:]:
            left, right = (a, b) if a.x0 <= b.x0 else (b, a)
            low, high = (a, b) if a.y0 <= b.y0 else (b, a)
            y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
            if y1 > y0 and 0 < right.x0 - left.x1 < WELL_BRIDGE:
                out.append(Rect(left.x1, y0, right.x0, y1))
            x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
            if x1 > x0 and 0 < high.y0 - low.y1 < WELL_BRIDGE:
                out.append(Rect(x0, low.y1, x1, high.y0))
    return out


def route(cell, floorplan, shapes):
    """Places and routes the cell; the result holds the outline (width, height) and what to draw."""
    check_floorplan(cell, floorplan)
    router = _Router(cell, floorplan, shapes)
    router.place_x()
    if router.caps is not None:
        router.place_caps_x()
    router.collect_pins()
    router.plan_trunks()
    router.pack_tracks()
    router.place_y()
    router.drawing = router.draw()
    if router.caps is not None:
        router.draw_caps()
    if router.guard is not None:
        router.draw_guard()
    return router


def magic_tcl(cell, floorplan, gds_path, generator, shapes=None):
    """The Magic script that draws the cell into gds_path, a path from the project root.

    The script runs from build/magic, so that Magic leaves nothing in the
    project root. Without shapes, the generator is probed first.
    """
    return tcl_script(routed(cell, floorplan, shapes), gds_path, generator)


def routed(cell, floorplan, shapes=None):
    """The cell placed and routed; without shapes, the generator is probed first."""
    if shapes is None:
        check_floorplan(cell, floorplan)
        shapes = device_shapes(cell.devices)
    return route(cell, floorplan, shapes)


def script_head(name, generator):
    """First lines of a layout script: its generator, and a stop unless it runs from build/magic."""
    return [f"# {name} layout, written by {generator}",
            'if {[file tail [pwd]] ne "magic"} {',
            '    puts stderr "run this script from build/magic"',
            "    exit 1",
            "}",
            "set root [file normalize ../..]",
            "drc off"]


def tcl_script(router, gds_path, generator):
    cell = router.cell
    lines = script_head(cell.name, generator) + [f"load {cell.name}", "box values 0 0 0 0", ""]

    # devices
    for item in router.placed:
        model, params = generator_params(item.device)
        ll = item.shape.bbox.moved(item.x, item.y)
        lines.append(f"box values {_um(ll.x0)} {_um(ll.y0)} {_um(ll.x0)} {_um(ll.y0)}")
        lines += _gencell_lines(model, params, item.device.name)
        if item.flipped:
            lines += [f"select cell {item.device.name}", "sideways", "select clear"]
    lines.append("")

    # wells, rings and wiring
    for layer, rect in router.drawing.layers:
        lines.append(f"box values {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
        lines.append(f"paint {layer}")
    lines.append("")

    # ports
    for net, rect, layer in router.labels:
        lines.append(f"box values {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
        lines.append(f"label {net} c {layer}")
        lines.append(f"port make {cell.ports.index(net) + 1}")
    lines.append("")

    lines += [f"gds write [file join $root {gds_path}]", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def write_layout(cell, floorplan, gds_path, generator, script_path, root="."):
    """Writes the script, runs Magic from build/magic and checks the GDS; returns the outline in um."""
    root = Path(root)
    work = root / "build" / "magic"
    work.mkdir(parents=True, exist_ok=True)
    check_floorplan(cell, floorplan)
    router = route(cell, floorplan, device_shapes(cell.devices, work))
    Path(script_path).parent.mkdir(parents=True, exist_ok=True)
    Path(script_path).write_text(tcl_script(router, gds_path, generator))
    run_script(script_path, gds_path, cell.name, root)
    return router.width / 1000, router.height / 1000


def run_script(script_path, gds_path, top, root="."):
    """Runs a layout script from build/magic and checks that its GDS holds the top cell whole."""
    root = Path(root)
    work = root / "build" / "magic"
    work.mkdir(parents=True, exist_ok=True)
    gds = root / gds_path
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    run_magic(script_path, work, work / f"{top}.log")
    if not gds.is_file():
        raise RuntimeError(f"magic wrote no {gds}")
    structures = gds_structures(gds)
    if top not in structures:
        raise RuntimeError(f"{gds} holds no top cell {top}")
    empty = sorted(name for name, count in structures.items() if count == 0)
    if empty:
        raise RuntimeError(f"{gds}: cells without shapes: {' '.join(empty)}")


def gds_structures(path):
    """Structure names of a GDS file with the number of elements in each; fails on a broken file."""
    data = Path(path).read_bytes()
    structures = {}
    name = None
    position = 0
    kinds = []
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        kind = data[position + 2]
        if length < 4 or length % 2 or position + length > len(data):
            raise RuntimeError(f"{path}: broken record at byte {position}")
        kinds.append(kind)
        body = data[position + 4:position + length]
        if kind == 0x06:
            name = body.rstrip(b"\0").decode()
            structures[name] = 0
        elif kind in (0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D) and name is not None:
            structures[name] += 1
        elif kind == 0x07:
            name = None
        position += length
        if kind == 0x04:
            break
    if not kinds or kinds[0] != 0x00 or kinds[-1] != 0x04:
        raise RuntimeError(f"{path}: not a complete GDS library")
    return structures
