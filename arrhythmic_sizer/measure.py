"""Figures of a PWM record, computed from its edge times."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

# the band must hold a tone bin and at least one other
MINIMUM_BAND_BINS = 2


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Edges:
    """Alternating edges of a two-level signal over [start, stop].

    initial is the level (0 or 1) before the first edge. The high level stands for +1 of
    full scale and the low level for -1, so the mean of the signal is the input in units of
    full scale.
    """

    times: np.ndarray
    initial: int
    start: float
    stop: float

    def __post_init__(self):
        times = np.asarray(self.times, dtype=float)
        object.__setattr__(self, "times", times)
        if self.initial not in (0, 1):
            raise MeasureError(f"initial level {self.initial} must be 0 or 1")
        if not (math.isfinite(self.start) and math.isfinite(self.stop) and self.start < self.stop):
            raise MeasureError(f"record from {self.start} to {self.stop} is not a span")
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise MeasureError("edge times must be a vector of finite numbers")
        if times.size and (times[0] < self.start or times[-1] > self.stop):
            raise MeasureError("edge times lie outside the record")
        if np.any(np.diff(times) <= 0):
            raise MeasureError("edge times must rise")

    def rising(self):
        return self.times[self.initial::2]

    def falling(self):
        return self.times[(1 - self.initial)::2]

    def steps(self):
        """Change of the +-1 signal at each edge."""
        first = 2.0 if self.initial == 0 else -2.0
        return first * (-1.0) ** np.arange(self.times.size)

    def shifted(self, rise, fall):
        """The edges read through a path that delays rising and falling edges differently."""
        times = self.times.copy()
        times[self.initial::2] += rise
        times[(1 - self.initial)::2] += fall
        lead, lag = min(rise, fall, 0.0), max(rise, fall, 0.0)
        return Edges(times, self.initial, self.start + lead, self.stop + lag)


def read_record(path, vectors=1):
    """Time and the values of each vector of a wrdata file, checked for use as a record."""
    try:
        time, values = spice.read_wrdata(path)
    except spice.SimulationError as error:
        raise MeasureError(str(error)) from None
    if values.shape[1] != vectors:
        raise MeasureError(f"{path}: {values.shape[1]} vectors, expected {vectors}")
    if time.size < 2:
        raise MeasureError(f"{path}: {time.size} time point, a record needs two")
    return time, values


def crossings(time, value, threshold=0.0):
    """Edges where value crosses threshold, timed by linear interpolation between points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be vectors of one length, two points or more")
    above = value > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = value[index] - threshold, value[index + 1] - threshold
    times = time[index] + (time[index + 1] - time[index]) * before / (before - after)

    # two crossings on one time point cannot be put in order
    keep = np.concatenate([[True], np.diff(times) > 0])
    if not np.all(keep):
        raise MeasureError(f"two edges at {times[~keep][0]:g} s, the record steps in zero time")
    return Edges(times, int(above[0]), float(time[0]), float(time[-1]))


def debounced(edges, guard):
    """Edges with every burst of crossings closer than guard taken as one.

    A burst of odd length is one edge at its first crossing, and one of even length, a
    glitch that returns to where it started, is dropped, so the edges still alternate.
    """
    if not guard > 0:
        raise MeasureError(f"guard {guard} must be positive")
    kept = []
    times = edges.times
    start = 0
    while start < times.size:
        end = start + 1
        while end < times.size and times[end] - times[end - 1] < guard:
            end += 1
        if (end - start) % 2:
            kept.append(times[start])
        start = end
    return Edges(np.array(kept), edges.initial, edges.start, edges.stop)


def pair_crossings(time, value, complement):
    """Edges where a complementary pair crosses."""
    return crossings(time, np.asarray(value) - np.asarray(complement), 0.0)


def box_step(x, order):
    """Step response of a cascade of order box filters of unit length, at x box lengths."""
    x = np.clip(np.asarray(x, dtype=float), 0.0, order)
    total = np.zeros_like(x)
    for j in range(order + 1):
        total += (-1) ** j * math.comb(order, j) * np.maximum(x - j, 0.0) ** order
    return np.where(x >= order, 1.0, total / math.factorial(order))


