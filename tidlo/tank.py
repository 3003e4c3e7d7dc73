import math
import os
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tidlo import netlist, rawfile, spice
from tidlo.netlist import Element, NetlistError

CODES = range(8)
VCTRLS = (0.1, 0.6, 1.1)
RFMODES = (1, 0)
F_REFERENCE = 24.125e9

# a 0.5 A source into each side is a floating 0.5 A source across the tank
DRIVE = 0.5
SWEEP = (16e9, 40e9, 481)

TOP = "tidlo"
CORE = "tidlo_core"
TANK_PORTS = ("tank_p", "tank_n")
BENCH_PINS = {"vdd": "vdd", "vss": "0", "en": "en", "iref": "iref", "vctrl": "vctrl",
              "b2": "b2", "b1": "b1", "b0": "b0", "outp": "outp", "outn": "outn"}
SUPPLIES = {"vdd", "0", "gnd"}
GROUND_NET = "ac_ground"

CAP_MODELS = {"cap_cmim", "cap_rfcmim"}
RES_MODELS = {"rppd", "rhigh", "rsil"}

# element groups, in the order printed
GROUPS = ("inductor", "pair_drain", "pair_gate", "varactor", "bank", "buffer", "fixed",
          "bias_varactor", "bias_bank", "bias_buffer", "wiring", "other")


class TankError(ValueError):
    pass


@dataclass
class Resonance:
    freq: float
    resistance: float
    q_bandwidth: float
    q_phase: float


@dataclass(frozen=True)
class Setting:
    rfmode: int
    code: int
    vctrl: float

    @property
    def tag(self):
        return f"c{self.code}_v{self.vctrl:.1f}".replace(".", "p")

    @property
    def bits(self):
        return {f"bit{k}": (self.code >> k) & 1 for k in (2, 1, 0)}


# flat tank netlist

def top_netlist(netlist_path, root):
    paths = [Path(netlist_path)]
    core = netlist.read_files(netlist_path)
    if CORE not in core.subckts:
        raise TankError(f"{netlist_path}: no subckt {CORE}")
    if "tidlo_bias" not in core.subckts:
        paths.append(root / "circuits" / "tidlo_bias.spice")
    paths.append(root / "circuits" / "tidlo.spice")
    return netlist.read_files(*paths)


def leaves(cells, pins=BENCH_PINS):
    top = cells.cell(TOP)
    if set(top.ports) != set(pins):
        raise TankError(f"subckt {TOP} has ports {' '.join(top.ports)}, the bench drives "
                        f"{' '.join(pins)}")
    cores = top.instances_of(CORE)
    if len(cores) != 1:
        raise TankError(f"subckt {TOP} holds {len(cores)} instances of {CORE}, expected one")
    core = cores[0]
    ports = cells.cell(CORE).ports
    if len(core.nodes) != len(ports):
        raise TankError(f"{core.where}: {core.name} has {len(core.nodes)} nodes for {len(ports)} ports")
    wiring = dict(zip(ports, core.nodes))
    for port in TANK_PORTS:
        if port not in wiring:
            raise TankError(f"subckt {CORE} has no port {port}")

    # top nets keep their names, inner core nets become xcore_NET
    found = netlist.flatten(cells, TOP, pins)
    tank = tuple(pins.get(wiring[port], wiring[port]) for port in TANK_PORTS)
    return found, core.name.lower(), tank


def _is_mos(element):
    return element.kind == "x" and element.model in netlist.MOS_MODELS


def _is_wiring(element, in_core):
    if element.kind == "c":
        return True
    return in_core and element.kind == "r" and element.model not in RES_MODELS


