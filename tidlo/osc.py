import os
import sys
from pathlib import Path

import numpy as np

from tidlo import measure, rawfile

T_ENABLE = 2e-9
R_LOAD = 50.0
SETTLED_WINDOW = 10e-9


def figures(run, off=None):
    t = run["time"]
    tank_p = run["v(xdut.tank_p)"]
    tank_n = run["v(xdut.tank_n)"]
    stop = t[-1]
    start = stop - SETTLED_WINDOW

    freq = measure.frequency(t, tank_p - tank_n, start, stop)
    period = 1.0 / freq

    # envelope of each side, start-up from the differential one
    times, diff_amp = measure.envelope(t, tank_p - tank_n, period, 0.0, stop)
    _, amp_p = measure.envelope(t, tank_p, period, start, stop)
    _, amp_n = measure.envelope(t, tank_n, period, start, stop)

    out = {
        "freq_ghz": freq / 1e9,
        "startup_ns": measure.startup_time(times, diff_amp, T_ENABLE, SETTLED_WINDOW) * 1e9,
        "swing_v": min(np.mean(amp_p), np.mean(amp_n)),
        "ripple_pct": measure.ripple_pct(times, diff_amp, SETTLED_WINDOW),
    }

    # whole periods inside the settled window
    cycles = int(SETTLED_WINDOW * freq)
    window_start = stop - cycles * period
    for side in ("p", "n"):
        peak = abs(measure.fundamental(t, run[f"v(out{side})"], freq, window_start, stop))
        out[f"pout_{side}_dbm"] = measure.dbm(peak, R_LOAD)
    out["pout_min_dbm"] = min(out["pout_p_dbm"], out["pout_n_dbm"])

    # dc currents, rectified buffer current included
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for side in ("p", "n"):
        drain = measure.average(t, run[f"v(out{side})"], window_start, stop)
        out[f"ibuf_{side}_ma"] = (vdd - drain) / R_LOAD * 1e3
    out["ibuf_min_ma"] = min(out["ibuf_p_ma"], out["ibuf_n_ma"])
    out["ibuf_max_ma"] = max(out["ibuf_p_ma"], out["ibuf_n_ma"])

    # R1 runs from the tank_p half into the centre tap, R2 from the tap to the tank_n half
    coil_p = measure.average(t, run["i(@r.xdut.xtank.r1[i])"], window_start, stop)
    coil_n = measure.average(t, run["i(@r.xdut.xtank.r2[i])"], window_start, stop)
    out["itail_ma"] = (coil_n - coil_p) * 1e3

    supply = measure.average(t, run["i(vdd)"], window_start, stop)
    reference = measure.average(t, run["i(vrefsup)"], window_start, stop)
    out["power_mw"] = -vdd * (supply + reference) * 1e3

    if off is not None:
        t_off = off["time"]
        out["disabled_ua"] = -measure.average(t_off, off["i(vdd)"], t_off[-1] / 2, t_off[-1]) * 1e6
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run = rawfile.load(folder / "osc.raw")
        off = rawfile.load(folder / "osc_off.raw")
        values = figures(run, off)
    except (rawfile.RawFileError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
