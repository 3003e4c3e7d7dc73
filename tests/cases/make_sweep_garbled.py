# writes the tuning model's driven sweep as a binary raw, whole or garbled in one way
import math
from pathlib import Path

import numpy as np

NAMES = ("time", "v(tank_p)", "v(tank_n)", "v(xdut.x)", "i(vsensep)", "i(vsensen)")
STEP = 1e-12


def columns(stop, amplitude_at, freq, capacitance, conductance, vdd=1.2, tail=0.52):
    """A lossy linear capacitor across the drive, sampled every STEP up to stop."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    time[-1] = max(time[-1], stop)
    amplitude = amplitude_at(time)
    phase = 2 * math.pi * freq * time
    differential = 2 * amplitude * np.sin(phase)
    slope = 2 * np.gradient(amplitude, time) * np.sin(phase) + 2 * amplitude * 2 * math.pi * freq * np.cos(phase)
    current = capacitance * slope + conductance * differential
    return {"time": time, "v(tank_p)": vdd + differential / 2, "v(tank_n)": vdd - differential / 2,
            "v(xdut.x)": np.full(time.size, tail), "i(vsensep)": current, "i(vsensen)": -current}


def raw_bytes(table, names=NAMES, points=None):
    points = len(table[names[0]]) if points is None else points
    header = [
        "Title: tidlo driven core",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([table[name] for name in names]).astype("<f8").tobytes()
    return ("\n".join(header) + "\n").encode("ascii") + data


def main(path, table, how):
    path = Path(path)
    if how == "whole":
        path.write_bytes(raw_bytes(table))
    elif how == "truncated":
        data = raw_bytes(table)
        path.write_bytes(data[:len(data) // 2 + 3])
    elif how == "nan":
        table = dict(table)
        current = table["i(vsensep)"].copy()
        current[len(current) // 3] = np.nan
        table["i(vsensep)"] = current
        path.write_bytes(raw_bytes(table))
    elif how == "missing":
        path.write_bytes(raw_bytes(table, NAMES[:-1]))
    elif how == "short":
        keep = len(table["time"]) * 2 // 3
        path.write_bytes(raw_bytes({name: values[:keep] for name, values in table.items()}))
    elif how == "empty":
        path.write_bytes(b"")
    else:
        raise ValueError(f"unknown garbling {how!r}")
    return path
