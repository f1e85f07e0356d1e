"""Relay-loop analysis of the first-order modulator (thesis sections 3.1 to 3.4)."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize, special

# sample points a decade when a root is bracketed on a logarithmic grid
GRID_PER_DECADE = 100
GRID_DECADES = (-4.0, 2.0)


class TheoryError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Linear part slope*exp(-s*delay)/(s + leak) * prod(p/(s + p)) in a relay of +-1.

    slope is I_dac/C_int in V/s, hysteresis is referred to the capacitor voltage, and leak
    and poles are in rad/s.
    """

    slope: float
    delay: float = 0.0
    hysteresis: float = 0.0
    leak: float = 0.0
    poles: tuple = ()

    def __post_init__(self):
        numbers = [self.slope, self.delay, self.hysteresis, self.leak, *self.poles]
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
            raise TheoryError(f"loop values must be finite numbers: {numbers}")
        if self.slope <= 0:
            raise TheoryError(f"slope {self.slope} must be positive")
        if min(self.delay, self.hysteresis, self.leak) < 0:
            raise TheoryError("delay, hysteresis and leak must not be negative")
        if any(pole <= 0 for pole in self.poles):
            raise TheoryError(f"poles {self.poles} must be positive")
        if self.delay == 0 and self.hysteresis == 0:
            raise TheoryError("a loop without delay or hysteresis has no finite idle frequency")

    def response(self, omega):
        """G(j omega)."""
        s = 1j * np.asarray(omega, dtype=float)
        value = self.slope * np.exp(-s * self.delay) / (s + self.leak)
        for pole in self.poles:
            value = value * pole / (s + pole)
        return value

    def scale(self):
        """A frequency in rad/s near the idle frequency, to place the search grid."""
        rates = []
        if self.delay:
            rates.append(math.pi / (2 * self.delay))
        if self.hysteresis:
            rates.append(math.pi * self.slope / (2 * self.hysteresis))
        return min(rates)

    def state_space(self):
        size = 1 + len(self.poles)
        a = np.zeros((size, size))
        b = np.zeros(size)
        a[0, 0] = -self.leak
        b[0] = self.slope
        for index, pole in enumerate(self.poles, 1):
            a[index, index - 1] = pole
            a[index, index] = -pole
        c = np.zeros(size)
        c[-1] = 1.0
        return a, b, c


def _grid(loop):
    low, high = GRID_DECADES
    count = int((high - low) * GRID_PER_DECADE) + 1
    return loop.scale() * np.logspace(low, high, count)


def _first_root(function, grid, accept):
    values = np.array([function(omega) for omega in grid])
    for index in np.flatnonzero(np.sign(values[:-1]) * np.sign(values[1:]) <= 0):
        if values[index] == values[index + 1] == 0:
            continue
        root = optimize.brentq(function, grid[index], grid[index + 1], xtol=1e-15 * grid[index],
                               rtol=4 * np.finfo(float).eps)
        if accept(root):
            return root
    return None


def describing_function(loop):
    """Idle frequency in Hz from the harmonic balance 1 + N(A) G(j omega) = 0 (section 3.1).

    With N(A) of equation 3.8 the balance reads G(j omega) = -(pi/4) (sqrt(A^2 - eps^2) + j eps),
    so the imaginary part of G meets -pi eps/4 where its real part is not positive.
    """
    root = _first_root(lambda omega: loop.response(omega).imag + math.pi * loop.hysteresis / 4,
                       _grid(loop), lambda omega: loop.response(omega).real
                       <= 1e-12 * abs(loop.response(omega)))
    if root is None:
        raise TheoryError(f"no describing-function solution for {loop}")
    return root / (2 * math.pi)


def tsypkin_series(loop, omega, terms):
    """Tsypkin's locus as the series of equation 3.25, cut after a number of odd harmonics."""
    if int(terms) != terms or terms < 1:
        raise TheoryError(f"terms {terms} must be a whole number of at least 1")
    order = 2 * np.arange(int(terms)) + 1
    response = loop.response(omega * order)
    real = 4 * omega / math.pi * np.sum(response.real)
    imaginary = 4 / math.pi * np.sum(response.imag / order)
    return complex(real, imaginary)


