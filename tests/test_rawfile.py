import runpy
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tidlo.rawfile import RawFileError, load, read_raw

CASES = Path(__file__).parent / "cases"


def header_text(plotname, flags, names, points, title="tidlo"):
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    return "\n".join(lines) + "\n"


def binary_plot(plotname, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    is_complex = np.iscomplexobj(table)
    flags = "complex" if is_complex else "real"
    if is_complex:
        table = np.stack([table.real, table.imag], axis=-1)
    text = header_text(plotname, flags, names, len(table)) + "Binary:\n"
    return text.encode("ascii") + table.astype("<f8").tobytes()


def ascii_plot(plotname, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    is_complex = np.iscomplexobj(table)
    flags = "complex" if is_complex else "real"
    lines = [header_text(plotname, flags, names, len(table)) + "Values:"]
    for point, row in enumerate(table):
        for column, value in enumerate(row):
            text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
            lines.append((f" {point}\t" if column == 0 else "\t") + text)
        lines.append("")
    return ("\n".join(lines) + "\n").encode("ascii")


def transient_columns():
    time = np.linspace(0, 2e-9, 101)
    return {"time": time, "V(tank_p)": 0.6 + 0.3 * np.sin(2 * np.pi * 24e9 * time),
            "i(vdd)": -1e-3 * np.ones_like(time)}


def ac_columns():
    freq = np.logspace(9, 11, 21)
    return {"frequency": freq.astype(complex), "v(out)": 1 / (1 + 1j * freq / 24e9)}


def check_plots(plots):
    assert [p.name for p in plots] == ["Transient Analysis", "AC Analysis"]
    transient, ac = plots
    assert transient.title == "tidlo"
    assert transient.variables["time"].dtype == float
    np.testing.assert_allclose(transient["v(tank_p)"], transient_columns()["V(tank_p)"], rtol=1e-14)
    np.testing.assert_allclose(transient["I(VDD)"], -1e-3)
    assert ac.variables["v(out)"].dtype == complex
    np.testing.assert_allclose(ac["v(out)"], ac_columns()["v(out)"], rtol=1e-14)


@pytest.mark.parametrize("writer", [binary_plot, ascii_plot])
def test_round_trip(tmp_path, writer):
    path = tmp_path / "two.raw"
    path.write_bytes(writer("Transient Analysis", transient_columns()) + writer("AC Analysis", ac_columns()))

    check_plots(read_raw(path))
    assert load(path).name == "AC Analysis"


def test_unknown_variable(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(binary_plot("Transient Analysis", transient_columns()))

    with pytest.raises(RawFileError, match="v\\(tank_n\\)"):
        load(path)["v(tank_n)"]


def test_garbled_case(tmp_path):
    garbled = runpy.run_path(str(CASES / "make_garbled.py"))["main"](tmp_path / "garbled.raw")
    with pytest.raises(RawFileError, match="truncated"):
        load(garbled)


def test_missing_and_empty(tmp_path):
    with pytest.raises(RawFileError):
        load(tmp_path / "absent.raw")

    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        load(tmp_path / "empty.raw")


def test_bad_headers(tmp_path):
    good = binary_plot("Transient Analysis", transient_columns())
    path = tmp_path / "bad.raw"

    path.write_bytes(good.replace(b"Flags: real", b"Colour: blue"))
    with pytest.raises(RawFileError, match="unknown header"):
        load(path)

    path.write_bytes(good.replace(b"No. Points: 101\n", b""))
    with pytest.raises(RawFileError, match="no. points"):
        load(path)

    path.write_bytes(good.replace(b"No. Points: 101", b"No. Points: 102"))
    with pytest.raises(RawFileError, match="truncated"):
        load(path)

    path.write_bytes(good.replace(b"No. Points: 101", b"No. Points: 100"))
    with pytest.raises(RawFileError):
        load(path)


def test_nan_values(tmp_path):
    columns = transient_columns()
    columns["i(vdd)"][7] = np.nan
    path = tmp_path / "nan.raw"
    path.write_bytes(ascii_plot("Transient Analysis", columns))

    with pytest.raises(RawFileError, match="NaN"):
        load(path)


def test_no_variables(tmp_path):
    path = tmp_path / "none.raw"
    path.write_bytes(header_text("Transient Analysis", "real", [], 3).encode("ascii") + b"Binary:\n")

    with pytest.raises(RawFileError, match="no variables"):
        load(path)


def test_ngspice_rc_step(tmp_path):
    shutil.copy(CASES / "rc_tran.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_tran.sp"], cwd=tmp_path, check=True, capture_output=True)
    plot = load(tmp_path / "rc_tran.raw")
    time = plot["time"]

    assert plot.name == "Transient Analysis"
    assert time[-1] == pytest.approx(2e-6)
    assert plot["v(b)"][-1] == pytest.approx(1 - np.exp(-2), abs=2e-3)
    assert plot["i(v1)"][-1] == pytest.approx(-np.exp(-2) / 1e3, rel=2e-2)
