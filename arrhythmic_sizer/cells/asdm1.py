"""asdm1: the five cells joined into the modulator."""

from . import bias_reference, current_comparator, gmc_integrator, level_down, vi_converter

PORTS = ["vdda", "vddd", "vss", "inp", "inn", "pwm", "pwm_b"]

# instance, cell and the top net on each of the cell's ports; the dac feeds the summing nodes
# the other way round from the converter, which closes the loop with negative feedback
INSTANCES = (
    ("xvi", "vi_converter", {"outp": "sump", "outn": "sumn", "ibias": "ibv"}),
    ("xg", "gmc_integrator", {"ibias": "ibg"}),
    ("xc", "current_comparator", {"inp": "outp", "inn": "outn", "ibias": "ibc"}),
    ("xb", "bias_reference", {}),
    ("xl", "level_down", {}),
)

CELL_PORTS = {"vi_converter": vi_converter.PORTS, "gmc_integrator": gmc_integrator.PORTS,
              "current_comparator": current_comparator.PORTS,
              "bias_reference": bias_reference.PORTS, "level_down": level_down.PORTS}


def connections():
    """Instance, cell and the top net on each port of the cell, in the cell's port order."""
    result = []
    for instance, cell, renamed in INSTANCES:
        ports = CELL_PORTS[cell]
        unknown = set(renamed) - set(ports)
        if unknown:
            raise ValueError(f"{instance}: {cell} has no port {sorted(unknown)[0]}")
        result.append((instance, cell, [(port, renamed.get(port, port)) for port in ports]))
    return result


def inner_nets():
    """Nets of the top cell that are not its ports, in the order they first appear."""
    found = []
    for _, _, pairs in connections():
        for _, net in pairs:
            if net not in PORTS and net not in found:
                found.append(net)
    return found


def netlist(generator):
    lines = [f"* asdm1, written by {generator}", f".subckt asdm1 {' '.join(PORTS)}"]
    for instance, cell, pairs in connections():
        lines.append(f"{instance} {' '.join(net for _, net in pairs)} {cell}")
    lines.append(".ends asdm1")
    return "\n".join(lines) + "\n"
