"""Magic Tcl layout of asdm1: the five cells in two rows, joined in channels around them.

Each cell comes as its router left it: an outline and the labels of its ports on its lower and upper
edges. The lower row is flipped, so that the ports that most cells keep on their lower edge face the
channel between the rows, and the ports on the far edges reach the outer channels across whatever room
a shorter cell leaves. Tracks run along the channels on metal4, and trunks on metal3 in the gaps between
cells join one channel to the next. Nothing is drawn over a cell except the ends of its own pins.
"""

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .cells import asdm1
from .layout.geometry import Rect
from .layout.magic import _um, script_head

GENERATOR = "arrhythmic_sizer"

# lengths are integer nanometres on the 5 nm grid
TRACK_WIDTH = 500
TRUNK_WIDTH = 400
MIN_TRACK = 1000
VIA_INSET = 40
VIA4 = 1180
VIA4_SURROUND = 120
M5_TRACK = 1200
CLEAR = 1000
CELL_GAP = 3000
LABEL_LENGTH = 600
SPACING = {"m3": 400, "m4": 400, "m5": 1600}

# The kit's tech LEF allows 6.8 mA/um on metal3 and metal4 at 90 C, so 2 um rails are far above the
# 1.2 mA that vdda and vss carry. Their trunks join the channels at the left end of each row.
RAILS = {"vdda": 2000, "vss": 2000, "vddd": 2000}

# The lower and the upper row, each cell with True where it is flipped upside down. level_down stays
# upright, so that its inputs face the comparator's drivers across the middle channel and its outputs
# the lower edge. gmc_integrator's MIM array lies at the far edge of its outline, at the lower edge of
# the top cell, while the comparator sits in the upper row beyond the middle channel.
ROWS = (
    (("xg", True), ("xb", True), ("xl", False)),
    (("xvi", False), ("xc", False)),
)

# the integrator's MIM units keep at least 40 um from the comparator's outline, with the middle channel
# and the integrator's own transistors between them
MIM_DISTANCE = 40000

# inner nets that the benches probe, labelled on their tracks without being ports
PROBES = ("drvp", "drvn", "sump", "sumn", "outp", "outn", "vref")

PIN_LAYERS = {"metal3": "m3", "metal5": "m5"}
LABEL_LAYERS = {"m3": "metal3", "m4": "metal4", "m5": "metal5"}


@dataclass(frozen=True)
class Outline:
    """A routed cell as the top cell sees it: outline and port labels in nm from its origin, and its MIM units."""

    cell: str
    width: int
    height: int
    ports: tuple
    mim: tuple = ()


def outline(router):
    mim = tuple(item.shape.bbox.moved(item.x, item.y) for item in router.placed if item.device.kind == "cap")
    return Outline(router.cell.name, router.width, router.height, tuple(router.labels), mim)


def outline_json(router, generator):
    shape = outline(router)
    data = {"written_by": generator, "cell": shape.cell, "width_nm": shape.width, "height_nm": shape.height,
            "ports": [{"net": net, "layer": layer, "rect": _corners(rect)} for net, rect, layer in shape.ports],
            "mim": [_corners(rect) for rect in shape.mim]}
    return json.dumps(data, indent=1) + "\n"


def _corners(rect):
    return [rect.x0, rect.y0, rect.x1, rect.y1]


