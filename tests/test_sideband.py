import math
from pathlib import Path

import numpy as np
import pytest

from tidlo import netlist, sideband
from tidlo.sideband import BenchError

CASES = Path(__file__).parent / "cases"
TOP = (CASES / "sideband_top.spice").read_text()
CORE = netlist.read(TOP).cell("tidlo_core")

F0 = 24.1e9
TONE = 2 * F0 + 250e6
CARRIER = 0.5


def instances(text):
    return {line.split()[0].lower(): line.split() for _, line in netlist.logical_lines(text)
            if line[:1].lower() in ("x", "v", "r")}


def uneven_time(stop, step=0.4e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def run(t, carrier_hz, sideband_dbc=None, growth=0.0, x_dc=0.3):
    amplitude = CARRIER * (1 + growth * t / t[-1])
    diff = amplitude * np.cos(2 * np.pi * carrier_hz * t + 0.4)
    if sideband_dbc is not None:
        level = CARRIER * 10 ** (sideband_dbc / 20)
        diff += level * np.cos(2 * np.pi * (TONE - carrier_hz) * t - 1.1)
    return {
        "time": t,
        sideband.TANK_P: 0.9 + diff / 2,
        sideband.TANK_N: 0.9 - diff / 2,
        sideband.TAIL: x_dc + 0.02 * np.cos(4 * np.pi * carrier_hz * t),
    }


@pytest.fixture(scope="module")
def tone_time():
    return uneven_time(sideband.TONE_STOP)


def test_filter_off_edit():
    off = sideband.filter_off(TOP, CORE)
    lines = [line for _, line in netlist.logical_lines(off)]
    parts = instances(off)

    assert lines[0].split() == [".subckt", "tidlo_core_nocap", "vdd", "vss", "tank_p", "tank_n", "s", "x", "vsst"]
    assert "C1 x vsst 2p" not in lines
    assert "R3 s x 10" in lines
    assert ".ends tidlo_core_nocap" in lines
    top = lines[lines.index(".ends tidlo_core_nocap") + 1:]
    assert top[0].split()[:2] == [".subckt", "tidlo_filter_off"]
    assert top[0].split()[2:] == ["vdd", "vss", "en", "outp", "outn"]
    assert top[-1] == ".ends tidlo_filter_off"
    assert "tidlo_lfilter" not in off
    assert parts["vfilter"] == ["Vfilter", "lf_s", "lf_x", "0"]
    assert parts["xfeedg"] == ["Xfeedg", "plate", "vss", "tidlo_lwire", "lw=10p"]
    assert parts["xfeedx"] == ["Xfeedx", "tail", "lf_x", "tidlo_lwire", "lw=10p"]
    assert parts["xcore"][-3:] == ["tail", "plate", "tidlo_core_nocap"]


def test_core_without_filter_cap_fails():
    core = netlist.read(TOP.replace("C1 x vsst 2p\n", "")).cell("tidlo_core")
    with pytest.raises(BenchError, match="no capacitor between x and vsst"):
        sideband.filter_off(TOP, core)


def test_filter_off_leaves_top_alone():
    sideband.filter_off(TOP, CORE)
    assert "Xfilter lf_s lf_x tidlo_lfilter" in TOP
    assert instances(TOP)["xfeedg"][1:3] == ["plate", "vss"]


def test_missing_filter_instance_fails():
    text = TOP.replace("Xfilter lf_s lf_x tidlo_lfilter\n", "")
    with pytest.raises(BenchError, match="tidlo_lfilter"):
        sideband.filter_off(text, CORE)


def test_missing_feed_wire_fails():
    text = TOP.replace("Xfeedg plate vss tidlo_lwire lw=10p\n", "")
    with pytest.raises(BenchError, match="Xfeedg"):
        sideband.filter_off(text, CORE)


def test_feed_wire_off_the_plate_fails():
    text = TOP.replace("Xfeedg plate vss", "Xfeedg common vss")
    with pytest.raises(BenchError, match="plate"):
        sideband.filter_off(text, CORE)


def test_missing_top_fails():
    text = TOP.replace(".subckt tidlo vdd", ".subckt tidlo_other vdd")
    with pytest.raises(BenchError, match="no subckt tidlo"):
        sideband.filter_off(text, CORE)


@pytest.mark.parametrize("beat", [250e6, 249.4e6, 251.7e6])
def test_window_holds_even_whole_beats(beat):
    start, stop = sideband.fit_window(80e-9, beat)

    assert stop == 80e-9
    assert (stop - start) == pytest.approx(10 / beat, rel=1e-12)
    assert sideband.check_whole(start, stop, beat) == 10


@pytest.mark.parametrize("periods", [9.0, 10.3, 1.0])
def test_window_not_even_whole_beats_fails(periods):
    with pytest.raises(BenchError, match="beat periods"):
        sideband.check_whole(0.0, periods / 250e6, 250e6)


def test_window_too_short_fails():
    with pytest.raises(BenchError, match="beat periods"):
        sideband.fit_window(80e-9, 10e6)


def test_free_frequency():
    t = uneven_time(sideband.FREE_STOP)
    assert sideband.free_frequency(run(t, F0)) == pytest.approx(F0, rel=1e-5)


def test_free_run_not_settled_fails():
    t = uneven_time(sideband.FREE_STOP)
    with pytest.raises(BenchError, match="without tone"):
        sideband.free_frequency(run(t, F0, growth=0.5))


def test_tone_result(tone_time):
    # the carrier has moved by 0.3 MHz, so the beat is 249.4 MHz
    result = sideband.tone_result(run(tone_time, F0 + 0.3e6, -42.0, x_dc=0.31), TONE)

    assert result["carrier_hz"] == pytest.approx(F0 + 0.3e6, rel=1e-5)
    assert result["sideband_dbc"] == pytest.approx(-42.0, abs=0.05)
    assert result["x_v"] == pytest.approx(0.31, abs=1e-4)


def test_tone_run_not_settled_fails(tone_time):
    with pytest.raises(BenchError, match="tone run"):
        sideband.tone_result(run(tone_time, F0, -42.0, growth=0.2), TONE)


@pytest.mark.parametrize("on_dbc, off_dbc", [(-60.0, -45.0), (-45.0, -60.0)])
def test_rejection_sign(tone_time, on_dbc, off_dbc):
    on = sideband.tone_result(run(tone_time, F0, on_dbc, x_dc=0.32), TONE)
    off = sideband.tone_result(run(tone_time, F0, off_dbc, x_dc=0.28), TONE)
    values = sideband.summary(F0, F0 + 5e6, on, off)

    assert values["f0_on_ghz"] == pytest.approx(24.1)
    assert values["f0_off_ghz"] == pytest.approx(24.105)
    assert values["sideband_on_dbc"] == pytest.approx(on_dbc, abs=0.05)
    assert values["sideband_off_dbc"] == pytest.approx(off_dbc, abs=0.05)
    assert values["rejection_db"] == pytest.approx(off_dbc - on_dbc, abs=0.1)
    assert math.copysign(1, values["rejection_db"]) == math.copysign(1, off_dbc - on_dbc)
    assert values["x_on_v"] == pytest.approx(0.32, abs=1e-4)
    assert values["x_off_v"] == pytest.approx(0.28, abs=1e-4)


def test_header_inductors_included(tmp_path):
    inductors = tmp_path / "inductors.spice"
    header = tmp_path / "header.spice"
    header.write_text(f'* tt\n.lib models.lib mos_tt\n.include "{inductors}"\n')
    assert sideband.included(header, inductors)

    header.write_text("* tt\n.lib models.lib mos_tt\n")
    assert not sideband.included(header, inductors)


def test_deck_carries_tone_and_subckt():
    text = sideband.deck("title", [Path("/a/header.spice")], "tidlo_filter_off", 80e-9, "off_tone.raw",
                         TONE)
    lines = text.splitlines()

    assert "xdut vdd 0 en iref vctrl b2 b1 b0 outp outn tidlo_filter_off" in lines
    tone = next(line for line in lines if line.startswith("itone"))
    assert tone.split()[1:3] == ["0", "xdut.x"]
    assert float(tone.split()[-1].rstrip(")")) == pytest.approx(TONE, rel=1e-9)
    assert "tran 4e-13 8e-08 0 4e-13" in lines
    assert "write off_tone.raw" in lines
