"""The floorplan of a cell, and the check that it places every device once."""

from dataclasses import dataclass

from .arrays import _one
from .caps import CapArray, _check_caps
from .geometry import ROUTED_KINDS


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

    Each inner net in probes gets a plain label on its first track, so that the project's own extraction
    names it as the schematic does, and a testbench can reach it.
    """

    bands: list
    caps: CapArray = None
    guard: str = None
    symmetric: bool = False
    quiet: tuple = ()
    rails: tuple = ()
    twins: tuple = ()
    probes: tuple = ()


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
    nets = {net for device in cell.devices for net in device.nets.values()}
    for net in floorplan.probes:
        if net not in nets or net in cell.ports:
            raise ValueError(f"floorplan: probe {net} is not an inner net of cell {cell.name}")
    missing = [name for name in devices if name not in seen]
    if missing:
        raise ValueError(f"floorplan: devices not placed: {' '.join(missing)}")
