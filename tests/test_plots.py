import runpy
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "doc" / "plots.py"
PLOTS = runpy.run_path(str(SCRIPT))
NAMES = ("tuning_curves.png", "phase_noise.png", "startup.png")

# 90 % of the made-up envelope lies 4.66 ns after enable at tt and 6.66 ns at slow_hot
CENTRES = {"tt": 6e-9, "slow_hot": 8e-9}


@pytest.fixture
def build(tmp_path):
    root = tmp_path / "build"
    shutil.copytree(CASES / "plots", root)
    make_raw = runpy.run_path(str(CASES / "make_osc_raw.py"))["main"]
    for corner, centre in CENTRES.items():
        make_raw(root / "tidlo" / "spec" / "osc" / corner / "osc.raw", centre)
    return root


def run(build, out, *extra):
    return PLOTS["main"](["--build", str(build), "--out", str(out), *extra])


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def spec(build):
    return build / "tidlo" / "spec"


# every plot

def test_all_plots_written(build, tmp_path):
    out = tmp_path / "plots"

    assert run(build, out) == 0
    for name in NAMES:
        path = out / name
        assert path.is_file()
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 60_000


def test_only_startup_needs_no_model(build, tmp_path):
    shutil.rmtree(spec(build) / "tuning_model")
    shutil.rmtree(spec(build) / "noise_model")
    out = tmp_path / "plots"

    assert run(build, out, "--only", "startup") == 0
    assert sorted(path.name for path in out.iterdir()) == ["startup.png"]


def test_command_line(build, tmp_path):
    out = tmp_path / "plots"
    result = subprocess.run([sys.executable, str(SCRIPT), "--build", str(build), "--out", str(out),
                             "--only", "tuning", "phase_noise"], capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == ["phase_noise.png", "tuning_curves.png"]


# missing and garbled inputs

@pytest.mark.parametrize("plot, missing", [
    ("tuning", "tuning_model/slow_hot/tuning_curves.csv"),
    ("phase_noise", "noise_model/slow_hot/phase_noise.csv"),
    ("startup", "osc/tt/osc.raw"),
    ("startup", "values.csv"),
])
def test_missing_input_fails(build, tmp_path, capsys, plot, missing):
    (spec(build) / missing).unlink()
    out = tmp_path / "plots"

    assert run(build, out, "--only", plot) == 1
    assert f"missing input {spec(build) / missing}" in capsys.readouterr().err
    assert not out.exists()


def test_missing_input_fails_from_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--build", str(tmp_path / "nothing"),
                             "--out", str(tmp_path / "plots"), "--only", "startup"],
                            capture_output=True, text=True)

    assert result.returncode == 1
    assert "missing input" in result.stderr and "values.csv" in result.stderr


def test_failed_plot_does_not_hide_the_others(build, tmp_path, capsys):
    (spec(build) / "noise_model" / "tt" / "phase_noise.csv").unlink()
    out = tmp_path / "plots"

    assert run(build, out) == 1
    assert "phase_noise" in capsys.readouterr().err
    assert sorted(path.name for path in out.iterdir()) == ["startup.png", "tuning_curves.png"]


@pytest.mark.parametrize("row", ["model_agreement", "phase_noise", "startup"])
def test_missing_row_fails(build, tmp_path, capsys, row):
    values = spec(build) / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith(row + ",")))
    plot = {"model_agreement": "tuning"}.get(row, row)

    assert run(build, tmp_path / "plots", "--only", plot) == 1
    assert f"no figures for the row {row}" in capsys.readouterr().err


def test_missing_column_fails(build, tmp_path, capsys):
    path = spec(build) / "noise_model" / "tt" / "phase_noise.csv"
    path.write_text(path.read_text().replace(",buffer", ""))

    assert run(build, tmp_path / "plots", "--only", "phase_noise") == 1
    assert "no column buffer" in capsys.readouterr().err


def test_garbled_number_fails(build, tmp_path, capsys):
    path = spec(build) / "tuning_model" / "tt" / "tuning_curves.csv"
    path.write_text(path.read_text().replace("24.18", "24.1.8"))

    assert run(build, tmp_path / "plots", "--only", "tuning") == 1
    assert "freq_ghz '24.1.8' is not a number" in capsys.readouterr().err


def test_typical_corner_needed(build, tmp_path, capsys):
    values = spec(build) / "values.csv"
    values.write_text(values.read_text().replace("phase_noise,tt,", "phase_noise,fast_cold,"))

    assert run(build, tmp_path / "plots", "--only", "phase_noise") == 1
    assert "no phase_noise figure at tt" in capsys.readouterr().err


def test_samples_left_out(build):
    with pytest.raises(PLOTS["PlotError"], match="no figures for the row tuning_coverage"):
        PLOTS["row_values"](spec(build) / "values.csv", "tuning_coverage")
