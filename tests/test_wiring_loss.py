import math
from pathlib import Path

import numpy as np
import pytest

from tidlo import netlist, tank, wiring_loss
from tidlo.netlist import NetlistError
from tidlo.wiring_loss import WiringError

CASES = Path(__file__).parent / "cases"
OMEGA = 2 * math.pi * tank.F_REFERENCE

TANK_P_WIRES = {"Rw0", "Rw1", "Rw2", "Rw3"}


def cells(core="wiring_rc.spice"):
    return netlist.read_files(CASES / core, CASES / "tank_top.spice")


def core(name="wiring_rc.spice"):
    return cells(name).cell("tidlo_core")


def by_name(subckt):
    return {element.name: element for element in subckt.elements}


def edited(tmp_path, old, new):
    text = (CASES / "wiring_rc.spice").read_text()
    assert old in text
    path = tmp_path / "core.spice"
    path.write_text(text.replace(old, new))
    return netlist.read_files(path, CASES / "tank_top.spice")


# folding pieces into nets

def test_piece_names_fold_into_nets():
    assert wiring_loss.net_of("tank_p__label1xt0") == "tank_p"
    assert wiring_loss.net_of("gvp__a_10_20t2") == "gvp"
    assert wiring_loss.net_of("xbit0_da__label5xt1") == "xbit0_da"
    assert wiring_loss.net_of("tank_p") == "tank_p"


def test_flat_pieces_fold_into_flat_nets():
    net = wiring_loss.net_namer(cells())

    assert net("xcore_tank_p__label1xt2") == "tank_p"
    assert net("xcore_tank_n__label2xt0") == "tank_n"
    assert net("xcore_vss__label4xt0") == "0"
    assert net("xcore_gvp__a_10_20t2") == "xcore_gvp"
    assert net("xcore_xbit0_da__label5xt0") == "xcore_xbit0_da"
    assert net("xcore_gvn") == "xcore_gvn"
    assert net("coil_p") == "coil_p"


def test_wired_nets_and_bank_units():
    nets = wiring_loss.wired_nets(core())
    assert nets == ["gvp", "s", "tank_n", "tank_p", "vss", "xbit0_da", "xbit0_db"]

    groups = wiring_loss.groups_of(nets)
    assert list(groups) == ["tank_p", "tank_n", "gvp", "s", "vss", "xbit0"]
    assert groups["xbit0"] == ["xbit0_da", "xbit0_db"]
    assert groups["tank_p"] == ["tank_p"]


# shorting

def test_shorting_one_net():
    original = core()
    shorted = wiring_loss.short(original, ["tank_p"])
    before, after = by_name(original), by_name(shorted)

    assert set(before) - set(after) == TANK_P_WIRES
    for name, element in after.items():
        expected = [wiring_loss.net_of(node) if node.startswith("tank_p__") else node
                    for node in before[name].nodes]
        assert element.nodes == expected, name
    assert after["X1"].nodes == ["tank_p", "tank_n__label2xt0", "s__label3xt0", "vss__label4xt0"]
    assert after["Cw2"].nodes == ["tank_p", "tank_n__label2xt1"]

    # kit resistors are no wiring
    assert after["X5"].nodes == before["X5"].nodes
    assert after["X5"].model == "rppd"
    assert not any(node.startswith("tank_p__") for element in after.values() for node in element.nodes)
    assert any(node.startswith("tank_n__") for element in after.values() for node in element.nodes)


def test_shorting_every_net():
    original = core()
    every = wiring_loss.wired_nets(original)
    shorted = by_name(wiring_loss.short(original, every))

    assert not any(name.startswith("Rw") for name in shorted)
    assert {"X5", "X7", "X11", "Rfloat0"} <= set(shorted)
    assert not any("__" in node for element in shorted.values() for node in element.nodes)
    assert shorted["X9"].nodes == ["xbit0_da", "xbit0_gate", "xbit0_db", "vss"]
    assert sum(name.startswith("Rw") for name in by_name(original)) == 16


# pair

