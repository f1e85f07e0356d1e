"""Floorplans of the cells, one function for each, named after the cell."""

from .circuit import Cell
from .layout import (Floorplan, array, array_rows, cap_array, estimated_array_width, estimated_cap_width,
                     estimated_height, fitting_rows, remaining, stack, unit_groups)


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


def gmc_integrator(cell: Cell) -> Floorplan:
    """Loads, pair and mirror from the bottom up, capacitors on top.

    The dummies are added to the cell, so write its netlist after this.
    """
    caps = cap_array(cell, "caps", unit_groups(cell, r"c\d+"))
    units = {"loads": unit_groups(cell, r"mp\d+|mpr"), "pair": unit_groups(cell, r"m[12]"),
             "mirror": unit_groups(cell, r"m[tbr]")}

    # every array as wide as the capacitors or the widest array at its squarest, whichever is wider
    width = max([estimated_cap_width(cell, caps)]
                + [estimated_array_width(cell, u, array_rows(cell, u)) for u in units.values()])
    arrays = {name: array(cell, name, u, fitting_rows(cell, u, width)) for name, u in units.items()}

    # mirror on top, so that the summing nodes pass only quiet nets on their way up to the capacitors
    return Floorplan([[arrays["loads"]], [arrays["pair"]], [arrays["mirror"]]], caps)
