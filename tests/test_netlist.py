from pathlib import Path

import pytest

from tidlo import netlist
from tidlo.netlist import Element, NetlistError

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "netlist_cells.spice"


def test_known_netlist():
    cells = netlist.read_files(CELLS)

    assert set(cells.subckts) == {"pair_core", "unit"}
    assert cells.includes == [str(CASES / "netlist_unit.spice")]
    core = cells.cell("pair_core")
    assert core.ports == ["vdd", "vss", "b0", "tank_p", "tank_n"]
    assert [e.name for e in core.elements] == ["XMa", "XMb", "XMt", "Ctail", "Xbit0", "Vbias"]

    first, second, tail, cap, bit, source = core.elements
    assert first == Element("XMa", ["tank_p", "tank_n", "s", "vss"], "sg13_lv_nmos",
                            {"w": "7u", "l": "0.13u", "ng": "1", "pre_layout": "0", "rfmode": "1"},
                            where=f"{CELLS}:6")
    assert second.params == {"w": "7u", "l": "0.13u", "ng": "1"}
    assert tail.params == {"w": "17u", "l": "0.5u"}
    assert (cap.nodes, cap.model) == (["s", "vss"], "5f")
    assert (bit.nodes, bit.model) == (["vdd", "vss", "b0", "tank_p", "tank_n"], "unit")
    assert (source.nodes, source.rest) == (["vtail", "0"], "dc 0.55")
    assert cells.cell("unit").elements[1].params == {"w": "{1.9u}", "l": "'1.9u'"}


def test_lines_read_back_alike():
    cells = netlist.read_files(CELLS)
    text = "\n".join(line for cell in cells.subckts.values() for line in cell.lines())

    assert netlist.read(text).subckts.keys() == cells.subckts.keys()
    for name, cell in netlist.read(text).subckts.items():
        assert [e.line() for e in cell.elements] == [e.line() for e in cells.subckts[name].elements]
    assert cells.cell("pair_core").elements[0].line() == \
        "XMa tank_p tank_n s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1"


def test_flatten_names_inner_nets_by_path():
    cells = netlist.read_files(CELLS)
    leaves = netlist.flatten(cells, "pair_core", {"vss": "0", "tank_p": "tp"}, prefix="xcore")
    flat = {netlist.flat_name(leaf): leaf.nodes for leaf in leaves}

    assert flat["XMa"] == ["tp", "tank_n", "xcore_s", "0"]
    assert flat["X_xbit0_XMsw"] == ["xcore_xbit0_da", "xcore_xbit0_gate", "xcore_xbit0_db", "0"]
    assert flat["X_xbit0_XCa"] == ["tp", "xcore_xbit0_da"]
    assert flat["X_xbit0_XRg"] == ["b0", "xcore_xbit0_gate", "0"]
    assert flat["Vbias"] == ["xcore_vtail", "0"]
    assert len(flat) == 9


def test_flatten_with_dots_as_ngspice_names():
    cells = netlist.read_files(CELLS)
    leaves = netlist.flatten(cells, "pair_core", {"vss": "0"}, prefix="xdut", sep=".")
    switch = [leaf for leaf in leaves if leaf.element.name == "XMsw"][0]

    assert switch.path == ("xbit0",)
    assert switch.nodes == ["xdut.xbit0.da", "xdut.xbit0.gate", "xdut.xbit0.db", "0"]


