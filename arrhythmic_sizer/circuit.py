"""Device-level description of a cell and its SPICE netlist."""

from dataclasses import dataclass, field

MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "res": "sky130_fd_pr__res_high_po_1p41",
    "cap": "sky130_fd_pr__cap_mim_m3_1",
}

TERMINALS = {
    "nfet": ("d", "g", "s", "b"),
    "pfet": ("d", "g", "s", "b"),
    "res": ("p", "n", "b"),
    "cap": ("top", "bottom"),
}

RES_WIDTH_UM = 1.41

# length of a source or drain diffusion of the thick-oxide devices as the generators draw them
DIFFUSION_UM = 0.29


@dataclass
class Device:
    """One drawn device: a transistor finger group, a resistor segment or a capacitor."""

    name: str
    kind: str
    nets: dict
    w: float = 0.0
    l: float = 0.0
    nf: int = 1
    dummy: bool = False

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"device {self.name}: unknown kind {self.kind}")
        missing = set(TERMINALS[self.kind]) - set(self.nets)
        if missing:
            raise ValueError(f"device {self.name}: terminals {sorted(missing)} have no net")

    def spice(self, junctions=False):
        """The device's line; with junctions, the source and drain diffusions of each finger
        are given, unshared, so that a schematic run sees the junction capacitance."""
        nets = " ".join(self.nets[t] for t in TERMINALS[self.kind])
        model = MODELS[self.kind]
        if self.kind in ("nfet", "pfet"):
            size = f"w={fmt(self.w * self.nf)} l={fmt(self.l)}"
            if self.nf > 1:
                size += f" nf={self.nf}"
            if junctions:
                area = fmt(self.nf * self.w * DIFFUSION_UM)
                perimeter = fmt(self.nf * 2 * (self.w + DIFFUSION_UM))
                size += f" ad={area} as={area} pd={perimeter} ps={perimeter}"
        elif self.kind == "res":
            size = f"l={fmt(self.l)}"
        else:
            size = f"w={fmt(self.w)} l={fmt(self.l)}"
        return f"x{self.name} {nets} {model} {size}"


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def add(self, *args, **kwargs):
        device = Device(*args, **kwargs)
        if any(d.name == device.name for d in self.devices):
            raise ValueError(f"cell {self.name}: device {device.name} appears twice")
        self.devices.append(device)
        return device

    def nets(self):
        found = []
        for device in self.devices:
            for net in device.nets.values():
                if net not in found:
                    found.append(net)
        return found

    def spice(self, generator, junctions=False, wiring=None):
        """The cell's subcircuit. junctions and wiring (net to farads, drawn to vss) are for
        the sizing's own runs, which stand in for the layout before it exists."""
        lines = [f"* {self.name}, written by {generator}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [d.spice(junctions) for d in self.devices]
        for net, farads in sorted((wiring or {}).items()):
            lines.append(f"cwire_{net} {net} vss {farads:.4g}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def fmt(value):
    """A size in um, printed without float noise."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"
