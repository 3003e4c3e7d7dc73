import ast
import csv
import math
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tidlo import describing, measure, netlist, rawfile, spice, trim, tune
from tidlo.describing import DescribingError
from tidlo.netlist import Element, NetlistError

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

TOP = "tidlo"
CORE = "tidlo_core"
DRIVEN = "tidlo_driven"
COMMON_CELL = "tidlo_common"
COMMON = "tank_cm"
TANK_PORTS = ("tank_p", "tank_n")
TAIL_PORT = "x"
SUPPLY = "vdd"

BENCH_NETS = {"vss": "0"}

CODES = tuple(trim.CODES)
VCTRLS = (0.1, 0.35, 0.6, 0.85, 1.1)
F_TARGET = trim.CENTRE

# driven sweeps
F_DRIVE = trim.CENTRE
# the lowest drive sits below the 0.218 V that slow_hot swings, since the parabola
# through the drives finds no balance when it must reach below them
AMPLITUDES = (0.18, 0.26, 0.34)
HARMONICS = 7
REFERENCE_CODE = trim.FIRST
CHECK_CODE = REFERENCE_CODE ^ 7
WINDOW_PERIODS = 6
EDGE = 50e-12
RAMP = 0.2e-9
SETTLE_FIRST = 2.0e-9
SETTLE_SLOW = 0.9e-9
SETTLE_FAST = 1.5e-9
DRIVE_STEP = 0.5e-12

# transistor reference
REFERENCE_SETTLE = 1.5e-9
REFERENCE_WINDOW = 2.2e-9
REFERENCE_STEP = 0.4e-12

SWEEP_RAW = "tuning_sweep.raw"
CURVES_CSV = "tuning_curves.csv"
AGREEMENT_CSV = "agreement.csv"


class ModelError(Exception):
    pass


# values of the inductor models

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|[tgkmunpfa])?[a-z]*"
                   r"|(?P<name>[a-z_]\w*)|(?P<operator>[-+*/()]))", re.IGNORECASE)


def _arithmetic(node):
    if isinstance(node, ast.Expression):
        return _arithmetic(node.body)
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _arithmetic(node.operand)
        return -value if isinstance(node.op, ast.USub) else value
    operations = {ast.Add: float.__add__, ast.Sub: float.__sub__, ast.Mult: float.__mul__,
                  ast.Div: float.__truediv__}
    if isinstance(node, ast.BinOp) and type(node.op) in operations:
        return operations[type(node.op)](_arithmetic(node.left), _arithmetic(node.right))
    raise ModelError(f"unsupported expression {ast.dump(node)}")


