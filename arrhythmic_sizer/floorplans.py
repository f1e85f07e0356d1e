"""Floorplans of the cells, one function for each, named after the cell."""

import re

from .circuit import Cell
from .layout.arrays import (Group, add_dummies, array, array_rows, estimated_array_width, estimated_height,
                            estimated_width, fitting_rows, mirror, remaining, stack, unit_groups)
from .layout.caps import cap_array, estimated_cap_width
from .layout.floorplan import Floorplan

# the comparator's signal nets keep other trunks off their sides; supplies and bias lines run at the edges
COMPARATOR_SIGNALS = ("inp", "inn", "yp", "yn", "zp", "zn", "dp", "dn", "ep", "en", "drvp", "drvn")
COMPARATOR_RAILS = ("vss", "vdda", "ibias", "vbp", "vbn")


def matched(cell, name, pattern, least=2):
    """A common-centroid array of the units whose prefix matches pattern, at its squarest."""
    units = unit_groups(cell, pattern)
    return array(cell, name, units, array_rows(cell, units, least))


def vi_converter(cell: Cell) -> Floorplan:
    """Arrays and their dummies; the dummies are added to the cell, so write its netlist after this."""
    mirrors = matched(cell, "mirror", r"mt\w+|mb0")
    pair = matched(cell, "pair", r"m[1-4]")
    degeneration = matched(cell, "degeneration", r"r\d+", least=1)
    sources = matched(cell, "sources", r"mp\d+|mq\d+")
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


def current_comparator(cell: Cell) -> Floorplan:
    """The two channels as mirror images about the cell's axis, with the dac and its reference above them.

    Gates are reached from above and drains from below, so each stage sits in the band below the stage
    that drives it and most signal nets stay within one channel: the loads, buffers and drivers at the
    bottom next to the ports, then the starved stage, the latch with the followers, and the input inverters
    with the feedback gates. The hysteresis mirror with the bias, the reference amplifier, the dac's cascodes
    between its steering switches, its source, its sinks and the resistor chains follow upwards, and a guard
    ring on vss closes around the cell. The dummies are added to the cell, so write its netlist after this.
    """
    chains = unit_groups(cell, r"rr|rkp|rkn|rc")
    width = estimated_array_width(cell, chains, 1)

    def fitted(name, pattern):
        units = unit_groups(cell, pattern)
        return array(cell, name, units, fitting_rows(cell, units, width, least=1))

    def centred(name, pattern, inner=()):
        units = sorted(unit_groups(cell, pattern), key=lambda u: u[0].rsplit("_", 1)[0] not in inner)
        return array(cell, name, units, 1, mirrored=True)

    # the input arrays stay in one row, because a second row leaves too few trunk columns in their rings
    inputs = centred("inputs", r"mia[pn]")
    inverters = centred("inverters", r"mib[pn]")
    hysteresis = centred("mirror", r"mbi|mh[pn]|mbc", inner=("mhp", "mhn"))
    cascodes = centred("cascodes", r"mc[sd]")
    dac = [fitted("source", r"mds|mpd"), fitted("sinks", r"mr|mk[pn]"), array(cell, "chains", chains, 1)]

    # p channel from the left edge inwards, the n channel as its mirror image
    channel_p = []

    def mirrored(*stacks, middle=()):
        left = [Group(f"{name}_p", [devices]) for name, devices in stacks]
        channel_p.extend(left)
        return left + list(middle) + [mirror(group, group.name[:-1] + "n", twin) for group in reversed(left)]

    # the feedback nfets keep a ring of their own, since their hvi leaves notches beside taller devices
    bands = [mirrored(("load", ["clp_0"]), ("pdrive", ["mdbp", "mebp", "mxpp"]),
                      ("ndrive", ["mdap", "meap", "mxnp"])),
             mirrored(("pstarve", ["mspp", "mwpp"]), ("nstarve", ["mwnp", "msnp"])),
             mirrored(("platch", ["mfpp", "mlap", "mlbp"]), ("nlatch", ["mfnp", "mlcp", "mldp"])),
             mirrored(("nfeedback", ["mtnp"]), middle=[inputs]),
             mirrored(("pfeedback", ["mtpp"]), middle=[inverters])]

    # the steering switches flank the output cascodes, because the dac node moves with the summing node that
    # it feeds and its capacitance then puts a third harmonic into the loop
    steering = mirrored(("steer", ["mswp"]), middle=[cascodes])

    # bias nfets split either side of the mirror, the reference amplifier's pfets in a band of their own
    devices = {d.name: d for d in cell.devices}
    placed = [group for band in bands + [steering] for group in band] + [hysteresis] + dac
    sides = ([], [])
    for name in sorted(remaining(cell, placed, "nfet"), key=lambda n: -estimated_width(devices[n])):
        min(sides, key=lambda names: sum(estimated_width(devices[n]) for n in names)).append(name)
    bias = [Group(f"bias_{k}", [names]) for k, names in enumerate(sides) if names]
    bands.append(bias[:1] + [hysteresis] + bias[1:])
    pfets = remaining(cell, placed, "pfet")
    if pfets:
        bands.append([Group("reference", [pfets])])
    bands += [steering] + [[group] for group in dac]

    # nets on twin terminals of the two channels are routed as mirror images
    twins = set()
    for group in channel_p:
        for name in group.rows[0]:
            for terminal, net in devices[name].nets.items():
                other = devices[twin(name)].nets[terminal]
                if net != other:
                    twins.add(tuple(sorted((net, other))))
    return Floorplan(bands, guard="vss", symmetric=True, quiet=COMPARATOR_SIGNALS, rails=COMPARATOR_RAILS,
                     twins=tuple(sorted(twins)))


def bias_reference(cell: Cell) -> Floorplan:
    """The core's nfets beside the resistor chain, below the pmos mirror, each matched set a common-centroid array.

    The vref diode and the start-up devices fill the bands beside the arrays. The dummies are added to the cell,
    so write its netlist after this.
    """
    core = matched(cell, "core", r"mn|mk")
    chain = matched(cell, "chain", r"rs", least=1)
    mirror_array = matched(cell, "mirror", r"mp[dn]|mo[vgcr]")
    arrays = [core, chain, mirror_array]
    bands = [[core, chain], [mirror_array]]
    nfets = remaining(cell, arrays, "nfet")
    pfets = remaining(cell, arrays, "pfet")
    if nfets:
        bands[0].append(stack(cell, "nmos", nfets, height_um=estimated_height(cell, core)))
    if pfets:
        bands[1].append(stack(cell, "pmos", pfets, height_um=estimated_height(cell, mirror_array)))

    # the forced start-up bench holds the core's gates
    return Floorplan(bands, probes=("vbp", "vbn"))


def level_down(cell: Cell) -> Floorplan:
    """The two stages in one row as mirror images, pwm's on the left, with a dummy at each end.

    The dummies are added to the cell, so write its netlist after this.
    """
    rows = add_dummies(cell, [["mup_0", "mdn_0", "mdb_0", "mub_0"]], "stages")
    flipped = frozenset(rows[0][(len(rows[0]) + 1) // 2:])
    return Floorplan([[Group("stages", rows, flipped)]])


def twin(name):
    """The n channel's device of a p channel's device: the p before its unit number becomes n."""
    return re.sub(r"p(?=(_\d+)?$)", "n", name)
