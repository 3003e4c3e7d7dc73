import math
import runpy
from pathlib import Path

import numpy as np
import pytest

from tidlo import measure, noise_model, rawfile
from tidlo.noise_model import NoiseModelError

CASES = Path(__file__).parent / "cases"

F0 = 24.125e9
AMPLITUDE = 0.28
START_PHASE = 0.7
Q_MAX = 84e-15
CHARGE = 0.01 * Q_MAX


def gamma_true(phase):
    return 0.1 - 0.5 * np.sin(phase + 0.3)


def stepped_sinusoid(times, steps, stop, points_per_cycle=200):
    t = np.arange(0, stop, 1 / F0 / points_per_cycle)
    phase = 2 * np.pi * F0 * t + START_PHASE
    for time, step in zip(times, steps):
        phase += np.where(t >= time, step, 0.0)
    return t, AMPLITUDE * np.sin(phase)


def schedule(count=16, spacing=8, first=20):
    period = 1 / F0
    return np.array([(first + j * (spacing + 1 / count)) * period for j in range(count)])


def test_isf_of_stepped_sinusoid():
    times = schedule()
    period = 1 / F0

    # phase within the cycle that starts at a rising zero crossing, after the earlier steps
    phases, steps = [], []
    for time in times:
        phase = (2 * np.pi * F0 * time + START_PHASE + sum(steps)) % (2 * np.pi)
        phases.append(phase)
        steps.append(gamma_true(phase) * CHARGE / Q_MAX)
    phases = np.array(phases)
    t, v = stepped_sinusoid(times, steps, times[-1] + 12 * period)
    edges = measure.crossings(t, v)

    found_phases, gamma = noise_model.isf(edges, times, [CHARGE] * times.size, Q_MAX)
    assert np.allclose(found_phases, phases, atol=1e-3)
    assert np.allclose(gamma, gamma_true(phases), atol=5e-4)


def test_isf_sign_of_an_advance():
    times = schedule(count=1)
    t, v = stepped_sinusoid(times, [+0.004], times[0] + 12 / F0)
    edges = measure.crossings(t, v)
    _, gamma = noise_model.isf(edges, times, [CHARGE], Q_MAX)
    assert gamma[0] == pytest.approx(0.004 * Q_MAX / CHARGE, rel=1e-3)

    t, v = stepped_sinusoid(times, [-0.004], times[0] + 12 / F0)
    edges = measure.crossings(t, v)
    _, gamma = noise_model.isf(edges, times, [CHARGE], Q_MAX)
    assert gamma[0] == pytest.approx(-0.004 * Q_MAX / CHARGE, rel=1e-3)


def test_isf_needs_crossings_after_the_step():
    times = schedule(count=1)
    t, v = stepped_sinusoid(times, [0.004], times[0] + 3 / F0)
    edges = measure.crossings(t, v)
    with pytest.raises(NoiseModelError):
        noise_model.isf(edges, times, [CHARGE], Q_MAX)


def test_fourier_amplitudes():
    phases = np.arange(16) * 2 * np.pi / 16 + 0.01
    values = 0.3 + 0.5 * np.cos(phases + 1.0) + 0.2 * np.sin(2 * phases)
    c = noise_model.fourier(phases, values, 3)
    assert c[0] == pytest.approx(0.6, abs=1e-3)
    assert c[1] == pytest.approx(0.5, abs=1e-2)
    assert c[2] == pytest.approx(0.2, abs=1e-2)
    assert c[3] == pytest.approx(0.0, abs=1e-2)


