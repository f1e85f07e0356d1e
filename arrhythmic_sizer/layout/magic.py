"""The Magic Tcl script of a routed cell, and its run into GDS."""

from pathlib import Path

from .floorplan import check_floorplan
from .generator import _gencell_lines, device_shapes, generator_params, run_magic
from .router import route, routed


def _um(value):
    return f"{value / 1000:.3f}um"


def magic_tcl(cell, floorplan, gds_path, generator, shapes=None):
    """The Magic script that draws the cell into gds_path, a path from the project root.

    The script runs from build/magic, so that Magic leaves nothing in the
    project root. Without shapes, the generator is probed first.
    """
    return tcl_script(routed(cell, floorplan, shapes), gds_path, generator)


def script_head(name, generator):
    """First lines of a layout script: its generator, and a stop unless it runs from build/magic."""
    return [f"# {name} layout, written by {generator}",
            'if {[file tail [pwd]] ne "magic"} {',
            '    puts stderr "run this script from build/magic"',
            "    exit 1",
            "}",
            "set root [file normalize ../..]",
            "drc off"]


def tcl_script(router, gds_path, generator):
    cell = router.cell
    lines = script_head(cell.name, generator) + [f"load {cell.name}", "box values 0 0 0 0", ""]

    # devices
    for item in router.placed:
        model, params = generator_params(item.device)
        ll = item.shape.bbox.moved(item.x, item.y)
        lines.append(f"box values {_um(ll.x0)} {_um(ll.y0)} {_um(ll.x0)} {_um(ll.y0)}")
        lines += _gencell_lines(model, params, item.device.name)
        if item.flipped:
            lines += [f"select cell {item.device.name}", "sideways", "select clear"]
    lines.append("")

    # wells, rings and wiring
    for layer, rect in router.drawing.layers:
        lines.append(f"box values {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
        lines.append(f"paint {layer}")
    lines.append("")

    # ports
    for net, rect, layer in router.labels:
        lines.append(f"box values {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
        lines.append(f"label {net} c {layer}")
        lines.append(f"port make {cell.ports.index(net) + 1}")
    for net, rect, layer in router.probe_labels:
        lines.append(f"box values {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
        lines.append(f"label {net} c {layer}")
    lines.append("")

    lines += [f"gds write [file join $root {gds_path}]", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def write_layout(cell, floorplan, gds_path, generator, script_path, root="."):
    """Writes the script, runs Magic from build/magic and checks the GDS; returns the outline in um."""
    root = Path(root)
    work = root / "build" / "magic"
    work.mkdir(parents=True, exist_ok=True)
    check_floorplan(cell, floorplan)
    router = route(cell, floorplan, device_shapes(cell.devices, work))
    Path(script_path).parent.mkdir(parents=True, exist_ok=True)
    Path(script_path).write_text(tcl_script(router, gds_path, generator))
    run_script(script_path, gds_path, cell.name, root)
    return router.width / 1000, router.height / 1000


def run_script(script_path, gds_path, top, root="."):
    """Runs a layout script from build/magic and checks that its GDS holds the top cell whole."""
    root = Path(root)
    work = root / "build" / "magic"
    work.mkdir(parents=True, exist_ok=True)
    gds = root / gds_path
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    run_magic(script_path, work, work / f"{top}.log")
    if not gds.is_file():
        raise RuntimeError(f"magic wrote no {gds}")
    structures = gds_structures(gds)
    if top not in structures:
        raise RuntimeError(f"{gds} holds no top cell {top}")
    empty = sorted(name for name, count in structures.items() if count == 0)
    if empty:
        raise RuntimeError(f"{gds}: cells without shapes: {' '.join(empty)}")


def gds_structures(path):
    """Structure names of a GDS file with the number of elements in each; fails on a broken file."""
    data = Path(path).read_bytes()
    structures = {}
    name = None
    position = 0
    kinds = []
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        kind = data[position + 2]
        if length < 4 or length % 2 or position + length > len(data):
            raise RuntimeError(f"{path}: broken record at byte {position}")
        kinds.append(kind)
        body = data[position + 4:position + length]
        if kind == 0x06:
            name = body.rstrip(b"\0").decode()
            structures[name] = 0
        elif kind in (0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D) and name is not None:
            structures[name] += 1
        elif kind == 0x07:
            name = None
        position += length
        if kind == 0x04:
            break
    if not kinds or kinds[0] != 0x00 or kinds[-1] != 0x04:
        raise RuntimeError(f"{path}: not a complete GDS library")
    return structures
