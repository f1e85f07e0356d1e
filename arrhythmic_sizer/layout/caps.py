"""MIM capacitor arrays, a grid of matched units above the routed block."""

import math
from dataclasses import dataclass

from ..circuit import fmt
from .arrays import _one, common_centroid
from .geometry import (BAR_GAP, CAP_ALLOWANCE_UM, CAP_COLUMN_GAP, CAP_ROW_GAP, CAP_SIDE_MAX_UM, STRAP_WIDTH, VIA4,
                       VIA4_SURROUND)


@dataclass
class CapArray:
    """Matched MIM units in a grid above the routed block; rows bottom first, None for an empty slot."""

    name: str
    rows: list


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


def estimated_cap_width(cell, caps):
    """Width in um of a cap array with its bars, near enough to size the block under it."""
    devices = {d.name: d for d in cell.devices}
    side = max(devices[n].w for row in caps.rows for n in row if n is not None)
    pitch = side + CAP_ALLOWANCE_UM[0] + CAP_COLUMN_GAP / 1000
    bars = 2 * (STRAP_WIDTH + BAR_GAP) + VIA4_SURROUND + VIA4
    return len(caps.rows[0]) * pitch - CAP_COLUMN_GAP / 1000 + bars / 1000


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