def filtered(edges, sample_hz, start, points, order):
    """The +-1 signal through order box filters of one sample period, sampled at start + k/fs.

    Each output is exact: the signal before the filter's reach is summed whole, and each
    edge inside it enters through the cascade's step response.
    """
    if not (sample_hz > 0 and int(points) == points and points > 0 and int(order) == order
            and order >= 1):
        raise MeasureError(f"sample rate {sample_hz}, points {points} and order {order} must "
                           f"be positive, points and order whole")
    period = 1 / sample_hz
    reach = order * period
    times = start + period * np.arange(int(points))
    if times[0] - reach < edges.start or times[-1] > edges.stop:
        raise MeasureError(f"samples from {times[0] - reach:g} s to {times[-1]:g} s need the "
                           f"record, which spans {edges.start:g} s to {edges.stop:g} s")

    steps = edges.steps()
    level = np.concatenate([[2.0 * edges.initial - 1], 2.0 * edges.initial - 1 + np.cumsum(steps)])
    result = np.empty(times.size)
    for k, time in enumerate(times):
        first = np.searchsorted(edges.times, time - reach, side="right")
        last = np.searchsorted(edges.times, time, side="right")
        window = slice(first, last)
        result[k] = level[first] + np.sum(steps[window]
                                          * box_step((time - edges.times[window]) / period, order))
    return result


def alias_floor_dbfs(order, sample_hz, band_hz, lowest_hz):
    """Bound on what the cascade folds into the band, in dBFS after the droop is divided out.

    It takes the whole power of the +-1 signal above lowest_hz at the frequency that folds
    into the band with the least attenuation, so it holds for any carrier and sidebands.
    """
    ratio = band_hz / sample_hz
    if not (0 < ratio < 0.5 and lowest_hz > band_hz and order >= 1):
        raise MeasureError(f"band {band_hz:g} Hz, rate {sample_hz:g} Hz and lowest frequency "
                           f"{lowest_hz:g} Hz do not describe a decimation")
    fold = math.ceil((lowest_hz - band_hz) / sample_hz)
    nearest = max(fold - ratio, lowest_hz / sample_hz)
    gain = (math.sin(math.pi * ratio) / (math.pi * nearest)) ** order
    return 20 * math.log10(math.sqrt(2) * gain / np.sinc(ratio) ** order)


def cascade_order(sample_hz, band_hz, lowest_hz, floor_dbfs=-90.0, most=8):
    """Least number of box filters whose alias floor lies below floor_dbfs."""
    for order in range(1, most + 1):
        if alias_floor_dbfs(order, sample_hz, band_hz, lowest_hz) <= floor_dbfs:
            return order
    raise MeasureError(f"{most} box filters at {sample_hz:g} Hz leave more than {floor_dbfs:g} "
                       f"dBFS in the band from {lowest_hz:g} Hz up")


def spectrum(samples, sample_hz, order):
    """One-sided amplitudes below fs/2 of a coherent record, with the filter's droop divided out."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    bins = np.fft.rfft(samples) / count
    frequency = np.arange(bins.size) * sample_hz / count
    amplitude = 2 * np.abs(bins)
    amplitude[0] /= 2
    if count % 2 == 0:
        amplitude[-1] /= 2
    return frequency, amplitude / np.sinc(frequency / sample_hz) ** order


def _bin(frequency, sample_hz, points, name):
    position = frequency * points / sample_hz
    nearest = round(position)
    if not (frequency > 0 and abs(position - nearest) < 1e-6 and nearest < points / 2):
        raise MeasureError(f"{name} {frequency:g} Hz is not on a bin of {points} points at "
                           f"{sample_hz:g} Hz below half the rate")
    return nearest


@dataclass(frozen=True)
class Source:
    """The noise source at the input as the deck recorded it, in volts, with the one-sided
    density in V^2/Hz that it was sized for and the tone's amplitude in volts."""

    time: np.ndarray
    value: np.ndarray
    density: float
    tone_v: float

    def __post_init__(self):
        time = np.asarray(self.time, dtype=float)
        value = np.asarray(self.value, dtype=float)
        object.__setattr__(self, "time", time)
        object.__setattr__(self, "value", value)
        if time.shape != value.shape or time.ndim != 1 or time.size < 2:
            raise MeasureError("the noise record needs time and value of one length, two "
                               "points or more")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
            raise MeasureError("the noise record holds NaN or infinite values")
        # ngspice repeats a time point at some breakpoints
        if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
            raise MeasureError("the noise record's time must rise")
        if not (self.density > 0 and math.isfinite(self.density)):
            raise MeasureError(f"noise density {self.density} must be positive")
        if not (self.tone_v > 0 and math.isfinite(self.tone_v)):
            raise MeasureError(f"tone amplitude {self.tone_v} V must be positive")


# points a sample period when a recorded waveform is filtered numerically
WAVEFORM_RESOLUTION = 200


