import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tidlo import measure, rawfile, spice, trim

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

T_ENABLE = 2e-9
STARTUP = 28e-9
PLATEAU = 6e-9
WINDOW = 3e-9
EDGE = 50e-12

# vctrl moves as a loop filter would; a 50 ps step couples through the varactor
# channel into its gate and overstates the gate-to-well stress
VCTRL_EDGE = 1e-9
MAX_STEP = 0.4e-12
VCTRL_LOW = 0.1
VCTRL_HIGH = 1.1

LONG_PLATEAU = 40e-9
LONG_WINDOW = 10e-9

HALF_CYCLES = 24
ENVELOPE_LIMIT = 0.01
HALVES_LIMIT = 2e6

# tidlo ports in order, as the bench connects them
BENCH_PINS = ("vdd", "0", "en", "iref", "vctrl", "b2", "b1", "b0", "outp", "outn")
GROUND = {"0", "gnd"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
BITS = ("b2", "b1", "b0")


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
    def label(self):
        side = "lo" if self.vctrl == VCTRL_LOW else "hi"
        return f"f_c{self.code}_{side}_ghz"

    @property
    def measure_start(self):
        return self.stop - self.window


def walk_steps(codes=range(8)):
    steps = []
    for position, code in enumerate(codes):
        levels = (VCTRL_LOW, VCTRL_HIGH) if position % 2 == 0 else (VCTRL_HIGH, VCTRL_LOW)
        steps += [(code, vctrl) for vctrl in levels]
    return steps


def schedule(steps, first_stop, plateau, window):
    # the first plateau holds from time zero and so takes in the start-up
    plateaus = []
    for index, (code, vctrl) in enumerate(steps):
        stop = first_stop + index * plateau
        start = stop - plateau if index else 0.0
        plateaus.append(Plateau(index, code, vctrl, start, stop, window))
    return plateaus


def bit_level(code, bit, vdd):
    weight = 2 ** (len(BITS) - 1 - BITS.index(bit))
    return vdd if code & weight else 0.0


def pwl_points(plateaus, vdd):
    levels = {bit: [bit_level(p.code, bit, vdd) for p in plateaus] for bit in BITS}
    levels["vctrl"] = [p.vctrl for p in plateaus]

    points = {}
    for source, values in levels.items():
        edge = VCTRL_EDGE if source == "vctrl" else EDGE
        track = [(0.0, values[0])]
        for previous, plateau, value in zip(values, plateaus[1:], values[1:]):
            if value != previous:
                track += [(plateau.start, previous), (plateau.start + edge, value)]
        points[source] = track
    return points


# core device list

@dataclass
class Cell:
    name: str
    ports: tuple
    instances: list


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    where: str


@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple


def _logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = re.split(r";|\s\$", raw)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((number, text))
    return lines


def _instance(tokens, where):
    name = tokens[0].lower()
    positional = []
    for position, token in enumerate(tokens[1:], 1):
        if "=" in token:
            params = tokens[position:]
            break
        positional.append(token.lower())
    else:
        params = []

    for param in params:
        key, sign, value = param.partition("=")
        if not (key and sign and value) or "=" in value:
            raise NetlistError(f"{where}: cannot parse parameter {param!r} of {name}")
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance {name} has no nodes or no model")

    model = positional[-1]
    nodes = tuple(positional[:-1])
    if name.startswith("xm") or model in MOS_MODELS:
        if model not in MOS_MODELS:
            raise NetlistError(f"{where}: device {name} has unknown MOS model {model!r}")
        if len(nodes) != 4:
            raise NetlistError(f"{where}: device {name} has {len(nodes)} terminals, expected d g s b")
    return Instance(name, nodes, model, where)


def read_cells(*paths):
    cells = {}
    for path in paths:
        cell = None
        for number, text in _logical_lines(path):
            where = f"{path}:{number}"
            tokens = text.split()
            keyword = tokens[0].lower()

            if keyword == ".subckt":
                if cell is not None:
                    raise NetlistError(f"{where}: .subckt inside {cell.name}")
                if len(tokens) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                ports = tuple(itertools.takewhile(lambda t: "=" not in t and t != "params:",
                                                  (t.lower() for t in tokens[2:])))
                cell = Cell(tokens[1].lower(), ports, [])
            elif keyword == ".ends":
                if cell is None:
                    raise NetlistError(f"{where}: .ends outside a subckt")
                cells[cell.name] = cell
                cell = None
            elif cell is None or keyword.startswith("."):
                continue
            elif keyword.startswith("x"):
                cell.instances.append(_instance(tokens, where))
            elif keyword.startswith(("m", "n")):
                raise NetlistError(f"{where}: bare MOS element {tokens[0]}, expected an X instance")
        if cell is not None:
            raise NetlistError(f"{path}: subckt {cell.name} has no .ends")
    return cells


def _net(node, prefix, nets):
    if node in nets:
        return nets[node]
    if node in GROUND:
        return None
    return f"{prefix}.{node}"


def _pins(cells, name, instance, prefix, nets):
    if name not in cells:
        raise NetlistError(f"{instance.where}: subckt {name} not found")
    cell = cells[name]
    if len(instance.nodes) != len(cell.ports):
        raise NetlistError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                           f"{name} has {len(cell.ports)} ports")
    return dict(zip(cell.ports, (_net(node, prefix, nets) for node in instance.nodes)))


