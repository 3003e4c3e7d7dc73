import math
import resource
import sys
from dataclasses import dataclass

import numpy as np

from tidlo import measure, rawfile, spice, trim, tune
from tidlo.tune import Plateau

BAND = (24.00e9, 24.25e9)

# the frequency rises as the code falls, so the walk starts at the top code
CODES = tuple(reversed(trim.CODES))

# each run starts kicked at 1.1 V and holds there while the kick's overshoot settles,
# then ramps vctrl down to 0.1 V slowly enough for the envelope to follow
FIRST_HOLD = 8e-9
RAMP = 30e-9
LAST_HOLD = 4e-9
HOLD_WINDOW = tune.WINDOW
WINDOW_CYCLES = 24
R_LOAD = 50.0

# on the ramp the varactor gates lag the vctrl pin by about 13 mV through their bias
# resistors, so a window runs about 14 MHz below a fixed run at the same pin voltage. the
# band is judged by the tank's own frequency, and the table's vctrl is the pin's
OUTPUTS = ("v(outp)", "v(outn)")
VCTRL = "v(vctrl)"
SAVES = (*tune.TANK, *OUTPUTS, VCTRL)
TABLE = "band_power.csv"


class BandPowerError(Exception):
    pass


# schedule

def holds(code):
    stop = FIRST_HOLD + tune.LEAD + RAMP + LAST_HOLD
    return (Plateau(0, code, tune.VCTRL_HIGH, 0.0, FIRST_HOLD, HOLD_WINDOW),
            Plateau(1, code, tune.VCTRL_LOW, FIRST_HOLD, stop, HOLD_WINDOW))


def ramp_span():
    start = FIRST_HOLD + tune.LEAD
    return start, start + RAMP


def next_code(lowest):
    """The next bank code to walk from the lowest frequency {code: Hz} of each code walked
    so far, or None once the walk is done. Once a code's lowest frequency lies above the
    band, no code below it can reach the band."""
    for code, freq in lowest.items():
        trim._code(code)
        if not (isinstance(freq, (int, float)) and math.isfinite(freq) and freq > 0):
            raise BandPowerError(f"code {code}: expected a positive finite frequency, got {freq!r}")
    if any(freq > BAND[1] for freq in lowest.values()):
        return None
    below = [code for code in CODES if not lowest or code < min(lowest)]
    return below[0] if below else None


# readings

@dataclass(frozen=True)
class Traces:
    time: np.ndarray
    tank: np.ndarray
    outp: np.ndarray
    outn: np.ndarray
    vctrl: np.ndarray


@dataclass(frozen=True)
class Window:
    start: float
    stop: float
    freq: float
    pout_p: float
    pout_n: float
    vctrl: float

    @property
    def weaker(self):
        return min(self.pout_p, self.pout_n)


@dataclass(frozen=True)
class CodeResult:
    code: int
    first: Window
    ramp: tuple
    last: Window

    @property
    def windows(self):
        return (self.first, *self.ramp, self.last)

    @property
    def f_min(self):
        return min(window.freq for window in self.windows)

    @property
    def f_max(self):
        return max(window.freq for window in self.windows)

    @property
    def in_band(self):
        """(weaker dBm, Hz) of every reading inside the band, and at each band edge that two
        neighbouring readings straddle, the weaker output interpolated to the edge."""
        points = sorted((window.freq, window.weaker) for window in self.windows)
        found = [(pout, freq) for freq, pout in points if BAND[0] <= freq <= BAND[1]]
        for edge in BAND:
            for (f_low, p_low), (f_high, p_high) in zip(points, points[1:]):
                if f_low < edge < f_high:
                    found.append((p_low + (p_high - p_low) * (edge - f_low) / (f_high - f_low), edge))
                    break
        return found

    @property
    def lag_start(self):
        return self.ramp[0].weaker - self.first.weaker

    @property
    def lag_end(self):
        return self.ramp[-1].weaker - self.last.weaker


def read_traces(run):
    vectors = {}
    for name in ("time", *SAVES):
        try:
            vectors[name] = np.asarray(run[name], dtype=float)
        except (KeyError, rawfile.RawFileError):
            raise BandPowerError(f"the run holds no {name}") from None
    tank_p, tank_n = tune.TANK
    return Traces(vectors["time"], vectors[tank_p] - vectors[tank_n], vectors["v(outp)"],
                  vectors["v(outn)"], vectors[VCTRL])


def read_window(traces, freq, start, stop):
    """Each side's output power over the whole periods at freq that end at stop."""
    periods = math.floor((stop - start) * freq * (1 + 1e-12))
    if periods < 1:
        raise BandPowerError(f"[{start:.4g}, {stop:.4g}] s is shorter than one period")
    start = stop - periods / freq
    t = traces.time
    pout = [measure.dbm(abs(measure.fundamental(t, side, freq, start, stop)), R_LOAD)
            for side in (traces.outp, traces.outn)]
    vctrl = measure.average(t, traces.vctrl, start, stop)
    return Window(start, stop, freq, pout[0], pout[1], vctrl)