def waveform_filtered(time, value, sample_hz, start, points, order,
                      resolution=WAVEFORM_RESOLUTION):
    """A recorded waveform through the same cascade as filtered(), sampled at start + k/fs.

    The waveform is read linearly between its points on a grid of resolution points a
    sample period, and each box is a running mean over one period of that grid.
    """
    period = 1 / sample_hz
    first = start - order * period
    last = start + (points - 1) * period
    if first < time[0] or last > time[-1]:
        raise MeasureError(f"samples from {first:g} s to {last:g} s need the noise record, "
                           f"which spans {time[0]:g} s to {time[-1]:g} s")
    count = (order + points - 1) * resolution + 1
    grid = first + np.arange(count) * (period / resolution)
    signal = np.interp(grid, time, value)
    for _ in range(order):
        # each grid value stands for the interval that it ends
        total = np.concatenate([[0.0], np.cumsum((signal[1:] + signal[:-1]) / 2)])
        signal = (total[resolution:] - total[:-resolution]) / resolution
    return signal[::resolution]


def drift_leak(edges, sample_hz, start, points, order, harmonic=2, source=None, transfer=1.0):
    """Amplitude that the record's settling puts into bin harmonic of a coherent record.

    A settled periodic signal takes the same filtered value one record later, so the step
    from the first sample to the sample one record on is drift. As a ramp over the record
    it leaks 1/(pi k) of its height into bin k. The source's own step, through transfer, is
    taken out first.
    """
    if not harmonic >= 1:
        raise MeasureError(f"bin {harmonic} must be one or more")
    samples = filtered(edges, sample_hz, start, points + 1, order)
    step = samples[-1] - samples[0]
    if source is not None:
        own = waveform_filtered(source.time, source.value, sample_hz, start, points + 1, order)
        step -= transfer * (own[-1] - own[0])
    return abs(step) / (math.pi * harmonic)


def tone_figures(edges, sample_hz, start, points, order, tone_hz, band_hz, source=None):
    """tone_dbfs, sndr_db, sfdr_dbc and the harmonics in band of a coherent tone.

    With a source, its own draw is taken out of every bin of the band and the source is
    counted at its expected power over the band instead, so that one frozen draw neither
    hides nor invents noise. The source is referred to the output through the tone's
    measured transfer, the tone's amplitude over tone_v.
    """
    tone = _bin(tone_hz, sample_hz, points, "tone")
    top = math.floor(band_hz * points / sample_hz * (1 + 1e-12))
    if top >= points / 2 or top < tone or top < MINIMUM_BAND_BINS:
        raise MeasureError(f"band {band_hz:g} Hz must hold the tone and lie below half "
                           f"the rate of {sample_hz:g} Hz")
    samples = filtered(edges, sample_hz, start, points, order)
    bins = np.fft.rfft(samples)[1:top + 1]
    expected = 0.0
    if source is not None:
        transfer = 2 * abs(bins[tone - 1]) / points / np.sinc(tone_hz / sample_hz) ** order \
            / source.tone_v
        draw = waveform_filtered(source.time, source.value, sample_hz, start, points, order)
        bins = bins - transfer * np.fft.rfft(draw)[1:top + 1]
        expected = source.density * band_hz * transfer ** 2
    frequency = np.arange(1, top + 1) * sample_hz / points
    band = 2 * np.abs(bins) / points / np.sinc(frequency / sample_hz) ** order
    signal_amplitude = band[tone - 1]
    others = np.delete(band, tone - 1)
    noise = float(np.sum(others ** 2) / 2) + expected
    if signal_amplitude == 0 or noise == 0:
        raise MeasureError(f"tone {signal_amplitude:g} and the rest of the band {noise:g} "
                           f"must both be present")
    result = {"tone_dbfs": 20 * math.log10(signal_amplitude),
              "sndr_db": 10 * math.log10(signal_amplitude ** 2 / 2 / noise),
              "sfdr_dbc": 20 * math.log10(signal_amplitude / np.max(others))}
    for harmonic in range(2, top // tone + 1):
        result[f"hd{harmonic}_dbc"] = 20 * math.log10(band[harmonic * tone - 1] / signal_amplitude)
    if source is not None:
        result["noise_dbfs"] = 10 * math.log10(expected)
    return result


def component(edges, sample_hz, start, points, order, frequency):
    """Amplitude in units of full scale of the component at one bin."""
    index = _bin(frequency, sample_hz, points, "component")
    _, amplitude = spectrum(filtered(edges, sample_hz, start, points, order), sample_hz, order)
    return float(amplitude[index])


def line(edges, frequency, start, stop):
    """Exact amplitude at one frequency of the +-1 signal over [start, stop]."""
    if not (edges.start <= start < stop <= edges.stop):
        raise MeasureError(f"span {start:g} s to {stop:g} s lies outside the record")
    inside = edges.times[(edges.times > start) & (edges.times < stop)]
    before = int(np.searchsorted(edges.times, start, side="right"))
    level = (2 * edges.initial - 1) * (-1) ** before
    bounds = np.concatenate([[start], inside, [stop]])
    levels = level * (-1.0) ** np.arange(bounds.size - 1)
    omega = 2 * math.pi * frequency
    phasor = np.exp(-1j * omega * bounds)
    total = np.sum(levels * (phasor[1:] - phasor[:-1])) / (-1j * omega)
    return float(2 * abs(total) / (stop - start))


def duty(edges, start, stop):
    """High fraction over the whole periods from the first rising edge in [start, stop]."""
    rising = edges.rising()
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising edges from {start:g} s to {stop:g} s, "
                           f"a whole period needs two")
    falling = edges.falling()
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    high = np.sum(falling - rising[:falling.size])
    return float(high / (rising[-1] - rising[0]))


