import json
import re
import runpy
from pathlib import Path

import numpy as np
import pytest

from tidlo import trim, tune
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

LO, HI = tune.VCTRL_LOW, tune.VCTRL_HIGH

# first plateau end, plateau length, vctrl ramp and window of the walk
FIRST = tune.FIRST_PLATEAU
LENGTH, RAMP, WINDOW = tune.PLATEAU, tune.VCTRL_RAMP, tune.WINDOW


def test_first_stage():
    walk = tune.Walk.first()

    assert [(p.code, p.vctrl) for p in walk.plateaus] == [(0, LO), (4, LO), (4, HI)]
    np.testing.assert_allclose([(p.start, p.stop) for p in walk.plateaus],
                               [(0, FIRST), (FIRST, FIRST + LENGTH),
                                (FIRST + LENGTH, FIRST + 2 * LENGTH + RAMP)])
    np.testing.assert_allclose([p.measure_start for p in walk.plateaus],
                               [FIRST - WINDOW, FIRST + LENGTH - WINDOW, FIRST + 2 * LENGTH + RAMP - WINDOW])
    assert [p.label for p in walk.plateaus] == ["f_c0_lo_ghz", "f_c4_lo_ghz", "f_c4_hi_ghz"]


def test_third_vctrl_move_fails():
    walk = tune.Walk.first()
    walk.add(5, HI)
    walk.add(5, LO)
    with pytest.raises(tune.TuneError, match="third time"):
        walk.add(6, HI)


@pytest.mark.parametrize("code, vctrl, message", [
    (4, HI, "walked already"), (8, HI, "bank code"), ("5", HI, "bank code"), (5, 0.6, "neither")])
def test_bad_walk_step_fails(code, vctrl, message):
    with pytest.raises((tune.TuneError, trim.TrimError), match=message):
        tune.Walk.first().add(code, vctrl)


def test_pwl_levels():
    walk = tune.Walk.first()
    walk.add(3, HI)
    walk.add(3, LO)
    points = tune.pwl_points(walk.plateaus, 1.2)

    lead = tune.LEAD
    code_4 = FIRST + lead
    code_3 = FIRST + 2 * LENGTH + RAMP + lead
    expected = {
        "vctrl": [(0, 0.1), (FIRST + LENGTH + lead, 0.1), (FIRST + LENGTH + RAMP + lead, 1.1),
                  (FIRST + 3 * LENGTH + RAMP + lead, 1.1), (FIRST + 3 * LENGTH + 2 * RAMP + lead, 0.1)],
        "b2": [(0, 0), (code_4, 0), (code_4 + 50e-12, 1.2), (code_3, 1.2), (code_3 + 50e-12, 0)],
        "b1": [(0, 0), (code_3, 0), (code_3 + 50e-12, 1.2)],
        "b0": [(0, 0), (code_3, 0), (code_3 + 50e-12, 1.2)],
    }
    assert set(points) == set(expected)
    for source, track in expected.items():
        np.testing.assert_allclose(points[source], track, rtol=1e-12, atol=1e-18, err_msg=source)


def test_state_round_trip():
    walk = tune.Walk.first()
    walk.add(5, HI)
    again = tune.Walk.from_json(walk.to_json())

    assert again.plateaus == walk.plateaus
    assert again.moves == 1


@pytest.mark.parametrize("rows", [[], [{"index": 0, "code": 0}], [{"name": "x"}]])
def test_garbled_state_fails(rows):
    with pytest.raises(tune.TuneError, match="walk state"):
        tune.Walk.from_json(rows)


def test_long_run_schedule():
    plateaus = tune.schedule([(5, 0.1), (5, 1.1)], 70e-9, 40e-9, 10e-9)

    np.testing.assert_allclose([(p.measure_start, p.stop) for p in plateaus],
                               [(60e-9, 70e-9), (100e-9, 110e-9)])
    np.testing.assert_allclose(tune.pwl_points(plateaus, 1.2)["b2"], [(0, 1.2)])


# walk plan

def tank(centre_4, step=150e6, span=700e6, shrink=0.0):
    """Frequencies {(code, vctrl): f} of a bank whose span narrows by shrink a code."""
    points = {}
    for code in range(8):
        centre = centre_4 - (code - 4) * step
        width = span * (1 - shrink * code)
        points[(code, LO)] = centre + width / 2
        points[(code, HI)] = centre - width / 2
    return points


