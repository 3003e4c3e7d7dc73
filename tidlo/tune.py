import itertools
import json
import os
import re
import resource
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from tidlo import measure, netlist, rawfile, spice, trim

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# the walk starts kicked, with en high from the start: a differential charge put on the
# tank in 10 ps from its balance point, so that the first plateau needs no start-up from
# noise. with the tail already at full current the amplitude overshoots after the kick and
# settles over about 5 ns, 30 mV above the settled stress at fast_cold in the first ns, so
# stress_v is searched from 2 ns on, where that overshoot has fallen to 7 mV
KICK_CHARGE = 30e-15
KICK = 10e-12
FIRST_PLATEAU = 8e-9
STRESS_START = 2e-9

# a code change that flips two bits (3 to 5) dips the amplitude by about 30 % at slow_hot
# and takes about 3.5 ns to settle within the envelope limit, so plateaus are 6 ns long
PLATEAU = 6e-9
WINDOW = 2.5e-9
EDGE = 50e-12

# vctrl moves only twice, each time over 10 ns. the varactor gate's bias time constant
# is about 1 ns, and a faster move overstates the gate-to-well stress and leaves the
# gate drifting through the next plateau
VCTRL_RAMP = 10e-9
VCTRL_MOVES = 2
VCTRL_LOW = 0.1
VCTRL_HIGH = 1.1

# a plateau's edges start this long after the walk paused at the end of the one
# before, so that no source jumps under a time point that ngspice has taken
LEAD = 10e-12
MAX_STEP = 0.4e-12
RUN_LIMIT = 250e-9
MAX_DECISIONS = 20

LONG_PLATEAU = 40e-9
LONG_WINDOW = 10e-9

HALF_CYCLES = 24
ENVELOPE_LIMIT = 0.01
HALVES_LIMIT = 2e6

# tidlo ports in order, as the bench connects them
BENCH_PINS = ("vdd", "0", "en", "iref", "vctrl", "b2", "b1", "b0", "outp", "outn")
BITS = ("b2", "b1", "b0")
SOURCES = {"b2": "vb2", "b1": "vb1", "b0": "vb0", "vctrl": "vvc"}
TANK = ("v(xdut.tank_p)", "v(xdut.tank_n)")

STATE = "tune_walk.json"
STEP_SCRIPT = "tune_step.ngs"
WALK_RAW = "tune_walk.raw"


class TuneError(Exception):
    pass


class NetlistError(TuneError):
    pass


class PlateauError(TuneError):
    pass


# walk schedule

@dataclass(frozen=True)
class Plateau:
    index: int
    code: int
    vctrl: float
    start: float
    stop: float
    window: float

    @property
    def side(self):
        return "lo" if self.vctrl == VCTRL_LOW else "hi"

    @property
    def label(self):
        return f"f_c{self.code}_{self.side}_ghz"

    @property
    def measure_start(self):
        return self.stop - self.window

    @property
    def where(self):
        return f"plateau {self.index} (code {self.code}, vctrl {self.vctrl:g} V)"


def schedule(steps, first_stop, plateau, window):
    # the first plateau holds from time zero and so takes in the start-up
    plateaus = []
    for index, (code, vctrl) in enumerate(steps):
        stop = first_stop + index * plateau
        start = stop - plateau if index else 0.0
        plateaus.append(Plateau(index, code, vctrl, start, stop, window))
    return plateaus