def classify(found, core, tank):
    """Group name of each leaf, by what it connects to, so that a core written
    by hand and one extracted finger by finger are read alike."""
    tank = set(tank)
    groups = [None] * len(found)
    elements = [leaf.element for leaf in found]
    in_core = [bool(leaf.path) and leaf.path[0] == core for leaf in found]

    # wiring, inductor with feeds
    for index, element in enumerate(elements):
        if _is_wiring(element, in_core[index]):
            groups[index] = "wiring"
    reached, nets = set(), set(tank)
    changed = True
    while changed:
        changed = False
        for index, element in enumerate(elements):
            if in_core[index] or groups[index] or index in reached:
                continue
            if nets & set(element.nodes):
                reached.add(index)
                nets |= set(element.nodes) - SUPPLIES - set(BENCH_PINS.values())
                changed = True
    for index in reached:
        groups[index] = "inductor"

    # pair
    for index, element in enumerate(elements):
        if in_core[index] and _is_mos(element) and element.nodes[1] in tank \
                and (element.nodes[0] in tank or element.nodes[2] in tank):
            groups[index] = "pair"

    # devices behind a capacitor from the tank
    behind = {}
    for index, element in enumerate(elements):
        if not in_core[index] or groups[index] or element.model not in CAP_MODELS:
            continue
        ends = element.nodes[:2]
        if all(end in tank for end in ends):
            groups[index] = "fixed"
            continue
        if not any(end in tank for end in ends):
            continue
        inner = ends[1] if ends[0] in tank else ends[0]
        mos = [e for i, e in enumerate(elements) if in_core[i] and _is_mos(e) and inner in e.nodes[:3]]
        if any(e.nodes[1] == inner and e.model in netlist.PMOS_MODELS for e in mos):
            behind[inner] = "varactor"
        elif any(e.nodes[1] == inner for e in mos):
            behind[inner] = "buffer"
        elif any(inner in (e.nodes[0], e.nodes[2]) for e in mos):
            behind[inner] = "bank"
        else:
            continue
        groups[index] = behind[inner]

    for index, element in enumerate(elements):
        if not in_core[index] or groups[index] or not _is_mos(element):
            continue
        if behind.get(element.nodes[1]) in ("varactor", "buffer"):
            groups[index] = behind[element.nodes[1]]
        elif "bank" in (behind.get(element.nodes[0]), behind.get(element.nodes[2])):
            groups[index] = "bank"
            behind.setdefault(element.nodes[1], "bank_gate")

    # A neutralizing cap from a buffer's gate to a buffer's drain returns output power to the
    # gate. It joins the buffer, so that the drains stay inside the group and are not sensed.
    drains = {node for index, element in enumerate(elements)
              if groups[index] == "buffer" and _is_mos(element)
              for node in (element.nodes[0], element.nodes[2])} - SUPPLIES
    for index, element in enumerate(elements):
        if not in_core[index] or groups[index] or element.model not in CAP_MODELS:
            continue
        ends = set(element.nodes[:2])
        if ends & drains and any(behind.get(node) == "buffer" for node in ends):
            groups[index] = "buffer"

    # bias resistors
    for index, element in enumerate(elements):
        if not in_core[index] or groups[index] or element.model not in RES_MODELS:
            continue
        owners = {behind.get(node) for node in element.nodes[:2]} - {None}
        if owners:
            owner = "bank" if owners & {"bank", "bank_gate"} else sorted(owners)[0]
            groups[index] = f"bias_{owner}"

    groups = [group or "other" for group in groups]

    # Wiring capacitance into a net that only one group touches delivers power there unsensed
    # (into a buffer's drain, say, and on to the bench's load), so it joins that group.
    owners = defaultdict(set)
    for index, element in enumerate(elements):
        if groups[index] != "wiring":
            for node in element.nodes:
                owners[node].add(groups[index])
    for index, element in enumerate(elements):
        if groups[index] != "wiring" or not in_core[index]:
            continue
        for node in element.nodes[:2]:
            if len(owners[node]) == 1 and node not in tank | SUPPLIES:
                groups[index] = next(iter(owners[node]))
                break
    return groups


def split_pair(copy, tank, copies, extra, net_of=None):
    """The pair device with its gate moved to the AC ground, and a copy that
    keeps the gate with its drain on that ground; copies and extra gather the
    source followers. net_of names the net of a node, for pieces of a net."""
    net_of = net_of or (lambda node: node)

    # the pair keeps its drain on the tank, and a copy keeps its gate there
    drain = 0 if net_of(copy.nodes[0]) in tank else 2
    source = 2 - drain
    gate = copy.nodes[1]
    twin = Element(copy.name + "_gate", list(copy.nodes), copy.model, dict(copy.params), copy.rest,
                   copy.where)
    copy.nodes[1] = GROUND_NET
    twin.nodes[drain] = GROUND_NET
    twin.nodes[1] = gate

    # the copy's source follows the pair's source, so the tail still feeds only the pair
    net = copy.nodes[source]
    if net not in copies:
        copies[net] = f"{net}_copy"
        extra.append(f"E{net}_copy {net}_copy 0 {net} 0 1")
    twin.nodes[source] = copies[net]
    return [copy, twin]


