import math

import numpy as np
import pytest

from tidlo import describing
from tidlo.describing import Coil, DescribingError

F0 = 24.125e9
L_TANK = 260e-12


def sampled(freq, periods, points_per_period, wave):
    t = np.linspace(0, periods / freq, periods * points_per_period + 1)
    return t, wave(t)


# frequency

def test_series_resistance_at_q_12():
    capacitance = 1 / ((2 * math.pi * F0) ** 2 * L_TANK)
    coil = Coil(2 * math.pi * F0 * L_TANK / 12, L_TANK)
    assert coil.quality(F0) == pytest.approx(12)
    assert describing.naive_frequency(L_TANK, capacitance) == pytest.approx(F0)

    freq = describing.tank_frequency(capacitance, coil)
    shift = freq / F0 - 1
    assert shift == pytest.approx(math.sqrt(1 - 1 / 144) - 1, rel=1e-6)
    assert shift == pytest.approx(-0.347e-2, abs=1e-5)


def test_conductance_does_not_move_the_zero():
    capacitance = 170e-15
    coil = Coil(2.8, L_TANK)
    lossless = describing.tank_frequency(capacitance, coil)
    assert describing.tank_frequency(capacitance, coil, conductance=-1.8e-3) == pytest.approx(lossless)


def test_no_zero_in_range():
    with pytest.raises(DescribingError, match="does not cross zero"):
        describing.tank_frequency(170e-15, Coil(2.8, L_TANK), low=30e9, high=40e9)
    with pytest.raises(DescribingError, match="effective capacitance"):
        describing.tank_frequency(-1e-15, Coil(2.8, L_TANK))


# fourier

def test_square_wave_harmonics():
    t, y = sampled(F0, 3, 4000, lambda t: np.sign(np.sin(2 * math.pi * F0 * t)))
    c = describing.fourier(t, y, F0, 0.0, 3, harmonics=5)
    assert abs(c[0]) == pytest.approx(4 / math.pi, rel=1e-3)
    assert abs(c[1]) == pytest.approx(0, abs=1e-3)
    assert abs(c[2]) == pytest.approx(4 / (3 * math.pi), rel=2e-3)


def test_fourier_of_uneven_samples():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0, 4 / F0], rng.uniform(0, 4 / F0, 6000))))
    y = 0.3 * np.cos(2 * math.pi * F0 * t - 0.4) + 0.05
    c = describing.fourier(t, y, F0, 0.0, 4)
    assert c[0] == pytest.approx(0.3 * np.exp(-0.4j), rel=2e-3)


def test_fourier_needs_whole_periods_inside_the_data():
    t, y = sampled(F0, 2, 100, lambda t: np.sin(2 * math.pi * F0 * t))
    with pytest.raises(DescribingError, match="outside data"):
        describing.fourier(t, y, F0, 0.0, 3)
    with pytest.raises(DescribingError, match="whole number"):
        describing.fourier(t, y, F0, 0.0, 1.5)
    y[10] = np.nan
    with pytest.raises(DescribingError, match="non-finite"):
        describing.fourier(t, y, F0, 0.0, 1)


# describing function

def step_capacitance(c1, c2, threshold, amplitude):
    """C1 + (C2 - C1)(1/2 - theta/pi - sin(2 theta) / (2 pi)), theta = asin(threshold / A)."""
    theta = math.asin(max(-1.0, min(1.0, threshold / amplitude)))
    return c1 + (c2 - c1) * (0.5 - theta / math.pi - math.sin(2 * theta) / (2 * math.pi))


@pytest.mark.parametrize("threshold", [0.0, 0.12, -0.2, 0.5])
def test_step_capacitance(threshold):
    c1, c2, amplitude = 100e-15, 140e-15, 0.3
    omega = 2 * math.pi * F0
    t = np.linspace(0, 3 / F0, 3 * 20000 + 1)
    v = amplitude * np.sin(omega * t)
    i = np.where(v < threshold, c1, c2) * amplitude * omega * np.cos(omega * t)

    point = describing.describe(F0, describing.fourier(t, v, F0, 0.0, 3),
                                describing.fourier(t, i, F0, 0.0, 3, harmonics=3))
    assert point.capacitance == pytest.approx(step_capacitance(c1, c2, threshold, amplitude), rel=2e-4)
    assert abs(point.conductance) < 1e-4 * point.susceptance


def test_lossy_capacitor():
    omega = 2 * math.pi * F0
    t = np.linspace(0, 2 / F0, 4001)
    v = 0.6 * np.sin(omega * t + 1.0)
    i = 150e-15 * 0.6 * omega * np.cos(omega * t + 1.0) + 2e-3 * v
    point = describing.describe(F0, describing.fourier(t, v, F0, 0.0, 2),
                                describing.fourier(t, i, F0, 0.0, 2, harmonics=3))
    assert point.amplitude == pytest.approx(0.3, rel=1e-4)
    assert point.capacitance == pytest.approx(150e-15, rel=1e-4)
    assert point.conductance == pytest.approx(2e-3, rel=1e-4)
    assert all(abs(h) < 1e-6 for h in point.harmonics)


# amplitude

def test_balance_amplitude_of_a_limited_current():
    # a current-limited pair: in-phase fundamental 4/pi x 1 mA less 1 mS of its own loss
    amplitudes = np.array([0.22, 0.34])
    conductances = -(4 / math.pi * 1e-3) / (2 * amplitudes) + 1e-3
    loss = 0.8e-3
    expected = (4 / math.pi * 1e-3) / 2 / (1e-3 + loss)
    assert describing.balance_amplitude(amplitudes, conductances, loss) == pytest.approx(expected)


def test_amplitude_interpolation():
    assert describing.at_amplitude([0.2, 0.4], [1.0, 3.0], 0.25) == pytest.approx(1.5)
    assert describing.at_amplitude([0.2, 0.4], [1.0, 3.0], 0.5) == pytest.approx(4.0)
    with pytest.raises(DescribingError):
        describing.crossing([0.3, 0.2], [1, -1])


# harmonic correction

def test_groszkowski_against_the_lossless_tank():
    capacitance = 1 / ((2 * math.pi * F0) ** 2 * L_TANK)
    coil = Coil(1e-9, L_TANK)
    v1 = 0.6
    third = 0.2 * 2 * math.pi * F0 * capacitance * v1 / 12
    shift = describing.groszkowski(F0, v1 / 2, [0, third], capacitance, coil)

    # reactive balance: 2 C dw V1^2 + I3^2 / B3 = 0 with B3 = w C (9 - 1) / 3
    b3 = 2 * math.pi * F0 * capacitance * 8 / 3
    expected = -third ** 2 / b3 / (2 * capacitance * v1 ** 2) / (2 * math.pi)
    assert shift < 0
    assert shift == pytest.approx(expected, rel=1e-3)


def test_balance_amplitude_on_a_bent_current():
    # the in-phase current bends over, so a line through the outer drives misses the zero
    amplitudes = np.array([0.22, 0.28, 0.34])
    currents = 60e-6 - 2e-3 * (amplitudes - 0.2) ** 2 * 40
    conductances = currents / amplitudes - 1.8e-3
    expected = 0.2 + math.sqrt(60e-6 / 80e-3)
    assert describing.balance_amplitude(amplitudes, conductances, 1.8e-3) == pytest.approx(expected, rel=1e-9)
