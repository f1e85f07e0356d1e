"""Floorplans of the cells, one function for each, named after the cell."""

from .circuit import Cell
from .layout import Floorplan, array, array_rows, estimated_height, remaining, stack, unit_groups


def vi_converter(cell: Cell) -> Floorplan:
    """Arrays and their dummies; the dummies are added to the cell, so write its netlist after this."""
    def matched(name, pattern, least=2):
        units = unit_groups(cell, pattern)
        return array(cell, name, units, array_rows(cell, units, least))

    mirrors = matched("mirror", r"mt\w+|mb0")
    pair = matched("pair", r"m[1-4]")
    degeneration = matched("degeneration", r"r\d+", least=1)
    sources = matched("sources", r"mp\d+|mq\d+")
    arrays = [mirrors, pair, degeneration, sources]

    # unmatched devices fill the height beside the arrays
    nfets = remaining(cell, arrays, "nfet")
    pfets = remaining(cell, arrays, "pfet")
    bands = [[mirrors], [pair, degeneration], [sources]]
    if nfets:
        bands[0].append(stack(cell, "nmos", nfets, height_um=estimated_height(cell, mirrors)))
    if pfets:
        bands[2].append(stack(cell, "pmos", pfets, height_um=estimated_height(cell, sources)))
    return Floorplan(bands)