def rewrite(found, groups, tank, rfmode):
    """Deck lines of the flat circuit with the pair's gain removed and a
    zero-volt source on each terminal through which power can leave a group."""
    tank = set(tank)
    elements = []
    labels = []
    extra = []
    copies = {}
    for leaf, group in zip(found, groups):
        element = leaf.element
        copy = Element(netlist.flat_name(leaf), list(element.nodes), element.model,
                       dict(element.params), element.rest, element.where)
        if rfmode == 0 and copy.params.get("rfmode") == "1":
            copy.params["rfmode"] = "0"
        if group != "pair":
            elements.append(copy)
            labels.append(group)
            continue

        elements += split_pair(copy, tank, copies, extra)
        labels += ["pair_drain", "pair_gate"]

    if not copies:
        raise TankError(f"{CORE}: no cross-coupled pair with gate on one tank node and drain on the other")
    if rfmode == 0 and not any(e.params.get("rfmode") == "0" for e in elements):
        raise TankError(f"{CORE}: no device with rfmode=1 to switch to rfmode=0")
    extra.append(f"V{GROUND_NET} {GROUND_NET} 0 dc {{vdd}}")

    # boundary nets touch more than one group; wiring capacitance takes no power
    owners = defaultdict(set)
    for element, label in zip(elements, labels):
        if label != "wiring":
            for node in element.nodes:
                owners[node].add(label)
    boundary = {net for net, touching in owners.items() if len(touching) > 1 or net in tank}
    boundary -= SUPPLIES

    senses = []
    for element, label in zip(elements, labels):
        if label == "wiring" and element.kind == "c":
            continue
        for position, node in enumerate(element.nodes):
            if node in boundary or (label == "wiring" and node not in SUPPLIES):
                name = f"vsn{len(senses)}"
                extra.append(f"{name} {node} sn{len(senses)} 0")
                element.nodes[position] = f"sn{len(senses)}"
                senses.append((name, node, label))

    lines = [element.line() for element in elements] + extra
    return lines, senses


# resonance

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


def conductances(point, senses):
    """Differential conductance of each group at the point: twice the real
    power that flows into it over the squared differential voltage."""
    vd = point["v(tank_p)"][0] - point["v(tank_n)"][0]
    power = defaultdict(float)
    for name, node, label in senses:
        voltage = point[f"v({node})"][0]
        current = point[f"i({name})"][0]
        power[label] += 0.5 * (voltage * np.conj(current)).real
    values = {group: 2 * power[group] / abs(vd) ** 2 for group in GROUPS}
    values["total"] = (DRIVE / vd).real
    return values


# decks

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


def includes(env, root):
    lines = [f'.include "{env["SIGNOFF_HEADER"]}"']
    inductors = (root / "circuits" / "inductors.spice").resolve()
    header = netlist.read_files(env["SIGNOFF_HEADER"], follow=False)
    if not any(Path(path).resolve() == inductors for path in header.includes):
        lines.append(f'.include "{inductors}"')
    return "\n".join(lines)


def sweep_command():
    start, stop, points = SWEEP
    return f"ac lin {points} {start:g} {stop:g}"


def drive(node_p, node_n):
    return (f"idrivep 0 {node_p} dc 0 ac {DRIVE}\n"
            f"idriven 0 {node_n} dc 0 ac {DRIVE} 180\n")


def raw_names(setting):
    stem = f"tank_rf{setting.rfmode}_{setting.tag}"
    return f"{stem}_sweep.raw", f"{stem}_point.raw"


def save_lines(vectors, width=12):
    return [f"save {' '.join(vectors[i:i + width])}" for i in range(0, len(vectors), width)]


def core_deck(lines, senses, settings, header):
    rfmode = settings[0].rfmode
    points = ["v(tank_p)", "v(tank_n)"]
    points += sorted({f"v({node})" for _, node, _ in senses} - set(points))
    points += [f"i({name})" for name, _, _ in senses]

    # no plot outlives its setting, so a failed sweep cannot write the previous one
    control = ["set filetype=binary"]
    for setting in settings:
        sweep, point = raw_names(setting)
        control.append("destroy all")
        control += [f"alterparam {key}={value}" for key, value in setting.bits.items()]
        control += [f"alterparam vctrl_v={setting.vctrl}", "reset",
                    "save v(tank_p) v(tank_n)", sweep_command(), f"write {sweep} v(tank_p) v(tank_n)",
                    "destroy all", "delete all", *save_lines(points),
                    f"ac lin 1 {F_REFERENCE:g} {F_REFERENCE:g}", f"write {point}"]
    body = "\n".join(lines)
    commands = "\n".join(control)
    return f"""tidlo loaded tank, rfmode {rfmode}
{header}
.param bit2=0 bit1=0 bit0=0 vctrl_v=0.6

* circuit, flat, with sensing sources
{body}

{bench_sources()}
.options reltol=1e-4
.control
{commands}
.endc
.end
"""


