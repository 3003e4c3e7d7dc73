import pytest

from tidlo import spice


class BenchError(Exception):
    pass


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in spice.OSDI:
        (osdi / name).write_text("")
    values = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.14", "PDK_ROOT": str(tmp_path / "pdk")}
    for key, value in values.items():
        monkeypatch.setenv(key, value)
    return tmp_path


def test_bench_environment(signoff):
    bench = spice.bench_environment(BenchError)
    assert bench.vdd == pytest.approx(1.14)
    assert bench.folder == (signoff / "run").resolve()
    assert (bench.folder / ".spiceinit").is_file()


@pytest.mark.parametrize("key", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"])
def test_missing_variable_fails(signoff, monkeypatch, key):
    monkeypatch.delenv(key)
    with pytest.raises(BenchError, match=key):
        spice.bench_environment(BenchError)


def test_unparsed_supply_fails(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(BenchError, match="not a number"):
        spice.bench_environment(BenchError)


def test_missing_netlist_fails(signoff):
    (signoff / "cells.spice").unlink()
    with pytest.raises(BenchError, match="not found"):
        spice.bench_environment(BenchError)


def test_missing_model_library_fails(signoff):
    (signoff / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi").unlink()
    with pytest.raises(BenchError, match="psp103.osdi"):
        spice.bench_environment(BenchError)