def walk_through(points):
    walk = tune.Walk.first()
    for _ in range(20):
        measured = {(p.code, p.vctrl): points[(p.code, p.vctrl)] for p in walk.plateaus}
        steps = tune.plan(walk, measured)
        if not steps:
            return walk, measured
        for code, vctrl in steps:
            walk.add(code, vctrl)
    raise AssertionError("the walk did not end")


def test_centred_bank_walks_three_codes():
    walk, _ = walk_through(tank(24.125e9))

    assert [(p.code, p.vctrl) for p in walk.plateaus] == [
        (0, LO), (4, LO), (4, HI), (3, HI), (5, HI), (5, LO), (3, LO)]
    assert walk.moves == 2
    assert walk.stop == pytest.approx(FIRST + 6 * LENGTH + 2 * RAMP)


@pytest.mark.parametrize("centre_4, nearest", [(24.125e9 + 300e6, 6), (24.125e9 - 300e6, 2),
                                               (24.125e9 + 900e6, 7), (24.125e9 - 900e6, 0)])
def test_walk_goes_where_the_step_points(centre_4, nearest):
    walk, measured = walk_through(tank(centre_4))
    highs = [p.code for p in walk.plateaus if p.vctrl == HI]

    assert highs[0] == 4
    assert sorted(highs[1:]) == [c for c in (nearest - 1, nearest, nearest + 1) if 0 <= c <= 7 and c != 4]
    assert walk.moves == 2


@pytest.mark.parametrize("centre_4", np.linspace(23.4e9, 24.9e9, 16))
@pytest.mark.parametrize("shrink", [0.0, 0.04])
def test_walk_finds_the_best_of_all_codes(centre_4, shrink):
    points = tank(centre_4, shrink=shrink)
    every = {code: (points[(code, LO)], points[(code, HI)]) for code in range(8)}
    _, measured = walk_through(points)
    walked = {code: (measured[(code, LO)], measured[(code, HI)])
              for code in range(8) if (code, LO) in measured and (code, HI) in measured}

    assert trim.bracket(walked) == trim.choose_code(every)


def test_uneven_step_extends_the_walk():
    # code 0 runs high, so the mean step from it overstates the step near code 4
    points = tank(24.125e9 + 250e6, step=100e6)
    points[(0, LO)] += 400e6
    every = {code: (points[(code, LO)], points[(code, HI)]) for code in range(1, 8)}
    walk, measured = walk_through(points)
    highs = sorted(p.code for p in walk.plateaus if p.vctrl == HI)
    walked = {code: (measured[(code, LO)], measured[(code, HI)])
              for code in range(8) if (code, LO) in measured and (code, HI) in measured}

    # the step puts code 5 nearest the centre, and the margin still grows at code 6
    assert highs == [4, 5, 6, 7]
    assert trim.bracket(walked) == trim.choose_code(every, codes=None) == (6, pytest.approx(75.0))


def test_plan_without_a_plateau_fails():
    walk = tune.Walk.first()
    measured = {(0, LO): 25e9, (4, LO): 24.5e9}
    with pytest.raises(tune.TuneError, match=r"plateau 2 \(code 4, vctrl 1.1 V\)"):
        tune.plan(walk, measured)


def test_plan_with_a_garbled_step_fails():
    walk = tune.Walk.first()
    measured = {(0, LO): 24.4e9, (4, LO): 24.5e9, (4, HI): 23.8e9}
    with pytest.raises(tune.TuneError, match="not positive"):
        tune.plan(walk, measured)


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


def test_device_list_of_flat_extracted_core(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt top vdd vss en vctrl b0 outp\n"
                   "Xcore vdd vss vctrl b0 outp tank_p tank_n vtail core\n"
                   ".ends top\n")
    pins = ("vdd", "0", "en", "vctrl", "b0", "outp")
    devices = tune.core_devices([top, CASES / "tune_flat.spice"], top="top", core="core", pins=pins)

    assert [d.name for d in devices] == [f"xdut.xcore.x{n}" for n in (0, 1, 2, 3, 5, 6, 8)]
    assert devices[4] == Device("xdut.xcore.x5", ("xdut.xcore.xunit_da", "xdut.xcore.xunit_gate",
                                                  "xdut.tank_n", None))
    assert devices[6].terminals == ("xdut.xcore.xunit_bitb", "b0", "vdd", "vdd")


