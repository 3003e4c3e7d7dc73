import math
from pathlib import Path

import numpy as np
import pytest

from tidlo import netlist, tank
from tidlo.netlist import NetlistError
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


def flat(core="tank_small.spice"):
    cells = netlist.read_files(CASES / core, CASES / "tank_top.spice")
    found, core_name, tank_nets = tank.leaves(cells)
    return found, tank.classify(found, core_name, tank_nets), tank_nets


def by_name(found, groups):
    return {netlist.flat_name(leaf): group for leaf, group in zip(found, groups)}


def lines_of(lines):
    return {line.split()[0]: line.split() for line in lines}


def test_groups_of_small_core():
    found, groups, tank_nets = flat()

    assert tank_nets == ("tank_p", "tank_n")
    assert by_name(found, groups) == {
        "X_xcore_XMa1": "pair", "X_xcore_XMa2": "pair", "X_xcore_XMb1": "pair", "X_xcore_XMb2": "pair",
        "X_xcore_XMt": "other", "X_xcore_XCfix": "fixed",
        "X_xcore_XCvp": "varactor", "X_xcore_XRvp": "bias_varactor", "X_xcore_XMvp1": "varactor",
        "X_xcore_XCvn": "varactor", "X_xcore_XRvn": "bias_varactor", "X_xcore_XMvn1": "varactor",
        "X_xcore_XCvc": "other",
        "X_xcore_xbit0_XCa": "bank", "X_xcore_xbit0_XCb": "bank", "X_xcore_xbit0_XMsw": "bank",
        "X_xcore_xbit0_XRg": "bias_bank", "X_xcore_xbit0_XRa": "bias_bank", "X_xcore_xbit0_XMin": "other",
        "X_xcore_XCbp": "buffer", "X_xcore_XRbp": "bias_buffer", "X_xcore_XMbp1": "buffer",
        "X_xcore_XCbn": "buffer", "X_xcore_XRbn": "bias_buffer", "X_xcore_XMbn1": "buffer",
        "Ctp": "wiring", "Xtank": "inductor", "Xfeedp": "inductor", "Xfeedn": "inductor",
        "Xfilter": "other", "Xbufbias": "other",
    }


def test_neutralizing_caps_join_the_buffers():
    found, groups, tank_nets = flat("tank_neutralized.spice")
    plain = by_name(*flat()[:2])
    named = by_name(found, groups)

    assert named.pop("X_xcore_XCnp") == "buffer"
    assert named.pop("X_xcore_XCnn") == "buffer"
    assert named == plain

    # the drains carry output power to the loads, so the balance must not sense them
    _, senses = tank.rewrite(found, groups, tank_nets, 1)
    sensed = {node for _, node, _ in senses}
    assert not sensed & {"outp", "outn"}
    assert {"xcore_gbp", "xcore_gbn"} <= sensed


def test_flat_core_reads_alike():
    found, groups, _ = flat("tank_flat.spice")
    schematic = flat()[1]

    for group in set(schematic):
        expected = schematic.count(group) + (2 if group == "wiring" else 0)
        assert groups.count(group) == expected, group
    nets = {netlist.flat_name(leaf): leaf.nodes for leaf in found}
    assert nets["X_xcore_X15"] == ["xcore_xbit0_db", "xcore_xbit0_gate", "xcore_xbit0_da", "0"]


def test_pair_rewired():
    found, groups, tank_nets = flat()
    lines, senses = tank.rewrite(found, groups, tank_nets, 1)
    parts = lines_of(lines)
    sensed = {name: node for name, node, _ in senses}

    def nodes(name):
        return [sensed.get(f"v{node}", node) for node in parts[name][1:5]]

    assert nodes("X_xcore_XMa1") == ["tank_p", "ac_ground", "s", "0"]
    assert nodes("X_xcore_XMa1_gate") == ["ac_ground", "tank_n", "s_copy", "0"]
    assert parts["X_xcore_XMa1_gate"][5:] == ["sg13_lv_nmos", "w=7u", "l=0.13u", "ng=1", "pre_layout=0",
                                             "rfmode=1"]

    # a device written source first keeps its tank end as the drain
    assert nodes("X_xcore_XMb2") == ["s", "ac_ground", "tank_n", "0"]
    assert nodes("X_xcore_XMb2_gate") == ["s_copy", "tank_p", "ac_ground", "0"]

    assert parts["Es_copy"] == ["Es_copy", "s_copy", "0", "s", "0", "1"]
    assert parts["Vac_ground"] == ["Vac_ground", "ac_ground", "0", "dc", "{vdd}"]
    assert "rfmode=0" not in " ".join(lines)


def test_sensing_sources():
    found, groups, tank_nets = flat()
    lines, senses = tank.rewrite(found, groups, tank_nets, 1)
    on_tank = sorted(label for _, node, label in senses if node == "tank_p")

    # every element on the tank is sensed there, the wiring capacitor is not
    assert on_tank == ["bank", "buffer", "fixed", "inductor", "pair_drain", "pair_drain", "pair_gate",
                       "pair_gate", "varactor"]
    assert {node for _, node, label in senses if label == "bias_varactor"} == {"xcore_gvp", "xcore_gvn"}
    assert not any(node in ("vdd", "0") for _, node, _ in senses)
    assert "Ctp tank_p 0 25f" in lines
    for name, node, _ in senses:
        assert f"{name} {node} sn{name[3:]} 0" in lines


