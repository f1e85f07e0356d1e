"""Small GDS cases for tests/test_ring_check.py, written into a folder (this one by default).

Each case is a 12 um by 9 um p-tap ring with li1, met1 and contacts around an nfet gate and a
high-resistance poly resistor, or a copy of it with one fault. The tests write the files
here before they run, and the files are not committed.
"""

import sys
from pathlib import Path

import klayout.db as db

LIBRARY = "written by tests/cases/ring/make_cases.py"
CELL = "current_comparator"

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly.res": (66, 13),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met3": (70, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# tap bars of the ring in nm, and the 5 nm cut of the gap case in the bottom one
SIDES = {
    "bottom": (0, 0, 12000, 600),
    "top": (0, 8400, 12000, 9000),
    "left": (0, 0, 600, 9000),
    "right": (11400, 0, 12000, 9000),
}
CUT = (6000, 6005)
CONTACT = 170


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))


def bars(layout, cell, layer, grow, sides, gap=False):
    for side in sides:
        x1, y1, x2, y2 = SIDES[side]
        x1, y1, x2, y2 = x1 - grow, y1 - grow, x2 + grow, y2 + grow
        if gap and side == "bottom":
            box(layout, cell, layer, x1, y1, CUT[0], y2)
            box(layout, cell, layer, CUT[1], y1, x2, y2)
        else:
            box(layout, cell, layer, x1, y1, x2, y2)


def contacts(layout, cell, layer, sides):
    spots = {
        "bottom": [(x, 300) for x in range(1000, 12000, 2000)],
        "top": [(x, 8700) for x in range(1000, 12000, 2000)],
        "left": [(300, y) for y in range(1000, 8000, 2000)],
        "right": [(11700, y) for y in range(1000, 8000, 2000)],
    }
    half = CONTACT // 2
    for side in sides:
        for x, y in spots[side]:
            box(layout, cell, layer, x - half, y - half, x + half, y + half)


def comparator(layout, sides=tuple(SIDES), gap=False, met1=True, mcon_sides=tuple(SIDES),
               outside=False):
    cell = layout.create_cell(CELL)

    # ring
    bars(layout, cell, "tap", 0, sides, gap)
    bars(layout, cell, "psdm", 125, sides)
    bars(layout, cell, "li1", -100, sides, gap)
    if met1:
        bars(layout, cell, "met1", -100, sides, gap)
    contacts(layout, cell, "licon1", sides)
    contacts(layout, cell, "mcon", [side for side in mcon_sides if side in sides])

    # nfet
    box(layout, cell, "diff", 2000, 2000, 4000, 4000)
    box(layout, cell, "nsdm", 1875, 1875, 4125, 4125)
    box(layout, cell, "poly", 2850, 1700, 3150, 4300)

    # resistor
    box(layout, cell, "poly", 6000, 2000, 6350, 7000)
    box(layout, cell, "poly.res", 6000, 3000, 6350, 6000)
    box(layout, cell, "rpm", 5800, 2700, 6550, 6300)

    # capacitor beside the ring
    if outside:
        box(layout, cell, "met3", 13800, 1800, 18200, 6200)
        box(layout, cell, "capm", 14000, 2000, 18000, 6000)
    return cell


def hierarchy(layout):
    inner = comparator(layout)
    top = layout.create_cell("asdm1")
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Trans.R90, 30000, 0)))
    box(layout, top, "met1", 0, 10000, 30000, 10500)


CASES = {
    "good": comparator,
    "gap": lambda layout: comparator(layout, gap=True),
    "outside": lambda layout: comparator(layout, outside=True),
    "no_ring": lambda layout: comparator(layout, sides=("bottom", "top")),
    "no_met1": lambda layout: comparator(layout, met1=False),
    "no_mcon_side": lambda layout: comparator(layout, mcon_sides=("bottom", "top", "left")),
    "hierarchy": hierarchy,
}


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = LIBRARY
    options.gds2_write_timestamps = False
    for name, build in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        build(layout)
        layout.write(str(folder / f"{name}.gds"), options)

    # text under a GDS name
    (folder / "garbled.gds").write_text(f"not GDS, {LIBRARY}\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
