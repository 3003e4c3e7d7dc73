#!/usr/bin/env python3
# Writes doc/characteristics.rst, the datasheet's generated table of electrical characteristics: run `make characteristics RUN="..."`.
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
LOGS = ("command.log", "post.log")


class TableError(Exception):
    pass


class NoValue(TableError):
    pass


@dataclass(frozen=True)
class Row:
    parameter: str
    conditions: str
    bench: str
    figure: str
    unit: str
    basis: str
    digits: int
    config: str = "tidlo"
    corners: tuple = CORNERS
    samples: bool = False
    sample_config: str = "tidlo"


def _f_span(figures):
    return (figures["f_high_ghz"] - figures["f_low_ghz"]) * 1e3


def _average_kvco(figures):
    return (figures["f_low_ghz"] - figures["f_high_ghz"]) / 1.0


DERIVED = {"span_mhz": _f_span, "average_kvco": _average_kvco}

ROWS = (
    Row("Oscillation frequency", "code 4, vctrl 0.6 V", "osc", "freq_ghz", "GHz", "extracted core", 3),
    Row("Band margin, 23.90 to 24.35 GHz, at the best code", "vctrl 0.1 to 1.1 V", "tune", "band_margin_mhz",
        "MHz", "extracted core", 1, samples=True, config="tidlo_core"),
    Row("Tuning span of one code", "vctrl 0.1 to 1.1 V, best code", "tune", "span_mhz", "MHz", "extracted core", 0,
        samples=True, config="tidlo_core"),
    Row("Average Kvco", "vctrl 0.1 to 1.1 V, best code", "tune", "average_kvco", "GHz/V", "extracted core", 3,
        samples=True, config="tidlo_core"),
    Row("Local Kvco", "24.125 GHz, the model's code", "tuning_model", "kvco_ghz_per_v", "GHz/V", "model estimate", 2),
    Row("Bank code step", "vctrl 0.1 V, codes 0 and 4", "tune", "step_mhz", "MHz", "extracted core", 1, samples=True, config="tidlo_core"),
    Row("Tuning model frequency error", "against the transistors, five vctrl points", "tuning_model",
        "freq_error_pct", "%", "model estimate", 3),
    Row("Phase noise", "1 MHz offset, 24.125 GHz", "noise_model", "pn_1mhz_dbc", "dBc/Hz", "model estimate", 1),
    Row("Phase noise, tank-loss share", "1 MHz offset, 24.125 GHz", "noise_model", "pn_tank_dbc", "dBc/Hz",
        "model estimate", 1),
    Row("Phase noise, pair share", "1 MHz offset, 24.125 GHz", "noise_model", "pn_pair_dbc", "dBc/Hz",
        "model estimate", 1),
    Row("Phase noise, tail and bias share", "1 MHz offset, 24.125 GHz", "noise_model", "pn_tail_dbc", "dBc/Hz",
        "model estimate", 1),
    Row("Phase noise, varactor share", "1 MHz offset, 24.125 GHz", "noise_model", "pn_varactor_dbc", "dBc/Hz",
        "model estimate", 1),
    Row("Phase noise, buffer share", "1 MHz offset, 24.125 GHz, noise of vbuf not included", "noise_model",
        "pn_buffer_dbc", "dBc/Hz", "model estimate", 1),
    Row("Start-up time to 90 % of final amplitude", "from the rising edge of en", "osc", "startup_ns", "ns",
        "extracted core", 2),
    Row("Tank amplitude, single-ended", "smaller side", "osc", "swing_v", "V", "extracted core", 3),
    Row("Envelope ripple", "last 10 ns of the run", "osc", "ripple_pct", "%", "extracted core", 2),
    Row("Output power per side", "weaker side, 50 ohm, 50 fF pad", "osc", "pout_min_dbm", "dBm", "extracted core", 2),
    Row("Buffer DC current per side", "smaller side, oscillating", "osc", "ibuf_min_ma", "mA", "extracted core", 2),
    Row("Tail current", "oscillating", "osc", "itail_ma", "mA", "extracted core", 2),
    Row("Supply power", "enabled, buffers and reference included", "osc", "power_mw", "mW", "extracted core", 2),
    Row("Supply current, disabled", "en low", "osc", "disabled_ua", "uA", "extracted core", 2),
    Row("Tail sideband rejection", "tone at 2f0 + 250 MHz into x", "sideband", "rejection_db", "dB",
        "extracted core", 2, corners=("tt",)),
    Row("Largest voltage across device terminals", "whole tune walk", "tune", "stress_v", "V", "extracted core", 3,
        config="tidlo_core"),
    Row("Tank loaded Q", "codes 0 to 7, vctrl 0.1 to 1.1 V", "tank", "q_loaded_min", "", "extracted core", 2,
        config="tidlo_core", corners=("tt", "slow_hot", "fast_cold")),
)


def figures_of(folder):
    for name in LOGS:
        path = folder / name
        if path.is_file():
            found = {}
            for key, text in FIGURE.findall(path.read_text(errors="replace")):
                try:
                    found[key] = float(text)
                except ValueError:
                    raise TableError(f"{path}: {key} = {text!r} is not a number") from None
            if found:
                return found
    if folder.is_dir():
        raise NoValue(f"{folder}: no figures in {' or '.join(LOGS)}")
    raise TableError(f"{folder}: no figures in {' or '.join(LOGS)}")


def value(build, row, where):
    config = row.sample_config if where.startswith("tt_sample_") else row.config
    figures = figures_of(build / config / "spec" / row.bench / where)
    if row.figure in DERIVED:
        try:
            return DERIVED[row.figure](figures)
        except KeyError as missing:
            raise TableError(f"{row.bench}/{where}: no {missing} for {row.figure}") from None
    if row.figure not in figures:
        raise TableError(f"{row.bench}/{where}: no figure {row.figure}")
    return figures[row.figure]


def places(build, row):
    wheres = list(row.corners)
    if row.samples:
        folder = build / row.sample_config / "spec" / row.bench
        found = sorted(p.name for p in folder.glob("tt_sample_*"))
        if not found:
            raise TableError(f"{row.bench}: no mismatch samples under {folder}")
        wheres += found
    return wheres


def cell(number, digits):
    return f"{number:,.{digits}f}" if abs(number) >= 10000 else f"{number:.{digits}f}"


def table_rows(build):
    rows = []
    for row in ROWS:
        numbers, missing = {}, []
        for where in places(build, row):
            try:
                numbers[where] = value(build, row, where)
            except NoValue:
                missing.append(where)
        if "tt" not in numbers:
            raise TableError(f"{row.bench}: no value at tt")
        spread = len(numbers) > 1
        conditions = row.conditions + (f" (no value at {', '.join(missing)})" if missing else "")
        rows.append([row.parameter, conditions,
                     cell(min(numbers.values()), row.digits) if spread else "",
                     cell(numbers["tt"], row.digits),
                     cell(max(numbers.values()), row.digits) if spread else "",
                     row.unit.replace("%", "\\%"), row.basis])
    return rows


def render(rows, run):
    lines = [f".. generated by doc/characteristics.py from the {run}; remake it rather than edit it", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 26 22 8 8 8 7 14", ""]
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Basis"]
    for entries in [header, *rows]:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/signoff", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the figures, as the table names it")
    parser.add_argument("--out", default=Path(__file__).resolve().parent / "characteristics.rst", type=Path)
    options = parser.parse_args(argv)
    try:
        text = render(table_rows(options.build), options.run)
    except TableError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
