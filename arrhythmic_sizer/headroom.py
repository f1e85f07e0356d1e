"""Saturation margin of cascodes and current sources."""

from dataclasses import dataclass

LIMIT_V = 0.150
ROLES = ("cascode", "source", "input")


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class Margin:
    device: str
    role: str
    corner: str
    point: str
    vds: float
    vdsat: float

    @property
    def volts(self):
        return self.vds - self.vdsat


def worst(margins):
    """The margin with the least voltage, or an error when there is none to judge."""
    margins = list(margins)
    if not margins:
        raise HeadroomError("no device margins to judge")
    for margin in margins:
        if margin.role not in ROLES:
            raise HeadroomError(f"{margin.device}: unknown role {margin.role!r}")
        if not (margin.vds == margin.vds and margin.vdsat == margin.vdsat):
            raise HeadroomError(f"{margin.device} at {margin.corner}, {margin.point}: "
                                f"no operating point")
    return min(margins, key=lambda margin: margin.volts)


def check(margins, limit=LIMIT_V):
    """Refuse a sizing that leaves any device less than limit above vdsat."""
    margins = list(margins)
    low = worst(margins)
    if low.volts < limit:
        short = sorted((m for m in margins if m.volts < limit), key=lambda m: m.volts)
        listed = ", ".join(f"{m.device} ({m.role}) at {m.corner} {m.point}: "
                           f"{1e3 * m.volts:.0f} mV" for m in short[:6])
        raise HeadroomError(f"{len(short)} margins under {1e3 * limit:.0f} mV: {listed}")
    return low