def test_pair_found_on_pieces():
    flat = cells()
    found, core_name, tank_nets = tank.leaves(flat)
    pair = wiring_loss.find_pair(found, core_name, tank_nets, wiring_loss.net_namer(flat))
    assert sorted(netlist.flat_name(found[index]) for index in pair) == ["X_xcore_X1", "X_xcore_X2"]

    # the tank bench's grouping by net name misses it
    assert "pair" not in tank.classify(found, core_name, tank_nets)

    parts = {line.split()[0]: line.split() for line in wiring_loss.circuit(flat)}
    assert parts["X_xcore_X1"][1:4] == ["xcore_tank_p__label1xt0", "ac_ground", "xcore_s__label3xt0"]
    assert parts["X_xcore_X1_gate"][1:4] == ["ac_ground", "xcore_tank_n__label2xt0", "xcore_s__label3xt0_copy"]
    assert parts["X_xcore_X2"][1:4] == ["xcore_s__label3xt1", "ac_ground", "xcore_tank_n__label2xt1"]
    assert parts["X_xcore_X2_gate"][1:4] == ["xcore_s__label3xt1_copy", "xcore_tank_p__label1xt1", "ac_ground"]
    assert parts["X_xcore_X2_gate"][4] == "xcore_vss__label4xt1"
    assert parts["Excore_s__label3xt0_copy"] == ["Excore_s__label3xt0_copy", "xcore_s__label3xt0_copy", "0",
                                                 "xcore_s__label3xt0", "0", "1"]
    assert parts["Vac_ground"] == ["Vac_ground", "ac_ground", "0", "dc", "{vdd}"]
    assert parts["R_xcore_Rw0"][1:] == ["tank_p", "xcore_tank_p__label1xt0", "0.5"]


def test_pair_found_once_shorted():
    flat = cells()
    every = wiring_loss.wired_nets(flat.cell("tidlo_core"))
    lines = wiring_loss.circuit(wiring_loss.with_core(flat, wiring_loss.short(flat.cell("tidlo_core"), every)))
    parts = {line.split()[0]: line.split() for line in lines}
    assert parts["X_xcore_X1_gate"][1:5] == ["ac_ground", "tank_n", "s_copy", "0"]
    assert parts["X_xcore_X2"][1:5] == ["s", "ac_ground", "tank_n", "0"]


def test_pair_left_whole_in_intact_deck():
    flat = cells()
    found, _, _ = tank.leaves(flat)
    lines = wiring_loss.circuit(flat, intact=True)
    parts = {line.split()[0]: line.split() for line in lines}

    assert list(parts) == [netlist.flat_name(leaf) for leaf in found]
    assert parts["X_xcore_X1"][1:5] == ["xcore_tank_p__label1xt0", "xcore_tank_n__label2xt0", "xcore_s__label3xt0",
                                        "xcore_vss__label4xt0"]
    assert parts["X_xcore_X2"][1:5] == ["xcore_s__label3xt1", "xcore_tank_p__label1xt1", "xcore_tank_n__label2xt1",
                                        "xcore_vss__label4xt1"]
    assert not any("ac_ground" in line or "_copy" in line for line in lines)


@pytest.mark.parametrize("intact", [False, True])
def test_core_without_pair_fails(tmp_path, intact):
    flat = edited(tmp_path, "X2 s__label3xt1 tank_p__label1xt1", "X2 s__label3xt1 vtail")
    with pytest.raises(WiringError, match="no cross-coupled pair"):
        wiring_loss.circuit(flat, intact)


# bad netlists

def test_capacitance_only_netlist_fails():
    with pytest.raises(WiringError, match="no wiring resistors"):
        wiring_loss.wired_nets(core("wiring_c.spice"))


def test_resistor_without_value_fails():
    with pytest.raises(NetlistError, match="Rw8 needs two nodes and a value"):
        cells("wiring_novalue.spice")


