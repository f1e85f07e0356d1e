"""asdm1: the five cells joined into the modulator."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import bench, spice, theory, wiring
from ..ports import CELL_PORTS
from . import bias_reference, current_comparator, gmc_integrator, vi_converter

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


# input-referred noise of the front end at every corner

NOISE_TOLERANCE_PCT = 10.0

# the dac's sinks and their resistors stay on their summing nodes; every other device of
# the comparator and of bias_reference reaches the nodes through the steered current alone
SINKS = ("mkp", "mkn", "rkp", "rkn")

# nets of the noise run whose operating point is checked
NOISE_PROBES = ("sump", "sumn", "drvp", "drvn")


class NoiseError(ValueError):
    pass


def instance_line(instance, renamed):
    """An instance of asdm1 with some of its top nets renamed."""
    for name, cell, pairs in connections():
        if name == instance:
            return " ".join([instance] + [renamed.get(net, net) for _, net in pairs] + [cell])
    raise ValueError(f"asdm1 has no instance {instance}")


def noise_sources(sink):
    """bias_reference and current_comparator on the noise run, as asdm1 joins them.

    The comparator's inputs are fed apart from the integrator's held outputs: one with
    twice its sink's current and the other with none, so that the latch and the drivers
    rest in one state and the dac steers its source into sumn.
    """
    return [instance_line("xb", {"vss": "0"}),
            instance_line("xc", {"vss": "0", "outp": "cip", "outn": "cin"}),
            f"icp 0 cip {2 * sink:.4g}"]


def device_of(name):
    """Instance and device of a name in a noise record, such as m.xc.xmds_0.model."""
    parts = name.split(".")
    if len(parts) < 3 or not parts[2].startswith("x"):
        raise NoiseError(f"the noise record's device {name} is not in an instance")
    return parts[1], parts[2][1:]


def steered(name):
    instance, device = device_of(name)
    return instance == "xb" or (instance == "xc" and not device.startswith(SINKS))


def simulated_noise(record, band):
    """Band-averaged input-referred density (V^2/Hz) of a noise record, and the share of each
    group of devices.

    The dac's source is steered from node to node at the idle frequency, which chops its
    flicker and that of the reference behind it out of the band, while a static .noise
    cannot chop. Every steered device is therefore counted at its white floor, its density
    less the flicker part that ngspice gives apart. The floor is counted whole, although
    the reference's path to the source falls to a tenth by the idle frequency, around
    which the chopping takes the band's noise from, so the figure is an upper bound.
    """
    cells = {instance: cell for instance, cell, _ in INSTANCES}
    white = {name for name in record.densities if steered(name)}
    groups = {}
    for name in record.densities:
        instance, device = device_of(name)
        label = f"{cells.get(instance, instance)} {device.rstrip('0123456789').rstrip('_')}"
        groups.setdefault(label, []).append(name)

    def average(names=None):
        density = record.referred(names, white)
        return gmc_integrator.band_average(record.frequency, density,
                                           gmc_integrator.NOISE_LOW_HZ, band)

    return average(), {label: average(names) for label, names in groups.items()}


def bias_point(bias, corner):
    """bias_reference's outputs on the schematic at the corner's own temperature."""
    for point in bias.points:
        if point.corner == corner.name and point.temp == corner.temp:
            return point
    raise NoiseError(f"bias_reference has no point at {corner.name}, {corner.temp:g} C")


def noise_estimate(table, converter, integrator, comparator, bias, vin_cm, band):
    """The tool's band-averaged input-referred density (V^2/Hz) of the front end, and the
    share of each source, with the bias currents and vref that bias_reference gives."""
    name = table.corner.name
    outputs = bias_point(bias, table.corner)
    converter_point = vi_converter.operating_point(converter.sizes, table, vin_cm,
                                                   unit=1e-6 * outputs.outputs_ua["ibv"])
    sum_cm = converter_point.nodes["out"]
    vref = outputs.vref_v
    sources = gmc_integrator.noise_sources(integrator, converter_point, converter.sizes, table,
                                           vin_cm)
    sources += current_comparator.noise_sources(table, comparator.sizes, vref, sum_cm,
                                                1e-6 * outputs.outputs_ua["ibc"])
    to_dac = current_comparator.dac_current(table, comparator.sizes, vref, sum_cm) / vref
    sources += bias_reference.noise_sources(table, bias.sizes, bias.table_points[name], to_dac)
    total, shares = gmc_integrator.band_noise(sources, integrator.points[name],
                                              converter_point.g, band)

    # the bias outputs reach both sides of every cell alike
    shares.update({f"bias_reference {port}": 0.0 for port in bias_reference.OUTPUTS})
    return total, shares


def nanovolts(density):
    """A density (V^2/Hz) in nV/rtHz, negative for a negative share."""
    return math.copysign(1e9 * abs(density) ** 0.5, density)


def noise_error(estimate, simulated):
    """Departure of the estimate's density from the simulated one, in percent."""
    return 100 * ((estimate / simulated) ** 0.5 - 1)


