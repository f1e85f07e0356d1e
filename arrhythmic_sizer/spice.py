"""ngspice runs of the sizer's own: trim sweeps and hand checks of a cell."""

import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import devices


CACHE_FORMAT = 1
CACHE_GENERATOR = "arrhythmic_sizer.spice"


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


def run(deck, folder, name="run", ngspice="ngspice", cache=None):
    """Runs deck in folder and returns the log; any failure raises.

    With a cache folder, or inside a caching() block, a run whose inputs were seen before is
    taken from the cache: its log and the files it wrote are put back and ngspice is not started.
    """
    program = shutil.which(ngspice)
    if program is None:
        raise SimulationError(f"{ngspice} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    devices.single_thread(folder)
    store = RunCache(cache) if cache is not None else _caching
    if store is None:
        return checked(execute(program, folder, name), folder, name)

    key = store.key(deck, folder, name, program)
    log = store.restore(key, folder, name)
    if log is not None:
        return checked(log, folder, name)
    before = snapshot(folder)
    log = checked(execute(program, folder, name), folder, name)
    store.keep(key, folder, name, before)
    return log


def execute(program, folder, name):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {folder / name}.sp")
    return log


def checked(log, folder, name):
    bad = [line.strip() for line in log.splitlines() if devices.NGSPICE_FAILURES.search(line)]
    if bad:
        raise SimulationError(f"ngspice reported {bad[0]!r} on {folder / name}.sp")
    return log


# run cache

_caching = None


@contextmanager
def caching(folder):
    """Every run() in the block, in any thread, goes through a cache in folder."""
    global _caching
    if _caching is not None:
        raise SimulationError("a run cache is already open")
    _caching = RunCache(folder)
    try:
        yield _caching
    finally:
        _caching = None


@functools.lru_cache(maxsize=None)
def version(program):
    try:
        result = subprocess.run([program, "-v"], stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise SimulationError(f"{program} does not start: {error.strerror}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise SimulationError(f"{program} -v gave no version (exit {result.returncode})")
    return result.stdout


def included(deck, folder):
    """Files that the deck's .include and .lib lines name, with the kit's model library."""
    paths = []
    try:
        paths.append(devices.pdk_root() / devices.LIBRARY)
    except devices.DeviceError:
        pass
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".include", ".inc", ".lib"):
            paths.append(folder / words[1].strip("'\""))
    return paths


def snapshot(folder):
    """Size and modification time of the files in folder, not of its subfolders, which can be
    other workers' run folders."""
    files = {}
    for path in folder.iterdir():
        if path.is_file():
            status = path.stat()
            files[path.name] = (status.st_size, status.st_mtime_ns)
    return files


def digest(data):
    return hashlib.sha256(data).hexdigest()


class RunCache:
    """Runs kept in folder/KEY, one folder a run, with a manifest of its files' digests."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.hits = 0
        self.runs = 0
        self.lock = threading.Lock()

    def key(self, deck, folder, name, program):
        files = []
        for path in included(deck, folder):
            try:
                status = path.stat()
                files.append([str(path), status.st_size, status.st_mtime_ns])
            except OSError:
                files.append([str(path), "missing"])
        inputs = {"format": CACHE_FORMAT, "name": name, "ngspice": os.path.realpath(program),
                  "version": version(program), "spiceinit": (folder / ".spiceinit").read_text(),
                  "files": files, "deck": deck}
        return digest(json.dumps(inputs, sort_keys=True).encode())

    def restore(self, key, folder, name):
        """The log of a kept run, with its files copied into folder, or None on a miss.

        An entry that does not match its manifest is a miss and is replaced after the run.
        """
        entry = self.folder / key
        if not entry.is_dir():
            return None
        try:
            manifest = json.loads((entry / "manifest.json").read_text())
            files = manifest["files"]
            if manifest.get("key") != key or f"{name}.log" not in files:
                raise ValueError("the manifest is not this run's")
            contents = {}
            for file, expected in files.items():
                if Path(file).name != file or file in (".", ".."):
                    raise ValueError(f"{file!r} is not a file name")
                data = (entry / "files" / file).read_bytes()
                if len(data) != expected["size"] or digest(data) != expected["sha256"]:
                    raise ValueError(f"{file} differs from the manifest")
                contents[file] = data
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            print(f"spice cache: {entry} is damaged ({error}), running ngspice", file=sys.stderr)
            return None

        for file, data in contents.items():
            (folder / file).write_bytes(data)
        with self.lock:
            self.hits += 1
        return contents[f"{name}.log"].decode()

    def keep(self, key, folder, name, before):
        """Stores the files that the run wrote or changed in folder."""
        after = snapshot(folder)
        written = sorted(file for file, state in after.items() if before.get(file) != state)
        self.folder.mkdir(parents=True, exist_ok=True)

        # the entry is filled in a temporary folder and renamed into place, so a reader
        # never sees half an entry
        partial = Path(tempfile.mkdtemp(prefix=f".{key}.", dir=self.folder))
        try:
            (partial / "files").mkdir()
            files = {}
            for file in written:
                data = (folder / file).read_bytes()
                (partial / "files" / file).write_bytes(data)
                files[file] = {"size": len(data), "sha256": digest(data)}
            manifest = {"written_by": CACHE_GENERATOR, "key": key, "name": name, "files": files}
            (partial / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")

            # a damaged entry is moved aside first, as rename does not replace a full folder
            entry = self.folder / key
            if entry.exists():
                damaged = Path(tempfile.mkdtemp(prefix=f".{key}.damaged.", dir=self.folder))
                try:
                    entry.rename(damaged / key)
                except OSError:
                    pass
                shutil.rmtree(damaged, ignore_errors=True)
            try:
                partial.rename(entry)
            except OSError:
                # another worker stored the same run first
                pass
        finally:
            shutil.rmtree(partial, ignore_errors=True)
        with self.lock:
            self.runs += 1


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


# per-device noise of a .noise run

FLICKER_PART = "1overf"

# the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise; the comparator's logic
# holds such devices, whose noise reaches the output at under 1e-7 of the whole through
# junctions and overlaps, so a negative density fails once all of them reach this share
NEGATIVE_LIMIT = 1e-6


class NoiseRecord:
    """Output noise densities (V^2/Hz) of a .noise run: each device's whole and flicker part,
    and the power gain from the input source to the output."""

    def __init__(self, frequency, gain, densities):
        self.frequency = frequency
        self.gain = gain
        self.densities = densities

    def referred(self, names=None, white=()):
        """Input-referred density of the named devices (all by default); those in white
        are counted without their flicker part."""
        density = np.zeros_like(self.frequency)
        for name in self.densities if names is None else names:
            whole, flicker = self.densities[name]
            density = density + (whole - flicker if name in white else whole)
        return density / self.gain


def noise_parts(names):
    """Each device's vector and the vectors of its parts, from the names of a noise plot.

    ngspice names a fet's vector onoise.NAME and a resistor's onoise_NAME, and a part's
    vector adds .PART or _PART to its device's.
    """
    vectors = {name for name in names
               if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    parts = {}
    for name in vectors:
        cut = max(name.rfind("."), name.rfind("_"))
        if name[:cut] in vectors:
            parts.setdefault(name[:cut], []).append(name)
    inner = {part for found in parts.values() for part in found}
    return {name: sorted(parts.get(name, [])) for name in sorted(vectors - inner)}


def read_noise(path):
    """The record of a noise1 plot written as binary raw with sqrnoise set.

    Every density must be finite, and the negative ones together must stay under
    NEGATIVE_LIMIT of the whole, so that a fully-on nfet in the signal path cannot pull
    the sum down unseen. Each device's parts must add up to it, and the devices to the
    whole output noise.
    """
    path = Path(path)
    try:
        plots = devices.read_raw(path)
    except devices.DeviceError as error:
        raise SimulationError(f"{path}: {error}") from None
    if len(plots) != 1:
        raise SimulationError(f"{path}: {len(plots)} plots, expected the noise1 plot alone")
    plot = plots[0]
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in plot:
            raise SimulationError(f"{path}: no vector {name}")
    frequency = plot["frequency"]
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise SimulationError(f"{path}: the frequencies are not a rising sweep")
    for name in plot.names:
        if not np.all(np.isfinite(plot[name])):
            raise SimulationError(f"{path}: {name} is NaN or infinite")
    output = plot["onoise_spectrum"]
    entered = plot["inoise_spectrum"]
    if np.any(entered <= 0) or np.any(output <= 0):
        raise SimulationError(f"{path}: the whole noise is not positive")

    parts = noise_parts(plot.names)
    if not parts:
        raise SimulationError(f"{path}: no device's noise; the run needs a summary count "
                              "and no save list")
    vectors = [part for name, found in parts.items() for part in found or [name]]
    negative = {name: np.minimum(plot[name], 0) for name in vectors}
    below = -sum(negative.values())
    if np.any(below > NEGATIVE_LIMIT * output):
        worst = min(negative, key=lambda name: float(np.min(negative[name] / output)))
        at = frequency[np.argmax(below / output)]
        raise SimulationError(f"{path}: negative noise of {float(np.max(below / output)):.2g} "
                              f"of the whole at {at:g} Hz, most from {worst}")

    densities = {}
    for name, found in parts.items():
        whole = plot[name]
        if found and not np.allclose(sum(plot[part] for part in found), whole, rtol=1e-6,
                                     atol=1e-9 * float(np.max(output))):
            raise SimulationError(f"{path}: the parts of {name} do not add up to it")
        flicker = [part for part in found if part[len(name) + 1:] == FLICKER_PART]
        densities[name[len("onoise") + 1:]] = (whole, plot[flicker[0]] if flicker
                                               else np.zeros_like(whole))
    added = sum(whole for whole, _ in densities.values())
    if not np.allclose(added, output, rtol=1e-6):
        raise SimulationError(f"{path}: the devices' noise does not add up to onoise_spectrum")
    return NoiseRecord(frequency, output / entered, densities)
