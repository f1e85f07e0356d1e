"""asdm1: the five cells joined into the modulator."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import bench, theory, wiring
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


# idle frequency of the whole at every corner and temperature

def forward_sources(loads, load_ff, wiring_farads):
    """bias_reference on the bias pins and vref, the converter's bias pin as a diode, and
    level_down on the dac drivers with the decimator's load on its outputs."""
    lines = ["xb vdda 0 ibv ibg ibc vref bias_reference"]
    lines += bench.bias_loads({"ibv": loads["ibv"]})
    lines += ["vddd vddd 0 {vddd}", "xl vddd 0 drvp drvn pwm pwm_b level_down",
              f"cpwm pwm 0 {load_ff:g}f", f"cpwmb pwm_b 0 {load_ff:g}f"]
    return lines + wiring.capacitors(wiring_farads)


def forward_netlists(cells, scopes):
    """The four cells of the forward path, each with its junctions and its own nets' wiring."""
    return [cells[cell].spice("arrhythmic_sizer", junctions=True,
                              wiring=wiring.inner(scopes, instance))
            for instance, cell in (("xg", "gmc_integrator"), ("xc", "current_comparator"),
                                   ("xb", "bias_reference"), ("xl", "level_down"))]


# top nets of the forward deck; the summing nodes are driven there, so theirs is left out
FORWARD_NETS = current_comparator.FORWARD_NETS + ("ibv", "pwm", "pwm_b")


def predict(tables, integrator, comparator, bias, cells, scopes, folder, load_ff,
            temperatures=current_comparator.TEMPERATURES, workers=2):
    """Idle frequency of asdm1 at every corner and temperature.

    The forward path of current_comparator.size is run again with bias_reference feeding the
    bias pins and vref, and level_down on the dac drivers; the dac current is the point's own
    vref over r_dac and the hysteresis follows the comparator's bias current at the point.
    """
    folder = Path(folder)
    sizes = comparator.sizes
    outputs = {(p.corner, p.temp): p for p in bias.points}
    netlists = forward_netlists(cells, scopes)
    sources = forward_sources(bias.loads, load_ff, wiring.top(scopes, FORWARD_NETS))

    def one(job):
        name, temp = job
        table = tables[name]
        point_bias = outputs[(name, float(temp))]
        vref = point_bias.vref_v
        unit = 1e-6 * point_bias.outputs_ua["ibc"]
        integrator_point = integrator.points[name]
        capacitance, idac = current_comparator.slope_terms(table, sizes, integrator_point, vref,
                                                           temp)
        header = current_comparator.point_header(table.corner, temp)
        values = dict(table.corner.params)
        deck_sources = [line.replace("{vddd}", f"{values['vddd']:g}") for line in sources]
        period = 1 / current_comparator.DESIGN_HZ
        for turn in range(2):
            delays = current_comparator.characterise_point(
                header, netlists, table.corner.vdd, vref, integrator_point.nodes["sum"],
                idac / capacitance, folder / f"{name}_{temp:g}_{turn}", period,
                sources=deck_sources)
            point = current_comparator.loop_point(table, sizes, integrator_point, vref, temp,
                                                  delays, unit)
            period = 1 / point.fc

        # the charge that the dac's switches move and the delay that its edges see, at the
        # corner's own temperature
        if temp == table.corner.temp:
            arguments = (header, netlists, table.corner.vdd, vref, integrator_point.nodes["sum"],
                         idac / capacitance)
            point.switched = current_comparator.switched_capacitance(
                *arguments, folder / f"{name}_{temp:g}_switched", period, sources=deck_sources)
            point.incremental = current_comparator.incremental_delay(
                *arguments, folder / f"{name}_{temp:g}_incremental", period, sources=deck_sources)
        return point

    jobs = [(name, float(temp)) for name in tables for temp in temperatures]
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, jobs))


def predictions(points):
    result = {}
    for point in points:
        result.setdefault(point.corner, {})[f"{point.temp:g}"] = point.summary()
    return result


# tone figures at each corner's own temperature

def tone_terms(point, converter_hd3_dbc, noise_v_rthz, full_scale_v, band_hz,
               modulation=bench.TONE_FRACTION):
    """The terms of a tone's SNDR at one point: noise power in units of full scale squared,
    and the converter's and the loop's own third harmonics over the tone."""
    sharing = point.switched / point.capacitance
    return {"noise_fs2": noise_v_rthz ** 2 * band_hz / full_scale_v ** 2,
            "converter_hd3": 10 ** (converter_hd3_dbc / 20),
            "loop_hd3": theory.sharing_hd3(sharing, point.incremental, point.fc, modulation)}


def tone_figures(terms, skew=0.0, fc=None, modulation=bench.TONE_FRACTION):
    """Predicted SNDR and SFDR from a point's terms, with the HD2 of a skew at fc."""
    second = [theory.skew_hd2(skew, fc, modulation)] if skew else []
    return theory.tone_figures(modulation, terms["noise_fs2"],
                               {2: second, 3: [terms["converter_hd3"], terms["loop_hd3"]]})
