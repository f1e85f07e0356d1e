"""Placement and routing of a cell: bands of groups, with shared channels between them."""

from dataclasses import dataclass, field

from .arrays import Group
from .floorplan import check_floorplan
from .generator import device_shapes, shape_key
from .geometry import (BAR_GAP, CAP_COLUMN_GAP, CAP_ROW_GAP, DEVICE_GAP, EDGE, GRID, GROUP_GAP, GUARD_CLEAR, HALF_GAP,
                       JOG_CLEAR, JOG_PITCH, JOG_WIDTH, LABEL_LENGTH, LINE_PITCH, MIM_CLEAR, MIM_PAD, MIN_CHANNEL,
                       MIN_STUB, OVERLAP, RING_CLEAR, RING_LAYERS, RING_WIDTH, ROW_CLEAR, SHEET_CLEAR, SHEET_MARGIN,
                       SPAN_GAP, STRAP_OFFSET, STRAP_WIDTH, STUB_WIDTH, TRACK_WIDTH, TRUNK_END, TRUNK_PITCH,
                       TRUNK_WIDTH, VIA1, VIA1_PAD, VIA2, VIA2_PAD, VIA3, VIA4, VIA4_SURROUND, WELL_BRIDGE,
                       WELL_SURROUND, Rect, Shape)
from .rings import _guard, _ring, _strip


def _snap(value):
    return int(round(value / GRID)) * GRID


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

        # probed inner nets, labelled at the start of their first track
        self.probe_labels = []
        for net in self.floorplan.probes:
            halves = sorted((h for h, name in self.line_of if name == net), key=self.order)
            if not halves:
                raise ValueError(f"probe {net} of cell {self.cell.name} has no track to label")
            line, x0, _ = self.line_of[(halves[0], net)]
            y = self.line_y[(halves[0], line)]
            self.probe_labels.append((net, Rect(x0, y - TRACK_WIDTH // 2, x0 + LABEL_LENGTH, y + TRACK_WIDTH // 2),
                                      "metal2"))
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


def routed(cell, floorplan, shapes=None):
    """The cell placed and routed; without shapes, the generator is probed first."""
    if shapes is None:
        check_floorplan(cell, floorplan)
        shapes = device_shapes(cell.devices)
    return route(cell, floorplan, shapes)
