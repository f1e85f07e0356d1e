"""Device arrays: common-centroid patterns, dummies, and the rows and widths of groups."""

import math
import re
from dataclasses import dataclass

from .geometry import CAP_ALLOWANCE_UM, DEVICE_GAP, RES_PITCH_UM, ROW_ALLOWANCE_UM


@dataclass
class Group:
    """An array of devices of one kind inside its own guard ring; rows bottom first.

    The devices named in flipped are drawn as their mirror images.
    """

    name: str
    rows: list
    flipped: frozenset = frozenset()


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
