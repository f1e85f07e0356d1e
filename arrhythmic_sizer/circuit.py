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

    def spice(self):
        nets = " ".join(self.nets[t] for t in TERMINALS[self.kind])
        model = MODELS[self.kind]
        if self.kind in ("nfet", "pfet"):
            size = f"w={fmt(self.w * self.nf)} l={fmt(self.l)}"
            if self.nf > 1:
                size += f" nf={self.nf}"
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

    def spice(self, generator):
        lines = [f"* {self.name}, written by {generator}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [d.spice() for d in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def fmt(value):
    """A size in um, printed without float noise."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"
