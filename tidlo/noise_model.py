import argparse
import csv
import itertools
import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tidlo import measure, netlist, rawfile, spice, tune, tuning_model

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

F_TARGET = 24.125e9
F_LIMIT = 0.005
OFFSET = 1e6
OFFSETS = np.logspace(4, 8, 21)

MAX_STEP = 0.4e-12
SETTLE = 6e-9
SETTLE_WINDOW = (2e-9, 4e-9)

# charge steps: a 1 ps trapezoid, 1 % of q_max, sixteen to a node
PHASES = 16
FRACTION = 0.01
RISE = 0.2e-12
FLAT = 0.6e-12
PROBE_CHARGE = 1e-15
SPACING = 8
BEFORE = 3
SKIP = 4

# the varactor gate holds an injected charge for its bias time constant (about 1 ns), so
# each series ends with a long wait and its slow phase shift is read from the whole series
WAITS = {"tank_p": 1e-9, "s": 1e-9, "x": 1e-9, "gvp": 6e-9}
NODES = ("tank_p", "s", "x", "gvp")
PROBES = {"gvp": 4.0e-9, "x": 4.4e-9, "s": 4.8e-9, "tank_p": 5.2e-9}
MIRRORS = {"tank_p": "tank_n", "gvp": "gvn"}
VECTORS = {"tank_p": "xdut.tank_p", "tank_n": "xdut.tank_n", "s": "xdut.s", "x": "xdut.x",
           "gvp": "xdut.xcore.gvp", "gvn": "xdut.xcore.gvn", "gbp": "xdut.xcore.gbp",
           "gbn": "xdut.xcore.gbn"}

# noise nodes are forced by sources whose current is read; the buffer gates are held only
# at DC, through a large inductor, so that the buffers sit at their instantaneous bias
FORCED = ("tank_p", "tank_n", "s", "x", "gvp", "gvn")
HELD = ("gbp", "gbn")
HARMONICS = 7

SHARES = ("tank", "pair", "tail", "varactor", "buffer")
RESISTORS = frozenset({"rppd", "rhigh", "rsil"})
CAPACITORS = frozenset({"cap_cmim", "cap_rfcmim"})


class NoiseModelError(Exception):
    pass


# operating point

@dataclass(frozen=True)
class Setting:
    code: int
    vctrl: float
    kvco: float


def operating_point(folder, header, cells, vdd, code=None, vctrl=None, kvco=None):
    given = [value is not None for value in (code, vctrl, kvco)]
    if any(given):
        if not all(given):
            raise NoiseModelError("--code, --vctrl and --kvco go together")
        return Setting(code, vctrl, kvco)
    try:
        fit = tuning_model.fit(folder, header, cells, vdd)
    except tuning_model.ModelError as error:
        raise NoiseModelError(f"tuning fit: {error}") from None
    return Setting(int(fit.code), float(fit.vctrl_24g125), float(fit.kvco))


# decks

def bench(title, setting, vdd, header, cells):
    bits = {bit: f"{tune.SOURCES[bit]} {bit}in 0 {tune.bit_level(setting.code, bit, vdd):g}" for bit in tune.BITS}
    return tune.bench_lines(title, vdd, header, cells, bits, f"vvc vcin 0 {setting.vctrl:.6g}")


def pulses(times, charges):
    height = [q / (RISE + FLAT) for q in charges]
    points = [(0.0, 0.0)]
    for t, i in zip(times, height):
        points += [(t, 0.0), (t + RISE, i), (t + RISE + FLAT, i), (t + 2 * RISE + FLAT, 0.0)]
    return points


