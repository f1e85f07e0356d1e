"""Lengths on the layout grid, rectangles, and the pins and outlines of generated devices."""

from dataclasses import dataclass

# lengths are integer nanometres on the 5 nm grid
GRID = 5
DEVICE_GAP = 600
RING_CLEAR = 500
RING_WIDTH = 290
CONTACT = 170
CONTACT_INSET = 600
WELL_SURROUND = 330
GROUP_GAP = 2000
WELL_BRIDGE = 3000
ROW_CLEAR = 400
MIN_CHANNEL = 1500
LINE_PITCH = 460
HALF_GAP = 800
TRACK_WIDTH = 300
SPAN_GAP = 400
VIA1 = 260
VIA1_PAD = 160
VIA2 = 280
VIA2_PAD = 185
TRUNK_WIDTH = 400
TRUNK_END = 200
TRUNK_PITCH = 800
STUB_WIDTH = 260
MIN_STUB = 140
LABEL_LENGTH = 600
EDGE = 1000

# guard ring inside the outline, clear of every well and ring within
GUARD_CLEAR = 1200
TIE_OFFSET = 600

# mim units in a band drop to the tracks on their own columns; every other metal3 keeps MIM_CLEAR from
# their sheets (capm.2b, and capm.11 as Magic has it), and the via stack on a top plate's track is
# widened to 2 MIM_PAD square for met3.6
MIM_CLEAR = 1200
MIM_PAD = 250

# mim capacitor array above the routed block
CAP_COLUMN_GAP = 2000
CAP_ROW_GAP = 1000
SHEET_MARGIN = 500
SHEET_CLEAR = 2500
VIA3 = 320
VIA4 = 1180
VIA4_SURROUND = 120
JOG_WIDTH = 500
JOG_CLEAR = 1000
JOG_PITCH = 2000
STRAP_WIDTH = 1600
STRAP_OFFSET = 1700
BAR_GAP = 2000
OVERLAP = 100

RING_LAYERS = {
    "nfet": ("mvpsd", "mvpsc"),
    "pfet": ("mvnsd", "mvnsc"),
    "res": ("psd", "psc"),
}
ROUTED_KINDS = ("nfet", "pfet", "res", "cap")
RES_PITCH_UM = 2.0
ROW_ALLOWANCE_UM = 4.0
CAP_ALLOWANCE_UM = (1.9, 0.4)
CAP_SIDE_MAX_UM = 20.0


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2


@dataclass
class Pin:
    """A metal1 contact of a generated device, reached from above or below."""

    terminal: str
    rect: Rect
    side: str


@dataclass
class Shape:
    """What the generator drew for one parameter set, in the device cell's coordinates."""

    cell: str
    bbox: Rect
    pins: list