class Walk:
    """The plateaus of one transient: the kicked start at code 0 and Vctrl 0.1 V, where the
    tank swings furthest, then code 4 at 0.1 V and 1.1 V, then the codes that plan() adds."""

    def __init__(self, plateaus=None):
        if plateaus is None:
            plateaus = [Plateau(0, 0, VCTRL_LOW, 0.0, FIRST_PLATEAU, WINDOW)]
        self.plateaus = list(plateaus)

    @classmethod
    def first(cls):
        walk = cls()
        walk.add(trim.FIRST, VCTRL_LOW)
        walk.add(trim.FIRST, VCTRL_HIGH)
        return walk

    @property
    def stop(self):
        return self.plateaus[-1].stop

    @property
    def moves(self):
        return sum(a.vctrl != b.vctrl for a, b in zip(self.plateaus, self.plateaus[1:]))

    def add(self, code, vctrl):
        code = trim._code(code)
        if vctrl not in (VCTRL_LOW, VCTRL_HIGH):
            raise TuneError(f"vctrl {vctrl!r} is neither {VCTRL_LOW} nor {VCTRL_HIGH} V")
        if any((p.code, p.vctrl) == (code, vctrl) for p in self.plateaus):
            raise TuneError(f"code {code} at vctrl {vctrl:g} V was walked already")
        last = self.plateaus[-1]
        length = PLATEAU
        if vctrl != last.vctrl:
            if self.moves >= VCTRL_MOVES:
                raise TuneError(f"vctrl would move a third time, to {vctrl:g} V at code {code}")
            length += VCTRL_RAMP
        plateau = Plateau(len(self.plateaus), code, vctrl, last.stop, last.stop + length, WINDOW)
        self.plateaus.append(plateau)
        return plateau

    def to_json(self):
        return [asdict(p) for p in self.plateaus]

    @classmethod
    def from_json(cls, rows):
        try:
            plateaus = [Plateau(**row) for row in rows]
        except TypeError as error:
            raise TuneError(f"walk state: {error}") from None
        if not plateaus:
            raise TuneError("walk state holds no plateau")
        return cls(plateaus)


def _by_distance(codes, origin):
    return sorted(codes, key=lambda code: (abs(code - origin), code))


def plan(walk, frequencies):
    """The next (code, vctrl) steps of the walk from the frequencies measured so far, or []
    once it is done.

    At Vctrl 1.1 V the walk takes the code nearest the centre and both its neighbours, then
    one code at a time while trim.next_code finds a contender unbracketed; after the second
    move it takes each of those codes at 0.1 V."""
    missing = [p.where for p in walk.plateaus if (p.code, p.vctrl) not in frequencies]
    if missing:
        raise TuneError(f"no frequency for {', '.join(missing)}")
    tops = {code: f for (code, vctrl), f in frequencies.items() if vctrl == VCTRL_LOW}
    bottoms = {code: f for (code, vctrl), f in frequencies.items() if vctrl == VCTRL_HIGH}
    for code in (0, trim.FIRST):
        if code not in tops:
            raise TuneError(f"code {code} was not walked at vctrl {VCTRL_LOW:g} V")
    if trim.FIRST not in bottoms:
        raise TuneError(f"code {trim.FIRST} was not walked at vctrl {VCTRL_HIGH:g} V")

    last = walk.plateaus[-1]
    if last.vctrl == VCTRL_LOW:
        # after the second move every code walked at 1.1 V has had its plateau at 0.1 V
        return []
    try:
        step = trim.code_step(tops[0], tops[trim.FIRST])
        nearest = trim.nearest_code((tops[trim.FIRST], bottoms[trim.FIRST]), step)
        todo = [code for code in trim.neighbourhood(nearest) if code not in bottoms]
        if todo:
            return [(code, VCTRL_HIGH) for code in _by_distance(todo, last.code)]
        extra = trim.next_code(bottoms, tops)
    except trim.TrimError as error:
        raise TuneError(f"trim: {error}") from None
    if extra is not None:
        return [(extra, VCTRL_HIGH)]
    lows = [code for code in bottoms if code not in tops]
    return [(code, VCTRL_LOW) for code in _by_distance(lows, last.code)]


def bit_level(code, bit, vdd):
    weight = 2 ** (len(BITS) - 1 - BITS.index(bit))
    return vdd if code & weight else 0.0


def pwl_points(plateaus, vdd, ramp=VCTRL_RAMP):
    levels = {bit: [bit_level(p.code, bit, vdd) for p in plateaus] for bit in BITS}
    levels["vctrl"] = [p.vctrl for p in plateaus]

    points = {}
    for source, values in levels.items():
        edge = ramp if source == "vctrl" else EDGE
        track = [(0.0, values[0])]
        for previous, plateau, value in zip(values, plateaus[1:], values[1:]):
            if value != previous:
                begin = plateau.start + LEAD
                track += [(begin, previous), (begin + edge, value)]
        points[source] = track
    return points


# core device list

@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple


def _check_devices(cells):
    for cell in cells.subckts.values():
        for element in cell.elements:
            if element.kind == "m":
                raise NetlistError(f"{element.where}: bare MOS element {element.name}, expected an X instance")
            if element.name.lower().startswith("xm") and element.model not in netlist.MOS_MODELS:
                raise NetlistError(f"{element.where}: device {element.name} has unknown MOS model "
                                   f"{element.model!r}")


