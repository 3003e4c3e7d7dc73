# writes osc.raw, a made-up binary transient of the tank for tests/test_plots.py, whose
# envelope grows as a logistic around the given centre and reaches 90 % at centre + tau ln 9
from pathlib import Path

import numpy as np

FREQ = 24e9
AMPLITUDE = 0.25
TAU = 0.3e-9
STOP = 30e-9


def main(path=Path(__file__).with_name("osc.raw"), centre=6e-9):
    time = np.arange(0.0, STOP, 1 / FREQ / 20)
    amplitude = AMPLITUDE / (1 + np.exp(-(time - centre) / TAU))
    swing = amplitude * np.sin(2 * np.pi * FREQ * time)
    header = "\n".join([
        "Title: tidlo osc case",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        "No. Variables: 3",
        f"No. Points: {time.size}",
        "Variables:",
        "\t0\ttime\ttime",
        "\t1\tv(xdut.tank_p)\tvoltage",
        "\t2\tv(xdut.tank_n)\tvoltage",
        "Binary:",
        "",
    ])
    data = np.column_stack([time, 1.2 + swing, 1.2 - swing]).astype("<f8").tobytes()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(header.encode("ascii") + data)
    return path


if __name__ == "__main__":
    main()
