from pathlib import Path

import numpy as np
import pytest

from tidlo import tune
from tidlo.tune import Device, NetlistError, Plateau, PlateauError

CASES = Path(__file__).parent / "cases"
F0 = 24.1e9
AMPLITUDE = 0.5


def plateau(stop=6e-9, window=3e-9):
    return Plateau(index=3, code=4, vctrl=0.1, start=stop - 6e-9, stop=stop, window=window)


def time_axis(stop=6e-9, step=0.4e-12):
    return np.arange(0.0, stop + step / 2, step)


# plateau acceptance

def test_settled_plateau_passes():
    t = time_axis()
    v = AMPLITUDE * np.sin(2 * np.pi * F0 * t)

    assert tune.check_plateau(t, v, plateau()) == pytest.approx(F0, abs=0.2e6)


def test_amplitude_ramp_fails():
    t = time_axis()
    ramp = 1 + 0.03 * np.clip((t - 3e-9) / 3e-9, 0, 1)
    v = AMPLITUDE * ramp * np.sin(2 * np.pi * F0 * t)

    with pytest.raises(PlateauError, match=r"plateau 3 \(code 4, vctrl 0.1 V\).*envelope varies 2\.9"):
        tune.check_plateau(t, v, plateau())


def test_frequency_step_between_halves_fails():
    t = time_axis()
    step = 4.5e-9
    # phase stays continuous across the step
    phase = 2 * np.pi * (F0 * t + 5e6 * np.clip(t - step, 0, None))
    v = AMPLITUDE * np.sin(phase)

    with pytest.raises(PlateauError, match=r"halves differ by 5\.0"):
        tune.check_plateau(t, v, plateau())


def test_dead_plateau_fails():
    t = time_axis()
    with pytest.raises(PlateauError, match="cycles"):
        tune.check_plateau(t, np.zeros_like(t), plateau())


# walk schedule

def test_walk_alternates_vctrl_without_extra_steps():
    steps = tune.walk_steps()

    assert steps[:6] == [(0, 0.1), (0, 1.1), (1, 1.1), (1, 0.1), (2, 0.1), (2, 1.1)]
    assert sorted(steps) == [(code, vctrl) for code in range(8) for vctrl in (0.1, 1.1)]
    for previous, current in zip(steps, steps[1:]):
        assert (previous[0] == current[0]) != (previous[1] == current[1])


def test_plateau_times():
    plateaus = tune.schedule(tune.walk_steps(range(3)), 30e-9, 6e-9, 3e-9)

    assert [p.index for p in plateaus] == list(range(6))
    np.testing.assert_allclose([p.start for p in plateaus], [0, 30e-9, 36e-9, 42e-9, 48e-9, 54e-9])
    np.testing.assert_allclose([p.stop for p in plateaus], [30e-9, 36e-9, 42e-9, 48e-9, 54e-9, 60e-9])
    np.testing.assert_allclose([p.measure_start for p in plateaus],
                               [27e-9, 33e-9, 39e-9, 45e-9, 51e-9, 57e-9])
    assert [p.label for p in plateaus[:3]] == ["f_c0_lo_ghz", "f_c0_hi_ghz", "f_c1_hi_ghz"]


def test_pwl_levels():
    plateaus = tune.schedule(tune.walk_steps(range(3)), 30e-9, 6e-9, 3e-9)
    points = tune.pwl_points(plateaus, 1.2)

    expected = {
        "vctrl": [(0, 0.1), (30e-9, 0.1), (31e-9, 1.1), (42e-9, 1.1), (43e-9, 0.1),
                  (54e-9, 0.1), (55e-9, 1.1)],
        "b0": [(0, 0), (36e-9, 0), (36.05e-9, 1.2), (48e-9, 1.2), (48.05e-9, 0)],
        "b1": [(0, 0), (48e-9, 0), (48.05e-9, 1.2)],
        "b2": [(0, 0)],
    }
    assert set(points) == set(expected)
    for source, track in expected.items():
        np.testing.assert_allclose(points[source], track, rtol=1e-12, atol=1e-18, err_msg=source)


def test_long_run_schedule():
    plateaus = tune.schedule([(5, 0.1), (5, 1.1)], 70e-9, 40e-9, 10e-9)

    np.testing.assert_allclose([(p.measure_start, p.stop) for p in plateaus],
                               [(60e-9, 70e-9), (100e-9, 110e-9)])
    np.testing.assert_allclose(tune.pwl_points(plateaus, 1.2)["b2"], [(0, 1.2)])


# core device list

def test_device_list():
    pins = ("vdd", "0", "en", "vctrl", "b0", "outp")
    devices = tune.core_devices([CASES / "tune_cells.spice"], top="top", core="core", pins=pins)

    assert devices == [
        Device("xdut.xcore.xmp1", ("xdut.tank_p", "xdut.tank_n", "xdut.xcore.s", None)),
        Device("xdut.xcore.xmp2", ("xdut.tank_n", "xdut.tank_p", "xdut.xcore.s", None)),
        Device("xdut.xcore.xmt", ("xdut.xcore.s", "xdut.vtail", None, None)),
        Device("xdut.xcore.xmv", ("vctrl", "xdut.xcore.gv", "vctrl", "vdd")),
        Device("xdut.xcore.xunit.xmsw",
               ("xdut.xcore.xunit.da", "xdut.xcore.xunit.gate", "xdut.tank_n", None)),
        Device("xdut.xcore.xunit.xmip", ("xdut.xcore.xunit.bitb", "b0", "vdd", "vdd")),
        Device("xdut.xcore.xmb", ("outp", "xdut.tank_p", None, None)),
    ]


def test_garbled_instance_fails():
    with pytest.raises(NetlistError, match=r"tune_garbled.spice:4: device xmsw has 3 terminals"):
        tune.read_cells(CASES / "tune_garbled.spice")


@pytest.mark.parametrize("line, message", [
    ("XMsw da gate db vss sg13_lv_nmos w=8u l", "parameter 'l'"),
    ("XMsw da gate db vss nokit_nmos w=8u", "unknown MOS model"),
    ("XMsw w=8u", "no nodes"),
    ("Msw da gate db vss sg13_lv_nmos w=8u", "bare MOS element"),
])
def test_bad_instance_lines_fail(tmp_path, line, message):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt unit vdd vss bit tank_p tank_n\n{line}\n.ends unit\n")
    with pytest.raises(NetlistError, match=message):
        tune.read_cells(path)


def test_missing_core_instance_fails():
    with pytest.raises(NetlistError, match="0 instances of tidlo_core"):
        tune.core_devices([CASES / "tune_cells.spice"], top="top", core="tidlo_core",
                          pins=("vdd", "0", "en", "vctrl", "b0", "outp"))


# stress

def test_stress_counts_after_start_only():
    t = np.linspace(0, 4e-9, 5)
    run = {
        "time": t,
        "v(a)": np.array([5.0, 1.0, 1.2, 1.0, 1.0]),
        "v(b)": np.array([0.0, 0.0, -0.3, 0.2, 0.0]),
    }
    devices = [Device("m1", ("a", "b", None, None)), Device("m2", ("b", "b", "b", None))]

    assert tune.stress(run, devices, 1e-9) == pytest.approx(1.5)


# long run code

@pytest.mark.parametrize("text", ["8", "-1", "four", "4.0"])
def test_bad_long_code_fails(monkeypatch, text):
    monkeypatch.setenv("TIDLO_TUNE_LONG", text)
    with pytest.raises(tune.TuneError, match="bank code"):
        tune.long_code()