def core_devices(paths, top="tidlo", core="tidlo_core", pins=BENCH_PINS):
    """The MOS devices of the core as the bench connects it, with their nets' vector names.

    paths hold the top and the core's netlist: the schematic with its children, or a flat
    extracted core whose inner nets read like xbit0_da and which has one device a finger."""
    try:
        cells = netlist.read_files(*paths, follow=False)
        _check_devices(cells)
        ports = cells.cell(top).ports
        if len(ports) != len(pins):
            raise NetlistError(f"{top} has {len(ports)} ports, the bench drives {len(pins)}")
        found = cells.cell(top).instances_of(core.lower())
        if len(found) != 1:
            raise NetlistError(f"subckt {top} holds {len(found)} instances of {core}, expected one")
        if found[0].model not in cells.subckts:
            raise NetlistError(f"{found[0].where}: subckt {core} not found")
        leaves = netlist.flatten(cells, top, dict(zip(ports, pins)), prefix="xdut", sep=".")
    except netlist.NetlistError as error:
        raise NetlistError(str(error)) from None

    inside = (found[0].name.lower(),)
    return [Device(".".join(["xdut", *leaf.path, leaf.element.name.lower()]),
                   tuple(None if node in netlist.GROUND else node for node in leaf.nodes))
            for leaf in leaves if leaf.path[:1] == inside and leaf.element.model in netlist.MOS_MODELS]


def vector(net):
    return f"v({net})"


@dataclass(frozen=True)
class Peak:
    volts: float
    time: float
    device: str
    nets: tuple


def stress_peak(run, devices, start):
    """The largest voltage across two terminals of any device after start, with where and when."""
    t = run["time"]
    after = t >= start
    if not np.any(after):
        raise TuneError(f"no data after {start} s for the stress check")
    times = t[after]

    cache = {}

    def value(net):
        if net is None:
            return np.zeros(times.size)
        if net not in cache:
            try:
                cache[net] = run[vector(net)][after]
            except (KeyError, rawfile.RawFileError):
                raise TuneError(f"the run holds no {vector(net)} for the stress check") from None
        return cache[net]

    worst, seen = None, set()
    for device in devices:
        for pair in itertools.combinations(device.terminals, 2):
            key = frozenset(pair)
            if pair[0] == pair[1] or key in seen:
                continue
            seen.add(key)
            across = np.abs(value(pair[0]) - value(pair[1]))
            if not np.all(np.isfinite(across)):
                raise TuneError(f"non-finite voltage across {device.name} in the stress check")
            index = int(np.argmax(across))
            if worst is None or across[index] > worst.volts:
                worst = Peak(float(across[index]), float(times[index]), device.name,
                             tuple(net or "0" for net in pair))
    if worst is None:
        raise TuneError("no device terminals for the stress check")
    return worst


def stress(run, devices, start):
    return stress_peak(run, devices, start).volts


def plateau_at(plateaus, time):
    # a plateau takes in the edges and the ramp at its start
    for plateau in plateaus:
        if plateau.start <= time <= plateau.stop:
            return plateau
    raise TuneError(f"{time:.4g} s lies outside the walk")


# plateau measurement

@dataclass(frozen=True)
class Reading:
    freq: float
    first: float
    second: float
    spread: float

    @property
    def drift(self):
        return self.second - self.first


def _section(t, v, start, stop):
    low = max(np.searchsorted(t, start) - 1, 0)
    high = np.searchsorted(t, stop) + 1
    return t[low:high], v[low:high]


