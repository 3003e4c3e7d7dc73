import math
import re
import runpy
from pathlib import Path

import numpy as np
import pytest

from tidlo import band_power, rawfile, trim, tune
from tidlo.band_power import BandPowerError, CodeResult, Window

CASES = Path(__file__).parent / "cases"
MAKE_RAW = runpy.run_path(str(CASES / "make_band_power_raw.py"))["main"]

START, STOP = band_power.ramp_span()
END = band_power.holds(7)[-1].stop


def dbm(peak):
    return 10 * math.log10(peak ** 2 / 100 / 1e-3)


def chirp(tmp_path, f_start=24.0e9, f_stop=24.6e9, **options):
    path = MAKE_RAW(tmp_path / "chirp.raw", END, START, STOP, f_start, f_stop, **options)
    return rawfile.load(path)


def swept(start, stop, time):
    return start + (stop - start) * np.clip((time - START) / (STOP - START), 0, 1)


# windows and holds

def test_windows_follow_the_chirp(tmp_path):
    result = band_power.measure_code(chirp(tmp_path, outn=(0.2, 0.16)), 7)
    middles = np.array([(w.start + w.stop) / 2 for w in result.ramp])

    assert 28 <= len(result.ramp) <= 31
    assert all(w.stop - w.start == pytest.approx(24 / w.freq, rel=1e-9) for w in result.ramp)
    assert all(a.stop == b.start for a, b in zip(result.ramp, result.ramp[1:]))
    assert START <= result.ramp[0].start and result.ramp[-1].stop <= STOP
    np.testing.assert_allclose([w.freq for w in result.ramp], swept(24.0e9, 24.6e9, middles), atol=0.3e6)
    np.testing.assert_allclose([w.pout_p for w in result.ramp], dbm(0.25), atol=0.01)
    np.testing.assert_allclose([w.pout_n for w in result.ramp],
                               [dbm(peak) for peak in swept(0.2, 0.16, middles)], atol=0.02)
    assert [w.weaker for w in result.ramp] == [w.pout_n for w in result.ramp]
    np.testing.assert_allclose([w.vctrl for w in result.ramp], swept(1.1, 0.1, middles), atol=0.002)


def test_holds_read_the_ends(tmp_path):
    result = band_power.measure_code(chirp(tmp_path, outn=(0.2, 0.16)), 7)

    assert result.first.freq == pytest.approx(24.0e9, abs=0.2e6)
    assert result.last.freq == pytest.approx(24.6e9, abs=0.2e6)
    assert (result.f_min, result.f_max) == (result.first.freq, result.last.freq)
    assert result.first.pout_n == pytest.approx(dbm(0.2), abs=0.01)
    assert result.last.pout_n == pytest.approx(dbm(0.16), abs=0.01)
    assert result.first.stop == band_power.FIRST_HOLD
    assert result.last.stop == pytest.approx(END)
    assert result.lag_start == pytest.approx(0.0, abs=0.1)
    assert result.lag_end == pytest.approx(0.0, abs=0.1)


def test_weaker_side_is_either_output(tmp_path):
    result = band_power.measure_code(chirp(tmp_path, outp=(0.2, 0.2), outn=(0.25, 0.25)), 7)

    np.testing.assert_allclose([w.weaker for w in result.windows], dbm(0.2), atol=0.01)
    np.testing.assert_allclose([w.pout_n for w in result.windows], dbm(0.25), atol=0.01)


def test_lag_signs():
    first = Window(0, 1, 24.0e9, -5.0, -4.0, 1.1)
    last = Window(0, 1, 24.6e9, -6.0, -5.5, 0.1)
    ramp = (Window(0, 1, 24.01e9, -5.25, -4.0, 1.09), Window(0, 1, 24.59e9, -5.0, -5.6, 0.11))
    result = CodeResult(7, first, ramp, last)

    assert result.lag_start == pytest.approx(-0.25)
    assert result.lag_end == pytest.approx(0.4)


