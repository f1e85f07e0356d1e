"""Harmonic distortion of a transient record, fitted on the simulator's own time points."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

ORDERS = 7
POINTS = 8
SENSE_LIMIT_DEG = 45.0

# a fundamental below a millionth of the record's peak is taken as absent,
# because it is of the order of the simulator's own error
ZERO_FUNDAMENTAL = 1e-6


class HarmonicsError(ValueError):
    pass


@dataclass(frozen=True)
class Harmonics:
    dc: float
    amplitude: tuple
    phase: tuple

    @property
    def fundamental(self):
        return self.amplitude[0]

    def hd_dbc(self, order):
        return 20 * math.log10(self.amplitude[order - 1] / self.amplitude[0])

    def worst(self):
        order = max(range(2, len(self.amplitude) + 1), key=self.hd_dbc)
        return order, self.hd_dbc(order)

    def sense(self):
        shift = math.degrees(self.phase[0])
        if abs(shift) <= SENSE_LIMIT_DEG:
            return 1
        if abs(shift) >= 180 - SENSE_LIMIT_DEG:
            return -1
        raise HarmonicsError(f"fundamental is {shift:.1f} degrees from the input, "
                             f"more than {SENSE_LIMIT_DEG:g} from in phase or inverted")


def read_wrdata(path, vector=1):
    try:
        time, values = spice.read_wrdata(path)
    except spice.SimulationError as error:
        raise HarmonicsError(str(error)) from None
    if not 1 <= vector <= values.shape[1]:
        raise HarmonicsError(f"{path}: no vector {vector}, the file holds {values.shape[1]}")
    return time, values[:, vector - 1]


def fit(time, value, f0, periods, orders=ORDERS):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (f0 > 0 and math.isfinite(f0)) or int(periods) != periods or periods < 1:
        raise HarmonicsError(f"f0 {f0} and periods {periods} must be positive, periods whole")
    if time.shape != value.shape or time.ndim != 1:
        raise HarmonicsError("time and value must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise HarmonicsError("record holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        index = int(np.argmax(np.diff(time) < 0)) + 1
        raise HarmonicsError(f"time goes backwards at point {index} ({time[index]:g} s)")

    # last whole periods of the record
    span = periods / f0
    if time.size == 0 or time[-1] - time[0] < span * (1 - 1e-9):
        length = time[-1] - time[0] if time.size else 0.0
        raise HarmonicsError(f"record of {length:g} s is shorter than {periods} periods "
                             f"of {f0:g} Hz ({span:g} s)")
    keep = time >= time[-1] - span * (1 + 1e-9)
    needed = POINTS * orders * periods
    if keep.sum() < needed:
        raise HarmonicsError(f"{keep.sum()} points in the last {periods} periods, at least "
                             f"{needed} needed ({POINTS} per period of harmonic {orders} on average)")

    # dc, then sine and cosine per order
    angle = 2 * np.pi * f0 * time[keep]
    columns = [np.ones_like(angle)]
    for order in range(1, orders + 1):
        columns += [np.sin(order * angle), np.cos(order * angle)]
    design = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(design, value[keep], rcond=None)
    if rank < design.shape[1]:
        raise HarmonicsError(f"the time points resolve {rank} of the {design.shape[1]} fitted terms")

    sine, cosine = solution[1::2], solution[2::2]
    amplitude = np.hypot(sine, cosine)
    if amplitude[0] <= ZERO_FUNDAMENTAL * np.max(np.abs(value[keep])):
        raise HarmonicsError(f"no fundamental: {amplitude[0]:g} against a peak of "
                             f"{np.max(np.abs(value[keep])):g}")
    return Harmonics(float(solution[0]), tuple(amplitude.tolist()),
                     tuple(np.arctan2(cosine, sine).tolist()))


def static(level, value, amplitude, points=512, orders=ORDERS):
    """Harmonics of a static transfer curve driven by a sine of the given amplitude."""
    level = np.asarray(level, dtype=float)
    value = np.asarray(value, dtype=float)
    if level.shape != value.shape or level.ndim != 1 or level.size < 2:
        raise HarmonicsError("transfer curve needs two vectors of one length")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(value))):
        raise HarmonicsError("transfer curve holds NaN or infinite values")
    if np.any(np.diff(level) <= 0):
        raise HarmonicsError("transfer curve input must rise")
    if not (level[0] <= -amplitude and amplitude <= level[-1]):
        raise HarmonicsError(f"transfer curve from {level[0]:g} to {level[-1]:g} does not "
                             f"cover an amplitude of {amplitude:g}")
    time = np.arange(points + 1) / points
    drive = amplitude * np.sin(2 * np.pi * time)
    return fit(time, np.interp(drive, level, value), 1.0, 1, orders)


def signed_ratio(harmonics, order):
    """In-phase part of a harmonic over the fundamental's, for a static odd curve."""
    first = harmonics.amplitude[0] * math.cos(harmonics.phase[0])
    other = harmonics.amplitude[order - 1] * math.cos(harmonics.phase[order - 1])
    return other / first


def figures(harmonics, amplitude, scale=1.0):
    if not (amplitude > 0 and math.isfinite(amplitude)):
        raise HarmonicsError(f"input amplitude {amplitude} must be positive")
    if not (scale != 0 and math.isfinite(scale)):
        raise HarmonicsError(f"scale {scale} must be finite and not zero")

    result = {"a1": harmonics.fundamental,
              "phase1_deg": math.degrees(harmonics.phase[0]),
              "dc": harmonics.dc}
    for order in range(2, len(harmonics.amplitude) + 1):
        result[f"hd{order}_dbc"] = harmonics.hd_dbc(order)
    result["worst_hd_order"], result["worst_hd_dbc"] = harmonics.worst()
    result["gm_us"] = 1e6 * scale * harmonics.sense() * harmonics.fundamental / amplitude
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.harmonics")
    parser.add_argument("--file", required=True, help="wrdata output, under SIGNOFF_DIR if relative")
    parser.add_argument("--f0", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods to fit")
    parser.add_argument("--amplitude", type=float, required=True, help="input peak in V")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on the output")
    parser.add_argument("--vector", type=int, default=1, help="vector of the wrdata file")
    args = parser.parse_args(argv)

    path = Path(args.file)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        time, value = read_wrdata(path, args.vector)
    except HarmonicsError as error:
        sys.exit(f"harmonics: {error}")
    try:
        result = figures(fit(time, value, args.f0, args.periods), args.amplitude, args.scale)
    except HarmonicsError as error:
        sys.exit(f"harmonics: {path}: {error}")

    for name, number in result.items():
        text = str(number) if isinstance(number, int) else f"{number:.6g}"
        print(f"{name} = {text}")


if __name__ == "__main__":
    main()
