"""The kit's device generators: their parameters, and the shapes they draw as read back from Magic."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..circuit import MODELS, fmt
from .geometry import Pin, Rect, Shape


def generator_params(device):
    """Generator name and the parameters that differ from its defaults."""
    if device.kind in ("nfet", "pfet"):
        params = {"w": fmt(device.w), "l": fmt(device.l), "nf": str(device.nf),
                  "guard": "0", "topc": "1", "botc": "0"}
    elif device.kind == "res":
        params = {"l": fmt(device.l), "guard": "0"}
    else:
        params = {"w": fmt(device.w), "l": fmt(device.l)}
    return MODELS[device.kind], params


def shape_key(device):
    model, params = generator_params(device)
    return model + "".join(f" {k}={v}" for k, v in sorted(params.items()))


def _gencell_lines(model, params, instance):
    lines = [f"set params [sky130::{model}_defaults]"]
    lines += [f"dict set params {k} {v}" for k, v in params.items()]
    lines.append(f"magic::gencell sky130::{model} {instance} {{*}}$params")
    return lines


def magic_command(script):
    rc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise RuntimeError(f"no Magic startup file at {rc}; is PDK_ROOT set?")
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on the PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]


def run_magic(script, cwd, log):
    """Batch Magic on a script from cwd; fails on a non-zero exit or a Tcl error."""
    done = subprocess.run(magic_command(Path(script).resolve()), cwd=cwd, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0 or "Error while reading" in text or "invalid command name" in text:
        tail = "\n".join(text.splitlines()[-8:])
        raise RuntimeError(f"magic failed on {script} (exit {done.returncode}):\n{tail}")
    return text


def device_shapes(devices, workdir=None):
    """Runs the generator once per parameter set and reads back pins and outline."""
    wanted = {}
    for device in devices:
        wanted.setdefault(shape_key(device), device)
    keys = sorted(wanted)
    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        lines = ["load probe", "box values 0 0 0 0"]
        for index, key in enumerate(keys):
            model, params = generator_params(wanted[key])
            lines += _gencell_lines(model, params, f"probe{index}")
        lines.append("set out [open cells.txt w]")
        lines += [f"puts $out \"probe{k} [instance list celldef probe{k}]\"" for k in range(len(keys))]
        lines += ["close $out", "writeall force", "quit -noprompt"]
        script = Path(folder, "probe.tcl")
        script.write_text("\n".join(lines) + "\n")
        run_magic(script, folder, Path(folder, "probe.log"))
        names = {}
        for line in Path(folder, "cells.txt").read_text().splitlines():
            parts = line.split()
            if len(parts) != 2:
                raise RuntimeError(f"device probe: the generator placed no cell for {parts[0]}")
            names[parts[0]] = parts[1]
        shapes = {}
        for index, key in enumerate(keys):
            cell = names[f"probe{index}"]
            shapes[key] = read_shape(Path(folder, cell + ".mag"), wanted[key].kind, cell)
    return shapes


def read_mag(path):
    """Rectangles by layer from a .mag file, in nanometres."""
    text = Path(path).read_text()
    scale = 10
    match = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    if match:
        scale = 10 * int(match.group(1)) // int(match.group(2))
    layers = {}
    layer = None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
            continue
        if line.startswith("rect ") and layer not in (None, "checkpaint"):
            x0, y0, x1, y1 = (int(v) * scale for v in line.split()[1:5])
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return layers


def merge(rects):
    """Bounding boxes of the touching clusters of rectangles."""
    clusters = []
    for rect in rects:
        joined = [c for c in clusters if any(rect.touches(r) for r in c)]
        merged = [rect] + [r for c in joined for r in c]
        clusters = [c for c in clusters if c not in joined] + [merged]
    boxes = []
    for c in clusters:
        box = c[0]
        for r in c[1:]:
            box = box.union(r)
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.x0, b.y0))


def read_shape(path, kind, cell):
    layers = read_mag(path)
    paint = [r for name, rects in layers.items() if name not in ("labels", "properties") for r in rects]
    if not paint:
        raise RuntimeError(f"generated cell {cell} has no shapes")
    bbox = paint[0]
    for r in paint[1:]:
        bbox = bbox.union(r)
    metal = merge(layers.get("metal1", []))

    def over(layer_names):
        rects = [r for n in layer_names for r in layers.get(n, [])]
        return [m for m in metal if any(m.touches(r) for r in rects)]

    pins = []
    if kind in ("nfet", "pfet"):
        gates = over(["polycont"])
        stripes = [m for m in over([n for n in layers if n.endswith("diffc")]) if m not in gates]
        if not gates or len(stripes) < 2:
            raise RuntimeError(f"generated cell {cell}: found {len(gates)} gate and {len(stripes)} diffusion contacts")
        pins += [Pin("g", g, "up") for g in gates]
        for index, stripe in enumerate(sorted(stripes, key=lambda m: m.x0)):
            pins.append(Pin("d" if index % 2 == 0 else "s", stripe, "down"))
    elif kind == "res":
        ends = sorted(over(["xpolycontact"]), key=lambda m: m.y0)
        if len(ends) != 2:
            raise RuntimeError(f"generated cell {cell}: found {len(ends)} resistor contacts")
        pins += [Pin("bottom", ends[0], "down"), Pin("top", ends[1], "up")]
    elif kind == "cap":
        contacts = layers.get("mimcapcontact", [])
        plates = [m for m in merge(layers.get("metal4", []) + contacts) if any(m.touches(r) for r in contacts)]
        sheets = merge(layers.get("metal3", []))
        if len(plates) != 1 or len(sheets) != 1:
            raise RuntimeError(f"generated cell {cell}: found {len(plates)} top and {len(sheets)} bottom plates")
        pins += [Pin("top", plates[0], "up"), Pin("bottom", sheets[0], "down")]
    else:
        raise RuntimeError(f"generated cell {cell}: {kind} pins are not read yet")
    return Shape(cell, bbox, pins)