def read_plateau(t, v, plateau, min_cycles=HALF_CYCLES):
    """The plateau's frequency from its two halves, once its envelope and halves agree."""
    start, stop = plateau.measure_start, plateau.stop
    middle = (start + stop) / 2
    t, v = _section(t, v, start, stop)

    try:
        first = measure.frequency(t, v, start, middle, min_cycles)
        second = measure.frequency(t, v, middle, stop, min_cycles)
        freq = (first + second) / 2
        _, amplitudes = measure.envelope(t, v, 1 / freq, start, stop)
    except measure.MeasureError as error:
        raise PlateauError(f"{plateau.where}: {error}") from None

    problems = []
    spread = (amplitudes.max() - amplitudes.min()) / amplitudes.mean()
    if not spread <= ENVELOPE_LIMIT:
        problems.append(f"envelope varies {spread * 100:.2f} % (limit {ENVELOPE_LIMIT * 100:g} %)")
    if not abs(second - first) <= HALVES_LIMIT:
        problems.append(f"halves differ by {abs(second - first) / 1e6:.2f} MHz "
                        f"(limit {HALVES_LIMIT / 1e6:g} MHz)")
    if problems:
        raise PlateauError(f"{plateau.where} not settled: " + ", ".join(problems))
    return Reading(freq, first, second, spread)


def check_plateau(t, v, plateau, min_cycles=HALF_CYCLES):
    return read_plateau(t, v, plateau, min_cycles).freq


def _tank(run):
    try:
        return run["time"], run[TANK[0]] - run[TANK[1]]
    except (KeyError, rawfile.RawFileError) as error:
        raise TuneError(f"the run holds no tank voltages: {error}") from None


def plateau_readings(run, plateaus):
    t, v = _tank(run)
    if t[-1] < plateaus[-1].stop * (1 - 1e-9):
        raise TuneError(f"run ends at {t[-1]:.4g} s, before the last plateau at {plateaus[-1].stop:.4g} s")

    readings, failures = {}, []
    for plateau in plateaus:
        try:
            readings[plateau] = read_plateau(t, v, plateau)
        except PlateauError as error:
            failures.append(str(error))
    if failures:
        raise PlateauError("; ".join(failures))
    return readings


def by_setting(readings):
    return {(p.code, p.vctrl): reading.freq for p, reading in readings.items()}


# deck and run

def _pairs(points):
    return [f"{t:.12g} {v:.6g}" for t, v in points]


def _source(name, plus, minus, points):
    pairs = _pairs(points)
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return f"{name} {plus} {minus} pwl(\n+ " + "\n+ ".join(rows) + " )"


def alter_lines(plateaus, vdd):
    points = pwl_points(plateaus, vdd)
    return [f"alter {SOURCES[source]} pwl = [ {' '.join(_pairs(points[source]))} ]"
            for source in (*BITS, "vctrl")]


def kick_card(charge=KICK_CHARGE):
    current = charge / KICK
    return (f"ikick xdut.tank_n xdut.tank_p pwl(0 0 1p {current:.6g} {KICK - 1e-12:.6g} {current:.6g} "
            f"{KICK:.6g} 0)")


def bench_lines(title, vdd, header, netlist, bits, vctrl):
    """The whole oscillator with the bench's sources and loads: bits maps b2, b1 and b0 to
    the source lines that drive them, vctrl is the line of the vctrl source."""
    lines = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{CIRCUITS / "tidlo_bias.spice"}"',
        f'.include "{CIRCUITS / "inductors.spice"}"',
        f'.include "{CIRCUITS / "tidlo.spice"}"',
        "",
        "vdd vdd 0 {vdd}",
        "vrefsup refsup 0 {vdd}",
        "iref refsup iref 250u",
        "rref refsup iref 100k",
        "",
        f"ven enin 0 {vdd:g}",
        "ren enin en 1k",
    ]
    for bit in BITS:
        lines += [bits[bit], f"r{bit} {bit}in {bit} 1k"]
    return lines + [
        vctrl,
        "rvc vcin vctrl 100",
        "",
        f"xdut {' '.join(BENCH_PINS)} tidlo",
        "",
        "rlp vdd outp 50",
        "rln vdd outn 50",
        "cpp outp 0 50f",
        "cpn outn 0 50f",
    ]