def test_white_noise_density():
    # a stationary source of 4kT/R through gamma_rms 0.5: gamma_rms^2 S / (2 q^2 w^2)
    density = 4 * 1.380649e-23 * 300 / 250
    phases = np.arange(16) * 2 * np.pi / 16
    weights = 0.5 * math.sqrt(2) * np.cos(phases) * math.sqrt(density) / Q_MAX
    c = noise_model.fourier(phases, weights, 7)
    expected = 0.25 * density / (2 * Q_MAX ** 2 * (2 * np.pi * 1e6) ** 2)
    assert noise_model.band_density(c, 1e6) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("estimates", [
    {"tt": -98.2, "slow_hot": -95.1, "fast_cold": -99.0},
    {"fast_cold": -99.0, "slow_hot": -95.1, "tt": -98.2},
])
def test_worst_corner_in_both_orders(estimates):
    assert noise_model.worst_corner(estimates) == "slow_hot"


@pytest.mark.parametrize("estimates", [
    {"tt": -97.0, "slow_hot": -96.9},
    {"slow_hot": -96.9, "tt": -97.0},
])
def test_worst_corner_close_values(estimates):
    assert noise_model.worst_corner(estimates) == "slow_hot"


def test_worst_corner_rejects_a_missing_value():
    with pytest.raises(NoiseModelError):
        noise_model.worst_corner({"tt": -98.0, "slow_hot": float("nan")})
    with pytest.raises(NoiseModelError):
        noise_model.worst_corner({})


def test_garbled_noise_raw_fails(tmp_path):
    garbled = runpy.run_path(str(CASES / "make_noise_garbled.py"))["main"](tmp_path / "noise_garbled.raw")
    with pytest.raises(rawfile.RawFileError, match="bad value"):
        noise_model.read_noise(garbled, 1, ("tank_p",))


def test_missing_noise_raw_fails(tmp_path):
    with pytest.raises((rawfile.RawFileError, NoiseModelError)):
        noise_model.read_noise(tmp_path / "noise.raw", 1, ("tank_p",))


def test_device_names():
    names = ["frequency", "onoise_spectrum", "onoise_n.xdut.xcore.x19.nsg13_lv_pmos",
             "onoise_n.xdut.xcore.x19.nsg13_lv_pmos_flicker", "onoise_r.xdut.xtank.r1",
             "onoise_r.xdut.xtank.r1_thermal", "onoise_rlp", "onoise_rlp_thermal"]
    shares = {"xdut.xcore.x19": ("varactor", "sg13_lv_pmos"), "xdut.xtank": ("tank", "tidlo_ltank")}
    found = noise_model.shares_of(names, shares)
    assert found == {"onoise_n.xdut.xcore.x19.nsg13_lv_pmos": ("varactor", "sg13_lv_pmos"),
                     "onoise_r.xdut.xtank.r1": ("tank", "tidlo_ltank")}


def test_signed_sum_finds_opposite_orientation():
    phases = np.arange(16) * 2 * np.pi / 16
    first = 1.0 * np.cos(phases)
    second = 0.4 * np.cos(2 * phases)
    combined = np.abs(first - second)
    parts = [np.abs(first) * np.sign(np.cos(phases)), np.abs(second) * np.sign(np.cos(2 * phases))]
    found = noise_model.signed(parts, combined)
    assert np.allclose(found, first - second)
    assert not np.allclose(noise_model.signed(parts, np.abs(first + second)), first - second)


def test_signed_sum_of_a_silent_device():
    assert np.all(noise_model.signed([[0.0] * 4, [0.0] * 4], [0.0] * 4) == 0)


def test_series_drift_adds_a_slow_shift():
    # each step is followed by a slow phase ramp of 0.002 rad that the local fits miss
    times = schedule()
    period = 1 / F0
    steps = [0.003] * times.size
    t = np.arange(0, times[-1] + 40 * period, period / 200)
    phase = 2 * np.pi * F0 * t + START_PHASE
    for time, step in zip(times, steps):
        phase += np.where(t >= time, step, 0.0)
        phase += 0.002 * np.clip((t - time) / (30 * period), 0, 1)
    edges = measure.crossings(t, AMPLITUDE * np.sin(phase))
    drift = noise_model.series_drift(edges, times[0], times[-1], 3, times[-1] + 31 * period, 6)
    assert drift == pytest.approx(times.size * 0.005, rel=2e-3)
