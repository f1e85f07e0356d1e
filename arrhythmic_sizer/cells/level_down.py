"""Level-down stage of asdm1: two matched nmos push-pull stages on VDDD, driven by the DAC driver pair."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from .. import bench, spice
from ..circuit import Cell
from ..ports import CELL_PORTS

PORTS = CELL_PORTS["level_down"]

# the decimator's input load on each pin: the D input of sky130_fd_sc_hd__dfxtp_1, 1.678 fF in
# the kit's tt_025C_1v80 Liberty, and 100 um of met2 at 0.136 fF/um, the sky130hd platform's
# wire capacitance
FLIP_FLOP_FF = 1.678
WIRE_UM = 100.0
WIRE_FF_PER_UM = 0.136
LOAD_FF = round(FLIP_FLOP_FF + WIRE_UM * WIRE_FF_PER_UM, 1)

# the plan's skew and current budgets
SKEW_BUDGET_PS = 10.0
SUPPLY_BUDGET_UA = 40.0

# pull-up widths tried at every corner, in um
CANDIDATES = (2.5, 3.0, 3.5, 4.0, 4.5, 5.0)


@dataclass
class Sizes:
    # the pull-ups are source followers from VDDD, whose gate drive falls as the pin rises,
    # so they are wider than the pull-downs
    up_w: float = 3.5
    down_w: float = 2.0
    l: float = 0.5


def build(sizes: Sizes) -> Cell:
    s = sizes
    cell = Cell("level_down", list(PORTS))

    def nfet(name, d, g, src, w):
        cell.add(name, "nfet", {"d": d, "g": g, "s": src, "b": "vss"}, w=w, l=s.l)

    # pwm follows drvp: drvp's rising edge turns its pull-up on and drvn's falling edge its
    # pull-down off at the same crossing, and pwm_b is the mirror image
    nfet("mup_0", "vddd", "drvp", "pwm", s.up_w)
    nfet("mdn_0", "pwm", "drvn", "vss", s.down_w)
    nfet("mub_0", "vddd", "drvn", "pwm_b", s.up_w)
    nfet("mdb_0", "pwm_b", "drvp", "vss", s.down_w)
    return cell


def tolerances():
    return {"skew_ps": SKEW_BUDGET_PS, "iddd_ua": SUPPLY_BUDGET_UA, "load_ff": LOAD_FF}


class SizingError(ValueError):
    pass


def drivers_of(comparator_sizes):
    """The DAC driver and steering switch sizes that the bench copies from current_comparator."""
    s = comparator_sizes
    return {"n_w": s.driver_n_w, "p_w": s.driver_p_w, "l": s.gate_l, "steer_w": s.steer_w,
            "steer_l": s.steer_l}


def run_corner(corner, variants, drivers, folder, max_step=bench.LEVEL_MAX_STEP):
    """The level bench on the schematic of each variant at one corner; the figures of each."""
    header = spice.header(corner)
    cells = []
    for index, sizes in enumerate(variants):
        cell = build(sizes)
        cell.name = f"level_down_{index}"
        cells.append(cell.spice("arrhythmic_sizer", junctions=True).rstrip())
    deck = bench.level_deck(drivers, LOAD_FF, cells=[f"level_down_{k}" for k in range(len(variants))],
                            max_step=max_step)
    values = {"vdd": corner.vdd, **dict(corner.params)}
    spice.run(spice.on_schematic(deck, header, cells, values), folder, "level")
    return [bench.level_figures_from(folder, index) for index in range(len(variants))]


def size(tables, comparator_sizes, folder, workers=2):
    """The pull-up width that keeps pwm's rising and falling delays equal at every corner.

    Every candidate is run at every corner; the skew of each corner is interpolated in the
    width, and the width with the least worst skew is run once more for the predictions.
    """
    folder = Path(folder)
    drivers = drivers_of(comparator_sizes)
    base = Sizes()
    variants = [replace(base, up_w=w) for w in CANDIDATES]

    def corner_runs(name):
        return name, run_corner(tables[name].corner, variants, drivers, folder / "search" / name)

    with ThreadPoolExecutor(workers) as pool:
        runs = dict(pool.map(corner_runs, tables))
    skews = {name: [r["pwm_skew_ps"] for r in results] for name, results in runs.items()}
    fine = np.linspace(CANDIDATES[0], CANDIDATES[-1], 501)
    worst = np.max([np.abs(np.interp(fine, CANDIDATES, values)) for values in skews.values()],
                   axis=0)
    chosen = replace(base, up_w=round(float(fine[int(np.argmin(worst))]), 2))
    search = {"up_w": list(CANDIDATES), "pwm_skew_ps": skews}

    def final(name):
        return name, run_corner(tables[name].corner, [chosen], drivers, folder / "final" / name)[0]

    with ThreadPoolExecutor(workers) as pool:
        predicted = dict(pool.map(final, tables))
    design = Design(chosen, drivers, predicted, search)
    design.check()
    return design


@dataclass
class Design:
    sizes: Sizes
    drivers: dict
    predicted: dict
    search: dict

    def check(self):
        """pwm's skew within the budget at every corner on the schematic, or an error."""
        worst = max(self.predicted, key=lambda name: abs(self.predicted[name]["pwm_skew_ps"]))
        skew = self.predicted[worst]["pwm_skew_ps"]
        if abs(skew) > SKEW_BUDGET_PS:
            raise SizingError(f"level_down: pwm's skew of {skew:.1f} ps at {worst} is over the "
                              f"budget of {SKEW_BUDGET_PS:g} ps")

    def record(self):
        return {"sizes": asdict(self.sizes), "drivers": self.drivers, "load_ff": LOAD_FF,
                "load": {"flip_flop_ff": FLIP_FLOP_FF, "wire_um": WIRE_UM,
                         "wire_ff_per_um": WIRE_FF_PER_UM},
                "tolerances": tolerances(), "predicted": self.predicted, "search": self.search}