def test_unknown_element_fails():
    with pytest.raises(NetlistError, match="unknown element Y1"):
        cells("wiring_unknown.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Rw8 s__label3xt0 s__label3xt1 3", "Rw8 s__label3xt0 s__label3xt1 3x", "cannot read value"),
    ("Rw8 s__label3xt0 s__label3xt1 3", "Rw8 s__label3xt0 s__label3xt1 0", "wiring resistor Rw8 is 0"),
    ("Rw8 s__label3xt0 s__label3xt1 3", "Rw8 s__label3xt0 vss__label4xt1 3", "joins nets s vss"),
    ("Rw8 s__label3xt0 s__label3xt1 3", "R8 s__label3xt0 s__label3xt1 3", "neither wiring nor a float tie"),
    ("Cw5 s__label3xt1 vss 4e-15", "Cw5 s__label3xt1 vss 4e-15q", "cannot read value"),
    ("Cw5 s__label3xt1 vss 4e-15", "L5 s__label3xt1 vss 4e-15", "not written by an extraction"),
])
def test_garbled_lines_fail(tmp_path, old, new, message):
    flat = edited(tmp_path, old, new)
    with pytest.raises(WiringError, match=message):
        wiring_loss.wired_nets(flat.cell("tidlo_core"))


# capacitance

def test_wiring_capacitance_by_net():
    found = wiring_loss.capacitance_figures(wiring_loss.capacitances(core()))

    assert found["cwire_tank_p_vss_ff"] == pytest.approx(5.0)
    assert found["cwire_tank_p_tank_n_ff"] == pytest.approx(1.5)
    assert found["cwire_tank_n_tank_p_ff"] == pytest.approx(1.5)
    assert found["cwire_tank_n_floating_ff"] == pytest.approx(0.5)
    assert found["cwire_tank_n_gvp_ff"] == pytest.approx(0.25)
    assert found["cwire_tank_p_total_ff"] == pytest.approx(6.5)
    assert found["cwire_tank_n_total_ff"] == pytest.approx(2.25)
    assert not any(name.startswith("cwire_tank_p_s_") for name in found)


# share arithmetic

def branch(resistance, capacitance):
    return 1 / (resistance + 1 / (1j * OMEGA * capacitance))


def point(admittance):
    vd = tank.DRIVE / admittance
    return {"v(tank_p)": np.array([vd / 2]), "v(tank_n)": np.array([-vd / 2])}


def test_share_of_a_series_resistor():
    # 1 ohm behind 75 fF on one net, 3 ohm behind 40 fF on another, on a 2 mS tank
    base = 2e-3 + 1j * OMEGA * 200e-15 + 1 / (1j * OMEGA * 180e-12)
    first, second = (1.0, 75e-15), (3.0, 40e-15)
    admittance = {
        "extracted": base + branch(*first) + branch(*second),
        "bare": base + branch(0, first[1]) + branch(0, second[1]),
        "first": base + branch(0, first[1]) + branch(*second),
        "second": base + branch(*first) + branch(0, second[1]),
    }
    g = {name: wiring_loss.conductance(point(value)) for name, value in admittance.items()}
    out = wiring_loss.shares(g["extracted"], g["bare"], {"first": g["first"], "second": g["second"]})

    def loss(resistance, capacitance):
        return resistance * (OMEGA * capacitance) ** 2 / (1 + (OMEGA * resistance * capacitance) ** 2) * 1e3

    assert out["g_no_wiring_ms"] == pytest.approx(2.0, rel=1e-9)
    assert out["share_first_ms"] == pytest.approx(loss(*first), rel=1e-9)
    assert out["share_first_ms"] == pytest.approx(0.1292, rel=1e-3)
    assert out["share_second_ms"] == pytest.approx(loss(*second), rel=1e-9)
    assert out["wiring_share_ms"] == pytest.approx(loss(*first) + loss(*second), rel=1e-9)
    assert out["share_sum_ms"] == pytest.approx(out["wiring_share_ms"], rel=1e-9)
    assert out["wiring_share_pct"] == pytest.approx(100 * out["wiring_share_ms"] / 2.0, rel=1e-9)
    assert out["g_extracted_ms"] == pytest.approx(2.0 + out["wiring_share_ms"], rel=1e-9)