def evaluate(text, params, where=""):
    """A SPICE value: a number with its scale suffix, or a {} expression of + - * / over
    numbers and params."""
    body = text.strip().strip("{}'\"").strip()
    parts, position = [], 0
    while position < len(body):
        match = TOKEN.match(body, position)
        if not match or match.end() == position:
            raise ModelError(f"{where}: cannot read {text!r}")
        position = match.end()
        if match.group("number"):
            scale = SUFFIXES.get((match.group("suffix") or "").lower(), 1.0)
            parts.append(repr(float(match.group("number")) * scale))
        elif match.group("name"):
            key = match.group("name").lower()
            if key not in params:
                raise ModelError(f"{where}: unknown parameter {key!r} in {text!r}")
            parts.append(repr(float(params[key])))
        else:
            parts.append(match.group("operator"))
    try:
        return _arithmetic(ast.parse(" ".join(parts), mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise ModelError(f"{where}: cannot evaluate {text!r}: {error}") from None


def subckt_params(cell, overrides, outer=None):
    params = {}
    outer = outer or {}
    for key, value in cell.params.items():
        params[key] = evaluate(value, {**outer, **params}, cell.where)
    for item in cell.body:
        if isinstance(item, str) and item.split()[0].lower() == ".param":
            for token in netlist.words(item, cell.where)[1:]:
                key, _, value = token.partition("=")
                params[key.lower()] = evaluate(value, {**outer, **params}, cell.where)
    for key, value in overrides.items():
        params[key] = evaluate(value, outer, cell.where)
    return params


# the top with the tank inductor taken out

@dataclass
class Top:
    driven: list
    common: list
    coil: describing.Coil
    tank: tuple
    tail: str = ""
    supplies: list = field(default_factory=list)


def read_top(paths):
    cells = netlist.read_files(*paths)
    top = cells.cell(TOP)
    cores = top.instances_of(CORE)
    if len(cores) != 1:
        raise ModelError(f"subckt {TOP} holds {len(cores)} instances of {CORE}, expected one")
    core = cores[0]
    ports = cells.cell(CORE).ports
    if len(core.nodes) != len(ports):
        raise ModelError(f"{core.where}: {core.name} has {len(core.nodes)} nodes for {len(ports)} ports")
    wiring = dict(zip(ports, core.nodes))
    missing = [port for port in TANK_PORTS if port not in wiring]
    if missing:
        raise ModelError(f"subckt {CORE} has no port {missing[0]}")
    tank = tuple(wiring[port] for port in TANK_PORTS)
    if TAIL_PORT not in wiring:
        raise ModelError(f"subckt {CORE} has no port {TAIL_PORT}")

    # the tank inductor: the inductor models and wires that the tank nets reach
    stops = set(top.ports) | netlist.GROUND
    elements = [e for e in top.elements if e is not core and _inductive(cells, e)]
    reached, nets = [], set(tank)
    changed = True
    while changed:
        changed = False
        for element in elements:
            if any(element is r for r in reached) or not nets & set(element.nodes):
                continue
            reached.append(element)
            nets |= set(element.nodes) - stops
            changed = True
    if not reached:
        raise ModelError(f"subckt {TOP}: nothing reaches the tank nets outside the core")

    body = [item for item in top.body if not any(item is r for r in reached)]
    driven = netlist.Subckt(DRIVEN, [*top.ports, *tank], dict(top.params), body, top.where)
    coil = coil_of(cells, reached, tank, set(top.ports) & {SUPPLY} | netlist.GROUND)

    # the same inductor with both tank ends joined carries only the common mode
    supplies = sorted({n for e in reached for n in e.nodes} & set(top.ports))
    joined = []
    for element in reached:
        copy = Element(element.name, [COMMON if n in tank else n for n in element.nodes], element.model,
                       dict(element.params), element.rest, element.where)
        joined.append(copy)
    common = netlist.Subckt(COMMON_CELL, [COMMON, *supplies], {}, joined, top.where)
    return Top(driven.lines(), common.lines(), coil, tank, wiring[TAIL_PORT], supplies)


def _inductive(cells, element, depth=0):
    if element.kind in "lrk":
        return True
    cell = cells.subckts.get(element.model) if element.kind == "x" else None
    if cell is None or depth > 8:
        return False
    return all(_inductive(cells, item, depth + 1) for item in cell.elements)


def primitives(cells, element, mapping, prefix, params):
    """The L, R and K elements under an instance, with numeric values."""
    if element.kind in "lr":
        value = evaluate(element.model, params, element.where)
        return [(element.kind, f"{prefix}{element.name.lower()}", [mapping(n) for n in element.nodes], value)]
    if element.kind == "k":
        words = element.rest.split()
        if len(words) != 3:
            raise ModelError(f"{element.where}: cannot read coupling {element.name} {element.rest}")
        value = evaluate(words[2], params, element.where)
        return [("k", f"{prefix}{element.name.lower()}", [f"{prefix}{w.lower()}" for w in words[:2]], value)]
    if element.kind == "x" and element.model in cells.subckts:
        cell = cells.subckts[element.model]
        inner = subckt_params(cell, element.params, params)
        outer = dict(zip(cell.ports, [mapping(n) for n in element.nodes]))
        name = f"{prefix}{element.name.lower()}."

        def nested(node):
            if node in netlist.GROUND:
                return node
            return outer.get(node, f"{name}{node}")

        found = []
        for item in cell.elements:
            found += primitives(cells, item, nested, name, inner)
        return found
    raise ModelError(f"{element.where}: {element.name} is not an inductor, resistor or coupling")


def coil_of(cells, elements, tank, grounds, freq=F_TARGET):
    """The differential series impedance of the tank inductor with its feeds, from nodal
    analysis at freq with the centre tap grounded, as R_s + j w L."""
    parts = []
    for element in elements:
        parts += primitives(cells, element, lambda node: node, "", {})
    nodes = sorted({n for kind, _, ends, _ in parts if kind != "k" for n in ends} - grounds)
    index = {node: k for k, node in enumerate(nodes)}
    inductors = [(name, ends, value) for kind, name, ends, value in parts if kind == "l"]
    branch = {name: len(nodes) + k for k, (name, _, _) in enumerate(inductors)}
    size = len(nodes) + len(inductors)
    matrix = np.zeros((size, size), dtype=complex)
    omega = 2 * math.pi * freq

    for kind, name, ends, value in parts:
        if kind == "r":
            if not value > 0:
                raise ModelError(f"resistor {name} of the tank inductor is {value} ohm")
            for a, b in (ends, ends[::-1]):
                if a in index:
                    matrix[index[a], index[a]] += 1 / value
                    if b in index:
                        matrix[index[a], index[b]] -= 1 / value
    for name, ends, value in inductors:
        row = branch[name]
        for end, sign in zip(ends, (1, -1)):
            if end in index:
                matrix[index[end], row] += sign
                matrix[row, index[end]] += sign
        matrix[row, row] -= 1j * omega * value
    values = {name: value for name, _, value in inductors}
    for kind, name, ends, value in parts:
        if kind != "k":
            continue
        first, second = ends
        if first not in branch or second not in branch:
            raise ModelError(f"coupling {name} names an unknown inductor")
        mutual = value * math.sqrt(values[first] * values[second])
        matrix[branch[first], branch[second]] -= 1j * omega * mutual
        matrix[branch[second], branch[first]] -= 1j * omega * mutual

    for net in tank:
        if net not in index:
            raise ModelError(f"the tank inductor does not reach {net}")
    drive = np.zeros(size, dtype=complex)
    drive[index[tank[0]]], drive[index[tank[1]]] = 1, -1
    try:
        solution = np.linalg.solve(matrix, drive)
    except np.linalg.LinAlgError:
        raise ModelError("the tank inductor's nodal matrix is singular") from None
    z = solution[index[tank[0]]] - solution[index[tank[1]]]
    if not (z.real > 0 and z.imag > 0):
        raise ModelError(f"the tank inductor reads {z:.4g} ohm at {freq / 1e9:g} GHz")
    return describing.Coil(float(z.real), float(z.imag / omega))


# driven sweep schedule

@dataclass(frozen=True)
class Segment:
    index: int
    code: int
    vctrl: float
    amplitude: float
    start: float
    stop: float

    @property
    def window(self):
        return WINDOW_PERIODS / F_DRIVE

    @property
    def measure_start(self):
        return self.stop - self.window


def bank_codes(reference=REFERENCE_CODE):
    return [reference ^ bit for bit in (1, 2, 4)]


def plan_sweep(amplitudes=AMPLITUDES, vctrls=VCTRLS, reference=REFERENCE_CODE, check=CHECK_CODE):
    """The settings of the driven sweep in the order run. At each amplitude the reference
    code walks Vctrl, so that Vctrl, whose varactor gates settle slowly, moves four times an
    amplitude. At the middle amplitude each bit is then flipped alone, and all at once for
    the check code."""
    middle = amplitudes[len(amplitudes) // 2]
    order = []
    walk = list(vctrls)
    for amplitude in amplitudes:
        order += [(reference, vctrl, amplitude) for vctrl in walk]
        if amplitude == middle:
            order += [(code, walk[-1], amplitude) for code in (*bank_codes(reference), check)]
        walk.reverse()

    segments, time, last = [], 0.0, None
    for index, (code, vctrl, amplitude) in enumerate(order):
        if last is None:
            settle = RAMP + SETTLE_FIRST
        elif (vctrl, amplitude) != last[1:]:
            settle = RAMP + SETTLE_SLOW
        else:
            settle = EDGE + SETTLE_FAST
        length = settle + WINDOW_PERIODS / F_DRIVE
        segments.append(Segment(index, code, vctrl, amplitude, time, time + length))
        time += length
        last = (code, vctrl, amplitude)
    return segments


def tracks(segments, vdd):
    """PWL points of the amplitude, Vctrl and bit sources, each moving at a segment's start."""
    first = segments[0]
    points = {"amp": [(0.0, 0.0), (RAMP, first.amplitude)], "vctrl": [(0.0, first.vctrl)]}
    for bit in tune.BITS:
        points[bit] = [(0.0, tune.bit_level(first.code, bit, vdd))]
    for before, segment in zip(segments, segments[1:]):
        begin = segment.start
        moves = {"amp": (before.amplitude, segment.amplitude, RAMP),
                 "vctrl": (before.vctrl, segment.vctrl, RAMP)}
        for bit in tune.BITS:
            moves[bit] = (tune.bit_level(before.code, bit, vdd), tune.bit_level(segment.code, bit, vdd), EDGE)
        for source, (old, new, edge) in moves.items():
            if old != new:
                points[source] += [(begin, old), (begin + edge, new)]
    return points


def _pwl(name, plus, minus, points):
    pairs = [f"{t:.12g} {v:.6g}" for t, v in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return f"{name} {plus} {minus} pwl(\n+ " + "\n+ ".join(rows) + " )"


def sweep_deck(top, segments, vdd, header, netlist_path, raw):
    points = tracks(segments, vdd)
    p, n = top.tank
    omega = f"{2 * math.pi * F_DRIVE:.12g}"
    lines = [
        "tidlo driven core",
        f'.include "{header}"',
        f'.include "{netlist_path}"',
        f'.include "{CIRCUITS / "tidlo_bias.spice"}"',
        f'.include "{CIRCUITS / "inductors.spice"}"',
        *top.driven,
        *top.common,
        "",
        "vdd vdd 0 {vdd}",
        "vrefsup refsup 0 {vdd}",
        "iref refsup iref 250u",
        "rref refsup iref 100k",
        "ven enin 0 {vdd}",
        "ren enin en 1k",
    ]
    sources = {"b2": "vb2", "b1": "vb1", "b0": "vb0"}
    for bit in tune.BITS:
        lines += [_pwl(sources[bit], f"{bit}in", "0", points[bit]), f"r{bit} {bit}in {bit} 1k"]
    lines += [
        _pwl("vvc", "vcin", "0", points["vctrl"]),
        "rvc vcin vctrl 100",
        "",
        "* differential drive at the tank pins, common mode through the tank inductor",
        _pwl("vamp", "amp", "0", points["amp"]),
        f"bdrivep drivep {COMMON} v = v(amp) * sin({omega} * time)",
        f"bdriven driven {COMMON} v = -v(amp) * sin({omega} * time)",
        f"vsensep drivep {p} 0",
        f"vsensen driven {n} 0",
        f"xcommon {COMMON} {' '.join(BENCH_NETS.get(s, s) for s in top.supplies)} {COMMON_CELL}",
        "",
        f"xdut vdd 0 en iref vctrl b2 b1 b0 outp outn {p} {n} {DRIVEN}",
        "rlp vdd outp 50",
        "rln vdd outn 50",
        "cpp outp 0 50f",
        "cpn outn 0 50f",
        "",
        ".options method=trap reltol=1e-4 klu",
        ".control",
        "set filetype=binary",
        f"save v({p}) v({n}) v(xdut.{top.tail}) i(vsensep) i(vsensen)",
        f"tran {DRIVE_STEP:.6g} {segments[-1].stop:.12g} 0 {DRIVE_STEP:.6g}",
        "rusage all",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path, segments, tank, tail):
    """The describing function of each segment from the sweep's raw file, and the mean
    level of the tail node over its window."""
    try:
        run = rawfile.load(path)
        t = np.real(run["time"])
        vp, vn = run[f"v({tank[0]})"], run[f"v({tank[1]})"]
        ip, in_ = run["i(vsensep)"], run["i(vsensen)"]
        vx = run[f"v(xdut.{tail})"]
    except rawfile.RawFileError as error:
        raise ModelError(f"driven sweep: {error}") from None
    if t.size < 2 or t[-1] < segments[-1].stop * (1 - 1e-9):
        raise ModelError(f"driven sweep ends at {t[-1]:.4g} s, before its last setting at "
                         f"{segments[-1].stop:.4g} s")
    voltage, current = vp - vn, (ip - in_) / 2

    found, levels = {}, {}
    for segment in segments:
        key = (segment.code, segment.vctrl, segment.amplitude)
        try:
            v1 = describing.fourier(t, voltage, F_DRIVE, segment.measure_start, WINDOW_PERIODS)
            i_n = describing.fourier(t, current, F_DRIVE, segment.measure_start, WINDOW_PERIODS, HARMONICS)
            levels[key] = measure.average(t, vx, segment.measure_start, segment.stop)
        except (DescribingError, measure.MeasureError) as error:
            raise ModelError(f"driven sweep, setting {segment.index}: {error}") from None
        point = describing.describe(F_DRIVE, v1, i_n)
        if abs(point.amplitude - segment.amplitude) > 0.01 * segment.amplitude:
            raise ModelError(f"driven sweep, setting {segment.index}: drive reads {point.amplitude:.4g} V, "
                             f"set {segment.amplitude:.4g} V")
        found[key] = point
    return found, levels


# the model

@dataclass(frozen=True)
class Point:
    code: int
    vctrl: float
    freq: float
    amplitude: float
    capacitance: float
    harmonic_shift: float
    tail: float = 0.0


def _taken(points, code):
    found = [(v, a) for (c, v, a) in points if c == code]
    if len(found) != 1:
        raise ModelError(f"code {code} was driven at {len(found)} settings, expected one")
    return found[0]


def combine(points, code, vctrl, amplitude, reference=REFERENCE_CODE):
    """The core at (code, vctrl, amplitude), from the reference code there plus the change
    that each differing bit made alone. With the tank pins driven, the bank units and the
    varactors share no net that moves, so their currents add. The bank's change is taken
    at one amplitude, its switches being near linear."""
    base = points[(reference, vctrl, amplitude)]
    conductance, susceptance = base.conductance, base.susceptance
    harmonics = list(base.harmonics)
    for bit in (1, 2, 4):
        if not (code ^ reference) & bit:
            continue
        flipped = reference ^ bit
        where = _taken(points, flipped)
        alone, before = points[(flipped, *where)], points[(reference, *where)]
        conductance += alone.conductance - before.conductance
        susceptance += alone.susceptance - before.susceptance
        harmonics = [h + x - y for h, x, y in zip(harmonics, alone.harmonics, before.harmonics)]
    return describing.Describing(base.freq, amplitude, conductance, susceptance, tuple(harmonics))


def additivity(points, check=CHECK_CODE):
    """The check code's capacitance as driven less that of the bit sum, in F."""
    vctrl, amplitude = _taken(points, check)
    direct = points[(check, vctrl, amplitude)]
    return direct.capacitance - combine(points, check, vctrl, amplitude).capacitance


def solve(points, code, vctrl, coil, levels=None, amplitudes=AMPLITUDES):
    drives = [combine(points, code, vctrl, a) for a in amplitudes]
    swings = [d.amplitude for d in drives]
    freq = F_DRIVE
    for _ in range(3):
        loss = coil.admittance(freq).real
        amplitude = describing.balance_amplitude(swings, [d.conductance for d in drives], loss)
        if not amplitude > 0:
            raise ModelError(f"code {code}, vctrl {vctrl:g} V: no amplitude balances the loss")
        capacitance = describing.at_amplitude(swings, [d.capacitance for d in drives], amplitude)
        freq = describing.tank_frequency(capacitance, coil, -loss)
    harmonics = [complex(describing.at_amplitude(swings, [d.harmonics[k].real for d in drives], amplitude),
                         describing.at_amplitude(swings, [d.harmonics[k].imag for d in drives], amplitude))
                 for k in range(len(drives[0].harmonics))]
    shift = describing.groszkowski(freq, amplitude, harmonics, capacitance, coil)
    tail = 0.0
    if levels:
        tail = describing.at_amplitude(amplitudes, [levels[(REFERENCE_CODE, vctrl, a)] for a in amplitudes],
                                       amplitude)
    return Point(code, vctrl, freq + shift, amplitude, capacitance, shift, tail)


def curves(points, coil, levels=None, codes=CODES, vctrls=VCTRLS):
    return {(code, vctrl): solve(points, code, vctrl, coil, levels) for code in codes for vctrl in vctrls}


def _cubic(xs, ys, x):
    # lagrange cubic through four points, value and slope
    value, slope = 0.0, 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        others = [xj for j, xj in enumerate(xs) if j != i]
        denominator = np.prod([xi - xj for xj in others])
        value += yi * np.prod([x - xj for xj in others]) / denominator
        terms = [np.prod([x - xk for xk in others if xk != xj]) for xj in others]
        slope += yi * sum(terms) / denominator
    return value, slope


def target_vctrl(vctrls, freqs, target=F_TARGET):
    """The Vctrl of target on one code's curve, and the local Kvco there (Hz/V), from the
    cubic through the four sampled points nearest it."""
    vctrls = np.asarray(vctrls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    above = freqs - target
    sides = np.nonzero(np.sign(above[:-1]) != np.sign(above[1:]))[0]
    if sides.size != 1:
        raise ModelError(f"the curve crosses {target / 1e9:g} GHz {sides.size} times over Vctrl "
                         f"{vctrls[0]:g} to {vctrls[-1]:g} V")
    k = int(sides[0])
    first = int(np.clip(k - 1, 0, vctrls.size - 4))
    xs, ys = vctrls[first:first + 4], freqs[first:first + 4]
    low, high = vctrls[k], vctrls[k + 1]
    f_low = _cubic(xs, ys, low)[0] - target
    for _ in range(100):
        middle = (low + high) / 2
        f_middle = _cubic(xs, ys, middle)[0] - target
        if np.sign(f_middle) == np.sign(f_low):
            low, f_low = middle, f_middle
        else:
            high = middle
    vctrl = (low + high) / 2
    return vctrl, _cubic(xs, ys, vctrl)[1]


def amplitude_at(vctrls, amplitudes, vctrl):
    return float(np.interp(vctrl, vctrls, amplitudes))


@dataclass(frozen=True)
class Fit:
    code: int
    vctrl_24g125: float
    kvco: float
    amplitude: float
    band_margin_mhz: float
    curves: dict = field(default_factory=dict, compare=False, repr=False)
    coil: describing.Coil = None
    additivity: float = 0.0
    tail: str = ""


def choose(model, coil, additivity_error=0.0, tail=""):
    points = {code: (model[(code, VCTRLS[0])].freq, model[(code, VCTRLS[-1])].freq) for code in CODES}
    try:
        code, margin = trim.choose_code(points)
    except trim.TrimError as error:
        raise ModelError(f"trim: {error}") from None
    freqs = [model[(code, v)].freq for v in VCTRLS]
    vctrl, kvco = target_vctrl(VCTRLS, freqs)
    amplitude = amplitude_at(VCTRLS, [model[(code, v)].amplitude for v in VCTRLS], vctrl)
    return Fit(code, vctrl, kvco, amplitude, margin, model, coil, additivity_error, tail)


# deck inputs

def top_paths(netlist_path):
    paths = [Path(netlist_path)]
    cells = netlist.read_files(netlist_path)
    if CORE not in cells.subckts:
        raise ModelError(f"{netlist_path}: no subckt {CORE}")
    if "tidlo_bias" not in cells.subckts:
        paths.append(CIRCUITS / "tidlo_bias.spice")
    return paths + [CIRCUITS / "inductors.spice", CIRCUITS / "tidlo.spice"]


def fit(folder: Path, header: Path, netlist: Path, vdd: float) -> Fit:
    """The describing-function fit of the core at one corner: the code of largest band
    margin, the Vctrl of 24.125 GHz at that code (V), the local Kvco there (Hz/V, negative)
    and the single-ended tank amplitude there (V peak)."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder)
        top = read_top(top_paths(netlist))
        segments = plan_sweep()
        text = sweep_deck(top, segments, vdd, header, netlist, SWEEP_RAW)
        spice.run(folder, "tuning_sweep", text, [SWEEP_RAW])
        points, levels = read_sweep(folder / SWEEP_RAW, segments, top.tank, top.tail)
        model = curves(points, top.coil, levels)
        check = additivity(points)
    except (NetlistError, DescribingError, spice.SpiceError, OSError) as error:
        raise ModelError(str(error)) from None
    return choose(model, top.coil, check, top.tail)


# transistor reference

def reference_deck(code, vctrl, vdd, header, netlist_path, charge, tail, raw):
    stop = REFERENCE_SETTLE + REFERENCE_WINDOW
    plateau = tune.Plateau(0, code, vctrl, 0.0, stop, REFERENCE_WINDOW)
    control = ["save " + " ".join(tune.TANK),
               f"tran {REFERENCE_STEP:.6g} {stop:.12g} 0 {REFERENCE_STEP:.6g}",
               "rusage all",
               f"write {raw}"]

    # the kick is a differential charge put on the tank in 10 ps from its balance point, so
    # that it swings about VDD from the start and the varactor gates keep their bias
    kick = tune.kick_card(charge)

    # the tail node starts at its level in the driven sweep, since the jump of the common
    # source when the pair starts switching reaches the tail gate through Cgd, and its
    # filter takes several ns to recover
    start = f".ic v(xdut.{tail[0]})={tail[1]:.6g}"
    return tune.deck(f"tidlo kicked at code {code}, vctrl {vctrl:g} V", [plateau], vdd, header, netlist_path,
                     control, cards=[kick, start])


@dataclass(frozen=True)
class Reference:
    vctrl: float
    freq: float
    amplitude: float
    drift: float
    spread: float


def transistor(folder, header, netlist_path, vdd, code, vctrl, charge, tail):
    tag = f"tuning_ref_v{vctrl:.2f}".replace(".", "p")
    raw = f"{tag}.raw"
    spice.run(folder, tag, reference_deck(code, vctrl, vdd, header, netlist_path, charge, tail, raw), [raw])
    run = rawfile.load(folder / raw)
    try:
        t, v = run["time"], run[tune.TANK[0]] - run[tune.TANK[1]]
    except rawfile.RawFileError as error:
        raise ModelError(f"reference at vctrl {vctrl:g} V: {error}") from None
    stop = REFERENCE_SETTLE + REFERENCE_WINDOW
    plateau = tune.Plateau(0, code, vctrl, 0.0, stop, REFERENCE_WINDOW)
    try:
        reading = tune.read_plateau(t, v, plateau)
        _, amplitudes = measure.envelope(t, v, 1 / reading.freq, plateau.measure_start, stop)
    except (tune.TuneError, measure.MeasureError) as error:
        raise ModelError(f"reference at vctrl {vctrl:g} V: {error}") from None
    return Reference(vctrl, reading.freq, float(amplitudes.mean()) / 2, reading.drift, reading.spread)


# results

def write_curves(folder, model):
    with open(Path(folder) / CURVES_CSV, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "vctrl_v", "freq_ghz", "amplitude_v"])
        for (code, vctrl), point in sorted(model.items()):
            writer.writerow([code, f"{vctrl:.2f}", f"{point.freq / 1e9:.6f}", f"{point.amplitude:.5f}"])


def write_agreement(folder, rows):
    with open(Path(folder) / AGREEMENT_CSV, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["vctrl_v", "model_ghz", "transistor_ghz", "error_pct"])
        for vctrl, model, measured, error in rows:
            writer.writerow([f"{vctrl:.2f}", f"{model / 1e9:.6f}", f"{measured / 1e9:.6f}", f"{error:.4f}"])


def run():
    bench = spice.bench_environment(ModelError)
    folder, header, netlist_path, vdd = bench.folder, bench.header, bench.netlist, bench.vdd

    result = fit(folder, header, netlist_path, vdd)
    write_curves(folder, result.curves)
    code = result.code

    figures = {
        "code_24g125": code,
        "vctrl_24g125": result.vctrl_24g125,
        "kvco_ghz_per_v": result.kvco / 1e9,
        "amplitude_v": result.amplitude,
        "band_margin_mhz": result.band_margin_mhz,
        "additivity_ff": result.additivity * 1e15,
        "coil_r_ohm": result.coil.resistance,
        "coil_l_ph": result.coil.inductance * 1e12,
    }

    rows = []
    for vctrl in VCTRLS:
        point = result.curves[(code, vctrl)]
        charge = 2 * point.amplitude * point.capacitance
        measured = transistor(folder, header, netlist_path, vdd, code, vctrl, charge, (result.tail, point.tail))
        error = abs(point.freq - measured.freq) / measured.freq * 100
        rows.append((vctrl, point.freq, measured.freq, error))
        tag = f"v{vctrl:.2f}".replace(".", "p")
        figures[f"model_{tag}_ghz"] = point.freq / 1e9
        figures[f"transistor_{tag}_ghz"] = measured.freq / 1e9
        figures[f"model_amplitude_{tag}_v"] = point.amplitude
        figures[f"transistor_amplitude_{tag}_v"] = measured.amplitude
        figures[f"harmonic_shift_{tag}_mhz"] = point.harmonic_shift / 1e6
        figures[f"drift_{tag}_mhz"] = measured.drift / 1e6
        figures[f"envelope_{tag}_pct"] = measured.spread * 100
    write_agreement(folder, rows)
    figures["freq_error_pct"] = max(row[3] for row in rows)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    return figures


def main():
    try:
        figures = run()
    except (ModelError, spice.SpiceError, rawfile.RawFileError, NetlistError, DescribingError, OSError) as error:
        print(f"tuning_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"tuning_model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