def deck(title, plateaus, vdd, header, netlist, control, cards=(), ramp=VCTRL_RAMP):
    points = pwl_points(plateaus, vdd, ramp)
    bits = {bit: _source(SOURCES[bit], f"{bit}in", "0", points[bit]) for bit in BITS}
    vctrl = _source(SOURCES["vctrl"], "vcin", "0", points["vctrl"])
    lines = bench_lines(title, vdd, header, netlist, bits, vctrl)
    lines += [
        "",
        "inoise 0 xdut.tank_p dc 0 trrandom(2 10p 0 1.7u 0)",
        *cards,
        "",
        # away from 27 C gear's error estimate on the NQS nodes of the open bank switches
        # cuts the time step about fourfold, even with the circuit idle
        ".options method=trap reltol=1e-4 klu",
        ".control",
        "set filetype=binary",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _tran():
    return f"tran {MAX_STEP:.6g} {RUN_LIMIT:.6g} 0 {MAX_STEP:.6g}"


def walk_control(walk, folder, saves, raw):
    # the walk is one transient that pauses after each stage, while step() measures the tank
    # so far and alters the bit and vctrl sources for the next stage. this keeps one start-up
    # and lets the code step measured in the run choose the codes.
    step = f"shell env PYTHONPATH={ROOT} {sys.executable} -m tidlo.tune --step {folder}"
    return [
        "save " + " ".join(saves),
        f"stop when time > {walk.stop:.12g}",
        _tran(),
        "let walking = 1",
        "let decisions = 0",
        "while walking > 0",
        f"  write {WALK_RAW} {' '.join(TANK)}",
        f"  {step}",
        f"  source {folder / STEP_SCRIPT}",
        "  let decisions = decisions + 1",
        f"  if decisions > {MAX_DECISIONS}",
        "    let walking = 0",
        "  end",
        "end",
        "rusage all",
        f"write {raw}",
    ]


def _script(lines):
    return "\n".join(["*ng_script", ".control", *lines, ".endc"]) + "\n"


def _save_state(folder, state):
    path = folder / STATE
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(state, indent=1))
    temporary.replace(path)