def full_scale(level_low, duty_low, level_high, duty_high):
    """Input in volts at which the duty cycle reaches one, from two DC levels."""
    change = (2 * duty_high - 1) - (2 * duty_low - 1)
    if level_high == level_low or change == 0:
        raise MeasureError(f"levels {level_low:g} V and {level_high:g} V with duty cycles "
                           f"{duty_low:g} and {duty_high:g} give no slope")
    return (level_high - level_low) / change


def idle_frequency(edges, start=None, stop=None):
    """Frequency in Hz from the whole periods in the span, and a reason where there is none."""
    start = edges.start if start is None else start
    stop = edges.stop if stop is None else stop
    times = edges.times[(edges.times >= start) & (edges.times <= stop)]
    if times.size < 3:
        return math.nan, f"{times.size} edges from {start:g} s to {stop:g} s, fewer than three"
    same = times[::2]
    return (same.size - 1) / (same[-1] - same[0]), ""


def frequency_error_pct(simulated, predicted):
    """Magnitude of simulated less predicted, over simulated, in percent."""
    if not (predicted > 0 and math.isfinite(predicted)):
        raise MeasureError(f"prediction {predicted} must be a positive number")
    if not (simulated > 0):
        return math.nan
    return 100 * abs(simulated - predicted) / simulated


def delays(reference, other):
    """Mean rising and falling delays from each reference edge to the next like edge of other.

    The like edge must come before the reference edge that follows, so a delay is shorter
    than the pulse it delays.
    """
    padded = np.append(reference.times, np.inf)
    result = []
    for mine, theirs, offset in ((reference.rising(), other.rising(), reference.initial),
                                 (reference.falling(), other.falling(), 1 - reference.initial)):
        following = padded[offset + 1::2][:mine.size]
        index = np.searchsorted(theirs, mine, side="left")
        usable = index < theirs.size
        if not np.any(usable):
            raise MeasureError("no edge of the second record follows a reference edge")
        paired = theirs[index[usable]]
        if np.any(paired >= following[usable]):
            raise MeasureError("a delay reaches past the next reference edge")
        result.append(float(np.mean(paired - mine[usable])))
    return tuple(result)


def trrandom_sigma(density, step):
    """sigma of a Gaussian trrandom source of one step whose one-sided density is density.

    A value held for step has a one-sided density of 2 sigma^2 step at low frequency.
    """
    if not (density > 0 and step > 0):
        raise MeasureError(f"density {density} and step {step} must be positive")
    return math.sqrt(density / (2 * step))


def band_density(time, value, band_hz, sample_hz):
    """One-sided density averaged over the bins in (0, band_hz] of a record's periodogram.

    The record is resampled at sample_hz. Each bin of a periodogram scatters by its own
    value, so the average over B T bins scatters by 1/sqrt(B T).
    """
    time = np.asarray(time, dtype=float)
    count = int(math.floor((time[-1] - time[0]) * sample_hz)) + 1
    uniform = np.interp(time[0] + np.arange(count) / sample_hz, time, value)
    bins = np.fft.rfft(uniform - np.mean(uniform))
    frequency = np.arange(bins.size) * sample_hz / count
    inside = (frequency > 0) & (frequency <= band_hz)
    if inside.sum() < 2:
        raise MeasureError(f"a record of {count / sample_hz:g} s holds {inside.sum()} bins "
                           f"in a band of {band_hz:g} Hz, two at least are needed")
    return float(np.mean(2 * np.abs(bins[inside]) ** 2 / (sample_hz * count)))