def test_garbled_instance_fails():
    with pytest.raises(NetlistError, match=r"tune_garbled.spice:4: device XMsw has 3 terminals"):
        tune.core_devices([CASES / "tune_garbled.spice"])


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
        tune.core_devices([path])


def test_missing_core_instance_fails():
    with pytest.raises(NetlistError, match="0 instances of tidlo_core"):
        tune.core_devices([CASES / "tune_cells.spice"], top="top", core="tidlo_core",
                          pins=("vdd", "0", "en", "vctrl", "b0", "outp"))


def test_missing_core_definition_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt top vdd vss en vctrl b0 outp\n"
                   "Xcore vdd vss vctrl b0 outp tank_p tank_n vtail core\n"
                   ".ends top\n")
    with pytest.raises(NetlistError, match="top.spice:2: subckt core not found"):
        tune.core_devices([top], top="top", core="core", pins=("vdd", "0", "en", "vctrl", "b0", "outp"))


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


def test_stress_peak_names_device_and_time():
    t = np.linspace(0, 4e-9, 5)
    run = {
        "time": t,
        "v(a)": np.array([5.0, 1.0, 1.2, 1.0, 1.0]),
        "v(b)": np.array([0.0, 0.0, -0.3, 0.2, 0.0]),
        "v(c)": np.array([0.0, 1.55, 0.0, 0.0, 0.0]),
    }
    devices = [Device("m1", ("a", "b", None, None)), Device("m2", ("c", "b", "b", None))]
    peak = tune.stress_peak(run, devices, 1e-9)

    assert peak.volts == pytest.approx(1.55)
    assert (peak.time, peak.device) == (pytest.approx(1e-9), "m2")
    assert set(peak.nets) in ({"c", "b"}, {"c", "0"})


def test_stress_of_a_missing_net_fails():
    run = {"time": np.linspace(0, 4e-9, 5), "v(a)": np.zeros(5)}
    with pytest.raises(tune.TuneError, match=r"v\(b\)"):
        tune.stress(run, [Device("m1", ("a", "b", None, None))], 1e-9)


def test_stress_plateau_takes_in_the_ramp():
    walk = tune.Walk.first()

    assert tune.plateau_at(walk.plateaus, FIRST - 1e-9).index == 0
    assert tune.plateau_at(walk.plateaus, FIRST + LENGTH + 1e-9).index == 2
    with pytest.raises(tune.TuneError, match="outside"):
        tune.plateau_at(walk.plateaus, FIRST + 2 * LENGTH + RAMP + 8e-9)


# walk step, as ngspice runs it

def write_raw(path, t, columns):
    names = ["time", *columns]
    header = "\n".join([
        "Title: tune step case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {t.size}", "Variables:",
        *(f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)), "Binary:", ""])
    data = np.column_stack([t, *columns.values()]).astype("<f8").tobytes()
    path.write_bytes(header.encode("ascii") + data)


def tank_run(walk, points, step=1e-12):
    t = np.arange(0.0, walk.stop + 2 * step, step)
    freq = np.zeros_like(t)
    for plateau in walk.plateaus:
        freq[t >= plateau.start] = points[(plateau.code, plateau.vctrl)]
    phase = 2 * np.pi * np.cumsum(freq) * step
    return t, {"v(xdut.tank_p)": 1.2 + 0.15 * np.sin(phase), "v(xdut.tank_n)": 1.2 - 0.15 * np.sin(phase)}


def start_state(folder, walk):
    (folder / tune.STATE).write_text(json.dumps({"vdd": 1.2, "plateaus": walk.to_json()}))