def test_unsettled_hold_fails(tmp_path):
    run = chirp(tmp_path)
    t = run["time"]
    grow = 1 + 0.03 * np.clip((t - (END - 2e-9)) / 2e-9, 0, 1)
    for name in tune.TANK:
        run.variables[name] = 1.14 + (run[name] - 1.14) * grow
    with pytest.raises(BandPowerError, match=r"hold \(code 7, vctrl 0.1 V\) not settled: envelope"):
        band_power.measure_code(run, 7)


def test_dead_tank_fails(tmp_path):
    run = chirp(tmp_path)
    for name in tune.TANK:
        run.variables[name] = np.full_like(run["time"], 1.14)
    with pytest.raises(BandPowerError, match=r"hold \(code 7, vctrl 1.1 V\).*cycles"):
        band_power.measure_code(run, 7)


def test_short_run_fails(tmp_path):
    path = MAKE_RAW(tmp_path / "short.raw", END - 1e-9, START, STOP, 24.0e9, 24.6e9)
    with pytest.raises(BandPowerError, match="run ends"):
        band_power.measure_code(rawfile.load(path), 7)


@pytest.mark.parametrize("name", band_power.SAVES)
def test_missing_vector_fails(tmp_path, name):
    path = MAKE_RAW(tmp_path / "part.raw", END, START, STOP, 24.0e9, 24.6e9, leave_out=(name,))
    with pytest.raises(BandPowerError, match=rf"no {re.escape(name)}"):
        band_power.measure_code(rawfile.load(path), 7)


def test_garbled_raw_fails(tmp_path):
    garbled = runpy.run_path(str(CASES / "make_garbled.py"))["main"](tmp_path / "band_power_c7.raw")
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        band_power.measure_code(rawfile.load(garbled), 7)


# walk stop rule

@pytest.mark.parametrize("lowest, code", [
    ({}, 7),
    ({7: 23.98e9}, 6),
    ({7: 23.98e9, 6: 24.11e9}, 5),
    ({7: 23.98e9, 6: 24.11e9, 5: 24.28e9}, None),
    ({7: 24.26e9}, None),
    ({7: 22.0e9, 6: 22.2e9, 5: 22.4e9, 4: 22.6e9, 3: 22.8e9, 2: 23.0e9, 1: 23.2e9, 0: 23.4e9}, None),
])
def test_stop_rule(lowest, code):
    assert band_power.next_code(lowest) == code


def test_stop_rule_never_repeats_a_code():
    lowest = {}
    walked = []
    code = band_power.next_code(lowest)
    while code is not None:
        walked.append(code)
        lowest[code] = 23.0e9 + 0.15e9 * len(walked)
        code = band_power.next_code(lowest)

    assert walked == [7, 6, 5, 4, 3, 2, 1, 0]


def test_stop_rule_at_the_band_edge():
    # a code whose lowest frequency is the band's top edge still reaches the band
    assert band_power.next_code({7: 24.25e9}) == 6


@pytest.mark.parametrize("lowest, error", [({8: 24.0e9}, trim.TrimError), ({7: float("nan")}, BandPowerError),
                                           ({7: "24e9"}, BandPowerError), ({7: -1.0}, BandPowerError)])
def test_stop_rule_rejects_garbled_input(lowest, error):
    with pytest.raises(error):
        band_power.next_code(lowest)


# band coverage and minimum

@pytest.mark.parametrize("ranges, gaps", [
    ([(23.98e9, 24.60e9)], []),
    ([(24.11e9, 24.75e9), (23.98e9, 24.60e9)], []),
    ([(24.02e9, 24.10e9), (24.15e9, 24.30e9)], [(24.00e9, 24.02e9), (24.10e9, 24.15e9)]),
    ([(23.80e9, 24.20e9)], [(24.20e9, 24.25e9)]),
    ([(24.40e9, 24.90e9)], [(24.00e9, 24.25e9)]),
    ([], [(24.00e9, 24.25e9)]),
])
def test_unreached(ranges, gaps):
    assert band_power.unreached(ranges) == gaps