def instance_nets(cells, parent, child, prefix, nets):
    if parent not in cells:
        raise NetlistError(f"subckt {parent} not found")
    found = [i for i in cells[parent].instances if i.model == child]
    if len(found) != 1:
        raise NetlistError(f"subckt {parent} holds {len(found)} instances of {child}, expected one")
    return f"{prefix}.{found[0].name}", _pins(cells, child, found[0], prefix, nets)


def mos_devices(cells, name, prefix, nets):
    if name not in cells:
        raise NetlistError(f"subckt {name} not found")
    devices = []
    for instance in cells[name].instances:
        if instance.model in MOS_MODELS:
            terminals = tuple(_net(node, prefix, nets) for node in instance.nodes)
            devices.append(Device(f"{prefix}.{instance.name}", terminals))
        elif instance.model in cells:
            child = _pins(cells, instance.model, instance, prefix, nets)
            devices += mos_devices(cells, instance.model, f"{prefix}.{instance.name}", child)
    return devices


def core_devices(paths=(CIRCUITS / "tidlo.spice", CIRCUITS / "tidlo_core.spice"),
                 top="tidlo", core="tidlo_core", pins=BENCH_PINS):
    cells = read_cells(*paths)
    if top not in cells:
        raise NetlistError(f"subckt {top} not found")
    ports = cells[top].ports
    if len(ports) != len(pins):
        raise NetlistError(f"{top} has {len(ports)} ports, the bench drives {len(pins)}")
    bench = {port: None if pin in GROUND else pin for port, pin in zip(ports, pins)}
    prefix, nets = instance_nets(cells, top, core, "xdut", bench)
    return mos_devices(cells, core, prefix, nets)


def vector(net):
    return f"v({net})"


def stress(run, devices, start):
    t = run["time"]
    after = t >= start
    if not np.any(after):
        raise TuneError(f"no data after {start} s for the stress check")

    cache = {}

    def value(net):
        if net is None:
            return 0.0
        if net not in cache:
            cache[net] = run[vector(net)][after]
        return cache[net]

    pairs = {frozenset(pair) for device in devices
             for pair in itertools.combinations(device.terminals, 2) if pair[0] != pair[1]}
    worst = 0.0
    for pair in pairs:
        first, second = tuple(pair)
        worst = max(worst, float(np.max(np.abs(value(first) - value(second)))))
    return worst


# plateau measurement

def _section(t, v, start, stop):
    low = max(np.searchsorted(t, start) - 1, 0)
    high = np.searchsorted(t, stop) + 1
    return t[low:high], v[low:high]


def check_plateau(t, v, plateau, min_cycles=HALF_CYCLES):
    start, stop = plateau.measure_start, plateau.stop
    middle = (start + stop) / 2
    t, v = _section(t, v, start, stop)
    where = f"plateau {plateau.index} (code {plateau.code}, vctrl {plateau.vctrl:g} V)"

    try:
        first = measure.frequency(t, v, start, middle, min_cycles)
        second = measure.frequency(t, v, middle, stop, min_cycles)
        freq = (first + second) / 2
        _, amplitudes = measure.envelope(t, v, 1 / freq, start, stop)
    except measure.MeasureError as error:
        raise PlateauError(f"{where}: {error}") from None

    problems = []
    spread = (amplitudes.max() - amplitudes.min()) / amplitudes.mean()
    if not spread <= ENVELOPE_LIMIT:
        problems.append(f"envelope varies {spread * 100:.2f} % (limit {ENVELOPE_LIMIT * 100:g} %)")
    if not abs(second - first) <= HALVES_LIMIT:
        problems.append(f"halves differ by {abs(second - first) / 1e6:.2f} MHz "
                        f"(limit {HALVES_LIMIT / 1e6:g} MHz)")
    if problems:
        raise PlateauError(f"{where} not settled: " + ", ".join(problems))
    return freq


def plateau_frequencies(run, plateaus):
    t = run["time"]
    v = run["v(xdut.tank_p)"] - run["v(xdut.tank_n)"]
    if t[-1] < plateaus[-1].stop * (1 - 1e-9):
        raise TuneError(f"run ends at {t[-1]:.4g} s, before the last plateau at {plateaus[-1].stop:.4g} s")

    frequencies, failures = {}, []
    for plateau in plateaus:
        try:
            frequencies[plateau] = check_plateau(t, v, plateau)
        except PlateauError as error:
            failures.append(str(error))
    if failures:
        raise PlateauError("; ".join(failures))
    return frequencies