def transient_deck(title, setting, vdd, header, cells, injections, stop, raw):
    lines = bench(title, setting, vdd, header, cells)
    for node, (times, charges) in injections.items():
        lines.append(tune._source(f"iinj_{node}", "0", VECTORS[node], pulses(times, charges)))
    saves = " ".join(f"v({VECTORS[node]})" for node in VECTORS)
    lines += [
        "",
        # a 50 fC kick starts the tank without a noise source, so that the only phase steps
        # are the injected ones
        "ikick 0 xdut.tank_p pwl(0 0 10p 0 11p 5m 20p 5m 21p 0)",
        ".options method=trap reltol=1e-4 klu",
        ".control",
        "set filetype=binary",
        f"save {saves}",
        f"tran {MAX_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
        "rusage all",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(title, setting, vdd, header, cells, states, weights, f0, raw):
    """.noise at each state of the forced nodes, into each node alone and into their sum
    weighted by Gamma over q_max at that phase."""
    lines = bench(title, setting, vdd, header, cells)
    first = states[0]
    previous = "0"
    for node in FORCED:
        lines += [f"vf_{node} f_{node} 0 {first[node]:.9g}",
                  f"vs_{node} f_{node} {VECTORS[node]} 0",
                  f"hs_{node} sense_{node} 0 vs_{node} 1",
                  f"hw_{node} weighted_{node} {previous} vs_{node} 0"]
        previous = f"weighted_{node}"
    for node in HELD:
        lines += [f"vf_{node} f_{node} 0 {first[node]:.9g}",
                  f"lf_{node} f_{node} {VECTORS[node]} 1k"]
    lines += ["vnin nin 0 dc 0 ac 1", ""]

    # the default sparse solver, since KLU breaks .noise
    control = ["set filetype=binary", "set appendwrite"]
    outputs = [f"sense_{node}" for node in FORCED] + [previous]
    for state, weight in zip(states, weights):
        control += [f"alter vf_{node} dc = {state[node]:.9g}" for node in (*FORCED, *HELD)]
        control += [f"alter hw_{node} gain = {weight[node]:.9g}" for node in FORCED]
        for output in outputs:
            # the summary interval of 1 makes ngspice keep each device's contribution
            for sweep in (f"dec 5 {OFFSETS[0]:.6g} {OFFSETS[-1]:.6g} 1",
                          f"lin {HARMONICS} {f0:.9g} {HARMONICS * f0:.9g} 1"):
                control += [f"noise v({output}) vnin {sweep}", "setplot noise1",
                            f"write {raw} all", "destroy all"]
    lines += [".control", *control, "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# waveforms

def _trace(run, node):
    try:
        return run[f"v({VECTORS[node]})"]
    except rawfile.RawFileError as error:
        raise NoiseModelError(str(error)) from None


def rising_edges(t, v):
    try:
        return measure.crossings(t, v)
    except measure.MeasureError as error:
        raise NoiseModelError(f"zero crossings: {error}") from None


def settled_frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 25:
        raise NoiseModelError(f"{inside.size} rising crossings in [{start:.4g}, {stop:.4g}] s, need 25")
    slope, _ = np.polyfit(np.arange(inside.size), inside, 1)
    return 1 / slope


def phase_at(edges, time):
    """The phase in radians of a time after the last rising crossing, on the period of the
    cycle before, which no charge step at that time has touched."""
    index = np.searchsorted(edges, time) - 1
    if index < 1 or index + 1 >= edges.size:
        raise NoiseModelError(f"{time:.6g} s is not inside a measured cycle")
    return 2 * np.pi * (time - edges[index]) / (edges[index] - edges[index - 1])


def phase_step(edges, time, before=BEFORE, skip=SKIP, after=None):
    """The lasting phase step at time from lines fitted to the rising crossings before it and
    to those after the disturbance has died away, both extrapolated to time. Positive is an
    advance."""
    index = int(np.searchsorted(edges, time))
    prior = edges[max(index - before - 1, 0):index]
    if after is None:
        after = before
    later = edges[index + skip:index + skip + after + 1]
    if prior.size < before + 1 or later.size < after + 1:
        raise NoiseModelError(f"too few crossings around the charge step at {time:.6g} s")
    k_prior = np.arange(index - prior.size, index)
    k_later = np.arange(index + skip, index + skip + later.size)
    slope_a, offset_a = np.polyfit(k_prior, prior, 1)
    slope_b, offset_b = np.polyfit(k_later, later, 1)
    k = index - 1 + (time - edges[index - 1]) / slope_a
    shift = (slope_b * k + offset_b) - (slope_a * k + offset_a)
    return -2 * np.pi * shift / slope_a


def isf(edges, times, charges, q_max, **window):
    """Gamma at each charge step, with the phase of each step within its cycle."""
    phases = np.array([phase_at(edges, t) for t in times])
    steps = np.array([phase_step(edges, t, **window) for t in times])
    return phases, steps * q_max / np.asarray(charges)


def series_drift(edges, first, last, before, after_start, count):
    """The whole phase shift from the line before first to the line after after_start."""
    prior = edges[edges < first][-(before + 1):]
    later = edges[edges > after_start][:count + 1]
    if prior.size < before + 1 or later.size < count + 1:
        raise NoiseModelError("too few crossings around a charge series")
    index_first = np.searchsorted(edges, prior[0])
    index_later = np.searchsorted(edges, later[0])
    slope_a, offset_a = np.polyfit(np.arange(index_first, index_first + prior.size), prior, 1)
    slope_b, offset_b = np.polyfit(np.arange(index_later, index_later + later.size), later, 1)
    k = np.searchsorted(edges, last)
    shift = (slope_b * k + offset_b) - (slope_a * k + offset_a)
    return -2 * np.pi * shift / slope_a


def voltage_jump(t, v, time, period):
    width = 2 * RISE + FLAT
    now = np.interp(time + width, t, v) - np.interp(time, t, v)
    earlier = np.interp(time + width - period, t, v) - np.interp(time - period, t, v)
    return now - earlier


def peak(t, v, start, stop):
    # the peak voltage, not the swing, so that the filtered tail node still gets a charge
    # step whose phase step stands well clear of the integration error
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 100:
        raise NoiseModelError(f"too few samples in [{start:.4g}, {stop:.4g}] s")
    return float(np.max(np.abs(v[inside])))


# harmonic sums

def fourier(phases, values, harmonics=HARMONICS):
    """Cosine-series amplitudes c0..cN of a periodic function sampled at sorted phases,
    with g = c0 / 2 + sum cn cos(n phi + theta_n)."""
    order = np.argsort(phases)
    phi = np.asarray(phases, dtype=float)[order]
    g = np.asarray(values, dtype=float)[order]
    phi_closed = np.append(phi, phi[0] + 2 * np.pi)
    g_closed = np.append(g, g[0])
    result = []
    for n in range(harmonics + 1):
        kernel = g_closed * np.exp(-1j * n * phi_closed)
        integral = np.sum((kernel[1:] + kernel[:-1]) / 2 * np.diff(phi_closed))
        result.append(abs(integral) / np.pi)
    return np.array(result)


def dbc(value):
    if not (math.isfinite(value) and value > 0):
        raise NoiseModelError(f"phase noise density {value!r} is not positive")
    return 10 * math.log10(value)


def band_density(coefficients, offset):
    """L(offset) of one source from the cosine amplitudes of Gamma sqrt(S) / q_max: the DC
    term takes noise at the offset, the nth term noise near n f0."""
    c = np.asarray(coefficients)
    return (c[0] ** 2 / 4 + np.sum(c[1:] ** 2) / 2) / (2 * (2 * np.pi * offset) ** 2)


def worst_corner(estimates):
    """The corner whose phase noise estimate is highest, the worst one."""
    if not estimates:
        raise NoiseModelError("no estimate to compare")
    for corner, value in estimates.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseModelError(f"corner {corner}: estimate {value!r} is not a number")
    return max(estimates, key=lambda corner: (estimates[corner], corner))


# devices

def share_map(cells):
    """The share and model of each noisy leaf below xdut, by its instance path."""
    try:
        found = netlist.read_files(CIRCUITS / "tidlo.spice", cells, follow=False)
        ports = found.cell("tidlo").ports
        leaves = netlist.flatten(found, "tidlo", dict(zip(ports, tune.BENCH_PINS)), prefix="xdut", sep=".")
    except netlist.NetlistError as error:
        raise NoiseModelError(str(error)) from None

    shares = {}
    for leaf in leaves:
        element = leaf.element
        path = ".".join(["xdut", *leaf.path, element.name.lower()])
        nets = [n.split(".")[-1] for n in element.nodes]
        model = element.model
        if not leaf.path:
            name = element.name.lower()
            if name in ("xtank", "xfeedp", "xfeedn"):
                shares[path] = ("tank", model)
            elif name in ("xfilter", "xfeeds", "xfeedx", "xfeedg", "xbias"):
                shares[path] = ("tail", model)
            continue
        if model in netlist.MOS_MODELS:
            drain, gate, source = nets[:3]
            if {drain, source} & {"tank_p", "tank_n"} and "s" in (drain, source):
                share = "pair"
            elif "x" in (drain, source) or gate == "vtail":
                share = "tail"
            elif gate in ("gvp", "gvn"):
                share = "varactor"
            elif gate in ("gbp", "gbn"):
                share = "buffer"
            else:
                share = "tank"
            shares[path] = (share, model)
        elif model in RESISTORS or model in CAPACITORS or element.kind == "r":
            # the kit's capacitors carry a series resistor, and extraction ties floating
            # nets to ground through plain resistors
            ends = set(nets[:2])
            if ends & {"gvp", "gvn", "vctrl"}:
                share = "varactor"
            elif ends & {"gbp", "gbn"}:
                share = "buffer"
            elif ends & {"x", "vsst"}:
                share = "tail"
            else:
                share = "tank"
            shares[path] = (share, model)
    return shares


def device_of(vector):
    """The element path of a per-device noise vector, xdut.xcore.x19.nsg13_lv_pmos for
    onoise_n.xdut.xcore.x19.nsg13_lv_pmos; a bench element has none."""
    parts = vector[len("onoise_"):].split(".")
    if len(parts) < 2:
        return None
    return ".".join(parts[1:])


def totals(names):
    found = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    return [n for n in found if not any(n != m and n.startswith(m + "_") for m in found)]


def shares_of(names, shares):
    """Each per-device total vector mapped to its share and model; bench parts are left out
    as noiseless."""
    result = {}
    for name in totals(names):
        device = device_of(name)
        if device is None:
            continue
        for prefix, share in shares.items():
            if device == prefix or device.startswith(prefix + "."):
                result[name] = share
                break
    return result


def read_noise(path, phases, nodes, harmonics=HARMONICS):
    """Per-device current densities S[phase][node] = (offsets, at harmonics) from the noise raw file."""
    plots = rawfile.read_raw(path)
    expected = phases * len(nodes) * 2
    if len(plots) != expected:
        raise NoiseModelError(f"{path}: {len(plots)} noise plots, expected {expected}")
    data = []
    index = 0
    for _ in range(phases):
        row = {}
        for node in nodes:
            low, high = plots[index], plots[index + 1]
            index += 2
            for plot in (low, high):
                if "frequency" not in plot or "onoise_spectrum" not in plot:
                    raise NoiseModelError(f"{path}: plot {plot.name!r} is not a noise density plot")
            if high["frequency"].size != harmonics or low["frequency"].size != OFFSETS.size:
                raise NoiseModelError(f"{path}: noise plot of {node} has the wrong frequency count")
            row[node] = (low, high)
        data.append(row)
    return data


# stages

@dataclass
class Settled:
    f_isf: float
    q_max: dict
    charges: dict
    last_edge: float


@dataclass
class Injected:
    schedule: dict
    gamma: dict
    states: list


def probe_injections():
    return {node: ([PROBES[node]], [PROBE_CHARGE]) for node in NODES}


def read_settle(result):
    t = result["time"]
    edges = rising_edges(t, _trace(result, "tank_p") - _trace(result, "tank_n"))
    f_isf = settled_frequency(edges, *SETTLE_WINDOW)
    period = 1 / f_isf
    q_max, charges = {}, {}
    for node in NODES:
        v = _trace(result, node)
        jump = voltage_jump(t, v, PROBES[node], period)
        if not jump > 0:
            raise NoiseModelError(f"a probe charge into {node} moved it by {jump:.3g} V")
        q_max[node] = PROBE_CHARGE / jump * peak(t, v, *SETTLE_WINDOW)
        charges[node] = FRACTION * q_max[node]
    return Settled(f_isf, q_max, charges, float(edges[-1]))


def series_schedule(settled):
    # each step lands 1/16 of a cycle later in its cycle than the one before
    period = 1 / settled.f_isf
    start = settled.last_edge + 10 * period
    schedule = {}
    for node in NODES:
        times = [start + j * (SPACING + 1 / PHASES) * period for j in range(PHASES)]
        schedule[node] = times
        start = times[-1] + WAITS[node]
        start += (1 - ((start - settled.last_edge) / period) % 1) * period
    return schedule, start + 2 * period


def injections_of(settled, schedule):
    found = {}
    for node in NODES:
        found[node] = ([PROBES[node], *schedule[node]],
                       [PROBE_CHARGE, *[settled.charges[node]] * PHASES])
    return found


def read_injection(result, settled, schedule):
    t = result["time"]
    edges = rising_edges(t, _trace(result, "tank_p") - _trace(result, "tank_n"))
    period = 1 / settled.f_isf
    gamma = {}
    for node in NODES:
        times = schedule[node]
        charge, q_max = settled.charges[node], settled.q_max[node]
        phases, values = isf(edges, times, [charge] * PHASES, q_max)
        count = int(WAITS[node] / period / 2)
        drift = series_drift(edges, times[0], times[-1], BEFORE, times[-1] + WAITS[node] / 2, count)
        slow = (drift - np.sum(values) * charge / q_max) * q_max / (PHASES * charge)
        gamma[node] = (phases, values + slow, slow)

    # node voltages at the sixteen phases of the tank_p series, just before each step
    states = [{node: float(np.interp(time, t, _trace(result, node))) for node in VECTORS}
              for time in schedule["tank_p"]]
    return Injected(schedule, gamma, states)


def node_weights(gamma, q_max, reference):
    """Gamma over q_max of each forced node at the reference phases; tank_n and gvn take their
    twin's ISF half a cycle on."""
    twins = {mirror: node for node, mirror in MIRRORS.items()}
    weights = {}
    for node in FORCED:
        base = twins.get(node, node)
        phases, values, _ = gamma[base]
        shifted = (phases + (np.pi if node in twins else 0.0)) % (2 * np.pi)
        order = np.argsort(shifted)
        weights[node] = np.interp(reference % (2 * np.pi), shifted[order], values[order],
                                  period=2 * np.pi) / q_max[base]
    return weights


def signed(parts, combined):
    """The weighted sum's magnitudes from .noise, given the sign of the orientation of the
    device's currents into the nodes that best explains them. parts holds each node's
    weighted magnitude at every phase."""
    parts = np.asarray(parts, dtype=float)
    combined = np.asarray(combined, dtype=float)
    strength = np.max(np.abs(parts), axis=1)
    if not strength.max() > 0:
        return np.zeros_like(combined)
    keep = np.nonzero(strength > 1e-3 * strength.max())[0]
    best = None
    for signs in itertools.product((1.0, -1.0), repeat=keep.size - 1):
        trial = np.array((1.0, *signs)) @ parts[keep]
        error = float(np.sum((np.abs(trial) - combined) ** 2))
        if best is None or error < best[0]:
            best = (error, trial)
    return np.where(best[1] >= 0, 1.0, -1.0) * combined


def estimate(data, weights, reference, mapping, q_ref, offsets=OFFSETS):
    curves = {share: np.zeros(offsets.size) for share in SHARES}
    resistors = 0.0
    phases = range(len(data))
    for name, (share, model) in mapping.items():
        def band(which, index):
            parts = [[weights[node][p] * data[p][node][which][name][index] for p in phases]
                     for node in FORCED]
            combined = [data[p]["sum"][which][name][index] / q_ref for p in phases]
            return signed(parts, combined)

        if share == "varactor" and model in RESISTORS:
            resistors += sum(float(data[p]["sum"][0][name][i]) ** 2 for p in phases
                             for i in range(offsets.size))
        white = sum(fourier(reference, band(1, n - 1), n)[n] ** 2 / 2 for n in range(1, HARMONICS + 1))
        for i, offset in enumerate(offsets):
            c0 = fourier(reference, band(0, i), 0)[0]
            curves[share][i] += band_density([c0], offset) + white / (2 * (2 * np.pi * offset) ** 2)
    return curves, resistors


def write_tables(folder, curves, gamma, offsets=OFFSETS):
    total = sum(curves.values())
    with open(folder / "phase_noise.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["offset_hz", "total", *SHARES])
        for i, offset in enumerate(offsets):
            writer.writerow([f"{offset:.6g}", f"{dbc(total[i]):.3f}",
                             *(f"{dbc(curves[s][i]):.3f}" for s in SHARES)])
    with open(folder / "isf.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["node", "phase", "gamma"])
        for node in NODES:
            phases, values, _ = gamma[node]
            for phase, value in sorted(zip(phases, values)):
                writer.writerow([node, f"{phase:.5f}", f"{value:.6g}"])


def noise_stage(folder, setting, vdd, header, cells, settled, injected, shares):
    reference = np.array(injected.gamma["tank_p"][0])
    weights = node_weights(injected.gamma, settled.q_max, reference)

    # the summing sources carry gamma over q_max in units of the tank's q_max
    q_ref = settled.q_max["tank_p"]
    gains = [{node: weights[node][p] * q_ref for node in FORCED} for p in range(PHASES)]
    text = noise_deck("tidlo noise model densities", setting, vdd, header, cells, injected.states,
                      gains, settled.f_isf, "noise.raw")
    spice.run(folder, "noise", text, ["noise.raw"])
    data = read_noise(folder / "noise.raw", PHASES, (*FORCED, "sum"))

    # every generator of every device is in it, about 80 MB a corner
    (folder / "noise.raw").unlink()

    names = list(data[0][FORCED[0]][0].variables)
    mapping = shares_of(names, shares)
    if not mapping:
        raise NoiseModelError("no device noise vector maps to a share")
    lost = [n for n in totals(names) if (device_of(n) or "").startswith("xdut.") and n not in mapping]
    if lost:
        raise NoiseModelError(f"no share for the noise of {', '.join(lost[:5])}")
    curves, resistors = estimate(data, weights, reference, mapping, q_ref)
    if not resistors > 0:
        raise NoiseModelError("the varactor bias resistors make no noise in .noise")
    return curves


def figures_of(setting, settled, injected, curves, offsets=OFFSETS):
    total = sum(curves.values())
    at = int(np.argmin(abs(offsets - OFFSET)))
    figures = {"pn_1mhz_dbc": dbc(total[at])}
    for share in SHARES:
        figures[f"pn_{share}_dbc"] = dbc(curves[share][at])
    figures.update({
        "kvco_ghz_per_v": setting.kvco / 1e9,
        "code": setting.code,
        "vctrl_v": setting.vctrl,
        "f_isf_ghz": settled.f_isf / 1e9,
        "q_max": settled.q_max["tank_p"],
    })
    for node in NODES:
        phases, values, slow = injected.gamma[node]
        figures[f"gamma_rms_{node}"] = float(np.sqrt(np.mean(values ** 2)))
        figures[f"gamma_dc_{node}"] = float(np.mean(values))
        figures[f"gamma_slow_{node}"] = float(slow)
    return figures


# bench

def run(options):
    bench = spice.bench_environment(NoiseModelError)
    folder, header, cells, vdd = bench.folder, bench.header, bench.netlist, bench.vdd
    shares = share_map(cells)

    setting = operating_point(folder, header, cells, vdd, options.code, options.vctrl, options.kvco)

    # settling, with one small probe a node for its capacitance
    text = transient_deck("tidlo noise model settling", setting, vdd, header, cells,
                          probe_injections(), SETTLE, "settle.raw")
    settled = read_settle(tune.simulate(folder, "settle", text, ["settle.raw"]))
    if abs(settled.f_isf / F_TARGET - 1) > F_LIMIT:
        raise NoiseModelError(f"the oscillator runs at {settled.f_isf / 1e9:.4f} GHz at code "
                              f"{setting.code} and vctrl {setting.vctrl:.4g} V, more than "
                              f"{F_LIMIT * 100:g} % from {F_TARGET / 1e9:g} GHz")

    # charge series, repeating the settling run up to its end
    schedule, stop = series_schedule(settled)
    text = transient_deck("tidlo noise model charge injection", setting, vdd, header, cells,
                          injections_of(settled, schedule), stop, "isf.raw")
    injected = read_injection(tune.simulate(folder, "isf", text, ["isf.raw"]), settled, schedule)

    curves = noise_stage(folder, setting, vdd, header, cells, settled, injected, shares)
    write_tables(folder, curves, injected.gamma)
    figures = figures_of(setting, settled, injected, curves)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidlo.noise_model")
    parser.add_argument("--code", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--kvco", type=float, help="local Kvco in Hz/V, with --code")
    options = parser.parse_args(argv)
    try:
        figures = run(options)
    except (NoiseModelError, tune.TuneError, spice.SpiceError, rawfile.RawFileError,
            measure.MeasureError, OSError) as error:
        print(f"noise_model: {error}", file=sys.stderr)
        return 1
    print("noise_model: every figure is a model estimate from .noise densities and a "
          "charge-injection ISF, not a phase noise simulation", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