def window(freq, pout_p, pout_n):
    return Window(0.0, 1e-9, freq, pout_p, pout_n, 0.6)


def code_result(code, windows):
    return CodeResult(code, windows[0], tuple(windows[1:-1]), windows[-1])


# code 7 holds its weakest in-band point on the n side, code 6 on the p side, and code 7
# has a weaker point below the band that must be passed over
CODE_7 = code_result(7, [window(23.95e9, -6.0, -9.0), window(23.999e9, -6.2, -6.3), window(24.05e9, -6.2, -6.6),
                         window(24.108e9, -6.5, -6.73), window(24.30e9, -6.1, -6.3), window(24.60e9, -5.5, -5.6)])
CODE_6 = code_result(6, [window(24.112e9, -6.39, -6.2), window(24.20e9, -6.3, -6.25), window(24.75e9, -5.8, -5.9)])


@pytest.mark.parametrize("order", [(CODE_7, CODE_6), (CODE_6, CODE_7)])
def test_band_minimum_in_both_orders(order):
    assert band_power.band_minimum(order) == (-6.73, 7, 24.108e9)


@pytest.mark.parametrize("order", [(CODE_7, CODE_6), (CODE_6, CODE_7)])
def test_band_minimum_on_the_other_code(order):
    weak_6 = code_result(6, [window(24.112e9, -6.9, -6.2), *CODE_6.windows[1:]])
    results = [weak_6 if result is CODE_6 else result for result in order]

    assert band_power.band_minimum(results) == (-6.9, 6, 24.112e9)


# the weaker output at a band edge lies on the line between the readings either side of it
@pytest.mark.parametrize("reverse", [False, True])
def test_band_edges_are_interpolated(reverse):
    windows = [window(23.98e9, -7.0, -7.5), window(24.02e9, -6.1, -6.0), window(24.2e9, -5.0, -5.1),
               window(24.3e9, -4.0, -6.1), window(24.4e9, -4.2, -4.0)]
    result = code_result(7, windows[::-1] if reverse else windows)

    assert band_power.band_minimum([result]) == (pytest.approx(-6.8), 7, 24.0e9)
    assert sorted(result.in_band, key=lambda reading: reading[1]) == [
        (pytest.approx(-6.8), 24.0e9), (-6.1, 24.02e9), (-5.1, 24.2e9), (pytest.approx(-5.6), 24.25e9)]


def test_figures():
    values = band_power.figures([CODE_7, CODE_6])

    assert values["pout_band_min_dbm"] == -6.73
    assert (values["pout_band_code"], values["pout_band_ghz"]) == (7, pytest.approx(24.108))
    assert values["pout_c7_band_min_dbm"] == -6.73
    assert values["pout_c6_band_min_dbm"] == -6.39
    assert (values["f_c7_min_ghz"], values["f_c7_max_ghz"]) == (pytest.approx(23.95), pytest.approx(24.60))
    assert (values["f_c6_min_ghz"], values["f_c6_max_ghz"]) == (pytest.approx(24.112), pytest.approx(24.75))
    assert values["lag_start_db"] == pytest.approx(2.7)
    assert values["lag_end_db"] == pytest.approx(-0.7)
    assert values["codes_walked"] == 2


def test_code_outside_the_band_has_no_band_figure():
    code_5 = code_result(5, [window(24.28e9, -6.0, -6.1), window(24.5e9, -9.0, -9.0), window(24.9e9, -5.9, -6.0)])
    values = band_power.figures([CODE_7, CODE_6, code_5])

    assert "pout_c5_band_min_dbm" not in values
    assert values["pout_band_min_dbm"] == -6.73


def test_unreached_band_fails():
    high_7 = code_result(7, [window(24.02e9, -6.0, -6.1), window(24.60e9, -5.5, -5.6)])
    with pytest.raises(BandPowerError, match=r"24\.0000 to 24\.0200 GHz of the band is reached by no walked code"):
        band_power.figures([high_7])


