import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "gmid.sp"
RUN = ROOT / "build" / "gmid"
PLOT = ROOT / "doc" / "plots" / "gmid.png"

DEVICES = ("nmos", "pmos")
LENGTHS = ("0.13", "0.25", "0.5", "1.0")
WIDTH = 10e-6
TARGETS = (8.0, 12.0, 16.0)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def fail(message):
    print(f"gmid: {message}", file=sys.stderr)
    sys.exit(1)


def prepare(pdk):
    RUN.mkdir(parents=True, exist_ok=True)
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (RUN / ".spiceinit").write_text("\n".join(lines) + "\n")
    deck = DECK.read_text().replace("$PDK_ROOT/ihp-sg13g2", str(pdk))
    (RUN / "gmid.sp").write_text(deck)
    for device in DEVICES:
        for length in LENGTHS:
            (RUN / f"{device}_l{length}.txt").unlink(missing_ok=True)


def simulate():
    with open(RUN / "gmid.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=RUN,
                                    stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            fail("ngspice is not on PATH")
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {RUN / 'gmid.log'}")


def load(device, length):
    path = RUN / f"{device}_l{length}.txt"
    if not path.is_file():
        fail(f"{path} was not written, see {RUN / 'gmid.log'}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 5:
        fail(f"{path} has an unexpected shape {data.shape}")
    if not np.all(np.isfinite(data)):
        fail(f"{path} contains NaN or infinite values")
    vgs, gm, ids, gds, cgg = data.T
    gm, ids, gds = np.abs(gm), np.abs(ids), np.abs(gds)
    return {
        "vgs": vgs, "gm": gm, "id": ids, "gds": gds, "cgg": cgg,
        "gm_id": gm / ids,
        "id_w": ids / WIDTH,
        "ft": gm / (2 * math.pi * cgg),
    }


def at_gm_id(curve, target, key):
    # gm/ID falls with VGS above weak inversion, so the first falling crossing is taken
    gm_id = curve["gm_id"]
    for index in range(len(gm_id) - 1):
        high, low = gm_id[index], gm_id[index + 1]
        if high >= target > low:
            fraction = (high - target) / (high - low)
            first, second = curve[key][index], curve[key][index + 1]
            if key == "id_w":
                return math.exp(math.log(first) + fraction * (math.log(second) - math.log(first)))
            return first + fraction * (second - first)
    return math.nan


def write_csv(curves):
    header = "device,length_um,vgs_v,gm_s,id_a,gds_s,cgg_f,gm_id_s_per_a,id_w_a_per_m,ft_hz"
    rows = [header]
    for (device, length), curve in curves.items():
        for index in range(len(curve["vgs"])):
            values = [curve[key][index] for key in
                      ("vgs", "gm", "id", "gds", "cgg", "gm_id", "id_w", "ft")]
            rows.append(",".join([device, length] + [f"{value:.6e}" for value in values]))
    (RUN / "gmid.csv").write_text("\n".join(rows) + "\n")


def plot(curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (current_axis, ft_axis) = plt.subplots(1, 2, figsize=(9, 6), dpi=100)
    colours = dict(zip(LENGTHS, ("tab:blue", "tab:orange", "tab:green", "tab:red")))
    styles = {"nmos": "-", "pmos": "--"}
    for (device, length), curve in curves.items():
        label = f"{device} L={length} um"
        style = dict(color=colours[length], linestyle=styles[device], linewidth=1.2)
        current_axis.plot(curve["gm_id"], curve["id_w"], label=label, **style)
        ft_axis.plot(curve["gm_id"], curve["ft"] / 1e9, label=label, **style)

    current_axis.set_yscale("log")
    current_axis.set_ylabel("ID/W (A/m)")
    ft_axis.set_ylabel("fT (GHz)")
    for axis in (current_axis, ft_axis):
        axis.set_xlabel("gm/ID (S/A)")
        axis.set_xlim(0, 30)
        axis.grid(True, which="both", linewidth=0.3)
    ft_axis.set_ylim(bottom=0)
    ft_axis.legend(fontsize=7)
    figure.suptitle("sg13_lv, W = 10 um, |VDS| = 0.6 V, tt, 27 C", fontsize=10)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)


def report(curves):
    print(f"{'device':<6} {'L (um)':>6} {'gm/ID (S/A)':>11} {'ID/W (A/m)':>11} {'fT (GHz)':>9}")
    for (device, length), curve in curves.items():
        for target in TARGETS:
            current = at_gm_id(curve, target, "id_w")
            ft = at_gm_id(curve, target, "ft") / 1e9
            print(f"{device:<6} {length:>6} {target:>11.0f} {current:>11.3g} {ft:>9.3g}")


def main():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not pdk.is_dir():
        fail(f"kit not found at {pdk}")

    prepare(pdk)
    simulate()

    curves = {(device, length): load(device, length)
              for device in DEVICES for length in LENGTHS}
    write_csv(curves)
    plot(curves)
    report(curves)


if __name__ == "__main__":
    main()
