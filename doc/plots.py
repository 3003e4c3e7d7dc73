#!/usr/bin/env python3
# Writes doc/plots/tuning_curves.png, phase_noise.png and startup.png, generated pictures of a signoff run's benches: run `make plots BUILD=build/signoff`.
import argparse
import csv
import io
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tidlo import measure, noise_model, osc, rawfile

BAND_GHZ = (23.90, 24.35)
TYPICAL = "tt"
SHARES = ("tank", "pair", "tail", "varactor", "buffer")
FIGURE_SIZE = (6, 4)
DPI = 100


class PlotError(Exception):
    pass


# inputs

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing input {path}")
    with path.open(newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.DictReader(lines)
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in the header {reader.fieldnames}")
    rows = list(reader)
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return rows


def number(text, path, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{path}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is {text}")
    return value


def numeric_table(path, columns):
    rows = read_table(path, columns)
    return [{name: number(row[name], path, name) for name in columns} for row in rows]


def row_values(values_path, row):
    """Figures of one specification row, by corner, in the order of values.csv; mismatch samples are left out."""
    found = {}
    for entry in read_table(values_path, ("row", "where", "value")):
        if entry["row"] != row or " sample " in entry["where"]:
            continue
        found[entry["where"]] = number(entry["value"], values_path, f"{row} at {entry['where']}")
    if not found:
        raise PlotError(f"{values_path}: no figures for the row {row}")
    return found


def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)

    # quantized to 64 colours, since antialiased lines otherwise take a plot past 60 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, optimize=True)
    print(f"wrote {path}")


# tuning curves

def tuning_plot(spec, out):
    corners = list(row_values(spec / "values.csv", "model_agreement"))
    curves = {corner: numeric_table(spec / "tuning_model" / corner / "tuning_curves.csv",
                                    ("code", "vctrl_v", "freq_ghz", "amplitude_v"))
              for corner in corners}

    columns = min(2, len(corners))
    rows = math.ceil(len(corners) / columns)
    figure = Figure(figsize=FIGURE_SIZE)
    axes = figure.subplots(rows, columns, sharex=True, sharey=True, squeeze=False)
    colours = matplotlib.colormaps["tab10"]
    lines = {}
    for axis, corner in zip(axes.flat, corners):
        axis.axhspan(*BAND_GHZ, color="tab:orange", alpha=0.25, linewidth=0)
        for code in sorted({int(point["code"]) for point in curves[corner]}):
            points = sorted((p for p in curves[corner] if int(p["code"]) == code), key=lambda p: p["vctrl_v"])
            lines[code], = axis.plot([p["vctrl_v"] for p in points], [p["freq_ghz"] for p in points],
                                     color=colours(code), linewidth=1)
        axis.set_title(corner, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    for axis in axes.flat[len(corners):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("Vctrl (V)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("f (GHz)", fontsize=8)
    codes = sorted(lines)
    figure.legend([lines[code] for code in codes], [str(code) for code in codes], title="code",
                  loc="center right", fontsize=7, title_fontsize=7)
    figure.tight_layout(rect=(0, 0, 0.88, 1))
    save(figure, out / "tuning_curves.png")


# phase noise and its shares

def phase_noise_plot(spec, out):
    figures = row_values(spec / "values.csv", "phase_noise")
    if TYPICAL not in figures:
        raise PlotError(f"{spec / 'values.csv'}: no phase_noise figure at {TYPICAL}")
    worst = noise_model.worst_corner(figures)
    corners = [TYPICAL] if worst == TYPICAL else [TYPICAL, worst]
    columns = ("offset_hz", "total") + SHARES
    tables = {corner: numeric_table(spec / "noise_model" / corner / "phase_noise.csv", columns)
              for corner in corners}

    figure = Figure(figsize=FIGURE_SIZE)
    axes = figure.subplots(1, len(corners), sharey=True, squeeze=False)
    for axis, corner in zip(axes.flat, corners):
        points = sorted(tables[corner], key=lambda p: p["offset_hz"])
        offset = [p["offset_hz"] for p in points]
        axis.semilogx(offset, [p["total"] for p in points], color="black", linewidth=1.8, label="total")
        for share in SHARES:
            axis.semilogx(offset, [p[share] for p in points], linewidth=0.9, label=share)
        axis.axvline(1e6, color="grey", linestyle=":", linewidth=0.8)
        title = f"{corner}, worst corner" if corner == worst else corner
        axis.set_title(f"{title}, estimate", fontsize=8)
        axis.set_xlabel("offset (Hz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes.flat[0].set_ylabel("L(f) (dBc/Hz)", fontsize=8)
    axes.flat[-1].legend(fontsize=6)
    figure.tight_layout()
    save(figure, out / "phase_noise.png")


# start-up envelope

def tank_envelope(path):
    if not path.is_file():
        raise PlotError(f"missing input {path}")
    run = rawfile.load(path)
    t = run["time"]
    tank = run["v(xdut.tank_p)"] - run["v(xdut.tank_n)"]
    freq = measure.frequency(t, tank, t[-1] - osc.SETTLED_WINDOW, t[-1])
    return measure.envelope(t, tank, 1.0 / freq)


def startup_plot(spec, out):
    startup_ns = row_values(spec / "values.csv", "startup")
    envelopes = {}
    for corner in startup_ns:
        try:
            envelopes[corner] = tank_envelope(spec / "osc" / corner / "osc.raw")
        except (rawfile.RawFileError, measure.MeasureError) as error:
            raise PlotError(f"osc at {corner}: {error}") from None

    figure = Figure(figsize=FIGURE_SIZE)
    axis = figure.subplots()
    for corner, (times, amplitude) in envelopes.items():
        line, = axis.plot(times * 1e9, amplitude, linewidth=1, label=f"{corner}, {startup_ns[corner]:.1f} ns")
        start = osc.T_ENABLE + startup_ns[corner] * 1e-9
        axis.plot(start * 1e9, float(np.interp(start, times, amplitude)), "o",
                  color=line.get_color(), markersize=3)
    axis.axvline(osc.T_ENABLE * 1e9, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel(f"time (ns), en rises at {osc.T_ENABLE * 1e9:g} ns", fontsize=8)
    axis.set_ylabel("tank_p - tank_n amplitude (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(title="corner, start-up to 90 %", fontsize=7, title_fontsize=7)
    figure.tight_layout()
    save(figure, out / "startup.png")


PLOTS = {"tuning": tuning_plot, "phase_noise": phase_noise_plot, "startup": startup_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of a signoff run's benches.")
    parser.add_argument("--build", default="build/signoff", help="signoff's output folder (default build/signoff)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"), help="folder for the PNGs")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="make only these plots")
    arguments = parser.parse_args(argv)

    spec = Path(arguments.build) / "tidlo" / "spec"
    out = Path(arguments.out)
    failed = False
    for name in arguments.only or PLOTS:
        try:
            PLOTS[name](spec, out)
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
