import math

import numpy as np
import pytest

from tidlo import measure
from tidlo.measure import MeasureError

F0 = 24.1e9
PERIOD = 1 / F0


def uneven_time(stop, step=0.4e-12, seed=1):
    # steps of 0.5 to 1.5 times the nominal, as a variable-step transient gives
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def test_crossings_known_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, -1.0, 3.0, 0.0])

    np.testing.assert_allclose(measure.crossings(t, v), [0.5, 2.25])
    np.testing.assert_allclose(measure.crossings(t, v, level=2.0), [2.75])


def test_sinusoid_frequency_and_phase():
    amplitude, phase = 0.35, 0.7
    t = uneven_time(5e-9)
    v = amplitude * np.cos(2 * np.pi * F0 * t + phase)

    f = measure.frequency(t, v, 0.1e-9, 4.9e-9)
    assert abs(f / F0 - 1) < 1e-4

    a = measure.fundamental(t, 0.6 + v, F0, 0.13e-9, 4.9e-9)
    assert abs(abs(a) / amplitude - 1) < 1e-3
    assert abs(np.angle(a) - phase) < 1e-3


def test_frequency_needs_cycles():
    t = uneven_time(0.5e-9)
    v = np.sin(2 * np.pi * F0 * t)

    with pytest.raises(MeasureError, match="cycles"):
        measure.frequency(t, v, 0.0, 0.5e-9)
    assert measure.frequency(t, v, 0.0, 0.5e-9, min_cycles=8) == pytest.approx(F0, rel=1e-4)


def test_bad_input():
    t = uneven_time(2e-9)
    v = np.sin(2 * np.pi * F0 * t)

    with pytest.raises(MeasureError, match="outside"):
        measure.frequency(t, v, 0.0, 3e-9)
    with pytest.raises(MeasureError, match="empty"):
        measure.average(t, v, 1e-9, 1e-9)

    v[10] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        measure.fundamental(t, v, F0, 0.0, 2e-9)
    with pytest.raises(MeasureError, match="at least"):
        measure.crossings([0.0], [1.0])


def test_startup_time():
    final, centre, rise = 0.4, 2e-9, 0.2e-9
    t_enable = 0.2e-9
    t = uneven_time(6e-9)
    growth = final / (1 + np.exp(-(t - centre) / rise))
    v = growth * np.sin(2 * np.pi * F0 * t)

    times, amplitudes = measure.envelope(t, v, PERIOD)
    measured = measure.startup_time(times, amplitudes, t_enable, 1e-9)
    expected = centre + rise * math.log(9) - t_enable
    assert abs(measured - expected) < PERIOD


def test_startup_never_settles():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="final amplitude"):
        measure.startup_time(times, np.zeros(11), 0.0, 0.2e-9)


def test_ripple():
    t = uneven_time(6e-9)
    steady = 0.3 * np.sin(2 * np.pi * F0 * t)
    modulated = steady * (1 + 0.01 * np.sin(2 * np.pi * 1e9 * t))

    times, amplitudes = measure.envelope(t, steady, PERIOD)
    assert measure.ripple_pct(times, amplitudes, 3e-9) < 0.2

    times, amplitudes = measure.envelope(t, modulated, PERIOD)
    assert measure.ripple_pct(times, amplitudes, 3e-9) == pytest.approx(2.0, abs=0.2)


def test_average():
    t = uneven_time(2e-9)
    y = 1.2 + 0.5 * np.sin(2 * np.pi * F0 * t)

    assert measure.average(t, y, 0.1e-9, 0.1e-9 + 40 * PERIOD) == pytest.approx(1.2, abs=1e-4)
    assert measure.average([0.0, 1.0, 3.0], [0.0, 2.0, 2.0], 0.0, 3.0) == pytest.approx(5 / 3)


def test_dbm():
    assert measure.dbm(0.2, 50) == pytest.approx(10 * math.log10(0.4), abs=1e-9)
    assert measure.dbm(0.2, 50) == pytest.approx(-3.98, abs=5e-3)
    with pytest.raises(MeasureError):
        measure.dbm(0.2, 0)


@pytest.mark.parametrize("carrier, sideband", [(0.3, 0.003), (0.003, 0.3)])
@pytest.mark.parametrize("reverse", [False, True])
def test_fit_tones(carrier, sideband, reverse):
    f_side = F0 + 250e6
    a_carrier = carrier * np.exp(0.4j)
    a_side = sideband * np.exp(-1.1j)
    t = uneven_time(8e-9)
    v = 0.6 + np.real(a_carrier * np.exp(2j * np.pi * F0 * t) + a_side * np.exp(2j * np.pi * f_side * t))

    freqs = [F0, f_side]
    expected = [a_carrier, a_side]
    if reverse:
        freqs.reverse()
        expected.reverse()

    fitted = measure.fit_tones(t, v, freqs, 0.0, 8e-9)
    for got, want in zip(fitted, expected):
        assert abs(got - want) / abs(want) < 0.01

    level = measure.sideband_dbc(fitted[freqs.index(F0)], fitted[freqs.index(f_side)])
    assert level == pytest.approx(20 * math.log10(sideband / carrier), abs=0.1)


def test_fit_tones_repeated_frequency():
    t = uneven_time(1e-9)
    with pytest.raises(MeasureError, match="repeated"):
        measure.fit_tones(t, np.sin(2 * np.pi * F0 * t), [F0, F0], 0.0, 1e-9)
