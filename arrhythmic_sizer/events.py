"""Exact event-driven simulation of the relay loop, the independent check of the measurement.

The capacitor voltage w obeys dw/dt = S (v(t) - u), with the DAC level u = +-1 following the
comparator after the loop delay. Between DAC edges w is the closed form of the input's
integral, and each comparator decision is a root of it.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize

from .measure import Edges


class EventError(ValueError):
    pass


@dataclass(frozen=True)
class Constant:
    level: float

    def value(self, time):
        return self.level

    def integral(self, start, stop):
        return self.level * (stop - start)


@dataclass(frozen=True)
class Sine:
    amplitude: float
    frequency: float
    phase: float = 0.0

    def value(self, time):
        return self.amplitude * math.sin(2 * math.pi * self.frequency * time + self.phase)

    def integral(self, start, stop):
        # the product form keeps its precision over a step much shorter than the period
        omega = 2 * math.pi * self.frequency
        middle = omega * (start + stop) / 2 + self.phase
        return 2 * self.amplitude / omega * math.sin(middle) * math.sin(omega * (stop - start) / 2)


@dataclass(frozen=True)
class Sum:
    parts: tuple

    def value(self, time):
        return sum(part.value(time) for part in self.parts)

    def integral(self, start, stop):
        return sum(part.integral(start, stop) for part in self.parts)


@dataclass(frozen=True)
class Held:
    """Values held for one step each from time zero, as trrandom gives them."""

    values: tuple
    step: float

    def __post_init__(self):
        levels = np.asarray(self.values, dtype=float)
        object.__setattr__(self, "_levels", levels)
        object.__setattr__(self, "_area", np.concatenate([[0.0], np.cumsum(levels) * self.step]))

    def _running(self, time):
        index = min(max(int(time // self.step), 0), self._levels.size - 1)
        return self._area[index] + self._levels[index] * (time - index * self.step)

    def value(self, time):
        return float(self._levels[min(max(int(time // self.step), 0), self._levels.size - 1)])

    def integral(self, start, stop):
        return float(self._running(stop) - self._running(start))

    def record(self, stop):
        """The waveform as time points of a record, two at each step."""
        count = min(self._levels.size, int(math.ceil(stop / self.step)))
        starts = np.arange(count) * self.step
        time = np.column_stack([starts, starts + self.step * (1 - 1e-6)]).ravel()
        time[-1] = count * self.step
        return time, np.repeat(self._levels[:count], 2)


@dataclass(frozen=True)
class Sequence:
    """Waveforms that take over at given times, the first from time zero."""

    changes: tuple

    def _pieces(self, start, stop):
        times = [time for time, _ in self.changes] + [math.inf]
        for (begin, waveform), end in zip(self.changes, times[1:]):
            low, high = max(begin, start), min(end, stop)
            if low < high:
                yield waveform, low, high

    def value(self, time):
        chosen = self.changes[0][1]
        for begin, waveform in self.changes:
            if time >= begin:
                chosen = waveform
        return chosen.value(time)

    def integral(self, start, stop):
        return sum(waveform.integral(low, high) for waveform, low, high in self._pieces(start, stop))


@dataclass(frozen=True)
class Function:
    """Any waveform given as a function of time, integrated numerically."""

    function: object

    def value(self, time):
        return self.function(time)

    def integral(self, start, stop):
        result, _ = integrate.quad(self.function, start, stop, epsabs=0, epsrel=1e-12, limit=200)
        return result


def simulate(slope, delay, stop, source=Constant(0.0), hysteresis=0.0, peak=None, sharing=0.0):
    """DAC edges of the loop over [0, stop].

    sharing is the fraction of the capacitor voltage that a node which follows the DAC's
    output takes away at each DAC edge, w becoming w (1 - sharing).

    slope is I_dac/C_int in V/s and hysteresis is referred to the capacitor voltage. delay is
    the comparator-to-DAC delay, or a pair of delays for the DAC's rising and falling edges.
    peak bounds |v(t)|, to bound the search for a decision; by default it is taken from 4096
    points of the source. An input that reaches full scale is refused, because the loop
    then leaves its limit cycle. Edges are returned up to the first decision whose DAC edge
    falls after stop.
    """
    rise, fall = (delay, delay) if isinstance(delay, (int, float)) else delay
    if not (slope > 0 and rise >= 0 and fall >= 0 and hysteresis >= 0 and stop > 0
            and 0 <= sharing < 1):
        raise EventError("slope and stop must be positive, delays and hysteresis not negative, "
                         "and sharing a fraction")
    if rise == fall == 0 and hysteresis == 0:
        raise EventError("a loop without delay or hysteresis switches in zero time")
    if peak is None:
        peak = max(abs(source.value(time)) for time in np.linspace(0, stop, 4096))
    headroom = 1 - peak
    if headroom <= 0:
        raise EventError(f"input peak {peak:g} reaches full scale")

    time, level, dac = 0.0, 0.0, -1
    edges = []
    while True:
        # w moves monotonically towards the threshold that the DAC level points at
        target = -dac * hysteresis

        def distance(moment, start=time, level=level, dac=dac):
            return level + slope * (source.integral(start, moment) - dac * (moment - start)) - target

        guess = time + max(abs(target - level), hysteresis, 1e-3 * slope * (rise + fall)) \
            / (slope * headroom)
        span = guess - time
        while distance(guess) * dac > 0 and guess < stop:
            span *= 2
            guess = time + span
        if guess >= stop and distance(stop) * dac > 0:
            break
        decision = optimize.brentq(distance, time, min(guess, stop), xtol=1e-21,
                                   rtol=4 * np.finfo(float).eps)

        moment = decision + (fall if dac > 0 else rise)
        if moment > stop:
            break
        level = (distance(moment, time, level, dac) + target) * (1 - sharing)
        time, dac = moment, -dac
        edges.append(moment)
    return Edges(np.array(edges), 0, 0.0, stop)
