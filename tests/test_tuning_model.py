import math
import runpy
from pathlib import Path

import numpy as np
import pytest

from tidlo import describing, tuning_model as model
from tidlo.tuning_model import ModelError

CASES = Path(__file__).parent / "cases"
GARBLE = runpy.run_path(str(CASES / "make_sweep_garbled.py"))
TANK = ("tank_p", "tank_n")


# netlist reading

def test_evaluate():
    assert model.evaluate("67.33p", {}) == pytest.approx(67.33e-12)
    assert model.evaluate("{lf*3.032e11/8}", {"lf": 150e-12}) == pytest.approx(5.685)
    assert model.evaluate("2meg", {}) == pytest.approx(2e6)
    assert model.evaluate("{-(a + 1) / 4}", {"a": 3.0}) == pytest.approx(-1.0)
    with pytest.raises(ModelError, match="unknown parameter"):
        model.evaluate("{lw*4e9}", {})
    with pytest.raises(ModelError):
        model.evaluate("{lw**2}", {"lw": 1.0})


def test_read_top():
    top = model.read_top([CASES / "tuning_top.spice"])
    assert top.tank == TANK

    # 2 x 50 pH at k 0.6 and two 20 pH feeds, 2 x 1.5 ohm and 0.1 ohm a feed
    assert top.coil.inductance == pytest.approx(200e-12, rel=1e-9)
    assert top.coil.resistance == pytest.approx(3.2, rel=1e-9)

    names = [line.split()[0].lower() for line in top.driven[1:-1]]
    assert names == ["xcore", "xbias", "ctp", "xfilter", "xfeedg"]
    assert top.driven[0].split()[-2:] == list(TANK)

    # the common-mode copy joins both tank ends
    common = {line.split()[0].lower(): line.split() for line in top.common[1:-1]}
    assert sorted(common) == ["xfeedn", "xfeedp", "xtank"]
    assert common["xfeedp"][1] == common["xfeedn"][1] == model.COMMON
    assert top.common[0].split()[1:] == [model.COMMON_CELL, model.COMMON, "vdd"]


def test_read_top_without_coil(tmp_path):
    text = (CASES / "tuning_top.spice").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(("Xtank", "Xfeedp", "Xfeedn"))]
    path = tmp_path / "top.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="nothing reaches the tank"):
        model.read_top([path])


# sweep plan

def test_plan_moves_vctrl_rarely():
    segments = model.plan_sweep()
    assert segments[0].start == 0
    assert all(a.stop == pytest.approx(b.start) for a, b in zip(segments, segments[1:]))
    vctrl_moves = sum(a.vctrl != b.vctrl for a, b in zip(segments, segments[1:]))
    assert vctrl_moves == 4 * len(model.AMPLITUDES)

    settings = {(s.code, s.vctrl, s.amplitude) for s in segments}
    assert len(settings) == len(segments)
    for amplitude in model.AMPLITUDES:
        assert {(model.REFERENCE_CODE, v, amplitude) for v in model.VCTRLS} <= settings
    for code in (*model.bank_codes(), model.CHECK_CODE):
        assert len([s for s in segments if s.code == code]) == 1


def test_tracks():
    segments = model.plan_sweep()
    points = model.tracks(segments, 1.2)
    for name, track in points.items():
        times = [t for t, _ in track]
        assert times == sorted(times), name
    assert points["amp"][-1][1] == model.AMPLITUDES[-1]


# sweep reading

def linear_core(capacitance, conductance):
    segments = model.plan_sweep()
    amp = model.tracks(segments, 1.2)["amp"]
    times, values = zip(*amp)
    table = GARBLE["columns"](segments[-1].stop, lambda t: np.interp(t, times, values), model.F_DRIVE,
                              capacitance, conductance)
    return segments, table


@pytest.fixture(scope="module")
def sweep():
    return linear_core(170e-15, 1.5e-3)