def ramp_windows(traces, start, stop, cycles=WINDOW_CYCLES):
    edges = measure.crossings(traces.time, traces.tank)
    edges = edges[(edges >= start) & (edges <= stop)]
    count = (edges.size - 1) // cycles
    if count < 1:
        raise BandPowerError(f"{max(edges.size - 1, 0)} tank cycles in the ramp, "
                             f"need {cycles} for a window")

    windows = []
    for k in range(count):
        first, last = edges[k * cycles], edges[(k + 1) * cycles]
        # a tenth of a cycle either side keeps the end crossings inside the count
        pad = 0.1 * (last - first) / cycles
        freq = measure.frequency(traces.time, traces.tank, first - pad, last + pad, cycles)
        windows.append(read_window(traces, freq, first, last))
    return windows


def hold(traces, plateau):
    try:
        reading = tune.read_plateau(traces.time, traces.tank, plateau)
    except tune.PlateauError as error:
        raise BandPowerError(str(error).replace(f"plateau {plateau.index} ", "hold ")) from None
    return read_window(traces, reading.freq, plateau.measure_start, plateau.stop)


def measure_code(run, code):
    traces = read_traces(run)
    first, last = holds(code)
    if traces.time[-1] < last.stop * (1 - 1e-9):
        raise BandPowerError(f"code {code}: the run ends at {traces.time[-1]:.4g} s, "
                             f"before {last.stop:.4g} s")
    return CodeResult(code, hold(traces, first), tuple(ramp_windows(traces, *ramp_span())),
                      hold(traces, last))


# figures

def unreached(ranges, band=BAND):
    """The parts of the band that no (low, high) range covers, in order."""
    gaps = []
    edge = band[0]
    for low, high in sorted(ranges):
        if edge >= band[1]:
            break
        if low > edge:
            gaps.append((edge, min(low, band[1])))
        edge = max(edge, high)
    if edge < band[1]:
        gaps.append((edge, band[1]))
    return gaps


def band_minimum(results):
    """The weaker side's lowest output inside the band over every code, as (dBm, code, Hz)."""
    found = [(pout, result.code, freq) for result in results for pout, freq in result.in_band]
    if not found:
        raise BandPowerError("no reading lies inside the band")
    return min(found)


def figures(results):
    codes = [result.code for result in results]
    if not codes:
        raise BandPowerError("no code was walked")
    if len(set(codes)) != len(codes):
        raise BandPowerError(f"a code was walked twice: {codes}")

    gaps = unreached([(result.f_min, result.f_max) for result in results])
    if gaps:
        parts = ", ".join(f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz" for low, high in gaps)
        raise BandPowerError(f"{parts} of the band is reached by no walked code "
                             f"(codes {', '.join(map(str, codes))})")

    values = {}
    for result in results:
        values[f"f_c{result.code}_min_ghz"] = result.f_min / 1e9
        values[f"f_c{result.code}_max_ghz"] = result.f_max / 1e9
        if result.in_band:
            values[f"pout_c{result.code}_band_min_dbm"] = min(pout for pout, _ in result.in_band)
    pout, code, freq = band_minimum(results)
    values["pout_band_min_dbm"] = pout
    values["pout_band_code"] = code
    values["pout_band_ghz"] = freq / 1e9
    values["lag_start_db"] = max((result.lag_start for result in results), key=abs)
    values["lag_end_db"] = max((result.lag_end for result in results), key=abs)
    values["codes_walked"] = len(results)
    return values


def write_table(path, results):
    rows = ["code,reading,start_ns,stop_ns,vctrl_v,freq_ghz,pout_p_dbm,pout_n_dbm"]
    for result in results:
        kinds = ["hold"] + ["ramp"] * len(result.ramp) + ["hold"]
        for kind, item in zip(kinds, result.windows):
            rows.append(f"{result.code},{kind},{item.start * 1e9:.4f},{item.stop * 1e9:.4f},"
                        f"{item.vctrl:.4f},{item.freq / 1e9:.5f},{item.pout_p:.3f},{item.pout_n:.3f}")
    path.write_text("\n".join(rows) + "\n")


# deck and run

def code_deck(code, vdd, header, netlist, raw):
    stop = holds(code)[-1].stop
    control = [
        "save " + " ".join(SAVES),
        f"tran {tune.MAX_STEP:.6g} {stop:.12g} 0 {tune.MAX_STEP:.6g}",
        f"write {raw}",
    ]
    return tune.deck(f"tidlo band power at code {code}", holds(code), vdd, header, netlist, control,
                     cards=[tune.kick_card()], ramp=RAMP)


def simulate(folder, name, text):
    raw = f"{name}.raw"
    spice.run(folder, name, text, [raw])
    return rawfile.load(folder / raw)


def run():
    bench = spice.bench_environment(BandPowerError)

    # walk, one ngspice run at a time
    results = []
    code = next_code({})
    while code is not None:
        if code in [result.code for result in results]:
            raise BandPowerError(f"code {code} would be walked twice")
        name = f"band_power_c{code}"
        text = code_deck(code, bench.vdd, bench.header, bench.netlist, f"{name}.raw")
        result = measure_code(simulate(bench.folder, name, text), code)
        results.append(result)
        write_table(bench.folder / TABLE, results)
        print(f"band_power: code {code} runs from {result.f_min / 1e9:.4f} to {result.f_max / 1e9:.4f} GHz",
              file=sys.stderr)
        code = next_code({result.code: result.f_min for result in results})

    values = figures(results)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = used.ru_utime + used.ru_stime
    return values


def main():
    try:
        values = run()
    except (BandPowerError, tune.TuneError, trim.TrimError, spice.SpiceError, rawfile.RawFileError,
            measure.MeasureError, OSError) as error:
        print(f"band_power: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