def test_rfmode_zero():
    found, groups, tank_nets = flat()
    text = "\n".join(tank.rewrite(found, groups, tank_nets, 0)[0])

    assert "rfmode=1" not in text
    assert text.count("rfmode=0") == 13


def test_core_without_pair():
    cells = netlist.read_files(CASES / "tank_nopair.spice")
    found, core, tank_nets = tank.leaves(cells)
    groups = tank.classify(found, core, tank_nets)
    with pytest.raises(TankError, match="no cross-coupled pair"):
        tank.rewrite(found, groups, tank_nets, 1)


def test_top_without_core(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt tidlo vdd vss en iref vctrl b2 b1 b0 outp outn\nR1 vdd vss 1k\n.ends tidlo\n")
    with pytest.raises(TankError, match="0 instances of tidlo_core"):
        tank.leaves(netlist.read_files(path))


def test_tank_alone_keeps_coil_and_feeds():
    found, groups, _ = flat()
    parts = lines_of(tank.tank_alone(found, groups).splitlines())

    assert set(parts) == {"Xtank", "Xfeedp", "Xfeedn"}
    assert parts["Xtank"] == ["Xtank", "coil_p", "coil_n", "0", "tidlo_ltank"]


def test_conductances_from_power():
    # 2 mS across the tank in the inductor, 0.5 mS from tank_p to ground in the pair
    vp, vn = 0.3 + 0.1j, -0.3 - 0.1j
    vd = vp - vn
    point = {
        "v(tank_p)": [vp], "v(tank_n)": [vn],
        "i(vsn0)": [2e-3 * vd], "i(vsn1)": [-2e-3 * vd], "i(vsn2)": [0.5e-3 * vp],
    }
    senses = [("vsn0", "tank_p", "inductor"), ("vsn1", "tank_n", "inductor"), ("vsn2", "tank_p", "pair_drain")]
    values = tank.conductances(point, senses)

    assert values["inductor"] == pytest.approx(2e-3)
    assert values["pair_drain"] == pytest.approx(0.5e-3 * abs(vp) ** 2 / abs(vd) ** 2)
    assert values["varactor"] == 0
    assert values["total"] == pytest.approx((tank.DRIVE / vd).real)


def test_unbalanced_conductances_fail():
    values = {group: 0.0 for group in tank.GROUPS}
    values.update(inductor=2e-3, pair_drain=1e-3, total=3.1e-3)
    with pytest.raises(TankError, match="sum to 3 mS against 3.1 mS"):
        tank.check_balance({tank.Setting(1, 4, 0.6): (None, values)})
    values["total"] = 3.02e-3
    tank.check_balance({tank.Setting(1, 4, 0.6): (None, values)})


def test_setting_names():
    assert tank.Setting(1, 4, 0.1).tag == "c4_v0p1"
    assert tank.Setting(1, 5, 1.1).bits == {"bit2": 1, "bit1": 0, "bit0": 1}


def test_unterminated_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt tidlo_core a b\nR1 a b 1k\n")
    with pytest.raises(NetlistError, match="no .ends"):
        tank.top_netlist(path, tmp_path)


def test_summary_takes_each_group_at_its_worst():
    results = {}
    for code in (0, 7):
        for vctrl in tank.VCTRLS:
            values = {group: 0.0 for group in tank.GROUPS}
            values.update(inductor=2e-3, pair_drain=0.5e-3, pair_gate=0.25e-3, buffer=0.4e-3,
                          varactor=0.1e-3 + 0.2e-3 * (vctrl == 0.6), bank=0.15e-3 if code else 0.01e-3,
                          bias_bank=0.02e-3 if code else 0.2e-3)
            values["total"] = sum(values.values())
            q = 6.0 + code / 10 + vctrl
            results[tank.Setting(1, code, vctrl)] = (tank.Resonance(24e9 + code * 1e8, 300.0, q, q), values)
    out = tank.summary(results, 260e-12)

    assert (out["q_loaded_min"], out["q_loaded_min_code"], out["q_loaded_min_vctrl"]) == (6.1, 0, 0.1)
    assert out["g_pair_ms"] == pytest.approx(0.75)
    assert out["g_varactor_v0p6_ms"] == pytest.approx(0.3)
    assert out["g_varactor_v1p1_ms"] == pytest.approx(0.1)
    assert (out["g_bank_ms"], out["bank_worst_code"]) == (pytest.approx(0.15), 7)
    assert out["g_bias_bank_ms"] == pytest.approx(0.2)
    assert out["g_sum_worst_ms"] == pytest.approx(2 + 0.75 + 0.3 + 0.15 + 0.4 + 0.2)
    assert out["q_sum_worst"] == pytest.approx(1 / (2 * math.pi * tank.F_REFERENCE * 260e-12 * 3.8e-3))
    assert out["q_loaded_c7_v1p1"] == pytest.approx(7.8)
    assert out["fr_c7_v0p1_ghz"] == pytest.approx(24.7)