def test_read_sweep(tmp_path, sweep):
    segments, table = sweep
    path = GARBLE["main"](tmp_path / "sweep.raw", table, "whole")
    points, levels = model.read_sweep(path, segments, TANK, "x")
    assert len(points) == len(segments)
    for point in points.values():
        assert point.capacitance == pytest.approx(170e-15, rel=1e-4)
        assert point.conductance == pytest.approx(1.5e-3, rel=1e-3)
    assert all(level == pytest.approx(0.52) for level in levels.values())


@pytest.mark.parametrize("how, message", [
    ("truncated", "truncated"),
    ("nan", "NaN"),
    ("missing", "no variable"),
    ("short", "before its last setting"),
    ("empty", "empty"),
])
def test_garbled_sweep_fails(tmp_path, sweep, how, message):
    segments, table = sweep
    path = GARBLE["main"](tmp_path / "sweep.raw", table, how)
    with pytest.raises(ModelError, match=message):
        model.read_sweep(path, segments, TANK, "x")


def test_missing_sweep_fails(tmp_path, sweep):
    segments, _ = sweep
    with pytest.raises(ModelError, match="no such raw file"):
        model.read_sweep(tmp_path / "absent.raw", segments, TANK, "x")


# the model on a made-up core

def made_up(code, vctrl, amplitude):
    """A core whose capacitance falls 2 fF a code and rises 8 fF/V with Vctrl, and whose
    pair is current limited against 1 mS of its own loss."""
    capacitance = 172e-15 - 2e-15 * code + 8e-15 * vctrl - 5e-15 * amplitude
    conductance = -(4 / math.pi * 1.2e-3) / (2 * amplitude) + 1e-3
    return describing.Describing(model.F_DRIVE, amplitude, conductance,
                                 2 * math.pi * model.F_DRIVE * capacitance, (0j,) * 6)


def made_up_points():
    return {(s.code, s.vctrl, s.amplitude): made_up(s.code, s.vctrl, s.amplitude) for s in model.plan_sweep()}


def test_combine_restores_every_code():
    points = made_up_points()
    for code in model.CODES:
        for vctrl in model.VCTRLS:
            combined = model.combine(points, code, vctrl, model.AMPLITUDES[0])
            direct = made_up(code, vctrl, model.AMPLITUDES[0])
            assert combined.capacitance == pytest.approx(direct.capacitance, rel=1e-12)
            assert combined.conductance == pytest.approx(direct.conductance, rel=1e-12)
    assert model.additivity(points) == pytest.approx(0, abs=1e-21)


def test_solve_made_up_core():
    points = made_up_points()
    coil = describing.Coil(2.784, 260e-12)
    point = model.solve(points, 4, 0.6, coil)

    loss = coil.admittance(point.freq).real
    assert point.amplitude == pytest.approx((4 / math.pi * 1.2e-3) / 2 / (1e-3 + loss), rel=1e-3)
    capacitance = 172e-15 - 8e-15 + 4.8e-15 - 5e-15 * point.amplitude
    assert point.capacitance == pytest.approx(capacitance, rel=1e-4)
    assert point.freq == pytest.approx(describing.tank_frequency(capacitance, coil), rel=1e-6)


def test_target_vctrl_on_a_straight_curve():
    vctrls = model.VCTRLS
    freqs = [24.6e9 - 0.8e9 * v for v in vctrls]
    vctrl, kvco = model.target_vctrl(vctrls, freqs)
    assert vctrl == pytest.approx((24.6e9 - 24.125e9) / 0.8e9, abs=1e-6)
    assert kvco == pytest.approx(-0.8e9, rel=1e-6)


def test_target_vctrl_out_of_reach():
    with pytest.raises(ModelError, match="crosses 24.125 GHz 0 times"):
        model.target_vctrl(model.VCTRLS, [25e9 - 0.5e9 * v for v in model.VCTRLS])