def tsypkin_locus(loop, omega):
    """Tsypkin's locus from the periodic solution under a square wave of +-1.

    The imaginary part is the output at the upward switching instant and the real part its
    slope just before it, which the series of equation 3.25 gives as its infinite sum.
    """
    if not (omega > 0 and math.isfinite(omega)):
        raise TheoryError(f"angular frequency {omega} must be positive")
    a, b, c = loop.state_space()
    half = math.pi / omega

    # the delayed square wave is -sign on [0, rest) and +sign on [rest, half)
    turns = math.floor(loop.delay / half)
    rest = loop.delay - turns * half
    sign = -1.0 if turns % 2 else 1.0

    def propagate(span):
        size = a.shape[0]
        block = np.zeros((size + 1, size + 1))
        block[:size, :size] = a * span
        block[:size, size] = b * span
        exponential = linalg.expm(block)
        return exponential[:size, :size], exponential[:size, size]

    transition, full = propagate(half)
    _, late = propagate(half - rest)
    start = -np.linalg.solve(np.eye(a.shape[0]) + transition, sign * (2 * late - full))
    output = float(c @ start)
    slope = float(c @ (a @ start - sign * b))
    return complex(slope, output)


def tsypkin(loop):
    """Idle frequency in Hz where Tsypkin's locus meets -hysteresis with a falling output."""
    root = _first_root(lambda omega: tsypkin_locus(loop, omega).imag + loop.hysteresis,
                       _grid(loop), lambda omega: tsypkin_locus(loop, omega).real < 0)
    if root is None:
        raise TheoryError(f"Tsypkin's locus does not meet the switching condition for {loop}")
    return root / (2 * math.pi)


def delayed_first_order_period(loop):
    """Period of the delayed first-order loop in closed form (section 3.2).

    A pure integrator gives 4 (Td + eps/S), which is equation 3.48 with the hysteresis added.
    A leaky one without hysteresis gives 2 Td + (2/a) ln(2 - exp(-a Td)), from the same
    periodic solution with the state decaying at a.
    """
    if loop.poles:
        raise TheoryError("the closed form holds for one pole only")
    if not loop.leak:
        return 4 * (loop.delay + loop.hysteresis / loop.slope)
    if loop.hysteresis:
        raise TheoryError("the closed form of a leaky integrator holds without hysteresis")
    decay = math.exp(-loop.leak * loop.delay)
    return 2 * loop.delay + 2 * math.log(2 - decay) / loop.leak


def idle_frequency(loop):
    """The prediction of the idle frequency in Hz, which is Tsypkin's value."""
    return tsypkin(loop)


def instantaneous_frequency(fc, level):
    """fc (1 - v^2) for an input v in units of full scale (equation 3.62)."""
    level = _in_range(level)
    return fc * (1 - np.square(level))


def duty_cycle(level):
    """(1 + v)/2 (equation 3.58)."""
    return (1 + _in_range(level)) / 2


def _in_range(level):
    level = np.asarray(level, dtype=float)
    if not np.all(np.abs(level) < 1):
        raise TheoryError(f"input {level} must lie inside full scale")
    return level[()] if level.ndim == 0 else level


def unity_gain_frequency(g_c, c_int):
    """K = g_c / C_int in rad/s, the unity-gain frequency of the linearised loop."""
    if not (g_c > 0 and c_int > 0):
        raise TheoryError(f"g_c {g_c} and C_int {c_int} must be positive")
    return g_c / c_int


def oscillates(g_c, c_int, delay):
    """K Td >= pi/2 (equation 3.76)."""
    return unity_gain_frequency(g_c, c_int) * delay >= math.pi / 2


def minimum_transconductance(c_int, delay):
    """The g_c at which K Td = pi/2."""
    if not (c_int > 0 and delay > 0):
        raise TheoryError(f"C_int {c_int} and delay {delay} must be positive")
    return math.pi * c_int / (2 * delay)


def deviation_index(modulation, fc, fm):
    """beta = M^2 fc / (4 fm), from the deviation fc M^2/2 of equation 3.63."""
    return modulation ** 2 * fc / (4 * fm)


def printed_deviation_index(modulation, fc, fm):
    """beta = M fc / (4 fm) as equation 3.73 prints it."""
    return modulation * fc / (4 * fm)


def pwm_index(modulation):
    """beta_M = M pi/2 (equation 3.67)."""
    return modulation * math.pi / 2


def carrier_frequency(fc, modulation):
    """Centre of the first carrier group, fc (1 - M^2/2) (equation 3.64)."""
    return fc * (1 - modulation ** 2 / 2)


