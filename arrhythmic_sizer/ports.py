"""Ports of the five cells of asdm1, in the order of their subcircuits."""

CELL_PORTS = {
    "vi_converter": ["vdda", "vss", "inp", "inn", "outp", "outn", "ibias"],
    "gmc_integrator": ["vdda", "vss", "sump", "sumn", "outp", "outn", "ibias"],
    "current_comparator": ["vdda", "vss", "inp", "inn", "sump", "sumn", "drvp", "drvn", "ibias", "vref"],
    "bias_reference": ["vdda", "vss", "ibv", "ibg", "ibc", "vref"],
    "level_down": ["vddd", "vss", "drvp", "drvn", "pwm", "pwm_b"],
}
