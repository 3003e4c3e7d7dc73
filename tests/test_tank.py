import math
from pathlib import Path

import numpy as np
import pytest

from tidlo import tank
from tidlo.tank import TankError

CASES = Path(__file__).parent / "cases"
F0 = 24.125e9
L_DIFF = 220e-12


def parallel_rlc(freq, f0=F0, q=8.5):
    omega = 2 * np.pi * np.asarray(freq)
    omega0 = 2 * np.pi * f0
    resistance = q * omega0 * L_DIFF
    capacitance = 1 / (omega0 ** 2 * L_DIFF)
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * L_DIFF))


def sweep(start=18e9, stop=30e9, points=1201):
    return np.linspace(start, stop, points)


def lines_of(text, name):
    block = tank.subcircuits(text)[name]
    return {line.split()[0]: line for line in block[1:]}


@pytest.mark.parametrize("f0, q", [(24.125e9, 8.5), (22.3e9, 5.0), (26.9e9, 14.0)])
def test_parallel_rlc(f0, q):
    freq = sweep()
    peak = tank.resonance(freq, parallel_rlc(freq, f0, q))

    assert peak.freq == pytest.approx(f0, rel=5e-3)
    assert peak.resistance == pytest.approx(q * 2 * math.pi * f0 * L_DIFF, rel=5e-3)
    assert peak.q_bandwidth == pytest.approx(q, rel=5e-3)
    assert peak.q_phase == pytest.approx(q, rel=5e-3)


def test_band_edge_outside_sweep():
    freq = sweep(23.5e9, 30e9)
    with pytest.raises(TankError, match="lower -3 dB edge outside"):
        tank.resonance(freq, parallel_rlc(freq))

    freq = sweep(18e9, 24.9e9)
    with pytest.raises(TankError, match="upper -3 dB edge outside"):
        tank.resonance(freq, parallel_rlc(freq))


def test_no_resonance():
    freq = sweep()
    coil = 1j * 2 * np.pi * freq * L_DIFF + 2.5
    with pytest.raises(TankError, match="no parallel resonance"):
        tank.resonance(freq, coil)


def test_bad_sweep():
    freq = sweep()
    z = parallel_rlc(freq)
    with pytest.raises(TankError, match="shape"):
        tank.resonance(freq[:-1], z)
    with pytest.raises(TankError, match="increasing"):
        tank.resonance(freq[::-1], z[::-1])
    z[5] = np.nan
    with pytest.raises(TankError, match="non-finite"):
        tank.resonance(freq, z)


def test_core_pair_rewired():
    text = tank.tank_core((CASES / "tank_small.spice").read_text(), 1)
    core = lines_of(text, "tidlo_core_tankq1")

    assert core["XMa"].split()[1:5] == ["tank_p", "ac_ground", "s", "vss"]
    assert core["XMb"].split()[1:5] == ["tank_n", "ac_ground", "s", "vss"]
    assert core["XMa_gate"].split()[1:5] == ["ac_ground", "tank_n", "s", "vss"]
    assert core["XMb_gate"].split()[1:5] == ["ac_ground", "tank_p", "s", "vss"]
    assert core["XMa_gate"].split()[5:] == ["sg13_lv_nmos", "w=10u", "l=0.13u", "ng=2", "rfmode=1"]
    assert core["Vac_ground"] == "Vac_ground ac_ground vss dc {vdd}"

    # devices off the pair are copied as they are
    assert core["XMt"].split()[1:4] == ["s", "vtail", "vss"]
    assert core["XCfix"].split()[1:3] == ["tank_p", "tank_n"]
    assert core["Xbit0"].split()[-1] == "tidlo_unit_tankq1"
    assert "tidlo_unit_tankq1" in tank.subcircuits(text)
    assert "rfmode=0" not in text


def test_core_rfmode_zero():
    text = tank.tank_core((CASES / "tank_small.spice").read_text(), 0)
    blocks = tank.subcircuits(text)

    assert set(blocks) == {"tidlo_core_tankq0", "tidlo_unit_tankq0"}
    assert "rfmode=1" not in text
    assert text.count("rfmode=0") == 5


def test_core_without_pair():
    with pytest.raises(TankError, match="no cross-coupled pair"):
        tank.tank_core((CASES / "tank_nopair.spice").read_text(), 1)
    with pytest.raises(TankError, match="no subcircuit tidlo_core"):
        tank.tank_core(".subckt other a b\nR1 a b 1k\n.ends\n", 1)


def test_top_takes_core_copy():
    text = tank.tank_top((CASES / "tank_small.spice").read_text(), 0)
    top = lines_of(text, "tidlo_tankq0")

    assert text.splitlines()[0] == ".subckt tidlo_tankq0 vdd vss b0 vtail"
    assert top["Xcore"].split()[-1] == "tidlo_core_tankq0"
    assert top["Xfeedp"] == "Xfeedp tank_p coil_p tidlo_lwire lw=15p"


def test_tank_alone_keeps_coil_and_feeds():
    text = tank.tank_alone((CASES / "tank_small.spice").read_text())
    alone = lines_of(text, "tidlo_tank_alone")

    assert text.splitlines()[0] == ".subckt tidlo_tank_alone tank_p tank_n vdd"
    assert set(alone) == {"Xtank", "Xfeedp", "Xfeedn"}


def test_unterminated_subcircuit():
    with pytest.raises(TankError, match="no .ends"):
        tank.subcircuits(".subckt tidlo_core a b\nR1 a b 1k\n")