def sidebands(modulation, fc, fm, orders, beta=None):
    """Signed amplitudes of the first carrier group at fc (1 - M^2/2) + k fm, for a PWM of +-1.

    The pulses are centred on the carrier phase theta, so the fundamental is
    (4/pi) sin(pi (1 + v)/2) sin(theta) = (4/pi) cos(beta_M s) sin(theta) with
    s = sin(2 pi fm t) (equation 3.70), and theta carries the deviation of index beta at 2 fm
    (equation 3.69). Only even k carry a line. beta defaults to the tool's value.
    """
    if not (0 < modulation < 1):
        raise TheoryError(f"modulation index {modulation} must lie between 0 and 1")
    if beta is None:
        beta = deviation_index(modulation, fc, fm)
    amplitude_index = pwm_index(modulation)
    orders = np.asarray(orders, dtype=int)
    reach = int(np.max(np.abs(orders))) + int(3 * beta + 3 * amplitude_index) + 20
    index = np.arange(-reach, reach + 1)
    amplitude = special.jv(2 * index, amplitude_index)
    result = []
    for order in orders:
        if order % 2:
            result.append(0.0)
            continue
        result.append(4 / math.pi * np.sum(amplitude * special.jv(order // 2 - index, beta)))
    return np.array(result)


def window_margin(frequencies, low, high):
    """The point with the least margin to the window, and that margin as a fraction.

    frequencies maps a point (a corner, a temperature) to its idle frequency. The margin is
    min(f/low, high/f) - 1, so a point outside the window has a negative margin.
    """
    if not frequencies:
        raise TheoryError("no frequencies to judge")
    if not (0 < low < high):
        raise TheoryError(f"window {low} to {high} is not a range")
    worst, least = None, math.inf
    for point, frequency in frequencies.items():
        if not (frequency > 0 and math.isfinite(frequency)):
            raise TheoryError(f"frequency {frequency} at {point} is not a positive number")
        margin = min(frequency / low, high / frequency) - 1
        if margin < least:
            worst, least = point, margin
    return worst, least


# distortion of a tone and its SNDR (plan, Budgets)

def sharing_hd3(sharing, delay, fc, modulation):
    """Third harmonic over the tone of a loop whose integrator shares a fraction sharing of its
    voltage with a node at each DAC edge.

    The node follows the summing node that the DAC feeds, so at each edge it moves sharing
    times the capacitor voltage w. w at the edges is the threshold plus S (1 +- v) delay, so the
    charge moved in a period is -2 sharing S delay v, and at fc (1 - v^2) periods a second
    the error is -2 sharing delay fc (v - v^3).
    """
    if not (sharing >= 0 and delay >= 0 and fc > 0 and 0 < modulation < 1):
        raise TheoryError(f"sharing {sharing}, delay {delay}, fc {fc} and modulation "
                          f"{modulation} are not a loop")
    return sharing * delay * fc * modulation ** 2 / 2


def skew_hd2(skew, fc, modulation):
    """Second harmonic over the tone of a PWM whose rising and falling edges are read skew
    seconds apart, skew fc M (plan, The modulator)."""
    if not (math.isfinite(skew) and fc > 0 and 0 < modulation < 1):
        raise TheoryError(f"skew {skew}, fc {fc} and modulation {modulation} are not a loop")
    return abs(skew) * fc * modulation


def tone_figures(modulation, noise, harmonics):
    """SNDR and SFDR in dB of a tone at modulation index modulation, with noise power noise
    in units of full scale squared over the band and the in-band harmonics over the tone.

    harmonics maps an order to the list of its terms, whose amplitudes are added as if in
    phase, the worst case.
    """
    if not (0 < modulation < 1 and noise >= 0):
        raise TheoryError(f"modulation {modulation} and noise {noise} are not a tone's")
    lines = {order: sum(abs(term) for term in terms) for order, terms in harmonics.items()}
    signal = modulation ** 2 / 2
    distortion = sum((ratio * modulation) ** 2 / 2 for ratio in lines.values())
    if noise + distortion <= 0:
        raise TheoryError("a tone with neither noise nor distortion has no SNDR")
    largest = max(lines.values(), default=0.0)
    return (10 * math.log10(signal / (noise + distortion)),
            -20 * math.log10(largest) if largest > 0 else math.inf)