def bench_sources():
    return f"""* supply, reference and enable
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
vvc vcin 0 {{vctrl_v}}
rvc vcin vctrl 100

* loads: 50 ohm pull-ups and pads
rlp vdd outp 50
rln vdd outn 50
cpp outp 0 50f
cpn outn 0 50f

* differential drive
{drive("tank_p", "tank_n")}"""


def tank_alone(found, groups):
    coil = [leaf.element for leaf, group in zip(found, groups) if group == "inductor"]
    if not coil:
        raise TankError(f"subckt {TOP}: nothing reaches the tank nets outside the core")
    ground = {"vdd": "0"}
    lines = []
    for element in coil:
        copy = Element(element.name, [ground.get(n, n) for n in element.nodes], element.model,
                       dict(element.params), element.rest)
        lines.append(copy.line())
    return "\n".join(lines)


def alone_deck(coil, header, capacitance, raw):
    if capacitance is None:
        analysis, capacitor = f"ac lin 1 {F_REFERENCE:g} {F_REFERENCE:g}", ""
    else:
        analysis, capacitor = sweep_command(), f"cres tank_p tank_n {capacitance:.9e}\n"
    return f"""tidlo tank inductor alone
{header}
{coil}
{capacitor}{drive("tank_p", "tank_n")}
.control
set filetype=binary
save v(tank_p) v(tank_n)
{analysis}
write {raw} v(tank_p) v(tank_n)
.endc
.end
"""


def impedance(path):
    plot = rawfile.load(path)
    if "frequency" not in plot:
        raise TankError(f"{path}: not an AC plot")
    freq = np.real(plot["frequency"])
    z = (plot["v(tank_p)"] - plot["v(tank_n)"]) / DRIVE
    return freq, z


def run_settings(folder, lines, senses, settings, header):
    rfmode = settings[0].rfmode
    raws = [name for setting in settings for name in raw_names(setting)]
    spice.run(folder, f"tank_rf{rfmode}", core_deck(lines, senses, settings, header), raws)
    results = {}
    for setting in settings:
        sweep, point = raw_names(setting)
        freq, z = impedance(folder / sweep)
        try:
            peak = resonance(freq, z)
        except TankError as error:
            raise TankError(f"rfmode {rfmode} code {setting.code} vctrl {setting.vctrl:g} V: {error}") from None
        results[setting] = (peak, conductances(rawfile.load(folder / point), senses))
    return results


def summary(results, inductance):
    """Figures from the rfmode=1 settings: loaded Q, and each group's largest
    conductance over the settings, varactors at each vctrl."""
    out = {}
    worst = min(results, key=lambda s: results[s][0].q_bandwidth)
    out["q_loaded_min"] = results[worst][0].q_bandwidth
    out["q_loaded_min_code"] = worst.code
    out["q_loaded_min_vctrl"] = worst.vctrl
    out["q_loaded_max"] = max(peak.q_bandwidth for peak, _ in results.values())
    out["fr_min_ghz"] = min(peak.freq for peak, _ in results.values()) / 1e9
    out["fr_max_ghz"] = max(peak.freq for peak, _ in results.values()) / 1e9

    def largest(group, settings=results):
        return max(results[s][1][group] for s in settings) * 1e3

    def share(group):
        return results[worst][1][group] * 1e3

    out["g_inductor_ms"] = largest("inductor")
    out["g_pair_ms"] = max((g["pair_drain"] + g["pair_gate"]) for _, g in results.values()) * 1e3
    out["g_pair_drain_ms"] = largest("pair_drain")
    out["g_pair_gate_ms"] = largest("pair_gate")
    for vctrl in VCTRLS:
        chosen = [s for s in results if s.vctrl == vctrl]
        out[f"g_varactor_v{vctrl:.1f}_ms".replace(".", "p")] = largest("varactor", chosen)
    bank = max(results, key=lambda s: results[s][1]["bank"])
    out["g_bank_ms"] = results[bank][1]["bank"] * 1e3
    out["bank_worst_code"] = bank.code
    out["g_buffer_ms"] = largest("buffer")
    out["g_fixed_ms"] = largest("fixed")
    out["g_bias_varactor_ms"] = largest("bias_varactor")
    out["g_bias_bank_ms"] = largest("bias_bank")
    out["g_bias_buffer_ms"] = largest("bias_buffer")
    out["g_wiring_ms"] = largest("wiring")
    # what remains is round-off, so it is printed to 1 nS
    out["g_other_ms"] = round(max(abs(g["other"]) for _, g in results.values()) * 1e3, 6) + 0.0

    # budget sum: each group at its own worst setting
    parts = ["g_inductor_ms", "g_pair_ms", "g_bank_ms", "g_buffer_ms", "g_fixed_ms", "g_bias_varactor_ms",
             "g_bias_bank_ms", "g_bias_buffer_ms", "g_wiring_ms"]
    varactor = max(out[f"g_varactor_v{v:.1f}_ms".replace(".", "p")] for v in VCTRLS)
    out["g_sum_worst_ms"] = sum(out[name] for name in parts) + varactor
    omega_l = 2 * math.pi * F_REFERENCE * inductance
    out["q_sum_worst"] = 1 / (omega_l * out["g_sum_worst_ms"] * 1e-3)

    # the setting of least Q, whole and by group
    out["g_qmin_ms"] = share("total")
    for tag in ("pair_drain", "pair_gate", "varactor", "bank", "buffer"):
        out[f"g_{tag}_qmin_ms"] = share(tag)

    for setting in sorted(results, key=lambda s: (s.vctrl, s.code)):
        peak = results[setting][0]
        out[f"q_loaded_{setting.tag}"] = peak.q_bandwidth
        out[f"fr_{setting.tag}_ghz"] = peak.freq / 1e9
    return out


