# writes a made-up binary transient of one band_power run for tests/test_band_power.py. the
# tank holds f_start, sweeps linearly to f_stop between ramp_start and ramp_stop and holds
# again. each output swings in step with the tank, and its peak voltage moves linearly over
# the sweep from the first to the second value of its pair
from pathlib import Path

import numpy as np

STEP = 0.4e-12
TANK = 0.15
VDD = 1.14


def main(path, stop, ramp_start, ramp_stop, f_start, f_stop, outp=(0.25, 0.25), outn=(0.2, 0.2),
         leave_out=()):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    progress = np.clip((time - ramp_start) / (ramp_stop - ramp_start), 0.0, 1.0)
    freq = f_start + (f_stop - f_start) * progress
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((freq[1:] + freq[:-1]) / 2 * np.diff(time))))
    swing = np.sin(phase)

    def peak(pair):
        return pair[0] + (pair[1] - pair[0]) * progress

    columns = {
        "v(xdut.tank_p)": VDD + TANK * swing,
        "v(xdut.tank_n)": VDD - TANK * swing,
        "v(outp)": VDD - 0.45 - peak(outp) * np.sin(phase + 2.0),
        "v(outn)": VDD - 0.45 + peak(outn) * np.sin(phase + 2.0),
        "v(vctrl)": 1.1 - progress,
    }
    columns = {name: values for name, values in columns.items() if name not in leave_out}

    names = ["time", *columns]
    header = "\n".join([
        "Title: tidlo band power case",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {time.size}",
        "Variables:",
        "\t0\ttime\ttime",
        *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names) if index),
        "Binary:",
        "",
    ])
    data = np.column_stack([time, *columns.values()]).astype("<f8").tobytes()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(header.encode("ascii") + data)
    return path