def _path(name):
    path = Path(name)
    if not path.is_absolute():
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set and the file's path is relative")
        path = Path(folder) / path
    return path


def _edges_of(args):
    path = _path(args.file)
    if args.pair:
        time, values = read_record(path, 2)
        return pair_crossings(time, values[:, 0], values[:, 1])
    time, values = read_record(path, 1)
    return crossings(time, values[:, 0], args.threshold)


def _frequency(args):
    edges = _edges_of(args)
    fc, reason = idle_frequency(edges, args.start, args.stop)
    figures = {"fc_mhz": fc / 1e6}
    if args.predicted_mhz is not None:
        figures["fc_error_pct"] = frequency_error_pct(fc, args.predicted_mhz * 1e6)
    return figures, reason


def _tone(args):
    edges = _edges_of(args)
    figures = tone_figures(edges, args.sample_hz, args.start, args.points, args.order,
                           args.tone_hz, args.band_hz)
    if args.dc:
        low = duty(edges, args.dc[1], args.dc[2])
        high = duty(edges, args.dc[4], args.dc[5])
        figures["full_scale_v"] = full_scale(args.dc[0], low, args.dc[3], high)
    return figures, ""


def _component(args):
    edges = _edges_of(args)
    amplitude = component(edges, args.sample_hz, args.start, args.points, args.order,
                          args.frequency)
    figures = {"amplitude_fs": amplitude}
    if args.ripple_v is not None:
        if not (args.full_scale_v and args.full_scale_v > 0):
            raise MeasureError("PSRR needs a positive --full-scale-v")
        if amplitude == 0:
            raise MeasureError(f"no component at {args.frequency:g} Hz to refer the ripple to")
        figures["psrr_db"] = 20 * math.log10(args.ripple_v / (amplitude * args.full_scale_v))
    return figures, ""


def _delays(args):
    time, values = read_record(_path(args.file), 4)
    reference = pair_crossings(time, values[:, 0], values[:, 1])
    other = pair_crossings(time, values[:, 2], values[:, 3])
    rise, fall = delays(reference, other)
    return {"rise_delay_ps": rise * 1e12, "fall_delay_ps": fall * 1e12,
            "skew_ps": abs(rise - fall) * 1e12}, ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    def record(command):
        command.add_argument("--file", required=True, help="wrdata output, under SIGNOFF_DIR if relative")
        mode = command.add_mutually_exclusive_group()
        mode.add_argument("--threshold", type=float, default=0.0, help="crossing level of one vector")
        mode.add_argument("--pair", action="store_true", help="crossing of two vectors")
        return command

    frequency = record(commands.add_parser("frequency", help="idle frequency from whole periods"))
    frequency.add_argument("--start", type=float)
    frequency.add_argument("--stop", type=float)
    frequency.add_argument("--predicted-mhz", type=float)
    frequency.set_defaults(run=_frequency)

    def sampled(command):
        command.add_argument("--sample-hz", type=float, required=True)
        command.add_argument("--start", type=float, required=True, help="first sample time")
        command.add_argument("--points", type=int, required=True)
        command.add_argument("--order", type=int, required=True, help="box filters in the cascade")
        return command

    tone = sampled(record(commands.add_parser("tone", help="SNDR, SFDR and level of a tone")))
    tone.add_argument("--tone-hz", type=float, required=True)
    tone.add_argument("--band-hz", type=float, required=True)
    tone.add_argument("--dc", type=float, nargs=6,
                      metavar=("LOW_V", "LOW_START", "LOW_STOP", "HIGH_V", "HIGH_START", "HIGH_STOP"),
                      help="two DC levels and their windows, for full_scale_v")
    tone.set_defaults(run=_tone)

    part = sampled(record(commands.add_parser("component", help="amplitude at one frequency")))
    part.add_argument("--frequency", type=float, required=True)
    part.add_argument("--ripple-v", type=float, help="supply ripple amplitude, for psrr_db")
    part.add_argument("--full-scale-v", type=float)
    part.set_defaults(run=_component)

    skew = commands.add_parser("delays", help="delays between two complementary pairs")
    skew.add_argument("--file", required=True,
                      help="wrdata of four vectors: the reference pair, then the other pair")
    skew.set_defaults(run=_delays)

    args = parser.parse_args(argv)
    try:
        figures, reason = args.run(args)
    except (MeasureError, OSError) as error:
        sys.exit(f"measure {args.command}: {error}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    if reason:
        print(f"* {reason}")


if __name__ == "__main__":
    main()
