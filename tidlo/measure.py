import math

import numpy as np


class MeasureError(ValueError):
    pass


def _series(t, v, minimum=2):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    if t.size < minimum:
        raise MeasureError(f"need at least {minimum} points, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite time or value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def _window(t, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasureError(f"non-finite window [{start}, {stop}]")
    if stop <= start:
        raise MeasureError(f"empty window [{start}, {stop}]")

    # ngspice may end a run a few femtoseconds short of the requested stop time
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"window [{start}, {stop}] outside data [{t[0]}, {t[-1]}]")
    return max(start, t[0]), min(stop, t[-1])


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive and finite, got {value}")


def _resample(t, v, start, stop, points):
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, t, v)


def crossings(t, v, level=0.0):
    t, v = _series(t, v)
    if not math.isfinite(level):
        raise MeasureError(f"non-finite level {level}")

    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, start, stop, min_cycles=24):
    t, v = _series(t, v)
    start, stop = _window(t, start, stop)

    edges = crossings(t, v)
    edges = edges[(edges >= start) & (edges <= stop)]
    cycles = edges.size - 1
    if cycles < max(min_cycles, 1):
        raise MeasureError(f"{max(cycles, 0)} cycles in [{start}, {stop}], need {min_cycles}")
    return cycles / (edges[-1] - edges[0])


def envelope(t, v, period, start=None, stop=None):
    t, v = _series(t, v)
    _positive("period", period)
    start, stop = _window(t, t[0] if start is None else start, t[-1] if stop is None else stop)

    count = int(math.floor((stop - start) / period * (1 + 1e-12)))
    if count < 1:
        raise MeasureError(f"window [{start}, {stop}] shorter than one period {period}")

    centres = start + (np.arange(count) + 0.5) * period
    amplitudes = np.empty(count)
    for k in range(count):
        low = start + k * period
        inside = (t >= low) & (t < low + period)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two samples in envelope window at {low}")
        segment = v[inside]
        amplitudes[k] = (segment.max() - segment.min()) / 2
    return centres, amplitudes


def startup_time(times, amplitude, t_enable, final_window, fraction=0.9):
    times, amplitude = _series(times, amplitude)
    _positive("final_window", final_window)
    if not 0 < fraction <= 1:
        raise MeasureError(f"fraction must be in (0, 1], got {fraction}")
    if not times[0] <= t_enable < times[-1]:
        raise MeasureError(f"enable time {t_enable} outside data [{times[0]}, {times[-1]}]")

    tail = times >= times[-1] - final_window
    final = amplitude[tail].mean()
    if final <= 0:
        raise MeasureError(f"final amplitude is {final}")

    target = fraction * final
    after = np.nonzero((times >= t_enable) & (amplitude >= target))[0]
    if after.size == 0:
        raise MeasureError(f"amplitude never reaches {target} ({fraction:.0%} of {final})")

    first = after[0]
    if first == 0 or times[first - 1] < t_enable:
        return times[first] - t_enable
    low, high = amplitude[first - 1], amplitude[first]
    crossing = times[first - 1] + (target - low) / (high - low) * (times[first] - times[first - 1])
    return crossing - t_enable


def ripple_pct(times, amplitude, window):
    times, amplitude = _series(times, amplitude)
    _positive("window", window)

    tail = amplitude[times >= times[-1] - window]
    if tail.size < 2:
        raise MeasureError(f"fewer than two amplitude points in the last {window} s")
    mean = tail.mean()
    if mean <= 0:
        raise MeasureError(f"mean amplitude is {mean}")
    return (tail.max() - tail.min()) / mean * 100


def fundamental(t, v, freq, start, stop):
    t, v = _series(t, v)
    _positive("freq", freq)
    start, stop = _window(t, start, stop)

    periods = int(math.floor((stop - start) * freq * (1 + 1e-12)))
    if periods < 1:
        raise MeasureError(f"window [{start}, {stop}] shorter than one period at {freq} Hz")
    stop = start + periods / freq

    # a uniform grid over whole periods makes the plain sum exact for every harmonic
    samples = np.count_nonzero((t >= start) & (t <= stop))
    points = max(4 * samples, 256 * periods)
    grid, values = _resample(t, v, start, stop, points)
    return 2 * np.mean(values * np.exp(-2j * np.pi * freq * grid))


def average(t, y, start, stop):
    t, y = _series(t, y)
    start, stop = _window(t, start, stop)

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return area / (stop - start)


def dbm(peak_voltage, resistance):
    _positive("resistance", resistance)
    _positive("peak voltage", abs(peak_voltage))
    return 10 * math.log10(abs(peak_voltage) ** 2 / (2 * resistance) / 1e-3)


def fit_tones(t, v, freqs, start, stop):
    t, v = _series(t, v)
    freqs = [float(f) for f in freqs]
    if not freqs:
        raise MeasureError("no tone frequencies given")
    for f in freqs:
        _positive("tone frequency", f)
    if len(set(freqs)) != len(freqs):
        raise MeasureError(f"repeated tone frequency in {freqs}")
    start, stop = _window(t, start, stop)

    samples = np.count_nonzero((t >= start) & (t <= stop))
    points = max(samples, int(32 * max(freqs) * (stop - start)), 4 * len(freqs) + 4)
    grid, values = _resample(t, v, start, stop, points)

    columns = [np.ones_like(grid)]
    for f in freqs:
        phase = 2 * np.pi * f * grid
        columns += [np.cos(phase), np.sin(phase)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError(f"tones {freqs} not separable over [{start}, {stop}]")

    return [complex(solution[1 + 2 * k], -solution[2 + 2 * k]) for k in range(len(freqs))]


def sideband_dbc(carrier, sideband):
    carrier, sideband = abs(carrier), abs(sideband)
    if not (math.isfinite(carrier) and math.isfinite(sideband)) or carrier == 0 or sideband == 0:
        raise MeasureError(f"cannot compare sideband {sideband} with carrier {carrier}")
    return 20 * math.log10(sideband / carrier)
