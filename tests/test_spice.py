import pytest

from tidlo import spice


class BenchError(Exception):
    pass


@pytest.fixture
def signoff(tmp_path, signoff_env):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return signoff_env(netlist, SIGNOFF_VDD="1.14")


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
