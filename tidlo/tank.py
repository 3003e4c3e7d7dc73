import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tidlo import rawfile, spice

CODES = range(8)
RFMODES = (1, 0)
VCTRL = 0.6
F_REFERENCE = 24.125e9

# a 0.5 A source into each side is a floating 0.5 A source across the tank
DRIVE = 0.5
SWEEP = (16e9, 40e9, 2401)

TANK_NODES = ("tank_p", "tank_n")
GROUND_NET = "ac_ground"


class TankError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: list

    def line(self):
        return " ".join([self.name, *self.nodes, self.model, *self.params])


@dataclass
class Resonance:
    freq: float
    resistance: float
    q_bandwidth: float
    q_phase: float


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise TankError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    blocks = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise TankError(f"nested .subckt in {current}")
            fields = line.split()
            if len(fields) < 2:
                raise TankError(f"unnamed .subckt: {line!r}")
            current = fields[1].lower()
            blocks[current] = [line]
        elif word == ".ends":
            if current is None:
                raise TankError(f".ends outside a subcircuit: {line!r}")
            current = None
        elif current is not None:
            blocks[current].append(line)
    if current is not None:
        raise TankError(f"subcircuit {current} has no .ends")
    return blocks


def parse_instance(line):
    fields = re.sub(r"\s*=\s*", "=", line).split()
    positional = []
    for field in fields[1:]:
        if "=" in field:
            break
        positional.append(field)
    if len(positional) < 2:
        raise TankError(f"cannot read instance line {line!r}")
    params = fields[1 + len(positional):]
    return Instance(fields[0], positional[:-1], positional[-1], params)


def instances(block):
    return [parse_instance(line) for line in block[1:] if line[0].lower() in "xm"]


def rename_header(header, name):
    fields = header.split()
    return " ".join([fields[0], name, *fields[2:]])


def _reachable(name, blocks):
    found = [name]
    for item in found:
        for instance in instances(blocks[item]):
            model = instance.model.lower()
            if model in blocks and model not in found:
                found.append(model)
    return found


def _cross_pair(core):
    transistors = [i for i in core if len(i.nodes) == 4]
    first = [i for i in transistors if [n.lower() for n in i.nodes[:2]] == ["tank_p", "tank_n"]]
    second = [i for i in transistors if [n.lower() for n in i.nodes[:2]] == ["tank_n", "tank_p"]]
    if not first or not second:
        raise TankError("tidlo_core: no cross-coupled pair with drain and gate on tank_p and tank_n")
    if len(first) > 1 or len(second) > 1:
        names = ", ".join(i.name for i in first + second)
        raise TankError(f"tidlo_core: more than one cross-coupled pair ({names})")
    return first[0], second[0]


def tank_core(text, rfmode):
    blocks = subcircuits(text)
    if "tidlo_core" not in blocks:
        raise TankError("no subcircuit tidlo_core")
    suffix = f"_tankq{rfmode}"
    names = _reachable("tidlo_core", blocks)
    pair = _cross_pair(instances(blocks["tidlo_core"]))

    output = []
    for name in names:
        block = blocks[name]
        lines = [rename_header(block[0], name + suffix)]
        for line in block[1:]:
            if line[0].lower() not in "xm":
                lines.append(line)
                continue
            device = parse_instance(line)
            if device.model.lower() in names:
                device.model = device.model.lower() + suffix
            if name == "tidlo_core" and device.name in (pair[0].name, pair[1].name):
                gate = device.nodes[1]

                # the pair keeps its drain on the tank, and a copy keeps its gate there
                device.nodes[1] = GROUND_NET
                copy = Instance(device.name + "_gate", [GROUND_NET, gate, *device.nodes[2:]],
                                device.model, list(device.params))
                lines += [device.line(), copy.line()]
                continue
            lines.append(device.line())
        if name == "tidlo_core":
            lines.append(f"V{GROUND_NET} {GROUND_NET} {pair[0].nodes[3]} dc {{vdd}}")
        lines.append(f".ends {name + suffix}")
        output.append(lines)

    text = "\n\n".join("\n".join(lines) for lines in output) + "\n"
    if rfmode == 0:
        text, count = re.subn(r"\brfmode\s*=\s*1\b", "rfmode=0", text, flags=re.IGNORECASE)
        if count == 0:
            raise TankError("tidlo_core: no device with rfmode=1 to switch to rfmode=0")
    return text


def tank_top(text, rfmode):
    blocks = subcircuits(text)
    if "tidlo" not in blocks:
        raise TankError("no subcircuit tidlo")
    block = blocks["tidlo"]
    lines = [rename_header(block[0], f"tidlo_tankq{rfmode}")]
    cores = 0
    for line in block[1:]:
        if line[0].lower() == "x":
            device = parse_instance(line)
            if device.model.lower() == "tidlo_core":
                device.model = f"tidlo_core_tankq{rfmode}"
                cores += 1
            line = device.line()
        lines.append(line)
    if cores != 1:
        raise TankError(f"tidlo: {cores} instances of tidlo_core, expected one")
    lines.append(f".ends tidlo_tankq{rfmode}")
    return "\n".join(lines) + "\n"


