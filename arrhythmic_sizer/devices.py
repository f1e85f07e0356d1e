"""Device tables of the SKY130 primitives, characterised with ngspice at each corner."""

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .circuit import MODELS, RES_WIDTH_UM

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "asdm1.limits.toml"
CACHE = ROOT / "build" / "devices"
LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")
GENERATOR = "arrhythmic_sizer.devices"
FORMAT = 2

FETS = ("nfet", "pfet")
QUANTITIES = ("id", "idrain", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgd")
NOISE = ("thermal", "flicker", "flicker_slope")
PER_WIDTH = ("id", "idrain", "gm", "gds", "gmb", "cgg", "cgd", "thermal", "flicker")
BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# currents are floored here (A per um) before their logarithm is taken
CURRENT_FLOOR = 1e-30

# the kit's nfet thermal noise reads NaN or far too low in triode at a high
# gate drive, so the noise is only checked where vds is 0.1 V over vdsat
SATURATION_MARGIN_V = 0.1
SATURATION_MIN_A_PER_UM = 1e-9
GM_OVER_ID_RANGE = (3.0, 30.0)
GAMMA_RANGE = (0.2, 3.0)

NGSPICE_FAILURES = re.compile(
    r"error|abort|fatal|checkvalid|no such|not found|could not|cannot|can't|"
    r"singular|timestep too small|failed", re.IGNORECASE)


class DeviceError(RuntimeError):
    pass


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def sweep(stop, step):
    count = int(round(stop / step))
    if count < 1 or abs(count * step - stop) > 1e-9:
        raise DeviceError(f"step {step} V does not divide {stop} V")
    return np.round(np.arange(count + 1) * step, 9)


def on_grid(axis, values, name):
    """Indices of values in axis, which must hold every one of them."""
    index = [int(np.argmin(np.abs(axis - value))) for value in values]
    if not np.allclose(axis[index], values, rtol=0, atol=1e-9):
        raise DeviceError(f"grid {name} {tuple(values)} is not on the dc grid")
    return index


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""
    params: tuple = ()


@dataclass(frozen=True)
class Grid:
    widths: tuple = (1.0, 2.0, 5.0)
    # the kit bins l at 0.6, 0.8, 1, 2 and 4 um, an exact edge falls in the shorter
    # bin, and the drain current can jump by 9% into the longer one (pfet at ss), so
    # every edge has a node 5 nm above it and only that undrawable step spans a jump
    lengths: tuple = (0.5, 0.6, 0.605, 0.8, 0.805, 1.0, 1.005, 1.5, 2.0, 2.005, 3.0, 4.0, 4.005,
                      6.0, 8.0)
    vgs_step: float = 0.05
    vds_step: float = 0.05
    vmax: float = 3.3
    vsb: tuple = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
    noise_vgs: tuple = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5,
                        1.6, 1.8, 2.0, 2.2, 2.5, 2.8, 3.1, 3.3)
    noise_vds: tuple = (0.05, 0.2, 0.5, 1.0, 1.65, 2.5, 3.3)
    noise_vsb: tuple = (0.0, 0.4, 0.8, 1.2)
    noise_hz: tuple = (1.0, 1000.0)
    res_lengths: tuple = (5.0, 10.0, 20.0, 40.0)
    res_volts: float = 0.1
    temp_step: float = 10.0
    cap_sizes: tuple = ((5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (10.0, 30.0))
    cap_hz: float = 1e6

    def __post_init__(self):
        for name in ("widths", "lengths", "vsb", "noise_vgs", "noise_vds", "noise_vsb",
                     "res_lengths"):
            values = getattr(self, name)
            if (not isinstance(values, tuple) or not values or not all(map(number, values))
                    or list(values) != sorted(set(values))):
                raise DeviceError(f"grid {name} must be a tuple of ascending distinct numbers")
        if min(self.widths) <= 0 or min(self.lengths) <= 0 or min(self.res_lengths) <= 0:
            raise DeviceError("grid widths and lengths must be positive")
        if len(self.lengths) < 2 or len(self.vsb) < 4 or len(self.res_lengths) < 2:
            raise DeviceError("grid needs two lengths, four vsb points and two resistor lengths")
        if min(self.vsb) < 0 or len(self.cap_sizes) < 3:
            raise DeviceError("grid vsb must not be negative, and it needs three capacitor sizes")
        if len(self.noise_hz) != 2 or not 0 < self.noise_hz[0] < self.noise_hz[1]:
            raise DeviceError("grid noise_hz must be two ascending frequencies")
        self.noise_index()

    def vgs(self):
        return sweep(self.vmax, self.vgs_step)

    def vds(self):
        return sweep(self.vmax, self.vds_step)

    def noise_index(self):
        """Indices of the noise grid in the vsb, vgs and vds axes of the dc grid."""
        return (on_grid(np.asarray(self.vsb), self.noise_vsb, "noise_vsb"),
                on_grid(self.vgs(), self.noise_vgs, "noise_vgs"),
                on_grid(self.vds(), self.noise_vds, "noise_vds"))

    def noise_pick(self):
        vsb, vgs, vds = self.noise_index()
        return np.ix_(range(len(self.widths)), range(len(self.lengths)), vsb, vgs, vds)


# corners

def read_corners(path=LIMITS):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise DeviceError(f"limits file {path} is missing") from None
    except OSError as error:
        raise DeviceError(f"limits file {path}: cannot read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeviceError(f"limits file {path} is garbled: {error}") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise DeviceError(f"limits file {path} has no [[corner]] entries")
    corners = {}
    for index, entry in enumerate(entries, 1):
        corner = read_corner(entry, f"{path}: corner {index}")
        if corner.name in corners:
            raise DeviceError(f"{path}: corner {corner.name} appears twice")
        corners[corner.name] = corner
    return corners


def read_corner(entry, where):
    if not isinstance(entry, dict):
        raise DeviceError(f"{where} is not a table")
    unknown = set(entry) - {"name", "process", "vdd", "temp", "res", "cap", "params"}
    if unknown:
        raise DeviceError(f"{where}: unknown keys {sorted(unknown)}")
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise DeviceError(f"{where}: no {key}")
    for key in ("name", "process"):
        if not isinstance(entry[key], str) or not re.fullmatch(r"\w+", entry[key]):
            raise DeviceError(f"{where}: {key} {entry[key]!r} is not a plain word")
    where = f"{where} ({entry['name']})"
    for key in ("vdd", "temp"):
        if not number(entry[key]):
            raise DeviceError(f"{where}: {key} {entry[key]!r} is not a number")
    if not 0 < entry["vdd"] <= 5:
        raise DeviceError(f"{where}: vdd {entry['vdd']} V is outside 0 to 5 V")
    if not -55 <= entry["temp"] <= 175:
        raise DeviceError(f"{where}: temp {entry['temp']} C is outside -55 to 175 C")
    spread = {key: entry.get(key, "") for key in ("res", "cap")}
    for key, value in spread.items():
        if value not in ("", "high", "low"):
            raise DeviceError(f"{where}: {key} {value!r} is neither high nor low")
    if bool(spread["res"]) != bool(spread["cap"]):
        raise DeviceError(f"{where}: res and cap must be given together")
    params = entry.get("params", {})
    if not isinstance(params, dict) or not all(number(v) for v in params.values()):
        raise DeviceError(f"{where}: params must be a table of numbers")
    return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                  spread["res"], spread["cap"], tuple(sorted(params.items())))


# model header

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    return Path(root)


def library_sections(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise DeviceError(f"model library {path}: cannot read: {error.strerror}") from None
    sections = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            name = words[1]
            sections[name] = []
        elif words and words[0].lower() == ".endl":
            name = None
        elif name is not None:
            sections[name].append(line)
    return sections


def model_header(corner, root=None):
    """Model lines of a corner, built from the .lib section of its process as the sign-off does.

    Returns the header text, the model files it includes and the PDK root.
    """
    root = Path(root) if root else pdk_root()
    library = root / LIBRARY
    sections = library_sections(library)
    if corner.process not in sections:
        raise DeviceError(f"corner {corner.name}: process {corner.process!r} has no .lib "
                          f"section in {library}")

    lines = []
    files = []
    for line in sections[corner.process]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".param":
            lines.append(line.strip())
        elif keyword == ".include":
            name = words[1].strip("'\"")
            if corner.res:
                name = re.sub(r"parameters_res_\w+\.spice", f"parameters_res_{corner.res}.spice",
                              name)
                name = name.replace("res_typical__cap_typical",
                                    f"res_{corner.res}__cap_{corner.cap}")
            if corner.cap:
                name = re.sub(r"parameters_cap_\w+\.spice", f"parameters_cap_{corner.cap}.spice",
                              name)
            path = library.parent / name
            if not path.is_file():
                raise DeviceError(f"corner {corner.name}: model file {path} is missing")
            files.append(path)
            lines.append(f".include {path}")
        else:
            raise DeviceError(f"corner {corner.name}: unexpected line in .lib {corner.process}: "
                              f"{line.strip()}")
    if not files:
        raise DeviceError(f"corner {corner.name}: .lib {corner.process} includes no model files")

    lines.append(".option seed=1 reltol=1e-4")
    lines.append(f".temp {corner.temp:g}")
    lines += [f".param {key}={value:g}" for key, value in corner.params]
    return "\n".join(lines) + "\n", files, root


def header_key(grid, header, files, root):
    digest = hashlib.sha256()
    digest.update(f"{FORMAT}\n{json.dumps(asdict(grid))}\n".encode())
    digest.update(header.replace(str(root), "$PDK_ROOT").encode())
    for path in files:
        digest.update(path.read_bytes())
    return digest.hexdigest()


# deck

def instances(grid):
    return [(kind, width, length)
            for kind in FETS for width in grid.widths for length in grid.lengths]


def probe(kind, index):
    return f"@m.x{kind}{index}.m{MODELS[kind]}"


def words(values):
    return " ".join(f"{value:g}" for value in values)


def resistor_temps(corner, grid):
    return (corner.temp, corner.temp - grid.temp_step, corner.temp + grid.temp_step)


def deck(corner, grid, header):
    lines = [f"* device characterisation at corner {corner.name}, written by {GENERATOR}",
             header.rstrip("\n"),
             "",
             "* fet bias, where the pfet sources follow the nfet ones",
             "vsn sn 0 dc 0",
             "vgn gn sn dc 0 ac 1",
             "vdn dn sn dc 0",
             f"vbp bp 0 dc {corner.vdd:g}",
             "esp bp sp sn 0 1",
             "egp sp gp gn sn 1",
             "edp sp dp dn sn 1"]

    # each fet has its own drain sense source, and a chain of ccvs adds every
    # sensed current into v(out) so that one noise run serves every fet
    fets = instances(grid)
    chain = "0"
    for index, (kind, width, length) in enumerate(fets, 1):
        if kind == "nfet":
            lines.append(f"vs{index} dn d{index} 0")
            lines.append(f"xnfet{index} d{index} gn sn 0 {MODELS[kind]} l={length:g} w={width:g}")
        else:
            lines.append(f"vs{index} d{index} dp 0")
            lines.append(f"xpfet{index} d{index} gp sp bp {MODELS[kind]} l={length:g} w={width:g}")
        node = "out" if index == len(fets) else f"chain{index}"
        lines.append(f"h{index} {node} {chain} vs{index} 1")
        chain = node

    lines += ["", "* resistors"]
    for index, length in enumerate(grid.res_lengths, 1):
        lines.append(f"vr{index} r{index} 0 dc {grid.res_volts:g}")
        lines.append(f"xr{index} r{index} 0 0 {MODELS['res']} l={length:g}")
    lines += ["", "* capacitors"]
    for index, (width, length) in enumerate(grid.cap_sizes, 1):
        lines.append(f"vc{index} c{index} 0 dc 0 ac 1")
        lines.append(f"xc{index} c{index} 0 {MODELS['cap']} w={width:g} l={length:g}")

    # noise runs come first because any save list drops the per-device noise
    # vectors, which ngspice only gives with a summary count (the last 1)
    low, high = grid.noise_hz
    caps = " ".join(f"i(vc{k})" for k in range(1, len(grid.cap_sizes) + 1))
    lines += ["",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "set appendwrite",
              f"foreach vsb {words(grid.noise_vsb)}",
              "  alter vsn dc=$vsb",
              f"  foreach vds {words(grid.noise_vds)}",
              "    alter vdn dc=$vds",
              f"    foreach vgs {words(grid.noise_vgs)}",
              "      alter vgn dc=$vgs",
              f"      noise v(out) vgn lin 2 {low:g} {high:g} 1",
              "      setplot noise1",
              "      write noise.raw",
              "      destroy all",
              "    end",
              "  end",
              "end",
              "alter vsn dc=0",
              "alter vdn dc=0",
              "alter vgn dc=0",
              f"ac lin 1 {grid.cap_hz:g} {grid.cap_hz:g}",
              f"write cap.raw {caps}",
              "destroy all"]

    saved = []
    for index, (kind, _, _) in enumerate(fets, 1):
        saved.append(f"i(vs{index})")
        saved += [f"{probe(kind, index)}[{name}]"
                  for name in ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgd")]
    saved += [f"i(vr{k})" for k in range(1, len(grid.res_lengths) + 1)]
    lines += [f"save {' '.join(saved[k:k + 8])}" for k in range(0, len(saved), 8)]
    lines += [f"foreach vsb {words(grid.vsb)}",
              "  alter vsn dc=$vsb",
              f"  dc vdn 0 {grid.vmax:g} {grid.vds_step:g} vgn 0 {grid.vmax:g} {grid.vgs_step:g}",
              "  write dc.raw",
              "  destroy all",
              "end",
              "alter vsn dc=0"]
    for temp in resistor_temps(corner, grid):
        lines += [f"option temp={temp:g}", "op", "write res.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice

def single_thread(folder):
    """An init file that keeps ngspice to one thread in runs started from folder.

    ngspice built with OpenMP takes two threads unless told otherwise, whatever
    OMP_NUM_THREADS says, and the runs share two cores with each other.
    """
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")


def run_ngspice(text, folder, ngspice="ngspice"):
    """Runs a deck in folder and returns the cpu seconds that ngspice took."""
    program = shutil.which(ngspice)
    if program is None:
        raise DeviceError(f"{ngspice} is not on PATH")
    folder = Path(folder)
    (folder / "devices.sp").write_text(text)
    single_thread(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = folder / "devices.log"
    try:
        with log_path.open("w") as log_file:
            process = subprocess.Popen([program, "-b", "devices.sp"], cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=log_file,
                                       stderr=subprocess.STDOUT)
            # wait4 counts this run alone, also while other corners run in threads
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        raise DeviceError(f"{program} does not start: {error.strerror}") from None
    log = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise DeviceError(f"ngspice exited with {process.returncode}: {tail(log)} "
                          f"(log in {log_path})")
    bad = [line.strip() for line in log.splitlines() if NGSPICE_FAILURES.search(line)]
    if bad:
        raise DeviceError(f"ngspice reported {bad[0]!r} ({len(bad)} such lines, log in {log_path})")
    return usage.ru_utime + usage.ru_stime


def tail(log):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    return " / ".join(lines[-3:]) if lines else "no output"


class Plot:
    def __init__(self, names, values):
        self.names = names
        self.values = values
        self.columns = {name: k for k, name in enumerate(names)}

    def __contains__(self, name):
        return name in self.columns

    def __getitem__(self, name):
        return self.values[:, self.columns[name]]


def read_raw(path):
    """Plots of a binary ngspice raw file, with lower-case vector names."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise DeviceError(f"ngspice wrote no {path.name}") from None
    if not data:
        raise DeviceError(f"{path.name} is empty")
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise DeviceError(f"{path.name}: no binary section after byte {position}")
        head = data[position:marker].decode(errors="replace").splitlines()
        position = marker + len(b"Binary:\n")
        count = points = None
        names = []
        complex_values = False
        try:
            for index, line in enumerate(head):
                if line.startswith("No. Variables:"):
                    count = int(line.split(":")[1])
                elif line.startswith("No. Points:"):
                    points = int(line.split(":")[1])
                elif line.startswith("Flags:"):
                    complex_values = "complex" in line
                elif line.startswith("Variables:") and count is not None:
                    names = [entry.split()[1].lower()
                             for entry in head[index + 1:index + 1 + count]]
        except (ValueError, IndexError):
            names = []
        if count is None or points is None or len(names) != count:
            raise DeviceError(f"{path.name}: unreadable header of plot {len(plots) + 1}")
        kind = np.complex128 if complex_values else np.float64
        size = count * points * np.dtype(kind).itemsize
        if position + size > len(data):
            raise DeviceError(f"{path.name}: truncated in plot {len(plots) + 1}")
        values = np.frombuffer(data, kind, count * points, position).reshape(points, count)
        position += size
        plots.append(Plot(names, values))
    return plots


def vector(plot, name, where):
    key = name.lower()
    for candidate in (key, f"i({key})", f"v({key})"):
        if candidate in plot:
            return plot[candidate]
    raise DeviceError(f"{where}: ngspice gave no vector {name}")


# characterisation

def characterise(corner, grid=None, ngspice="ngspice", scratch=None, keep=False):
    """Runs one ngspice deck for the corner and returns its tables and metadata.

    The run folder is made in scratch (default: the system's temporary folder), and it is
    kept when the run fails or keep is set.
    """
    grid = grid or Grid()
    header, files, root = model_header(corner)
    key = header_key(grid, header, files, root)
    folder = Path(tempfile.mkdtemp(prefix=f"devices-{corner.name}-", dir=scratch))
    started = time.monotonic()
    try:
        cpu = run_ngspice(deck(corner, grid, header), folder, ngspice)
        parse_start = time.thread_time()
        tables, notes = collect(corner, grid, folder)
    except DeviceError as error:
        raise DeviceError(f"corner {corner.name}: {error}") from None
    parse = time.thread_time() - parse_start
    if not keep:
        shutil.rmtree(folder, ignore_errors=True)
    meta = {
        "corner": asdict(corner),
        "grid": asdict(grid),
        "key": key,
        "header": header.replace(str(root), "$PDK_ROOT"),
        "seconds": round(time.monotonic() - started, 2),
        "ngspice_cpu_seconds": round(cpu, 2),
        "parse_cpu_seconds": round(parse, 2),
        "noise": notes,
    }
    return tables, meta


def collect(corner, grid, folder):
    fets = instances(grid)
    vgs, vds = grid.vgs(), grid.vds()
    shape = (len(grid.widths), len(grid.lengths), len(grid.vsb), len(vgs), len(vds))
    tables = {f"{kind}_{name}": np.zeros(shape) for kind in FETS for name in QUANTITIES}

    plots = read_raw(folder / "dc.raw")
    if len(plots) != len(grid.vsb):
        raise DeviceError(f"dc.raw holds {len(plots)} sweeps, expected {len(grid.vsb)}")
    for column, plot in enumerate(plots):
        where = f"dc sweep at vsb {grid.vsb[column]:g} V"
        for index, (kind, width, length) in enumerate(fets, 1):
            row = (grid.widths.index(width), grid.lengths.index(length), column)
            device = probe(kind, index)
            values = {
                "id": np.abs(vector(plot, f"{device}[id]", where)),
                "idrain": vector(plot, f"i(vs{index})", where),
                "gm": vector(plot, f"{device}[gm]", where),
                "gds": vector(plot, f"{device}[gds]", where),
                "gmb": vector(plot, f"{device}[gmbs]", where),
                "vth": np.abs(vector(plot, f"{device}[vth]", where)),
                "vdsat": np.abs(vector(plot, f"{device}[vdsat]", where)),
                "cgg": vector(plot, f"{device}[cgg]", where),
                "cgd": -vector(plot, f"{device}[cgd]", where),
            }
            for name, value in values.items():
                if value.size != len(vgs) * len(vds):
                    raise DeviceError(f"{where}: {name} of x{kind}{index} has {value.size} "
                                      f"points, expected {len(vgs) * len(vds)}")
                if not np.all(np.isfinite(value)):
                    raise DeviceError(f"{where}: {name} of x{kind}{index} holds NaN")
                # vgs is the outer sweep
                per_um = width if name in PER_WIDTH else 1.0
                tables[f"{kind}_{name}"][row] = value.reshape(len(vgs), len(vds)) / per_um

    tables.update(collect_noise(grid, folder, fets))
    tables.update(collect_resistor(corner, grid, folder))
    tables.update(collect_capacitor(grid, folder))
    check_saturation(tables, grid, corner)
    return tables, {kind: noise_notes(grid, tables[f"{kind}_thermal"]) for kind in FETS}


def collect_noise(grid, folder, fets):
    plots = read_raw(folder / "noise.raw")
    expected = len(grid.noise_vsb) * len(grid.noise_vds) * len(grid.noise_vgs)
    if len(plots) != expected:
        raise DeviceError(f"noise.raw holds {len(plots)} runs, expected {expected}")
    names = plots[0].names
    if any(plot.names != names or plot.values.shape != (2, len(names)) for plot in plots):
        raise DeviceError("noise runs differ in their vectors or frequencies")
    stack = np.stack([plot.values for plot in plots])
    if "frequency" not in names or not np.allclose(stack[:, :, names.index("frequency")],
                                                   grid.noise_hz):
        raise DeviceError(f"noise runs are not at {grid.noise_hz} Hz")

    shape = (len(grid.widths), len(grid.lengths), len(grid.noise_vsb), len(grid.noise_vgs),
             len(grid.noise_vds))
    tables = {f"{kind}_{name}": np.zeros(shape) for kind in FETS for name in NOISE}
    # runs go vsb, vds, vgs from the outer loop in
    order = (len(grid.noise_vsb), len(grid.noise_vds), len(grid.noise_vgs), 2)
    low, high = grid.noise_hz
    for index, (kind, width, length) in enumerate(fets, 1):
        prefix = f"onoise.{probe(kind, index)[1:]}.".lower()
        parts = [k for k, name in enumerate(names) if name.startswith(prefix)]
        flicker_part = [k for k in parts if names[k] == prefix + "1overf"]
        if not flicker_part or prefix + "id" not in names:
            raise DeviceError(f"noise runs give no parts of x{kind}{index}")
        white_parts = [k for k in parts if k != flicker_part[0]]
        # each part is a density in V/sqrt(Hz) across the 1 ohm ccvs
        white = (stack[:, :, white_parts] ** 2).sum(axis=2).reshape(order)
        flicker = (stack[:, :, flicker_part[0]] ** 2).reshape(order)
        with np.errstate(divide="ignore", invalid="ignore"):
            slope = np.log(flicker[..., 0] / flicker[..., 1]) / math.log(high / low)
        row = (grid.widths.index(width), grid.lengths.index(length))
        tables[f"{kind}_thermal"][row] = white[..., 0].transpose(0, 2, 1) / width
        tables[f"{kind}_flicker"][row] = flicker[..., 0].transpose(0, 2, 1) / width
        tables[f"{kind}_flicker_slope"][row] = slope.transpose(0, 2, 1)
    return tables


def noise_notes(grid, thermal):
    """Where the thermal noise reads NaN or not positive, for the metadata."""
    bad = np.nonzero(~(thermal > 0))
    notes = {"points": int(thermal.size), "not_positive": int(len(bad[0]))}
    if len(bad[0]):
        notes.update({
            "lengths": sorted({grid.lengths[k] for k in bad[1]}),
            "vsb": sorted({grid.noise_vsb[k] for k in bad[2]}),
            "least_vgs": min(grid.noise_vgs[k] for k in bad[3]),
            "greatest_vds": max(grid.noise_vds[k] for k in bad[4]),
        })
    return notes


def collect_resistor(corner, grid, folder):
    plots = read_raw(folder / "res.raw")
    temps = resistor_temps(corner, grid)
    if len(plots) != len(temps):
        raise DeviceError(f"res.raw holds {len(plots)} operating points, expected {len(temps)}")
    ohms = np.zeros((len(temps), len(grid.res_lengths)))
    for t, plot in enumerate(plots):
        for k in range(len(grid.res_lengths)):
            current = vector(plot, f"i(vr{k + 1})", f"resistors at {temps[t]:g} C")
            ohms[t, k] = grid.res_volts / abs(current[0])
    fit_resistor(temps, grid.res_lengths, ohms)
    return {"res_temps": np.array(temps), "res_lengths": np.array(grid.res_lengths),
            "res_ohms": ohms}


def collect_capacitor(grid, folder):
    plots = read_raw(folder / "cap.raw")
    if len(plots) != 1:
        raise DeviceError(f"cap.raw holds {len(plots)} plots, expected 1")
    farads = np.array([abs(vector(plots[0], f"i(vc{k + 1})", "capacitors")[0].imag)
                       / (2 * math.pi * grid.cap_hz) for k in range(len(grid.cap_sizes))])
    fit_capacitor(grid.cap_sizes, farads)
    return {"cap_sizes": np.array(grid.cap_sizes, float), "cap_farads": farads}


def check_saturation(tables, grid, corner):
    pick = grid.noise_pick()
    for kind in FETS:
        check_noise(kind, np.asarray(grid.noise_vds),
                    *(tables[f"{kind}_{name}"][pick] for name in ("id", "gm", "vdsat")),
                    tables[f"{kind}_thermal"], tables[f"{kind}_flicker"],
                    4 * BOLTZMANN * (corner.temp + CELSIUS))


def check_noise(kind, vds, current, gm, vdsat, thermal, flicker, four_kt):
    """Fails a characterisation whose saturated fets have missing or implausible drain noise.

    Returns the least and greatest thermal noise over 4kT gm that was checked.
    """
    saturated = (vds >= vdsat + SATURATION_MARGIN_V) & (current >= SATURATION_MIN_A_PER_UM)
    if not saturated.any():
        raise DeviceError(f"{kind}: no noise point is in saturation")
    for name, values in (("thermal", thermal), ("flicker", flicker)):
        bad = int(np.sum(~(values[saturated] > 0)))
        if bad:
            raise DeviceError(f"{kind}: {name} noise is NaN or not positive at {bad} "
                              f"saturated points")
    # the kit's gamma reaches 7 (18 at ff_cold) for a short nfet at vgs 3.3 V,
    # so only the inversion levels of analog use are bounded
    inverted = (saturated & (gm >= GM_OVER_ID_RANGE[0] * current)
                & (gm <= GM_OVER_ID_RANGE[1] * current))
    if not inverted.any():
        raise DeviceError(f"{kind}: no saturated noise point has gm/id within "
                          f"{GM_OVER_ID_RANGE[0]:g} to {GM_OVER_ID_RANGE[1]:g} /V")
    gamma = thermal[inverted] / (four_kt * gm[inverted])
    return check_range(f"{kind} thermal noise over 4kT gm in saturation", gamma, GAMMA_RANGE)


def check_range(what, values, bounds):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise DeviceError(f"{what}: NaN, infinite or no values")
    least, greatest = float(values.min()), float(values.max())
    if least < bounds[0]:
        raise DeviceError(f"{what}: {least:.3g} is below {bounds[0]:g}")
    if greatest > bounds[1]:
        raise DeviceError(f"{what}: {greatest:.3g} is above {bounds[1]:g}")
    return least, greatest


def fit_resistor(temps, lengths, ohms):
    """Ohms per um of length and of both ends together at temps[0], each with
    the temperature coefficients (1/K, 1/K^2) of a quadratic through the three temperatures."""
    temps, lengths, ohms = (np.asarray(v, float) for v in (temps, lengths, ohms))
    if len(lengths) < 2 or len(temps) != 3 or ohms.shape != (3, len(lengths)):
        raise DeviceError("resistor fit needs three temperatures and at least two lengths")
    if len(set(temps)) != 3 or len(set(lengths)) != len(lengths):
        raise DeviceError("resistor fit needs distinct temperatures and lengths")
    if not np.all(np.isfinite(ohms)) or not np.all(ohms > 0):
        raise DeviceError("resistor values must be positive and finite")
    lines = np.array([np.polyfit(lengths, row, 1) for row in ohms])
    if not np.all(lines[:, 0] > 0):
        raise DeviceError("resistance does not grow with length")
    fitted = lines[:, :1] * lengths + lines[:, 1:]
    result = {"fit_error": float(np.max(np.abs(fitted / ohms - 1)))}
    delta = temps - temps[0]
    for column, name in ((0, "per_um"), (1, "ends")):
        values = lines[:, column]
        quadratic = np.polyfit(delta, values / values[0], 2)
        result[name] = float(values[0])
        result[f"{name}_tc1"] = float(quadratic[1])
        result[f"{name}_tc2"] = float(quadratic[0])
    return result


def fit_capacitor(sizes, farads):
    """Area (F/um^2), perimeter (F/um) and corner (F) terms from several w by l sizes."""
    sizes, farads = np.asarray(sizes, float), np.asarray(farads, float)
    if sizes.ndim != 2 or sizes.shape[1] != 2 or len(sizes) < 3 or farads.shape != (len(sizes),):
        raise DeviceError("capacitor fit needs at least three w by l sizes")
    if not np.all(np.isfinite(farads)) or not np.all(farads > 0):
        raise DeviceError("capacitor values must be positive and finite")
    w, l = sizes.T
    design = np.column_stack([w * l, 2 * (w + l), np.ones_like(w)])
    if np.linalg.matrix_rank(design) < 3:
        raise DeviceError("capacitor sizes do not separate the area, perimeter and corner terms")
    terms = np.linalg.lstsq(design, farads, rcond=None)[0]
    return {"area": float(terms[0]), "perimeter": float(terms[1]), "corner": float(terms[2]),
            "fit_error": float(np.max(np.abs(design @ terms / farads - 1)))}


# cache

def cache_paths(name, cache):
    cache = Path(cache)
    return cache / f"{name}.npz", cache / f"{name}.json"


def load(name, limits=LIMITS, cache=CACHE, grid=None, ngspice="ngspice", scratch=None):
    """Table of a corner, from the cache while its key matches, else characterised anew."""
    grid = grid or Grid()
    corners = read_corners(limits)
    if name not in corners:
        raise DeviceError(f"limits file {limits} has no corner {name} (it has "
                          f"{', '.join(corners)})")
    corner = corners[name]
    header, files, root = model_header(corner)
    key = header_key(grid, header, files, root)
    arrays_path, meta_path = cache_paths(name, cache)
    if arrays_path.is_file() and meta_path.is_file():
        try:
            meta = json.loads(meta_path.read_text())
            if meta.get("key") == key:
                with np.load(arrays_path) as stored:
                    return Table(corner, grid, {k: stored[k] for k in stored.files}, meta)
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, DeviceError):
            pass

    tables, meta = characterise(corner, grid, ngspice, scratch)
    store(name, cache, tables, meta)
    # the table is made from the stored precision, so that a fresh build and one from
    # the cache give the same sizes and predictions to the last digit
    return Table(corner, grid, stored_form(tables), meta)


def stored_form(tables):
    """The arrays as the cache keeps them: the 5-D device grids in single precision."""
    return {k: v.astype(np.float32) if v.ndim == 5 else v for k, v in tables.items()}


def store(name, cache, tables, meta):
    arrays_path, meta_path = cache_paths(name, cache)
    arrays_path.parent.mkdir(parents=True, exist_ok=True)
    arrays = stored_form(tables)
    partial = arrays_path.with_name(f"{name}.partial.npz")
    np.savez_compressed(partial, written_by=np.array(GENERATOR), **arrays)
    os.replace(partial, arrays_path)
    body = json.dumps(meta, indent=1)[1:].lstrip("\n")
    text = f'{{"written_by": "{GENERATOR}",\n{body}\n'
    partial = meta_path.with_name(f"{name}.partial.json")
    partial.write_text(text)
    os.replace(partial, meta_path)


# lookup

def stencil(nodes, x, points):
    """Indices and Lagrange weights of the `points` nodes around each x."""
    nodes = np.asarray(nodes, float)
    x = np.asarray(x, float)
    points = min(points, len(nodes))
    right = np.clip(np.searchsorted(nodes, x, side="right"), 1, len(nodes) - 1)
    first = np.clip(right - points // 2, 0, len(nodes) - points)
    index = first[..., None] + np.arange(points)
    chosen = nodes[index]
    weights = np.ones(index.shape)
    for j in range(points):
        for m in range(points):
            if m != j:
                weights[..., j] *= (x - chosen[..., m]) / (chosen[..., j] - chosen[..., m])
    return index, weights


def check_axis(name, values, low, high):
    if np.any(np.isnan(values)) or np.any(values < low - 1e-9) or np.any(values > high + 1e-9):
        raise ValueError(f"{name} {np.min(values):g} to {np.max(values):g} is outside the table "
                         f"({low:g} to {high:g})")


def crossing(x, y, target, what, value):
    """First x at which y rises through target, by linear interpolation."""
    rising = np.nonzero((y[:-1] <= target) & (y[1:] > target))[0]
    if len(rising) == 0:
        raise ValueError(f"{what} {value:g} is not reached between {x[0]:g} and {x[-1]:g} V")
    k = rising[0]
    return float(x[k] + (target - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


class Table:
    """Interpolated device data of one corner.

    Voltages are magnitudes, so the vgs, vds and vsb of a pfet are its vsg, vsd and vbs.
    Figures are per um of gate width, or for nf fingers of width w (um) when w is given,
    scaled from the grid's finger width nearest to w. The kit bins by finger width, and a
    10 um pfet finger carries 12% less than two 5 um ones (tt, vsg 1.17 V, l 1 um).
    """

    def __init__(self, corner, grid, arrays, meta):
        self.corner = corner
        self.grid = grid
        self.arrays = arrays
        self.meta = meta
        self.vgs_axis = grid.vgs()
        self.vds_axis = grid.vds()
        self.four_kt = 4 * BOLTZMANN * (corner.temp + CELSIUS)
        self.resistor = fit_resistor(arrays["res_temps"], arrays["res_lengths"],
                                     arrays["res_ohms"])
        self.capacitor = fit_capacitor(arrays["cap_sizes"], arrays["cap_farads"])
        self.forms = {}

    def nfet(self, vgs, vds, vsb=0.0, l=1.0, w=None, nf=1, noise=True):
        return self.fet("nfet", vgs, vds, vsb, l, w, nf, noise)

    def pfet(self, vgs, vds, vsb=0.0, l=1.0, w=None, nf=1, noise=True):
        return self.fet("pfet", vgs, vds, vsb, l, w, nf, noise)

    def width_row(self, w):
        """Row of the finger width nearest to w, or of the first one without w."""
        if w is None:
            return 0
        return int(np.argmin(np.abs(np.asarray(self.grid.widths, float) - w)))

    def smooth(self, kind):
        """Tables in the forms that are interpolated.

        Currents are taken as logarithms and conductances as ratios to the channel current,
        which stay smooth from weak to strong inversion. Noise is taken over 4kT (gm + gds)
        and over gm squared.
        """
        if kind in self.forms:
            return self.forms[kind]
        arrays = {name: np.asarray(self.arrays[f"{kind}_{name}"], float) for name in QUANTITIES}
        current = np.maximum(arrays["id"], CURRENT_FLOOR)
        forms = {"id": np.log(current),
                 "idrain": np.log(np.maximum(arrays["idrain"], CURRENT_FLOOR))}
        forms.update({name: arrays[name] / current for name in ("gm", "gds", "gmb")})
        # at vds = 0 the channel current is numerical noise, so that column stays plain
        for name in ("id", "idrain", "gm", "gds", "gmb"):
            forms[name][..., 0] = arrays[name][..., 0]
        forms.update({name: arrays[name] for name in ("vth", "vdsat", "cgg", "cgd")})

        pick = self.grid.noise_pick()
        gm = arrays["gm"][pick]
        conductance = np.maximum(gm + arrays["gds"][pick], 1e-30)
        forms["thermal"] = (np.asarray(self.arrays[f"{kind}_thermal"], float)
                            / (self.four_kt * conductance))
        forms["flicker"] = (np.asarray(self.arrays[f"{kind}_flicker"], float)
                            / np.maximum(gm, 1e-30) ** 2)
        forms["flicker_slope"] = np.asarray(self.arrays[f"{kind}_flicker_slope"], float)
        self.forms[kind] = forms
        return forms

    def fet(self, kind, vgs, vds, vsb=0.0, l=1.0, w=None, nf=1, noise=True):
        """Figures of a fet at a bias point, as a dict of floats or arrays.

        id is the channel current and idrain the drain terminal current, which adds the
        impact ionisation current. vth is the model's own figure. thermal is the white drain
        noise (A^2/Hz), flicker the 1/f drain noise at 1 Hz (A^2/Hz), falling as f to the
        power -flicker_slope.
        """
        if kind not in FETS:
            raise ValueError(f"unknown fet {kind!r}")
        grid = self.grid
        vgs, vds, vsb, l = np.broadcast_arrays(*(np.asarray(v, float) for v in (vgs, vds, vsb, l)))
        check_axis("vgs", vgs, 0.0, grid.vmax)
        check_axis("vds", vds, 0.0, grid.vmax)
        check_axis("vsb", vsb, grid.vsb[0], grid.vsb[-1])
        check_axis("l", l, grid.lengths[0], grid.lengths[-1])
        forms = self.smooth(kind)
        row = self.width_row(w)

        # cubic in vgs and vsb, linear in 1/l, and linear in vds once back in plain units
        l_index, l_weight = stencil(1.0 / np.asarray(grid.lengths[::-1]), 1.0 / l, 2)
        l_index = len(grid.lengths) - 1 - l_index
        b_index, b_weight = stencil(grid.vsb, vsb, 4)
        g_index, g_weight = stencil(self.vgs_axis, vgs, 4)
        d_index, d_weight = stencil(self.vds_axis, vds, 2)
        weight = (l_weight[..., :, None, None] * b_weight[..., None, :, None]
                  * g_weight[..., None, None, :])

        def gather(name):
            block = forms[name][row][l_index[..., :, None, None, None],
                                     b_index[..., None, :, None, None],
                                     g_index[..., None, None, :, None],
                                     d_index[..., None, None, None, :]]
            return np.einsum("...lbgd,...lbg->...d", block, weight)

        plain = d_index == 0
        columns = {}
        for name in ("id", "idrain"):
            value = gather(name)
            columns[name] = np.where(plain, value, np.exp(np.where(plain, 0.0, value)))
        for name in ("gm", "gds", "gmb"):
            value = gather(name)
            columns[name] = np.where(plain, value, value * columns["id"])
        for name in ("vth", "vdsat", "cgg", "cgd"):
            columns[name] = gather(name)
        result = {name: np.einsum("...d,...d->...", value, d_weight)
                  for name, value in columns.items()}

        # noise ratios are cubic in vsb, vgs and vds on the coarse noise grid, which
        # holds them constant below its first vgs and vds. The nfet's NaN in triode
        # would spread to saturated points through the cubic stencil, so those points
        # fall back to the bracketing nodes alone.
        noise_vgs = np.maximum(vgs, grid.noise_vgs[0])
        noise_vds = np.maximum(vds, grid.noise_vds[0])

        def gather_noise(name, points):
            n_index, n_weight = stencil(grid.noise_vsb, vsb, points)
            m_index, m_weight = stencil(grid.noise_vgs, noise_vgs, points)
            k_index, k_weight = stencil(grid.noise_vds, noise_vds, points)
            weight = (l_weight[..., :, None, None, None] * n_weight[..., None, :, None, None]
                      * m_weight[..., None, None, :, None] * k_weight[..., None, None, None, :])
            block = forms[name][row][l_index[..., :, None, None, None],
                                     n_index[..., None, :, None, None],
                                     m_index[..., None, None, :, None],
                                     k_index[..., None, None, None, :]]
            value = np.sum(block * weight, axis=(-4, -3, -2, -1))
            if points > 2 and np.any(np.isnan(value)):
                value = np.where(np.isnan(value), gather_noise(name, 2), value)
            return value

        if noise:
            result["thermal"] = (gather_noise("thermal", 4) * self.four_kt
                                 * (result["gm"] + result["gds"]))
            result["flicker"] = gather_noise("flicker", 4) * result["gm"] ** 2
            result["flicker_slope"] = gather_noise("flicker_slope", 4)

        scale = 1.0 if w is None else float(w) * nf
        for name in PER_WIDTH:
            if name in result:
                result[name] = result[name] * scale
        return {name: value[()] for name, value in result.items()}

    def vgs_for_id(self, kind, current, vds, vsb=0.0, l=1.0, w=None, nf=1, points=67):
        """Gate-source voltage at which the channel carries current (A, per um without w).

        A coarse scan brackets the crossing and a fine one of the bracket places it.
        """
        vgs = np.linspace(0.0, self.grid.vmax, points)
        values = self.fet(kind, vgs, vds, vsb, l, w, nf, noise=False)["id"]
        coarse = crossing(vgs, np.log(values), math.log(current), "drain current", current)
        step = vgs[1] - vgs[0]
        low = max(0.0, coarse - step)
        fine = np.linspace(low, min(self.grid.vmax, low + 2 * step), 41)
        values = self.fet(kind, fine, vds, vsb, l, w, nf, noise=False)["id"]
        return crossing(fine, np.log(values), math.log(current), "drain current", current)

    def vgs_for_gm_over_id(self, kind, ratio, vds, vsb=0.0, l=1.0, points=661):
        """Gate-source voltage above the peak of gm/id at which gm/id falls to ratio (1/V)."""
        vgs = np.linspace(0.0, self.grid.vmax, points)
        point = self.fet(kind, vgs, vds, vsb, l)
        values = point["gm"] / point["id"]
        peak = int(np.argmax(values))
        return crossing(vgs[peak:], -values[peak:], -ratio, "gm/id", ratio)

    def res_ohm(self, l_um, temp=None):
        """Resistance of a res_high_po_1p41 of drawn length l_um, at the corner or at temp (C)."""
        fit = self.resistor
        delta = 0.0 if temp is None else temp - self.corner.temp
        body = fit["per_um"] * (1 + fit["per_um_tc1"] * delta + fit["per_um_tc2"] * delta ** 2)
        ends = fit["ends"] * (1 + fit["ends_tc1"] * delta + fit["ends_tc2"] * delta ** 2)
        return body * np.asarray(l_um, float) + ends

    def sheet_ohm(self):
        """Sheet resistance over the drawn width of 1.41 um."""
        return self.resistor["per_um"] * RES_WIDTH_UM

    def end_ohm(self):
        return self.resistor["ends"] / 2

    def cap_f(self, w_um, l_um):
        """Capacitance of a cap_mim_m3_1 of w_um by l_um."""
        fit = self.capacitor
        w_um, l_um = np.asarray(w_um, float), np.asarray(l_um, float)
        return fit["area"] * w_um * l_um + fit["perimeter"] * 2 * (w_um + l_um) + fit["corner"]


# command line

def summary(table):
    finger = table.grid.widths[table.width_row(10.0)]
    nfet = table.nfet(0.87, 1.65, 0.0, 1.0, 10.0)
    pfet = table.pfet(1.17, 1.65, 0.0, 1.0, 10.0)
    meta = table.meta
    return (f"{table.corner.name}: ngspice {meta.get('ngspice_cpu_seconds', 0):.1f} s cpu, "
            f"from {finger:g} um fingers nfet 10/1 at vgs 0.87 V {nfet['id'] * 1e6:.3f} uA "
            f"and pfet 10/1 at vsg 1.17 V {pfet['id'] * 1e6:.3f} uA (vds 1.65 V), "
            f"res_high_po {table.sheet_ohm():.1f} ohm/sq and {table.end_ohm():.1f} ohm per end, "
            f"mim {table.capacitor['area'] * 1e15:.4f} fF/um2 "
            f"and {table.capacitor['perimeter'] * 1e15:.4f} fF/um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.devices",
                                     description="Characterise the devices at each corner.")
    parser.add_argument("corners", nargs="*", help="corner names (default: every corner)")
    parser.add_argument("--limits", default=LIMITS, type=Path)
    parser.add_argument("--cache", default=CACHE, type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    args = parser.parse_args(argv)
    try:
        names = args.corners or list(read_corners(args.limits))
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            tables = list(pool.map(lambda name: load(name, args.limits, args.cache), names))
    except DeviceError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    for table in tables:
        print(summary(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
