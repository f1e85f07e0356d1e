"""Substrate tap ring around every device of a cell, checked on its GDS.

R-C extraction cannot see a guard ring, so the ring is checked on the layout. The named cell
is judged once, flattened in its own coordinates, whether it is the top cell or placed in
another, because every placement shares its contents.

A p-tap is tap & psdm outside nwell. The devices are the transistor gates (poly & diff), the
resistor bodies (poly & poly.res) and the MIM capacitors (capm, cap2m). The cell passes when:

- One polygon of the merged p-tap has holes, and every device lies in them. Inner rings
  around sub-arrays can be present beside it and are not counted.
- The li1 and the met1 over that polygon are closed around every device in the same way.
- Every point of the ring is within half of PITCH_UM of a licon1 and of an mcon. On a straight
  side this allows at most PITCH_UM between contacts, and it needs no walk along the ring.

The check runs under any Python with the klayout module and needs nothing else.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

PITCH_UM = 5.0

# gaps narrower than twice this are reported as gaps rather than as a missing ring
CLOSING_UM = 1.0

GDS_HEADER = b"\x00\x06\x00\x02"

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly.res": (66, 13),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "psdm": (94, 20),
    "capm": (89, 44),
    "cap2m": (97, 44),
}


class RingError(ValueError):
    pass


def read(path, name):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RingError(f"{path}: unreadable ({error.strerror})") from None
    if header != GDS_HEADER:
        raise RingError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: unreadable GDS ({error})") from None

    cell = layout.cell(name)
    if cell is None:
        raise RingError(f"{path}: no cell {name}")
    if cell.is_ghost_cell():
        raise RingError(f"{path}: cell {name} is placed but not defined in the file")
    return layout, cell


def shapes(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def where(region, dbu, count=3):
    centres = []
    for polygon in list(region.each())[:count]:
        centre = polygon.bbox().center()
        centres.append(f"({centre.x * dbu:g}, {centre.y * dbu:g}) um")
    return ", ".join(centres)


def devices(layout, cell):
    poly = shapes(layout, cell, "poly")
    kinds = {
        "gate": poly & shapes(layout, cell, "diff"),
        "resistor": poly & shapes(layout, cell, "poly.res"),
        "capacitor": shapes(layout, cell, "capm") + shapes(layout, cell, "cap2m"),
    }
    return [(kind, db.Region(polygon)) for kind, region in kinds.items()
            for polygon in region.each()]


def enclosing(region, found):
    """The polygon of region whose holes leave the fewest devices out, and those devices."""
    best = None
    for polygon in region.each():
        if polygon.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        holes = hull - db.Region(polygon)
        left = [(kind, body) for kind, body in found if body.inside(holes).is_empty()]
        if best is None or len(left) < len(best[1]):
            best = (polygon, left)
    return best


def closed_loop(region, found, what, dbu):
    """The polygon of region that closes around every device, or the reason there is none."""
    best = enclosing(region, found)
    if best and not best[1]:
        return best[0]

    # close gaps of up to twice CLOSING_UM and see whether a ring appears
    reach = round(CLOSING_UM / dbu)
    closed = region.sized(reach).sized(-reach)
    bridged = enclosing(closed, found)
    if bridged and not bridged[1]:
        gaps = (closed - region) & db.Region(bridged[0])
        raise RingError(f"{what} ring not closed, gap at {where(gaps, dbu)}")

    if best:
        left = best[1]
        listed = ", ".join(f"{kind} at {where(body, dbu)}" for kind, body in left[:4])
        raise RingError(f"devices outside the {what} ring ({len(left)} of {len(found)}): {listed}")
    raise RingError(f"no closed {what} ring around the devices")


def spaced(ring, contacts, what, dbu):
    on_ring = contacts & ring
    if on_ring.is_empty():
        raise RingError(f"no {what} on the p-tap ring")
    bare = ring - on_ring.sized(round(PITCH_UM / 2 / dbu))
    if not bare.is_empty():
        raise RingError(f"no {what} over more than {PITCH_UM:g} um of the p-tap ring "
                        f"near {where(bare, dbu)}")


def judge(layout, cell):
    dbu = layout.dbu
    found = devices(layout, cell)
    if not found:
        raise RingError("no devices (gates, resistors or MIM capacitors) to enclose")

    tap = (shapes(layout, cell, "tap") & shapes(layout, cell, "psdm")) - shapes(layout, cell, "nwell")
    if tap.is_empty():
        raise RingError("no p-tap")
    ring = db.Region(closed_loop(tap, found, "p-tap", dbu))

    for layer in ("li1", "met1"):
        over = shapes(layout, cell, layer) & ring
        if over.is_empty():
            raise RingError(f"no {layer} on the p-tap ring")
        closed_loop(over, found, layer, dbu)

    for layer in ("licon1", "mcon"):
        spaced(ring, shapes(layout, cell, layer), layer, dbu)
    return len(found)


def check(path, name):
    """Refuse the cell unless one closed p-tap ring with li1, met1 and contacts holds every device."""
    layout, cell = read(path, name)
    try:
        count = judge(layout, cell)
    except RingError as error:
        raise RingError(f"{name}: {error}") from None
    return f"ring: closed p-tap ring around {count} devices of {name}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.ring_check")
    parser.add_argument("gds", help="GDS file of the layout")
    parser.add_argument("cell", help="cell to judge, the top cell or one placed under it")
    args = parser.parse_args(argv)

    try:
        print(check(args.gds, args.cell))
    except RingError as error:
        sys.exit(f"ring: {error}")


if __name__ == "__main__":
    main()