@pytest.mark.parametrize("net_extracted, net_s, g_extracted, g_s, gain_share, pair_share", [
    (-1.0e-3, -1.2e-3, 3.0e-3, 2.95e-3, 0.2, 0.15),
    (-1.2e-3, -1.0e-3, 2.95e-3, 3.0e-3, -0.2, -0.15),
])
def test_pair_share_of_one_net(net_extracted, net_s, g_extracted, g_s, gain_share, pair_share):
    g = {name: wiring_loss.conductance(point(value)) for name, value in
         {"net_extracted": net_extracted, "net_s": net_s, "g_extracted": g_extracted, "g_s": g_s}.items()}
    tank_figures = wiring_loss.shares(g["g_extracted"], 2.9e-3, {"s": g["g_s"]})
    out = wiring_loss.gain_shares(g["net_extracted"], -1.5e-3, {"s": g["net_s"]}, tank_figures)

    assert out["gain_share_s_ms"] == pytest.approx(gain_share, rel=1e-9)
    assert out["pair_share_s_ms"] == pytest.approx(pair_share, rel=1e-9)
    assert out["gain_share_sum_ms"] == pytest.approx(gain_share, rel=1e-9)


def test_excess_gain_lost():
    tank_figures = wiring_loss.shares(3.3e-3, 3.0e-3, {})
    out = wiring_loss.gain_shares(-1.0e-3, -1.5e-3, {}, tank_figures)

    assert out["gnet_extracted_ms"] == pytest.approx(-1.0)
    assert out["gnet_shorted_ms"] == pytest.approx(-1.5)
    assert out["gain_lost_ms"] == pytest.approx(0.5)
    assert out["gain_lost_pct"] == pytest.approx(100 / 3)
    assert out["pair_lost_ms"] == pytest.approx(0.2)


@pytest.mark.parametrize("bare", [0.0, 0.4e-3])
def test_no_excess_gain_fails(bare):
    tank_figures = wiring_loss.shares(3.3e-3, 3.0e-3, {})
    with pytest.raises(WiringError, match="no excess gain"):
        wiring_loss.gain_shares(-1.0e-3, bare, {}, tank_figures)


def test_metal_scale():
    assert wiring_loss.metal_scale(27) == 1.0
    assert wiring_loss.metal_scale(105) == pytest.approx(1.3042)


def test_zero_drive_voltage_fails():
    with pytest.raises(WiringError, match="differential voltage"):
        wiring_loss.conductance({"v(tank_p)": np.array([0.1 + 0j]), "v(tank_n)": np.array([0.1 + 0j])})


@pytest.mark.parametrize("text, value", [("75.9373", 75.9373), ("1.42906e-15", 1.42906e-15), ("2.5k", 2500.0),
                                         ("3meg", 3e6), ("4f", 4e-15)])
def test_numbers(text, value):
    assert wiring_loss.number(text) == pytest.approx(value)


# command

@pytest.fixture
def bench(signoff_env, monkeypatch):
    folder = signoff_env(CASES / "wiring_c.spice", SIGNOFF_TEMP="105")
    monkeypatch.chdir(CASES.parent.parent)
    return folder


def test_command_fails_on_capacitance_only_netlist(bench, capsys):
    with pytest.raises(SystemExit) as stop:
        wiring_loss.main()
    assert stop.value.code == 1
    assert "no wiring resistors" in capsys.readouterr().err
    assert not list((bench / "run").glob("*.sp"))


def test_command_fails_on_a_net_named_like_a_run(bench, monkeypatch, capsys):
    path = bench / "core.spice"
    path.write_text((CASES / "wiring_rc.spice").read_text().replace("gvp", "shorted"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    with pytest.raises(SystemExit) as stop:
        wiring_loss.main()
    assert stop.value.code == 1
    assert "named extracted or shorted" in capsys.readouterr().err
    assert not list((bench / "run").glob("*.sp"))


@pytest.mark.parametrize("key", ["SIGNOFF_TEMP", "SIGNOFF_NETLIST"])
def test_command_fails_without_variable(bench, monkeypatch, capsys, key):
    monkeypatch.delenv(key)
    with pytest.raises(SystemExit) as stop:
        wiring_loss.main()
    assert stop.value.code == 1
    assert key in capsys.readouterr().err