def test_flatten_serves_the_tune_device_list():
    cells = netlist.read_files(CASES / "tune_cells.spice")
    bench = {"vdd": "vdd", "vss": "0", "en": "en", "vctrl": "vctrl", "b0": "b0", "outp": "outp"}
    leaves = netlist.flatten(cells, "top", bench, prefix="xdut", sep=".")
    devices = [(".".join(["xdut", *leaf.path, leaf.element.name.lower()]),
                tuple(None if node in netlist.GROUND else node for node in leaf.nodes))
               for leaf in leaves if leaf.path[:1] == ("xcore",) and leaf.element.model in netlist.MOS_MODELS]

    assert devices == [
        ("xdut.xcore.xmp1", ("xdut.tank_p", "xdut.tank_n", "xdut.xcore.s", None)),
        ("xdut.xcore.xmp2", ("xdut.tank_n", "xdut.tank_p", "xdut.xcore.s", None)),
        ("xdut.xcore.xmt", ("xdut.xcore.s", "xdut.vtail", None, None)),
        ("xdut.xcore.xmv", ("vctrl", "xdut.xcore.gv", "vctrl", "vdd")),
        ("xdut.xcore.xunit.xmsw", ("xdut.xcore.xunit.da", "xdut.xcore.xunit.gate", "xdut.tank_n", None)),
        ("xdut.xcore.xunit.xmip", ("xdut.xcore.xunit.bitb", "b0", "vdd", "vdd")),
        ("xdut.xcore.xmb", ("outp", "xdut.tank_p", None, None)),
    ]


def test_continuation_and_comments():
    text = "* title comment\nR1 a b 1k ; inline\n+ tc1=0.1 $ more\n\n* note\nC1 b 0 2f\n"
    found = netlist.read(text)

    assert [e.line() for e in found.body] == ["R1 a b 1k tc1=0.1", "C1 b 0 2f"]


def test_control_block_skipped():
    text = "R1 a 0 1k\n.control\nlet x = 1 + 2\nrun\n.endc\n.end\nR2 b 0 1k\n"
    assert [e.name for e in netlist.read(text).body] == ["R1"]


def test_missing_ends_fails():
    with pytest.raises(NetlistError, match="subckt unit has no .ends"):
        netlist.read(".subckt unit a b\nR1 a b 1k\n")


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\n", "continuation line with nothing to continue"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside a"),
    (".ends\n", "outside a subckt"),
    (".subckt\n", "without a name"),
    ("XMsw w=8u\n", "no nodes or no model"),
    ("XMsw da gate db vss sg13_lv_nmos w=8u l\n", "parameter 'l'"),
    ("XMsw da gate db vss sg13_lv_nmos w=\n", "parameter 'w='"),
    ("XMsw da gate db vss sg13_lv_nmos w={8u\n", "unclosed"),
    ("XMsw da gate db vss sg13_lv_nmos w=8u)\n", "unbalanced"),
    ("&& da gate\n", "cannot read line"),
    ("R1 a\n", "two nodes and a value"),
    ("E1 a 0 b\n", "cut short"),
    (".control\nrun\n", "without .endc"),
])
def test_garbled_lines_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read(text)


def test_three_terminal_mos_fails():
    with pytest.raises(NetlistError, match=r"tune_garbled.spice:4: device XMsw has 3 terminals"):
        netlist.read_files(CASES / "tune_garbled.spice")


def test_flatten_errors():
    text = (".subckt unit a b\nR1 a b 1k\n.ends unit\n"
            ".subckt top x\nX1 x unit\n.ends top\n"
            ".subckt param a b w=1u\nR1 a b {w}\n.ends param\n"
            ".subckt top2 x y\nX1 x y param\n.ends top2\n")
    cells = netlist.read(text)

    with pytest.raises(NetlistError, match="X1 has 1 nodes, unit has 2 ports"):
        netlist.flatten(cells, "top")
    with pytest.raises(NetlistError, match="takes parameters"):
        netlist.flatten(cells, "top2")
    with pytest.raises(NetlistError, match="no ports q"):
        netlist.flatten(cells, "unit", {"q": "0"})
    with pytest.raises(NetlistError, match="no subckt other"):
        netlist.flatten(cells, "other")


def test_differing_definitions_fail(tmp_path):
    first = tmp_path / "first.spice"
    second = tmp_path / "second.spice"
    first.write_text(".subckt unit a b\nR1 a b 1k\n.ends unit\n")
    second.write_text(".subckt unit a b\nR1 a b 2k\n.ends unit\n")

    assert set(netlist.read_files(first, first).subckts) == {"unit"}
    with pytest.raises(NetlistError, match="defined again"):
        netlist.read_files(first, second)
    with pytest.raises(NetlistError, match="no such file"):
        netlist.read_files(tmp_path / "missing.spice")