def _load_state(folder):
    try:
        state = json.loads((folder / STATE).read_text())
        walk = Walk.from_json(state["plateaus"])
        vdd = float(state["vdd"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TuneError(f"cannot read the walk state {folder / STATE}: {error}") from None
    return state, walk, vdd


def step(folder):
    """One decision of the walk, run by ngspice while the transient is paused. It writes
    the next stage as an ngspice script, or ends the walk; errors go to the state file."""
    folder = Path(folder)
    script = folder / STEP_SCRIPT
    script.unlink(missing_ok=True)
    state = {}
    try:
        state, walk, vdd = _load_state(folder)
        state["decisions"] = state.get("decisions", 0) + 1
        readings = plateau_readings(rawfile.load(folder / WALK_RAW), walk.plateaus)
        steps = plan(walk, by_setting(readings))
        for code, vctrl in steps:
            walk.add(code, vctrl)
        state["plateaus"] = walk.to_json()
        if steps:
            if walk.stop > RUN_LIMIT:
                raise TuneError(f"the walk would run to {walk.stop:.4g} s, past {RUN_LIMIT:.4g} s")
            lines = ["delete all", *alter_lines(walk.plateaus, vdd),
                     f"stop when time > {walk.stop:.12g}", "resume"]
        else:
            state["done"] = True
            lines = ["let walking = 0"]
    except (TuneError, rawfile.RawFileError, measure.MeasureError, OSError) as error:
        state["error"] = str(error)
        lines = ["let walking = 0"]
    try:
        _save_state(folder, state)
    finally:
        script.write_text(_script(lines))


def simulate(folder, name, text, raws):
    spice.run(folder, name, text, raws)
    return rawfile.load(folder / raws[-1])


def long_code():
    text = os.environ.get("TIDLO_TUNE_LONG", "").strip()
    if not text:
        return None
    if not re.fullmatch(r"[0-7]", text):
        raise TuneError(f"TIDLO_TUNE_LONG must be a bank code from 0 to 7, got {text!r}")
    return int(text)


def walk_figures(walk, readings, peak):
    """The bench's figures from a finished walk's plateau readings and stress peak."""
    frequencies = by_setting(readings)
    if plan(walk, frequencies):
        raise TuneError("the walk ended before plan() was done")
    tops = {c: f for (c, v), f in frequencies.items() if v == VCTRL_LOW}
    bottoms = {c: f for (c, v), f in frequencies.items() if v == VCTRL_HIGH}
    points = {code: (tops[code], bottoms[code]) for code in tops if code in bottoms}
    try:
        code, margin = trim.bracket(points)
        step_hz = trim.code_step(tops[0], tops[trim.FIRST])
    except trim.TrimError as error:
        raise TuneError(f"trim: {error}") from None
    low, high = sorted(points[code])
    where = plateau_at(walk.plateaus, peak.time)

    figures = {
        "band_margin_mhz": margin,
        "code": code,
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "stress_v": peak.volts,
        "stress_plateau": where.index,
        "stress_code": where.code,
        "stress_vctrl_v": where.vctrl,
        "stress_time_ns": peak.time * 1e9,
        "step_mhz": step_hz / 1e6,
        "nearest_code": trim.nearest_code((tops[trim.FIRST], bottoms[trim.FIRST]), step_hz),
        "plateaus": len(walk.plateaus),
        "walk_ns": walk.stop * 1e9,
    }
    for plateau in sorted(readings, key=lambda p: (p.code, p.vctrl)):
        figures[plateau.label] = readings[plateau].freq / 1e9
    for plateau in walk.plateaus:
        figures[f"drift_c{plateau.code}_{plateau.side}_mhz"] = readings[plateau].drift / 1e6
    return figures


def run():
    bench = spice.bench_environment(TuneError)
    folder, header, netlist, vdd = bench.folder, bench.header, bench.netlist, bench.vdd
    code_long = long_code()

    # the devices of the core that is simulated, schematic or extracted
    devices = core_devices([CIRCUITS / "tidlo.spice", netlist])
    nets = sorted({net for device in devices for net in device.terminals if net is not None})
    saves = list(TANK) + [vector(net) for net in nets if vector(net) not in TANK]

    # walk
    walk = Walk.first()
    for name in (STATE, STEP_SCRIPT, WALK_RAW):
        (folder / name).unlink(missing_ok=True)
    _save_state(folder, {"vdd": vdd, "plateaus": walk.to_json()})
    control = walk_control(walk, folder, saves, "tune.raw")
    text = deck("tidlo tune walk", walk.plateaus, vdd, header, netlist, control, cards=[kick_card()])
    result = simulate(folder, "tune", text, ["tune.raw"])

    state, walk, _ = _load_state(folder)
    if "error" in state:
        raise TuneError(state["error"])
    if not state.get("done"):
        raise TuneError(f"the walk stopped after {state.get('decisions', 0)} decisions without finishing")
    readings = plateau_readings(result, walk.plateaus)
    peak = stress_peak(result, devices, STRESS_START)
    figures = walk_figures(walk, readings, peak)
    print(f"tune: stress_v across {peak.device} {'-'.join(peak.nets)} at {peak.time * 1e9:.3f} ns, "
          f"{plateau_at(walk.plateaus, peak.time).where}", file=sys.stderr)

    # long run at one code
    if code_long is not None:
        steps = [(code_long, VCTRL_LOW), (code_long, VCTRL_HIGH)]
        long_plateaus = schedule(steps, FIRST_PLATEAU + LONG_PLATEAU, LONG_PLATEAU, LONG_WINDOW)
        title = f"tidlo tune long run at code {code_long}"
        control = ["save " + " ".join(TANK),
                   f"tran {MAX_STEP:.6g} {long_plateaus[-1].stop:.6g} 0 {MAX_STEP:.6g}",
                   "write tune_long.raw"]
        text = deck(title, long_plateaus, vdd, header, netlist, control, cards=[kick_card()])
        long_run = simulate(folder, "tune_long", text, ["tune_long.raw"])
        t, v = _tank(long_run)
        frequencies = by_setting(readings)
        if (code_long, VCTRL_LOW) not in frequencies or (code_long, VCTRL_HIGH) not in frequencies:
            raise TuneError(f"the walk did not take code {code_long} at both vctrl ends")
        errors = []
        for plateau in long_plateaus:
            try:
                freq = measure.frequency(t, v, plateau.measure_start, plateau.stop)
            except measure.MeasureError as error:
                raise TuneError(f"long run, vctrl {plateau.vctrl:g} V: {error}") from None
            figures["long_" + plateau.label[2:]] = freq / 1e9
            errors.append(abs(freq - frequencies[(code_long, plateau.vctrl)]))
        figures["long_error_mhz"] = max(errors) / 1e6

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--step"]:
        if len(argv) != 2:
            print("usage: python3 -m tidlo.tune --step FOLDER", file=sys.stderr)
            return 2
        step(argv[1])
        return 0
    try:
        figures = run()
    except (TuneError, spice.SpiceError, rawfile.RawFileError, measure.MeasureError, OSError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