def test_step_writes_the_next_stage(tmp_path):
    walk = tune.Walk.first()
    start_state(tmp_path, walk)
    t, columns = tank_run(walk, tank(24.125e9))
    write_raw(tmp_path / tune.WALK_RAW, t, columns)
    tune.step(tmp_path)

    script = (tmp_path / tune.STEP_SCRIPT).read_text().splitlines()
    state = json.loads((tmp_path / tune.STATE).read_text())
    assert script[:3] == ["*ng_script", ".control", "delete all"]
    assert [line.split()[1] for line in script[3:7]] == ["vb2", "vb1", "vb0", "vvc"]
    assert script[7:] == [f"stop when time > {FIRST + 4 * LENGTH + RAMP:.6g}", "resume", ".endc"]
    assert [(row["code"], row["vctrl"]) for row in state["plateaus"][3:]] == [(3, HI), (5, HI)]
    assert "error" not in state


def test_step_on_an_unsettled_plateau_ends_the_walk(tmp_path):
    walk = tune.Walk.first()
    start_state(tmp_path, walk)
    points = tank(24.125e9)
    t, columns = tank_run(walk, points)
    # code 4 at 1.1 V still drifts by 5 MHz across its window
    drift_start = FIRST + 2 * LENGTH + RAMP - 1e-9
    late = t > drift_start
    columns["v(xdut.tank_p)"][late] = 1.2 + 0.15 * np.sin(
        2 * np.pi * (points[(4, HI)] * t[late] + 5e6 * (t[late] - drift_start)))
    write_raw(tmp_path / tune.WALK_RAW, t, columns)
    tune.step(tmp_path)

    state = json.loads((tmp_path / tune.STATE).read_text())
    assert (tmp_path / tune.STEP_SCRIPT).read_text().splitlines()[2] == "let walking = 0"
    assert re.search(r"plateau 2 \(code 4, vctrl 1.1 V\) not settled", state["error"])


@pytest.mark.parametrize("damage", ["no raw", "garbled raw", "no state"])
def test_step_without_its_inputs_ends_the_walk(tmp_path, damage):
    walk = tune.Walk.first()
    if damage != "no state":
        start_state(tmp_path, walk)
    if damage == "garbled raw":
        runpy.run_path(str(CASES / "make_garbled.py"))["main"](tmp_path / tune.WALK_RAW)
    elif damage == "no state":
        t, columns = tank_run(walk, tank(24.125e9))
        write_raw(tmp_path / tune.WALK_RAW, t, columns)
    tune.step(tmp_path)

    state = json.loads((tmp_path / tune.STATE).read_text())
    assert (tmp_path / tune.STEP_SCRIPT).read_text().splitlines()[2] == "let walking = 0"
    assert state["error"] and not state.get("done")


def test_figures_of_a_finished_walk():
    points = tank(24.125e9 + 20e6)
    walk, measured = walk_through(points)
    readings = {p: tune.Reading(measured[(p.code, p.vctrl)], measured[(p.code, p.vctrl)] - 0.2e6,
                                measured[(p.code, p.vctrl)] + 0.2e6, 0.001) for p in walk.plateaus}
    peak = tune.Peak(1.45, FIRST - 0.5e-9, "xdut.xcore.xmp1", ("vdd", "0"))
    figures = tune.walk_figures(walk, readings, peak)

    assert figures["code"] == 4
    assert figures["band_margin_mhz"] == pytest.approx(105.0)
    assert (figures["f_low_ghz"], figures["f_high_ghz"]) == (pytest.approx(23.795), pytest.approx(24.495))
    assert (figures["stress_v"], figures["stress_plateau"], figures["stress_code"]) == (1.45, 0, 0)
    assert figures["step_mhz"] == pytest.approx(150.0)
    assert figures["drift_c5_lo_mhz"] == pytest.approx(0.4)
    assert figures["plateaus"] == 7


def test_figures_of_an_unfinished_walk_fail():
    walk = tune.Walk.first()
    readings = {p: tune.Reading(f, f, f, 0.0) for p, f in
                zip(walk.plateaus, (24.8e9, 24.5e9, 23.8e9))}
    with pytest.raises(tune.TuneError, match="ended before"):
        tune.walk_figures(walk, readings, tune.Peak(1.4, 29e-9, "m", ("a", "b")))


# long run code

@pytest.mark.parametrize("text", ["8", "-1", "four", "4.0"])
def test_bad_long_code_fails(monkeypatch, text):
    monkeypatch.setenv("TIDLO_TUNE_LONG", text)
    with pytest.raises(tune.TuneError, match="bank code"):
        tune.long_code()