def tank_alone(text):
    blocks = subcircuits(text)
    if "tidlo" not in blocks:
        raise TankError("no subcircuit tidlo")
    devices = instances(blocks["tidlo"])
    coils = [i for i in devices if i.model.lower() == "tidlo_ltank"]
    if len(coils) != 1 or len(coils[0].nodes) != 3:
        raise TankError("tidlo: expected one three-terminal tidlo_ltank")
    coil = coils[0]

    # each coil end reaches its tank pin directly or through one feed wire
    keep = [coil]
    for pin, end in zip(TANK_NODES, coil.nodes[:2]):
        if end.lower() == pin:
            continue
        feeds = [i for i in devices if sorted(n.lower() for n in i.nodes) == sorted([pin, end.lower()])]
        if len(feeds) != 1:
            raise TankError(f"tidlo: no single feed from {pin} to the tank inductor end {end}")
        keep.append(feeds[0])

    lines = [f".subckt tidlo_tank_alone tank_p tank_n {coil.nodes[2]}"]
    lines += [device.line() for device in keep]
    lines.append(".ends tidlo_tank_alone")
    return "\n".join(lines) + "\n"


def _edge(freq, magnitude, start, step, level):
    index = start
    while 0 <= index + step < len(freq):
        following = index + step
        if magnitude[following] < level:
            fraction = (magnitude[index] - level) / (magnitude[index] - magnitude[following])
            return freq[index] + fraction * (freq[following] - freq[index])
        index = following
    side = "lower" if step < 0 else "upper"
    raise TankError(f"{side} -3 dB edge outside the sweep {freq[0] / 1e9:.6g} to {freq[-1] / 1e9:.6g} GHz")