def check_noise(figures, tolerance=NOISE_TOLERANCE_PCT):
    """An error naming the first corner whose estimate is off the .noise run by more than
    tolerance percent, or whose figures are missing."""
    for name, corner in figures.items():
        try:
            error = noise_error(corner["estimate_nv"] ** 2, corner["simulated_nv"] ** 2)
        except (KeyError, TypeError, ZeroDivisionError):
            raise NoiseError(f"the noise figures of {name} are incomplete") from None
        if not abs(error) <= tolerance:
            raise NoiseError(f"the front end's noise at {name} is {corner['estimate_nv']:.1f} "
                             f"nV/rtHz by the estimate and {corner['simulated_nv']:.1f} by "
                             f".noise, {error:+.1f}%, past {tolerance:g}%")


def noise(tables, converter, integrator, comparator, bias, cells, vin_cm, band, folder,
          workers=2):
    """Input-referred noise of the front end at every corner, in nV/rtHz: the estimate with
    its shares, and ngspice's .noise of vi_converter, gmc_integrator, current_comparator and
    bias_reference joined as in asdm1."""
    folder = Path(folder)
    netlists = [cells[cell].spice("arrhythmic_sizer")
                for cell in ("vi_converter", "gmc_integrator", "current_comparator",
                             "bias_reference")]

    def one(name):
        table = tables[name]
        corner = table.corner
        estimate, shares = noise_estimate(table, converter, integrator, comparator, bias,
                                          vin_cm, band)
        unit = 1e-6 * bias_point(bias, corner).outputs_ua["ibc"]
        sink = current_comparator.hysteresis_current(table, comparator.sizes,
                                                     integrator.points[name].nodes["out"], unit)
        record, probes = gmc_integrator.noise_run(
            spice.header(corner), netlists, vin_cm, corner.vdd, band, folder / name,
            sources=noise_sources(sink), title="asdm1 front end", probes=NOISE_PROBES)
        check_rest(name, probes, corner.vdd)
        simulated, groups = simulated_noise(record, band)
        return name, {"estimate_nv": nanovolts(estimate), "simulated_nv": nanovolts(simulated),
                      "error_pct": noise_error(estimate, simulated),
                      "shares_nv": {k: nanovolts(v) for k, v in shares.items()},
                      "simulated_shares_nv": {k: nanovolts(v) for k, v in groups.items()},
                      "sum_v": (probes["sump"] + probes["sumn"]) / 2}

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, tables))


def check_rest(name, probes, vdd):
    """The drivers at opposite rails, so that the dac steers its whole source to one node."""
    low, high = sorted((probes["drvp"], probes["drvn"]))
    if not (low < 0.1 * vdd and high > 0.9 * vdd):
        raise NoiseError(f"the noise run at {name} leaves the dac's drivers at {low:.3f} and "
                         f"{high:.3f} V, not at the rails")


# tone figures at each corner's own temperature

def tone_terms(point, converter_hd3_dbc, noise_v_rthz, full_scale_v, band_hz,
               modulation=bench.TONE_FRACTION):
    """The terms of a tone's SNDR at one point: noise power in units of full scale squared,
    and the converter's and the loop's own third harmonics over the tone.

    The loop's term takes the part of the dac's charge a period that is linear in the
    summing nodes' difference at the edges, measured in the forward path with its outputs
    held apart. The hand-over of the current between the two switches adds a part cubic in
    the input, of the other sign, which only a run of the whole loop shows, so the term
    stands above the loop's own third harmonic.
    """
    sharing = point.switched / point.capacitance
    return {"noise_fs2": noise_v_rthz ** 2 * band_hz / full_scale_v ** 2,
            "converter_hd3": 10 ** (converter_hd3_dbc / 20),
            "loop_hd3": theory.sharing_hd3(sharing, point.incremental, point.fc, modulation)}


def tone_figures(terms, skew=0.0, fc=None, modulation=bench.TONE_FRACTION):
    """Predicted SNDR and SFDR from a point's terms, with the HD2 of a skew at fc."""
    second = [theory.skew_hd2(skew, fc, modulation)] if skew else []
    return theory.tone_figures(modulation, terms["noise_fs2"],
                               {2: second, 3: [terms["converter_hd3"], terms["loop_hd3"]]})