def read_outline(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        return Outline(str(data["cell"]), int(data["width_nm"]), int(data["height_nm"]),
                       tuple((str(p["net"]), _rect(p["rect"]), str(p["layer"])) for p in data["ports"]),
                       tuple(_rect(r) for r in data["mim"]))
    except OSError as error:
        raise ValueError(f"{path}: unreadable ({error.strerror})") from None
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not an outline ({type(error).__name__}: {error})") from None


def _rect(values):
    x0, y0, x1, y1 = (int(v) for v in values)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty rectangle {values}")
    return Rect(x0, y0, x1, y1)


def read_outlines(folder):
    """The outline of every cell of asdm1 from folder/CELL.json."""
    outlines = {}
    for cell in asdm1.CELL_PORTS:
        shape = read_outline(Path(folder) / f"{cell}.json")
        if shape.cell != cell:
            raise ValueError(f"{folder}/{cell}.json holds the outline of {shape.cell}")
        outlines[cell] = shape
    return outlines


def check_outline(shape, ports):
    """One label for every port on an edge of the outline, on a metal that the top cell reaches."""
    names = [net for net, _, _ in shape.ports]
    for port in ports:
        if port not in names:
            raise ValueError(f"{shape.cell}: the outline has no label for port {port}")
        if names.count(port) > 1:
            raise ValueError(f"{shape.cell}: port {port} is labelled {names.count(port)} times")
    extra = sorted(set(names) - set(ports))
    if extra:
        raise ValueError(f"{shape.cell}: label {extra[0]} names no port of the cell")
    for net, rect, layer in shape.ports:
        if layer not in PIN_LAYERS:
            raise ValueError(f"{shape.cell}: port {net} is labelled on {layer}, which the top cell does not reach")
        if rect.x0 < 0 or rect.x1 > shape.width or rect.y0 < 0 or rect.y1 > shape.height:
            raise ValueError(f"{shape.cell}: port {net} lies outside the outline")
        if rect.y0 != 0 and rect.y1 != shape.height:
            raise ValueError(f"{shape.cell}: port {net} reaches neither the lower nor the upper edge")


# placement

@dataclass(eq=False)
class Placed:
    instance: str
    outline: Outline
    flipped: bool
    row: int
    x: int = 0
    y: int = 0

    @property
    def box(self):
        return Rect(self.x, self.y, self.x + self.outline.width, self.y + self.outline.height)

    def top(self, rect):
        """A rectangle of the cell in the top cell's coordinates."""
        if self.flipped:
            h = self.outline.height
            return Rect(self.x + rect.x0, self.y + h - rect.y1, self.x + rect.x1, self.y + h - rect.y0)
        return rect.moved(self.x, self.y)


@dataclass(eq=False)
class Pin:
    net: str
    owner: Placed
    local: Rect
    layer: str
    upward: bool

    @property
    def rect(self):
        return self.owner.top(self.local)

    @property
    def channel(self):
        return self.owner.row + 1 if self.upward else self.owner.row


@dataclass
class Trunk:
    net: str
    row: int
    gap: int
    width: int
    x: int = 0


@dataclass
class Item:
    """A vertical piece that meets a channel: a pin's stub or a trunk's end, entering from below or above."""

    net: str
    x0: int
    x1: int
    layer: str
    below: bool


@dataclass
class Track:
    net: str
    x0: int
    x1: int
    width: int
    line: int = 0
    y: int = 0


@dataclass
class Top:
    """The placed and routed top cell; shapes are (layer, Rect, net)."""

    placed: list
    nets: dict
    width: int = 0
    height: int = 0
    shapes: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    channels: list = field(default_factory=list)


def assemble(outlines, rows=ROWS):
    """Places the five cells in rows and routes asdm1's nets between them."""
    connections = asdm1.connections()
    nets = {}
    for instance, cell, pairs in connections:
        if cell not in outlines:
            raise ValueError(f"no outline of {cell} for {instance}")
        check_outline(outlines[cell], [port for port, _ in pairs])
        nets[instance] = dict(pairs)
    if len(rows) != 2:
        raise ValueError(f"the top cell is laid out in two rows, not {len(rows)}")
    listed = [instance for row in rows for instance, _ in row]
    for instance in nets:
        if listed.count(instance) != 1:
            raise ValueError(f"instance {instance} is placed {listed.count(instance)} times in the rows")
    unknown = sorted(set(listed) - set(nets))
    if unknown:
        raise ValueError(f"the rows place {unknown[0]}, which asdm1 does not instantiate")
    cells = {instance: cell for instance, cell, _ in connections}

    placed = [[Placed(instance, outlines[cells[instance]], flipped, r) for instance, flipped in row]
              for r, row in enumerate(rows)]
    pins = []
    for row in placed:
        for item in row:
            for port, rect, layer in item.outline.ports:
                upper = rect.y1 == item.outline.height
                pins.append(Pin(nets[item.instance][port], item, rect, PIN_LAYERS[layer], upper != item.flipped))

    # trunks, planned against the narrowest gaps, which then widen to hold them
    top = Top([item for row in placed for item in row], nets)
    channels = len(rows) + 1
    narrowest = [[CELL_GAP if 0 < g < len(row) else 0 for g in range(len(row) + 1)] for row in rows]
    trunks = _plan_trunks(pins, placed, narrowest)
    gaps = [list(row) for row in narrowest]
    for r, row in enumerate(gaps):
        for g in range(len(row)):
            held = [t.width for t in trunks if t.row == r and t.gap == g]
            if held:
                row[g] = max(row[g], 2 * CLEAR + sum(held) + SPACING["m3"] * (len(held) - 1))
    top.width = _place_x(placed, gaps)
    _place_trunks(trunks, placed, gaps, top.width)

    # tracks in each channel, then the rows between them
    items = _channel_items(pins, trunks, channels)
    lines = []
    for c in range(channels):
        top.tracks[c] = _tracks(c, items[c], top.width)
        lines.append(_pack(c, top.tracks[c], items[c]))
    y = 0
    for c in range(channels):
        widths = [max(t.width for t in top.tracks[c].values() if t.line == k) for k in range(lines[c])]
        if widths:
            centres = []
            position = y + CLEAR
            for width in widths:
                centres.append(position + width // 2)
                position += width + SPACING["m4"]
            end = position - SPACING["m4"] + CLEAR
            for track in top.tracks[c].values():
                track.y = centres[track.line]
        else:
            end = y + (CELL_GAP if 0 < c < channels - 1 else 0)
        top.channels.append((y, end))
        y = end
        if c < len(rows):
            height = max(item.outline.height for item in placed[c])
            for item in placed[c]:
                # the lower row against the middle channel from below, the upper one from above
                item.y = y + height - item.outline.height if c == 0 else y
            y += height
    top.height = y

    _draw(top, pins, trunks)
    _label(top, pins)
    check_shapes(top)
    check_mim_distance(top)
    return top


def _place_x(placed, gaps):
    """Cells left to right after each gap; returns the width of the widest row."""
    width = 0
    for row, row_gaps in zip(placed, gaps):
        x = 0
        for item, gap in zip(row, row_gaps):
            x += gap
            item.x = x
            x += item.outline.width
        width = max(width, x + row_gaps[-1])
    return width


def _gap_edges(row, gaps, width):
    """The left and right edges of each gap of a row."""
    edges = []
    x = 0
    for item, gap in zip(row, gaps):
        edges.append((x, x + gap))
        x = item.x + item.outline.width
    edges.append((x, max(width, x + gaps[-1])))
    return edges


def _plan_trunks(pins, placed, gaps):
    """A trunk in every row that a net crosses, in the gap that adds the least track length.

    Rails take the gap at the left end of each row.
    """
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)
    trunks = []
    width = _place_x(placed, gaps)
    for net in sorted(by_net):
        reached = sorted({pin.channel for pin in by_net[net]})
        for row in range(reached[0], reached[-1]):
            if net in RAILS:
                trunks.append(Trunk(net, row, 0, RAILS[net]))
                continue
            edges = _gap_edges(placed[row], gaps[row], width)
            spans = {c: [pin.rect.cx for pin in by_net[net] if pin.channel == c] for c in (row, row + 1)}

            def cost(gap):
                x = (edges[gap][0] + edges[gap][1]) // 2
                return sum(max(xs + [x]) - min(xs + [x]) for xs in spans.values() if xs), gap

            trunks.append(Trunk(net, row, min(range(len(edges)), key=cost), TRUNK_WIDTH))
    return trunks


def _place_trunks(trunks, placed, gaps, width):
    for row in range(len(placed)):
        edges = _gap_edges(placed[row], gaps[row], width)
        for gap, (x0, _) in enumerate(edges):
            x = x0 + CLEAR
            for trunk in [t for t in trunks if t.row == row and t.gap == gap]:
                trunk.x = x + trunk.width // 2
                x += trunk.width + SPACING["m3"]


def _channel_items(pins, trunks, channels):
    items = [[] for _ in range(channels)]
    for pin in pins:
        rect = pin.rect
        items[pin.channel].append(Item(pin.net, rect.x0, rect.x1, pin.layer, pin.upward))
    for trunk in trunks:
        half = trunk.width // 2
        for c, below in ((trunk.row, False), (trunk.row + 1, True)):
            items[c].append(Item(trunk.net, trunk.x - half, trunk.x + half, "m3", below))
    return items


def _exit(pins, port, channels):
    """The pin on which a port that is no rail leaves the top cell, the first that faces an outer channel."""
    for pin in pins:
        if pin.net == port and pin.channel in (0, channels - 1):
            return pin
    raise ValueError(f"port {port} faces no outer channel")


def _tracks(channel, items, width):
    """A track for every net with two ends in the channel, or a rail's across the whole width."""
    by_net = {}
    for item in items:
        by_net.setdefault(item.net, []).append(item)
    tracks = {}
    for net, ends in sorted(by_net.items()):
        if net in RAILS:
            tracks[net] = Track(net, 0, width, RAILS[net])
            continue
        if len(ends) < 2:
            if net not in asdm1.PORTS:
                raise ValueError(f"net {net} has a single end in channel {channel}")
            continue
        x0, x1 = min(e.x0 for e in ends), max(e.x1 for e in ends)
        if x1 - x0 < MIN_TRACK:
            middle = (x0 + x1) // 2
            x0, x1 = middle - MIN_TRACK // 2, middle + MIN_TRACK // 2
        wide = any(e.layer == "m5" for e in ends)
        tracks[net] = Track(net, x0, x1, M5_TRACK if wide else TRACK_WIDTH)
    return tracks


def _pack(channel, tracks, items):
    """Track lines bottom first by the left-edge rule, each net above every net whose pin or trunk
    comes up from below where its own comes down from above. Returns the number of lines."""
    below = {net: set() for net in tracks}
    for upper in items:
        if upper.below:
            continue
        for lower in items:
            if not lower.below or lower.net == upper.net or lower.layer != upper.layer:
                continue
            if lower.x1 + SPACING[lower.layer] <= upper.x0 or upper.x1 + SPACING[lower.layer] <= lower.x0:
                continue
            if upper.net not in tracks or lower.net not in tracks:
                raise ValueError(f"channel {channel}: {upper.net} and {lower.net} cross where one of them "
                                 "passes through")
            below[upper.net].add(lower.net)
    done = set()
    line = 0
    while len(done) < len(tracks):
        ready = sorted((t for t in tracks.values() if t.net not in done and below[t.net] <= done),
                       key=lambda t: (t.x0, t.net))
        if not ready:
            left = sorted(set(tracks) - done)
            raise ValueError(f"channel {channel}: the nets {' '.join(left)} must each lie above another")
        taken = []
        for track in ready:
            if all(track.x1 + SPACING["m4"] <= other.x0 or other.x1 + SPACING["m4"] <= track.x0 for other in taken):
                track.line = line
                taken.append(track)
        done |= {track.net for track in taken}
        line += 1
    return line


# drawing

def _via(layer, a, b):
    """A via over the crossing of two metal rectangles, inset so that both enclose it."""
    if layer == "via4":
        x, y = (max(a.x0, b.x0) + min(a.x1, b.x1)) // 2, (max(a.y0, b.y0) + min(a.y1, b.y1)) // 2
        return layer, Rect(x - VIA4 // 2, y - VIA4 // 2, x + VIA4 // 2, y + VIA4 // 2)
    return layer, Rect(max(a.x0, b.x0) + VIA_INSET, max(a.y0, b.y0) + VIA_INSET,
                       min(a.x1, b.x1) - VIA_INSET, min(a.y1, b.y1) - VIA_INSET)


def _reach(layer, track):
    """How far a vertical piece runs past its track's centre to enclose its via."""
    return VIA4 // 2 + VIA4_SURROUND if layer == "m5" else track.width // 2


def _draw(top, pins, trunks):
    for c, tracks in top.tracks.items():
        for track in tracks.values():
            top.shapes.append(("m4", Rect(track.x0, track.y - track.width // 2, track.x1,
                                          track.y + track.width // 2), track.net))

    # pins: stubs to their tracks, and a port's through its outer channel to the edge
    channels = len(top.tracks)
    exits = [_exit(pins, port, channels) for port in asdm1.PORTS if port not in RAILS]
    for pin in pins:
        rect = pin.rect
        track = top.tracks[pin.channel].get(pin.net)
        ends = []
        if track is not None:
            ends.append(track.y + _reach(pin.layer, track) if pin.upward else track.y - _reach(pin.layer, track))
        if pin in exits:
            ends.append(top.height if pin.upward else 0)
        if pin.upward:
            stub = Rect(rect.x0, rect.y0, rect.x1, max(ends))
        else:
            stub = Rect(rect.x0, min(ends), rect.x1, rect.y1)
        top.shapes.append((pin.layer, stub, pin.net))
        if track is not None:
            top.vias.append(_via("via4" if pin.layer == "m5" else "via3", stub, _track_rect(track)))

    # trunks between the tracks of two channels
    for trunk in trunks:
        lower, upper = top.tracks[trunk.row][trunk.net], top.tracks[trunk.row + 1][trunk.net]
        half = trunk.width // 2
        rect = Rect(trunk.x - half, lower.y - lower.width // 2, trunk.x + half, upper.y + upper.width // 2)
        top.shapes.append(("m3", rect, trunk.net))
        for track in (lower, upper):
            top.vias.append(_via("via3", rect, _track_rect(track)))


def _track_rect(track):
    return Rect(track.x0, track.y - track.width // 2, track.x1, track.y + track.width // 2)


def _label(top, pins):
    """Ports on metal at the edges of the top cell, and the probed nets on their tracks."""
    for index, port in enumerate(asdm1.PORTS, start=1):
        if port in RAILS:
            c = min(c for c, tracks in top.tracks.items() if port in tracks)
            track = top.tracks[c][port]
            rect = Rect(0, track.y - track.width // 2, LABEL_LENGTH, track.y + track.width // 2)
            top.labels.append((port, rect, "metal4", index))
            continue
        pin = _exit(pins, port, len(top.tracks))
        rect = pin.rect
        if pin.upward:
            edge = Rect(rect.x0, top.height - LABEL_LENGTH, rect.x1, top.height)
        else:
            edge = Rect(rect.x0, 0, rect.x1, LABEL_LENGTH)
        top.labels.append((port, edge, LABEL_LAYERS[pin.layer], index))
    for net in PROBES:
        reached = [c for c, tracks in top.tracks.items() if net in tracks]
        if not reached:
            raise ValueError(f"probed net {net} has no track")
        track = top.tracks[reached[0]][net]
        rect = Rect(track.x0, track.y - track.width // 2, min(track.x1, track.x0 + LABEL_LENGTH),
                    track.y + track.width // 2)
        top.labels.append((net, rect, "metal4", None))


# checks

def _distance(a, b):
    """The larger of the gaps along x and along y, 0 where the rectangles touch; never more than their distance."""
    return max(0, a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)


def _overlap(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def check_shapes(top):
    """Metal of two nets keeps its layer's spacing, and no metal enters a cell except over that cell's
    own pin of the same net and layer."""
    shapes = top.shapes
    for k, (layer, rect, net) in enumerate(shapes):
        for other_layer, other, other_net in shapes[k + 1:]:
            if layer == other_layer and net != other_net and _near(rect, other, SPACING[layer]):
                raise ValueError(f"{net} and {other_net} come closer than {SPACING[layer]} nm on {layer} "
                                 f"at ({rect.x0}, {rect.y0}) and ({other.x0}, {other.y0})")
    for layer, rect, net in shapes:
        for item in top.placed:
            box = item.box
            if not _overlap(rect, box):
                continue
            inside = Rect(max(rect.x0, box.x0), max(rect.y0, box.y0), min(rect.x1, box.x1), min(rect.y1, box.y1))
            own = [item.top(pin) for port, pin, pin_layer in item.outline.ports
                   if top.nets[item.instance][port] == net and PIN_LAYERS[pin_layer] == layer]
            if not any(_within(inside, pin) for pin in own):
                raise ValueError(f"{net} on {layer} enters {item.instance} at ({inside.x0}, {inside.y0})")


def _near(a, b, spacing):
    dx = max(0, a.x0 - b.x1, b.x0 - a.x1)
    dy = max(0, a.y0 - b.y1, b.y0 - a.y1)
    return dx < spacing and dy < spacing


def _within(inner, outer):
    return outer.x0 <= inner.x0 and inner.x1 <= outer.x1 and outer.y0 <= inner.y0 and inner.y1 <= outer.y1


def mim_distance(top):
    """The least distance in nm from the integrator's MIM units to the comparator's outline."""
    owners = [item for item in top.placed if item.outline.cell == "gmc_integrator"]
    units = [owner.top(unit) for owner in owners for unit in owner.outline.mim]
    if not units:
        raise ValueError("the integrator's outline lists no MIM units")
    return min(_distance(unit, item.box) for unit in units for item in top.placed
               if item.outline.cell == "current_comparator")


def check_mim_distance(top):
    gap = mim_distance(top)
    if gap < MIM_DISTANCE:
        raise ValueError(f"the integrator's MIM units lie {gap / 1000:g} um from the comparator, "
                         f"under the {MIM_DISTANCE / 1000:g} um kept")


# script

def magic_tcl(top, generator):
    lines = script_head("asdm1", generator) + [""]

    # The cells as their own scripts wrote them. Where a device cell of one name comes again in a
    # later file, Magic warns and keeps one, so two that differ under one name would fail asdm1's LVS.
    cells = sorted({item.outline.cell for item in top.placed})
    lines.append(f"foreach cell {{{' '.join(cells)}}} {{")
    lines += ["    set path [file join $root build/gds/$cell.gds]",
              "    if {![file exists $path]} {",
              '        puts stderr "no $path; build the cells first"',
              "        exit 1",
              "    }",
              "    gds read $path",
              "}",
              "load asdm1",
              "box values 0 0 0 0",
              ""]
    for item in top.placed:
        y = item.y + item.outline.height if item.flipped else item.y
        flip = " v" if item.flipped else ""
        lines += [f"getcell {item.outline.cell}{flip} child 0 0 parent {_um(item.x)} {_um(y)}",
                  f"identify {item.instance}",
                  "select clear"]
    lines.append("")

    # rails, tracks, trunks and stubs
    for layer, rect, _ in top.shapes:
        lines.append(f"box values {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
        lines.append(f"paint {layer}")
    for layer, rect in top.vias:
        lines.append(f"box values {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
        lines.append(f"paint {layer}")
    lines.append("")

    # ports, then the probed nets
    for net, rect, layer, index in top.labels:
        lines.append(f"box values {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
        lines.append(f"label {net} c {layer}")
        if index is not None:
            lines.append(f"port make {index}")
    lines.append("")

    lines += ["gds write [file join $root build/gds/asdm1.gds]", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def write_views(build, generator=GENERATOR):
    """asdm1's netlist and layout script from the outlines that the cells' routers left in build/sizing."""
    build = Path(build)
    top = assemble(read_outlines(build / "sizing" / "outlines"))
    netlist = build / "views" / "netlist" / "asdm1.spice"
    script = build / "views" / "layout" / "asdm1.tcl"
    for path in (netlist, script):
        path.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(asdm1.netlist(generator))
    script.write_text(magic_tcl(top, generator))
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.assembly",
                                     description="rewrite asdm1's views from the cells' saved outlines")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        top = write_views(args.build)
    except ValueError as error:
        raise SystemExit(f"assembly: {error}")
    print(f"asdm1: {top.width / 1000:g} x {top.height / 1000:g} um, "
          f"{top.width * top.height / 1e6:.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1:])