def test_repeated_code_fails():
    with pytest.raises(BandPowerError, match="twice"):
        band_power.figures([CODE_7, CODE_7])


# deck

def test_deck():
    text = band_power.code_deck(5, 1.14, "/kit/header.spice", "/run/core.spice", "band_power_c5.raw")
    lines = text.splitlines()

    assert lines[0] == "tidlo band power at code 5"
    assert "vb2 b2in 0 pwl(\n+ 0 1.14 )" in text
    assert "vb1 b1in 0 pwl(\n+ 0 0 )" in text
    assert "vb0 b0in 0 pwl(\n+ 0 1.14 )" in text
    assert "vvc vcin 0 pwl(\n+ 0 1.1 8.01e-09 1.1 3.801e-08 0.1 )" in text
    assert tune.kick_card() in lines
    assert "save v(xdut.tank_p) v(xdut.tank_n) v(outp) v(outn) v(vctrl)" in lines
    assert "tran 4e-13 4.201e-08 0 4e-13" in lines
    assert ".options method=trap reltol=1e-4 klu" in lines


# command

CODES = {7: (23.98e9, 24.60e9), 6: (24.11e9, 24.75e9), 5: (24.28e9, 24.90e9)}


@pytest.fixture
def bench(signoff_env, tmp_path):
    signoff_env(CASES / "tune_cells.spice", SIGNOFF_VDD="1.14")
    return tmp_path


def fake_simulate(runs, codes, outn):
    def simulate(folder, name, text):
        code = int(name.rsplit("c", 1)[1])
        runs.append(code)
        path = MAKE_RAW(Path(folder) / f"{name}.raw", END, START, STOP, *codes[code], outn=outn[code])
        return rawfile.load(path)
    return simulate


def test_command_walks_until_a_code_leaves_the_band(bench, monkeypatch, capsys):
    runs = []
    outn = {7: (0.18, 0.18), 6: (0.17, 0.2), 5: (0.1, 0.1)}
    monkeypatch.setattr(band_power, "simulate", fake_simulate(runs, CODES, outn))
    assert band_power.main() == 0

    out = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    assert runs == [7, 6, 5]
    assert values["codes_walked"] == 3
    # code 6 grows from 0.17 V, so its weakest point is its 1.1 V hold at 24.11 GHz
    assert values["pout_band_min_dbm"] == pytest.approx(dbm(0.17), abs=0.01)
    assert (values["pout_band_code"], values["pout_band_ghz"]) == (6, pytest.approx(24.11, abs=0.001))
    assert values["pout_c7_band_min_dbm"] == pytest.approx(dbm(0.18), abs=0.01)
    assert "pout_c5_band_min_dbm" not in values
    assert values["f_c5_min_ghz"] == pytest.approx(24.28, abs=0.001)
    assert "cpu_s" in values
    assert (bench / "run" / band_power.TABLE).is_file()


def test_command_fails_on_an_unreached_band(bench, monkeypatch, capsys):
    runs = []
    codes = {7: (24.02e9, 24.60e9), 6: (24.30e9, 24.90e9)}
    monkeypatch.setattr(band_power, "simulate", fake_simulate(runs, codes, {7: (0.2, 0.2), 6: (0.2, 0.2)}))
    assert band_power.main() == 1

    captured = capsys.readouterr()
    assert runs == [7, 6]
    assert captured.out == ""
    assert captured.err.strip().splitlines()[-1].startswith("band_power: 24.0000 to 24.0200 GHz")


def test_command_fails_on_a_garbled_raw(bench, monkeypatch, capsys):
    def simulate(folder, name, text):
        garbled = runpy.run_path(str(CASES / "make_garbled.py"))["main"](Path(folder) / f"{name}.raw")
        return rawfile.load(garbled)

    monkeypatch.setattr(band_power, "simulate", simulate)
    assert band_power.main() == 1

    captured = capsys.readouterr()
    assert captured.out == ""
    assert "band_power:" in captured.err and "truncated" in captured.err


def test_command_fails_without_the_supply(bench, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD")
    assert band_power.main() == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