def resonance(freq, z):
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.ndim != 1 or freq.shape != z.shape:
        raise TankError(f"frequency and impedance differ in shape: {freq.shape} and {z.shape}")
    if freq.size < 3:
        raise TankError(f"need at least 3 frequency points, got {freq.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))):
        raise TankError("non-finite frequency or impedance")
    if np.any(np.diff(freq) <= 0):
        raise TankError("frequency is not increasing")

    # a parallel resonance turns the phase from inductive to capacitive
    phase = np.angle(z)
    crossing = np.nonzero((z.imag[:-1] > 0) & (z.imag[1:] <= 0) & (z.real[:-1] > 0) & (z.real[1:] > 0))[0]
    if crossing.size == 0:
        raise TankError("no parallel resonance in the sweep")
    index = crossing[np.argmax(np.abs(z[crossing]))]

    fraction = phase[index] / (phase[index] - phase[index + 1])
    f_r = freq[index] + fraction * (freq[index + 1] - freq[index])
    resistance = abs(z[index] + fraction * (z[index + 1] - z[index]))

    magnitude = np.abs(z)
    level = resistance / math.sqrt(2)
    low = _edge(freq, magnitude, index, -1, level)
    high = _edge(freq, magnitude, index + 1, 1, level)

    slope = np.interp(f_r, freq, np.gradient(np.unwrap(phase), freq))
    return Resonance(f_r, resistance, f_r / (high - low), f_r / 2 * abs(slope))


def fail(message):
    print(f"tank: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
        value = os.environ.get(key)
        if not value:
            raise TankError(f"{key} is not set")
        values[key] = value
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise TankError(f"{key} file {values[key]} is missing")
    return values


def defines(path, name, depth=0):
    path = Path(path)
    if depth > 8:
        raise TankError(f"{path}: includes nested too deep")
    if not path.is_file():
        raise TankError(f"{path}: no such file")
    for line in logical_lines(path.read_text()):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            return True
        if word in (".include", ".inc") and len(fields) > 1:
            included = Path(fields[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            if defines(included, name, depth + 1):
                return True
    return False


def includes(env, root):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if not defines(env["SIGNOFF_NETLIST"], "tidlo_bias"):
        lines.append(f".include {root / 'circuits' / 'tidlo_bias.spice'}")
    lines += [f".include {root / 'circuits' / 'inductors.spice'}",
              f".include {root / 'circuits' / 'tidlo.spice'}"]
    return "\n".join(lines) + "\n"


def sweep_command():
    start, stop, points = SWEEP
    return f"ac lin {points} {start:g} {stop:g}"


def drive(node_p, node_n):
    return (f"idrivep 0 {node_p} dc 0 ac {DRIVE}\n"
            f"idriven 0 {node_n} dc 0 ac {DRIVE} 180\n")


def core_deck(env, root, rfmode):
    core = tank_core((root / "circuits" / "tidlo_core.spice").read_text(), rfmode)
    top = tank_top((root / "circuits" / "tidlo.spice").read_text(), rfmode)

    # no plot outlives its code, so a failed sweep cannot write the previous one
    control = ["set filetype=binary", "save v(xdut.tank_p) v(xdut.tank_n)"]
    for code in CODES:
        bits = [(code >> k) & 1 for k in (2, 1, 0)]
        control.append("destroy all")
        control += [f"alterparam bit{k}={bit}" for k, bit in zip((2, 1, 0), bits)]
        control += ["reset", sweep_command(),
                    f"write {raw_name(rfmode, code)} v(xdut.tank_p) v(xdut.tank_n)"]

    commands = "\n".join(control)
    return f"""tidlo loaded tank, rfmode {rfmode}
{includes(env, root)}
{core}
{top}
.param bit2=0 bit1=0 bit0=0

* supply, reference and enable
vdd vdd 0 {{vdd}}
vrefsup refsup 0 {{vdd}}
iref refsup iref 250u
rref refsup iref 100k
ven enin 0 {{vdd}}
ren enin en 1k

* bank code and vctrl
vb2 b2in 0 {{vdd*bit2}}
vb1 b1in 0 {{vdd*bit1}}
vb0 b0in 0 {{vdd*bit0}}
rb2 b2in b2 1k
rb1 b1in b1 1k
rb0 b0in b0 1k
vvc vcin 0 {VCTRL}
rvc vcin vctrl 100

xdut vdd 0 en iref vctrl b2 b1 b0 outp outn tidlo_tankq{rfmode}

* loads: 50 ohm pull-ups and pads
rlp vdd outp 50
rln vdd outn 50
cpp outp 0 50f
cpn outn 0 50f

* differential drive
{drive("xdut.tank_p", "xdut.tank_n")}
.options reltol=1e-4
.control
{commands}
.endc
.end
"""


def alone_deck(env, root, capacitance, raw):
    alone = tank_alone((root / "circuits" / "tidlo.spice").read_text())
    if capacitance is None:
        analysis, capacitor = f"ac lin 1 {F_REFERENCE:g} {F_REFERENCE:g}", ""
    else:
        analysis, capacitor = sweep_command(), f"cres tank_p tank_n {capacitance:.9e}\n"
    return f"""tidlo tank inductor alone
.include {env['SIGNOFF_HEADER']}
.include {root / 'circuits' / 'inductors.spice'}
{alone}
xtank tank_p tank_n 0 tidlo_tank_alone
{capacitor}{drive("tank_p", "tank_n")}
.options reltol=1e-4
.control
set filetype=binary
save v(tank_p) v(tank_n)
{analysis}
write {raw} v(tank_p) v(tank_n)
.endc
.end
"""


def raw_name(rfmode, code):
    return f"tank_rf{rfmode}_c{code}.raw"


def impedance(path, node_p, node_n):
    plot = rawfile.load(path)
    if "frequency" not in plot:
        raise TankError(f"{path}: not an AC plot")
    freq = np.real(plot["frequency"])
    z = (plot[node_p] - plot[node_n]) / DRIVE
    return freq, z


def figures(folder, env, root):
    out = {}
    for rfmode in RFMODES:
        raws = [raw_name(rfmode, code) for code in CODES]
        spice.run(folder, f"tank_rf{rfmode}", core_deck(env, root, rfmode), raws)
        for code in CODES:
            freq, z = impedance(folder / raw_name(rfmode, code), "v(xdut.tank_p)", "v(xdut.tank_n)")
            try:
                peak = resonance(freq, z)
            except TankError as error:
                raise TankError(f"rfmode {rfmode} code {code}: {error}") from None
            out[f"fr_rf{rfmode}_c{code}_ghz"] = peak.freq / 1e9
            out[f"rp_rf{rfmode}_c{code}_ohm"] = peak.resistance
            out[f"q_rf{rfmode}_c{code}"] = peak.q_bandwidth
            out[f"qphase_rf{rfmode}_c{code}"] = peak.q_phase

    for rfmode in RFMODES:
        out[f"q_min_rf{rfmode}"] = min(out[f"q_rf{rfmode}_c{code}"] for code in CODES)

    # an ideal capacitor that cancels the coil's susceptance at the reference frequency
    spice.run(folder, "tank_coil", alone_deck(env, root, None, "tank_coil.raw"), ["tank_coil.raw"])
    freq, z = impedance(folder / "tank_coil.raw", "v(tank_p)", "v(tank_n)")
    susceptance = (1 / z[0]).imag
    if not susceptance < 0:
        raise TankError(f"tank inductor is not inductive at {F_REFERENCE / 1e9:g} GHz")
    capacitance = -susceptance / (2 * math.pi * F_REFERENCE)

    spice.run(folder, "tank_alone", alone_deck(env, root, capacitance, "tank_alone.raw"), ["tank_alone.raw"])
    freq, z = impedance(folder / "tank_alone.raw", "v(tank_p)", "v(tank_n)")
    try:
        peak = resonance(freq, z)
    except TankError as error:
        raise TankError(f"tank inductor alone: {error}") from None
    out["fr_inductor_ghz"] = peak.freq / 1e9
    out["rp_inductor_ohm"] = peak.resistance
    out["q_inductor"] = peak.q_bandwidth
    out["qphase_inductor"] = peak.q_phase
    return out


def main():
    root = Path.cwd().resolve()
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder, env["PDK_ROOT"])
        values = figures(folder, env, root)
    except (TankError, spice.SpiceError, rawfile.RawFileError, OSError) as error:
        fail(error)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