# deck and run

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise TuneError(f"{name} is not set")
    return value


def _source(name, plus, minus, points):
    pairs = [f"{t:.6g} {v:.6g}" for t, v in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return f"{name} {plus} {minus} pwl(\n+ " + "\n+ ".join(rows) + " )"


def deck(title, plateaus, vdd, header, netlist, saves, raw):
    points = pwl_points(plateaus, vdd)
    enable = [(0.0, 0.0), (T_ENABLE, 0.0), (T_ENABLE + EDGE, vdd)]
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
        _source("ven", "enin", "0", enable),
        "ren enin en 1k",
    ]
    for bit in BITS:
        lines += [_source(f"v{bit}", f"{bit}in", "0", points[bit]), f"r{bit} {bit}in {bit} 1k"]
    lines += [
        _source("vvc", "vcin", "0", points["vctrl"]),
        "rvc vcin vctrl 100",
        "",
        f"xdut {' '.join(BENCH_PINS)} tidlo",
        "",
        "rlp vdd outp 50",
        "rln vdd outn 50",
        "cpp outp 0 50f",
        "cpn outn 0 50f",
        "",
        "inoise 0 xdut.tank_p dc 0 trrandom(2 10p 0 1.7u 0)",
        "",
        ".options method=gear reltol=1e-4",
        ".control",
        "save " + " ".join(saves),
        f"tran {MAX_STEP:.6g} {plateaus[-1].stop:.6g} 0 {MAX_STEP:.6g}",
        "rusage time",
        "set filetype=binary",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    spice.run(folder, name, text, [f"{name}.raw"])
    return rawfile.load(folder / f"{name}.raw")


def long_code():
    text = os.environ.get("TIDLO_TUNE_LONG", "").strip()
    if not text:
        return None
    if not re.fullmatch(r"[0-7]", text):
        raise TuneError(f"TIDLO_TUNE_LONG must be a bank code from 0 to 7, got {text!r}")
    return int(text)


def run():
    folder = Path(_environment("SIGNOFF_DIR")).resolve()
    header = Path(_environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(_environment("SIGNOFF_NETLIST")).resolve()
    try:
        vdd = float(_environment("SIGNOFF_VDD"))
    except ValueError:
        raise TuneError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    for path in (header, netlist):
        if not path.is_file():
            raise TuneError(f"{path} not found")
    code_long = long_code()

    devices = core_devices()
    tank = ["v(xdut.tank_p)", "v(xdut.tank_n)"]
    nets = sorted({net for device in devices for net in device.terminals if net is not None})
    saves = tank + [vector(net) for net in nets if vector(net) not in tank]

    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, _environment("PDK_ROOT"))

    # walk
    plateaus = schedule(walk_steps(), T_ENABLE + STARTUP, PLATEAU, WINDOW)
    text = deck("tidlo tune walk", plateaus, vdd, header, netlist, saves, "tune.raw")
    walk = simulate(folder, "tune", text)
    frequencies = plateau_frequencies(walk, plateaus)
    points = {}
    for plateau, freq in frequencies.items():
        points.setdefault(plateau.code, {})[plateau.vctrl] = freq
    try:
        code, margin = trim.choose_code({c: (f[VCTRL_LOW], f[VCTRL_HIGH]) for c, f in points.items()})
    except trim.TrimError as error:
        raise TuneError(f"trim: {error}") from None
    low, high = sorted(points[code].values())

    figures = {
        "band_margin_mhz": margin,
        "code": code,
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "stress_v": stress(walk, devices, T_ENABLE),
    }
    for plateau in sorted(frequencies, key=lambda p: (p.code, p.vctrl)):
        figures[plateau.label] = frequencies[plateau] / 1e9

    # long run at one code
    if code_long is not None:
        steps = [(code_long, VCTRL_LOW), (code_long, VCTRL_HIGH)]
        long_plateaus = schedule(steps, T_ENABLE + STARTUP + LONG_PLATEAU, LONG_PLATEAU, LONG_WINDOW)
        title = f"tidlo tune long run at code {code_long}"
        text = deck(title, long_plateaus, vdd, header, netlist, tank, "tune_long.raw")
        long_run = simulate(folder, "tune_long", text)
        t = long_run["time"]
        v = long_run["v(xdut.tank_p)"] - long_run["v(xdut.tank_n)"]
        errors = []
        for plateau in long_plateaus:
            try:
                freq = measure.frequency(t, v, plateau.measure_start, plateau.stop)
            except measure.MeasureError as error:
                raise TuneError(f"long run, vctrl {plateau.vctrl:g} V: {error}") from None
            figures["long_" + plateau.label[2:]] = freq / 1e9
            errors.append(abs(freq - points[code_long][plateau.vctrl]))
        figures["long_error_mhz"] = max(errors) / 1e6
    return figures


def main():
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