def check_balance(results, limit=0.01):
    for setting, (_, values) in results.items():
        parts = sum(values[group] for group in GROUPS)
        if not abs(parts - values["total"]) <= limit * abs(values["total"]):
            raise TankError(f"rfmode {setting.rfmode} {setting.tag}: element conductances sum to "
                            f"{parts * 1e3:.4g} mS against {values['total'] * 1e3:.4g} mS at the drive")


def figures(folder, env, root):
    header = includes(env, root)
    cells = top_netlist(env["SIGNOFF_NETLIST"], root)
    found, core, tank = leaves(cells)
    if tank != ("tank_p", "tank_n"):
        raise TankError(f"the core's tank pins reach nets {' '.join(tank)} in {TOP}, expected tank_p tank_n")
    groups = classify(found, core, tank)
    for needed in ("pair", "varactor", "bank", "buffer", "inductor"):
        if needed not in groups:
            raise TankError(f"no {needed} found on the tank nets")

    out = {}
    results = {}
    for rfmode in RFMODES:
        lines, senses = rewrite(found, groups, tank, rfmode)
        settings = [Setting(rfmode, code, vctrl) for vctrl in VCTRLS for code in CODES]
        if rfmode == 0:
            settings = [s for s in settings if s.vctrl == 0.6]
        results[rfmode] = run_settings(folder, lines, senses, settings, header)
        check_balance(results[rfmode])

    # an ideal capacitor that cancels the coil's susceptance at the reference frequency
    coil = tank_alone(found, groups)
    spice.run(folder, "tank_coil", alone_deck(coil, header, None, "tank_coil.raw"), ["tank_coil.raw"])
    freq, z = impedance(folder / "tank_coil.raw")
    susceptance = (1 / z[0]).imag
    if not susceptance < 0:
        raise TankError(f"tank inductor is not inductive at {F_REFERENCE / 1e9:g} GHz")
    capacitance = -susceptance / (2 * math.pi * F_REFERENCE)
    inductance = 1 / ((2 * math.pi * F_REFERENCE) ** 2 * capacitance)

    spice.run(folder, "tank_alone", alone_deck(coil, header, capacitance, "tank_alone.raw"), ["tank_alone.raw"])
    freq, z = impedance(folder / "tank_alone.raw")
    try:
        peak = resonance(freq, z)
    except TankError as error:
        raise TankError(f"tank inductor alone: {error}") from None

    out.update(summary(results[1], inductance))
    out["q_loaded_min_rf0_v0p6"] = min(peak.q_bandwidth for peak, _ in results[0].values())
    out["l_tank_ph"] = inductance * 1e12
    out["q_inductor"] = peak.q_bandwidth
    out["rp_inductor_ohm"] = peak.resistance
    return out


def main():
    root = Path.cwd().resolve()
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder, env["PDK_ROOT"])
        values = figures(folder, env, root)
    except (TankError, NetlistError, spice.SpiceError, rawfile.RawFileError, OSError) as error:
        fail(error)
    for name, value in values.items():
        if not math.isfinite(value):
            fail(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
