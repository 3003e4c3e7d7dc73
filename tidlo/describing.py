import math
from dataclasses import dataclass

import numpy as np


class DescribingError(ValueError):
    pass


# fourier series over whole periods

def fourier(t, y, freq, start, periods, harmonics=1):
    """Complex amplitudes c_n of y(t) = sum Re(c_n exp(j n w t)), n = 1 .. harmonics,
    taken over a whole number of periods from start.

    The samples are joined by straight lines and each line is integrated exactly, so the
    result does not depend on resampling, and a voltage and a current taken alike share
    the same small error of the straight-line joins."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise DescribingError(f"time and value arrays differ in shape: {t.shape} and {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise DescribingError("non-finite time or value")
    if np.any(np.diff(t) < 0):
        raise DescribingError("time is not monotonic")
    if not (math.isfinite(freq) and freq > 0):
        raise DescribingError(f"frequency must be positive, got {freq}")
    if int(periods) != periods or periods < 1:
        raise DescribingError(f"need a whole number of periods, got {periods}")

    stop = start + periods / freq
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise DescribingError(f"window [{start:.6g}, {stop:.6g}] outside data [{t[0]:.6g}, {t[-1]:.6g}]")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    keep = np.diff(times) > 0
    t0, t1 = times[:-1][keep], times[1:][keep]
    y0, y1 = values[:-1][keep], values[1:][keep]

    coefficients = []
    for n in range(1, harmonics + 1):
        omega = 2 * math.pi * n * freq
        coefficients.append(2 / (stop - start) * _line_integral(t0, t1, y0, y1, omega).sum())
    return np.array(coefficients)


def _line_integral(t0, t1, y0, y1, omega):
    # integral of exp(-j w t) times the line from (t0, y0) to (t1, y1)
    h = t1 - t0
    e0 = np.exp(-1j * omega * t0)
    e1 = np.exp(-1j * omega * t1)
    slope = (y1 - y0) / h
    jw = 1j * omega
    return (y0 * e0 - y1 * e1) / jw + slope * (e0 - e1) / jw ** 2


# describing function of the driven core

@dataclass(frozen=True)
class Describing:
    """The core's fundamental admittance at one drive, Y = G + jB, and the harmonics of
    its driven current, both per differential volt and ampere."""
    freq: float
    amplitude: float
    conductance: float
    susceptance: float
    harmonics: tuple = ()

    @property
    def omega(self):
        return 2 * math.pi * self.freq

    @property
    def capacitance(self):
        return self.susceptance / self.omega

    @property
    def admittance(self):
        return complex(self.conductance, self.susceptance)


def describe(freq, voltage, current):
    """The describing function from the fundamentals (and harmonics) of the differential
    voltage and current: G is the in-phase part of I1 / V1 and B its quadrature part."""
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if voltage.size < 1 or current.size < 1:
        raise DescribingError("no fundamental given")
    if abs(voltage[0]) == 0:
        raise DescribingError("the drive has no fundamental")
    admittance = current[0] / voltage[0]

    # harmonic currents referred to the fundamental voltage's phase
    phase = voltage[0] / abs(voltage[0])
    harmonics = tuple(current[n] / phase ** (n + 1) for n in range(1, current.size))
    return Describing(freq, abs(voltage[0]) / 2, admittance.real, admittance.imag, harmonics)


# tank coil

@dataclass(frozen=True)
class Coil:
    """The tank inductor with its feeds in differential mode: R_s + j w L."""
    resistance: float
    inductance: float

    def impedance(self, freq):
        return self.resistance + 2j * math.pi * freq * self.inductance

    def admittance(self, freq):
        return 1 / self.impedance(freq)

    def quality(self, freq):
        return 2 * math.pi * freq * self.inductance / self.resistance


def naive_frequency(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


# frequency

def resonance(susceptance, low, high, tolerance=1.0, iterations=200):
    """The frequency between low and high at which susceptance(f), the imaginary part of
    the total admittance, crosses zero from below, by bisection."""
    below, above = susceptance(low), susceptance(high)
    if not (math.isfinite(below) and math.isfinite(above)):
        raise DescribingError("non-finite susceptance at the ends of the search")
    if not (below < 0 < above):
        raise DescribingError(f"the susceptance does not cross zero between {low / 1e9:.4f} and "
                              f"{high / 1e9:.4f} GHz ({below:.4g} S, {above:.4g} S)")
    for _ in range(iterations):
        middle = (low + high) / 2
        if high - low <= tolerance:
            return middle
        if susceptance(middle) < 0:
            low = middle
        else:
            high = middle
    raise DescribingError(f"no convergence in {iterations} bisections")


def tank_frequency(capacitance, coil, conductance=0.0, low=1e9, high=200e9):
    """The zero of Im(G + j w C + 1 / (R_s + j w L))."""
    if not capacitance > 0:
        raise DescribingError(f"the core's effective capacitance is {capacitance * 1e15:.4g} fF")

    def susceptance(freq):
        return (complex(conductance, 2 * math.pi * freq * capacitance) + coil.admittance(freq)).imag

    return resonance(susceptance, low, high)


# amplitude

def crossing(x, y, level=0.0):
    """The x at which y, sampled at increasing x, reaches level: linear between the two
    samples around it, or past an end from the end's two samples."""
    x, y = _samples(x, y)
    y = y - level
    index = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    k = int(index[0]) if index.size else (0 if abs(y[0]) < abs(y[-1]) else x.size - 2)
    if y[k + 1] == y[k]:
        raise DescribingError("flat samples, no crossing")
    return x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def _samples(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape:
        raise DescribingError("need at least two samples of equal shape")
    if np.any(np.diff(x) <= 0):
        raise DescribingError("samples are not increasing")
    return x, y


def _through(x, y):
    x, y = _samples(x, y)
    return np.polyfit(x, y, min(2, x.size - 1))


def balance_amplitude(amplitudes, conductances, coil_conductance):
    """The amplitude at which the core's conductance cancels the coil's loss conductance,
    G(A) + Re(1 / (R_s + j w L)) = 0. The in-phase fundamental current (G(A) + G_L) A
    changes smoothly with A, so a parabola through the drives' values is solved for it."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    currents = (np.asarray(conductances, dtype=float) + coil_conductance) * amplitudes
    roots = np.roots(_through(amplitudes, currents))
    near = crossing(amplitudes, currents)
    real = [r.real for r in roots if abs(r.imag) <= 1e-9 * abs(r)]
    if not real:
        raise DescribingError("no amplitude balances the loss")
    return min(real, key=lambda r: abs(r - near))


def at_amplitude(amplitudes, values, amplitude):
    """values, sampled at the drive amplitudes, taken at amplitude on the parabola (or line)
    through them."""
    return float(np.polyval(_through(amplitudes, values), amplitude))


# harmonic correction

def groszkowski(freq, amplitude, harmonics, capacitance, coil):
    """The frequency shift in Hz from the reactive power of the harmonics.

    Harmonic n of the core's current flows into the tank at n w, where the coil and the
    core's capacitance form Y_n = j n w C + 1 / (R_s + j n w L), and sets V_n = I_n / Y_n.
    The reactive powers of all harmonics sum to zero in steady state (Groszkowski), so the
    fundamental's susceptance B_1(w) must move to -sum |V_n|^2 Im(Y_n) / |V_1|^2, which
    takes the slope of B_1 at w."""
    def total(f):
        return 2j * math.pi * f * capacitance + coil.admittance(f)

    reactive = 0.0
    for n, current in enumerate(harmonics, start=2):
        tank = total(n * freq)
        reactive += abs(current / tank) ** 2 * tank.imag
    v1 = 2 * amplitude
    step = freq * 1e-6
    slope = (total(freq + step).imag - total(freq - step).imag) / (2 * step)
    return -reactive / (v1 ** 2 * slope)
