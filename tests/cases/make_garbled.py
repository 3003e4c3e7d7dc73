# writes garbled.raw, a binary transient raw whose data stops partway through
from pathlib import Path

import numpy as np

POINTS = 40


def main(path=Path(__file__).with_name("garbled.raw")):
    time = np.linspace(0, 1e-9, POINTS)
    voltage = 0.6 + 0.4 * np.sin(2 * np.pi * 24e9 * time)
    header = "\n".join([
        "Title: tidlo garbled case",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        "No. Variables: 2",
        f"No. Points: {POINTS}",
        "Variables:",
        "\t0\ttime\ttime",
        "\t1\tv(tank_p)\tvoltage",
        "Binary:",
        "",
    ])
    data = np.column_stack([time, voltage]).astype("<f8").tobytes()

    # keep a little over half the points, ending inside a value
    cut = len(data) // 2 + 5
    path.write_bytes(header.encode("ascii") + data[:cut])
    return path


if __name__ == "__main__":
    main()
