"""ngspice runs of the sizer's own: trim sweeps and hand checks of a cell."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import devices


class SimulationError(RuntimeError):
    pass


def header(corner):
    """Model lines of a corner, the same that the device tables were made with."""
    try:
        text, _, _ = devices.model_header(corner)
    except devices.DeviceError as error:
        raise SimulationError(str(error)) from None
    return text


def on_schematic(deck, header, netlists, values):
    """A bench deck made to run on schematics: its {name} parameters set from values, and the
    model lines and the cells' netlists put after its title line, where the sign-off puts them."""
    for name, value in values.items():
        deck = deck.replace("{" + name + "}", f"{value:g}")
    left = re.findall(r"\{(\w+)\}", deck)
    if left:
        raise SimulationError(f"the deck's parameter {left[0]} has no value")
    if "\n" not in deck.strip():
        raise SimulationError("the deck has no line after its title")
    title, rest = deck.split("\n", 1)
    return "\n".join([title, header.rstrip(), *(text.rstrip() for text in netlists), rest])


def run(deck, folder, name="run", ngspice="ngspice"):
    """Runs deck in folder and returns the log; any failure raises."""
    program = shutil.which(ngspice)
    if program is None:
        raise SimulationError(f"{ngspice} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    devices.single_thread(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {folder / name}.sp")
    bad = [line.strip() for line in log.splitlines() if devices.NGSPICE_FAILURES.search(line)]
    if bad:
        raise SimulationError(f"ngspice reported {bad[0]!r} on {folder / name}.sp")
    return log


def read_columns(path, vectors):
    """Sweep variable and vectors of a wrdata file written with several vectors."""
    sweep, values = read_wrdata(path)
    if values.shape[1] != vectors or sweep.size < 2:
        raise SimulationError(f"{path}: {2 * values.shape[1]} columns and {sweep.size} rows, "
                              f"expected {2 * vectors} columns")
    return sweep, values


def read_wrdata(path):
    """Time and the vectors of a wrdata file of time and value pairs, read line by line.

    The scale must be finite and must not fall, so a DC sweep is read from low to high.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if rows and len(fields) != len(rows[0]):
            raise SimulationError(f"{path}: line {number}: {len(fields)} fields, "
                                  f"expected {len(rows[0])}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}: line {number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise SimulationError(f"{path}: no data")

    data = np.array(rows)
    if data.shape[1] % 2:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected time and value pairs")
    if np.any(data[:, 0::2] != data[:, :1]):
        raise SimulationError(f"{path}: the time columns differ")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds NaN or infinite values")
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        index = int(backwards[0]) + 1
        raise SimulationError(f"{path}: time goes backwards at point {index} "
                              f"({data[index, 0]:g} s)")
    return data[:, 0], data[:, 1::2]
