import math
import os
import re
import resource
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from tidlo import netlist, rawfile, spice, tank
from tidlo.netlist import Element, Netlist, NetlistError, Subckt

CODE = 4
VCTRL = 0.6
F_REFERENCE = tank.F_REFERENCE

# 100 MHz steps, wide enough for the -3 dB edges of a loaded Q of 5
SWEEP = (20e9, 28.5e9, 86)

PIECE = "__"
WIRE = re.compile(r"rw\d+$", re.IGNORECASE)
FLOAT_TIE = re.compile(r"rfloat\d+$", re.IGNORECASE)
BANK_UNIT = re.compile(r"(xbit[0-9][a-z]?)_")
FLOATING = "floating"

# aluminium metal above the 27 C of the extraction's sheet resistance
ALPHA = 0.0039
T_NOMINAL = 27.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class WiringError(ValueError):
    pass


def number(text, where=""):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"{where}: cannot read value {text!r}")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise WiringError(f"{where}: value {text!r} is not finite")
    return value


def net_of(node):
    return node.split(PIECE, 1)[0]


# extracted core

def check_core(core):
    """The wiring resistors of the core, each within one net; any element that
    an extraction does not write fails."""
    wires = []
    for element in core.elements:
        if element.kind == "x":
            continue
        if element.kind == "c":
            if not number(element.model, element.where) >= 0:
                raise WiringError(f"{element.where}: capacitor {element.name} is negative")
            continue
        if element.kind != "r":
            raise WiringError(f"{element.where}: element {element.name} is not written by an extraction")
        value = number(element.model, element.where)
        if FLOAT_TIE.match(element.name):
            continue
        if not WIRE.match(element.name):
            raise WiringError(f"{element.where}: resistor {element.name} is neither wiring nor a float tie")
        if not value > 0:
            raise WiringError(f"{element.where}: wiring resistor {element.name} is {element.model}")
        nets = {net_of(node) for node in element.nodes}
        if len(nets) != 1:
            raise WiringError(f"{element.where}: wiring resistor {element.name} joins nets {' '.join(sorted(nets))}")
        wires.append(element)
    if not wires:
        raise WiringError(f"subckt {core.name} has no wiring resistors, so it was not extracted with "
                          f"resistance")
    return wires


def wired_nets(core):
    return sorted({net_of(element.nodes[0]) for element in check_core(core)})


def groups_of(nets):
    """Nets shorted together in one run: each bank unit's nets as one group,
    every other net alone."""
    groups = defaultdict(list)
    for net in nets:
        unit = BANK_UNIT.match(net)
        groups[unit.group(1) if unit else net].append(net)
    first = [name for name in tank.TANK_PORTS if name in groups]
    return {name: groups[name] for name in first + sorted(set(groups) - set(first))}


def short(core, nets):
    """The core with the pieces of each net in nets merged into the net's own
    node and the wiring resistors of those nets dropped."""
    nets = set(nets)
    body = []
    for item in core.body:
        if not isinstance(item, Element):
            body.append(item)
            continue
        if item.kind == "r" and WIRE.match(item.name) and net_of(item.nodes[0]) in nets:
            continue
        nodes = [net_of(node) if net_of(node) in nets else node for node in item.nodes]
        if item.kind == "c" and nodes[0] == nodes[1]:
            continue
        body.append(Element(item.name, nodes, item.model, dict(item.params), item.rest, item.where))
    return Subckt(core.name, list(core.ports), dict(core.params), body, core.where)


def with_core(cells, core):
    subckts = dict(cells.subckts)
    subckts[core.name] = core
    return Netlist(subckts, list(cells.body), list(cells.includes))


def capacitances(core):
    """Wiring capacitance in F from each tank pin's net to each other net,
    pieces folded into their nets and floating pieces into one."""
    floating = {node for element in core.elements if element.kind == "r" and FLOAT_TIE.match(element.name)
                for node in element.nodes if node not in netlist.GROUND}

    def fold(node):
        return FLOATING if node in floating else net_of(node)

    found = {side: defaultdict(float) for side in tank.TANK_PORTS}
    for element in core.elements:
        if element.kind != "c":
            continue
        ends = [fold(node) for node in element.nodes]
        value = number(element.model, element.where)
        for side, other in (ends, ends[::-1]):
            if side in found and other != side:
                found[side][other] += value
    return found


# flat circuit

def net_namer(cells):
    """Net of a node of the flat circuit: a piece of the core becomes its net,
    named as flattening names the net itself."""
    top = cells.cell(tank.TOP)
    instance = top.instances_of(tank.CORE)[0]
    ports = dict(zip(cells.cell(tank.CORE).ports, instance.nodes))
    head = instance.name.lower() + "_"

    def net(node):
        if PIECE not in node or not node.startswith(head):
            return node
        inner = net_of(node[len(head):])
        if inner in ports:
            return tank.BENCH_PINS.get(ports[inner], ports[inner])
        return head + inner

    return net


def find_pair(found, core, tank_nets, net):
    pair = []
    for index, leaf in enumerate(found):
        element = leaf.element
        if not (leaf.path and leaf.path[0] == core and element.kind == "x"
                and element.model in netlist.MOS_MODELS):
            continue
        gate = net(element.nodes[1])
        ends = {net(element.nodes[0]), net(element.nodes[2])}
        if gate in tank_nets and ends & (set(tank_nets) - {gate}):
            pair.append(index)
    gates = {net(found[index].nodes[1]) for index in pair}
    if gates != set(tank_nets):
        raise WiringError(f"{tank.CORE}: no cross-coupled pair with gate on one tank net and drain on the other")
    return pair


def circuit(cells, intact=False):
    """Deck lines of the flat circuit with the pair's gain removed as the tank
    bench removes it, or with the pair intact."""
    found, core, tank_nets = tank.leaves(cells)
    if tank_nets != tank.TANK_PORTS:
        raise WiringError(f"the core's tank pins reach nets {' '.join(tank_nets)} in {tank.TOP}, "
                          f"expected {' '.join(tank.TANK_PORTS)}")
    net = net_namer(cells)
    pair = set(find_pair(found, core, tank_nets, net))
    lines, extra, copies = [], [], {}
    for index, leaf in enumerate(found):
        element = leaf.element
        copy = Element(netlist.flat_name(leaf), list(element.nodes), element.model, dict(element.params),
                       element.rest, element.where)
        if index in pair and not intact:
            lines += [part.line() for part in tank.split_pair(copy, set(tank_nets), copies, extra, net)]
        else:
            lines.append(copy.line())
    if not intact:
        extra.append(f"V{tank.GROUND_NET} {tank.GROUND_NET} 0 dc {{vdd}}")
    return lines + extra


def deck(title, lines, header, point, sweep=None):
    bits = {f"bit{k}": (CODE >> k) & 1 for k in (2, 1, 0)}
    control = ["set filetype=binary"]
    if sweep:
        start, stop, points = SWEEP
        control += ["save v(tank_p) v(tank_n)", f"ac lin {points} {start:g} {stop:g}",
                    f"write {sweep} v(tank_p) v(tank_n)", "destroy all"]
    control += ["save v(tank_p) v(tank_n)", f"ac lin 1 {F_REFERENCE:g} {F_REFERENCE:g}",
                f"write {point} v(tank_p) v(tank_n)"]
    body = "\n".join(lines)
    commands = "\n".join(control)
    params = " ".join(f"{key}={value}" for key, value in bits.items())
    return f"""tidlo tank with extracted wiring, {title}
{header}
.param {params} vctrl_v={VCTRL}

* circuit, flat
{body}

{tank.bench_sources()}
.options reltol=1e-4
.control
{commands}
.endc
.end
"""


def conductance(point):
    vd = point["v(tank_p)"][0] - point["v(tank_n)"][0]
    if not (np.isfinite(vd) and abs(vd) > 0):
        raise WiringError(f"differential voltage at the drive is {vd}")
    return (tank.DRIVE / vd).real


def simulate(folder, name, cells, header, resonance=False, intact=False):
    point = f"{name}_point.raw"
    sweep = f"{name}_sweep.raw" if resonance else None
    text = deck(name, circuit(cells, intact), header, point, sweep)
    spice.run(folder, name, text, [point] + ([sweep] if sweep else []))
    value = conductance(rawfile.load(folder / point))
    if not resonance:
        return value, None
    freq, z = tank.impedance(folder / sweep)
    try:
        peak = tank.resonance(freq, z)
    except tank.TankError as error:
        raise WiringError(f"{name}: {error}") from None
    return value, peak.freq


# figures

def shares(extracted, bare, shorted):
    """Figures in mS and % from conductances in S: as extracted, with no
    wiring resistance, and with each group's wiring alone shorted."""
    out = {"g_extracted_ms": extracted * 1e3, "g_no_wiring_ms": bare * 1e3}
    total = extracted - bare
    out["wiring_share_ms"] = total * 1e3
    out["wiring_share_pct"] = 100 * total / bare
    parts = {name: extracted - value for name, value in shorted.items()}
    for name, value in parts.items():
        out[f"share_{name}_ms"] = value * 1e3
    out["share_sum_ms"] = sum(parts.values()) * 1e3
    return out


def gain_shares(extracted, bare, shorted, tank_shares):
    """Figures in mS and % from net conductances in S with the pair intact,
    and the part of each group's share that is the pair's lost gain."""
    if not bare < 0:
        raise WiringError(f"net conductance with no wiring resistance is {bare * 1e3:.4g} mS, "
                          f"so the pair has no excess gain to lose")
    out = {"gnet_extracted_ms": extracted * 1e3, "gnet_shorted_ms": bare * 1e3}
    lost = extracted - bare
    out["gain_lost_ms"] = lost * 1e3
    out["gain_lost_pct"] = 100 * lost / -bare
    out["pair_lost_ms"] = out["gain_lost_ms"] - tank_shares["wiring_share_ms"]
    parts = {name: (extracted - value) * 1e3 for name, value in shorted.items()}
    for name, value in parts.items():
        out[f"gain_share_{name}_ms"] = value
    out["gain_share_sum_ms"] = sum(parts.values())
    for name, value in parts.items():
        out[f"pair_share_{name}_ms"] = value - tank_shares[f"share_{name}_ms"]
    return out


def metal_scale(temp):
    return 1 + ALPHA * (temp - T_NOMINAL)


def capacitance_figures(found):
    out = {}
    for side, others in found.items():
        for other in sorted(others, key=lambda name: (name != FLOATING, name)):
            out[f"cwire_{side}_{other}_ff"] = others[other] * 1e15
        out[f"cwire_{side}_total_ff"] = sum(others.values()) * 1e15
    return out


def figures(folder, env, root, temp):
    header = tank.includes(env, root)
    cells = tank.top_netlist(env["SIGNOFF_NETLIST"], root)
    core = cells.cell(tank.CORE)
    groups = groups_of(wired_nets(core))

    every = [net for nets in groups.values() for net in nets]
    variants = {"extracted": cells, "shorted": with_core(cells, short(core, every))}
    variants.update((name, with_core(cells, short(core, nets))) for name, nets in groups.items())
    if len(variants) != 2 + len(groups):
        raise WiringError(f"a net of {tank.CORE} is named extracted or shorted")

    passive, peaks, net = {}, {}, {}
    for name, variant in variants.items():
        passive[name], peaks[name] = simulate(folder, f"wiring_{name}", variant, header,
                                              resonance=name in ("extracted", "shorted"))
        net[name], _ = simulate(folder, f"wiring_intact_{name}", variant, header, intact=True)
    fr_extracted, fr_bare = peaks["extracted"], peaks["shorted"]

    # headline figures ahead of the shares of each net, which the run summary cuts off
    tank_figures = shares(passive.pop("extracted"), passive.pop("shorted"), passive)
    pair_figures = gain_shares(net.pop("extracted"), net.pop("shorted"), net, tank_figures)
    every_figure = {**tank_figures, **pair_figures}
    out = {key: value for key, value in every_figure.items()
           if not key.startswith(("share_", "gain_share_", "pair_share_"))}
    out.update(every_figure)
    out["metal_scale"] = metal_scale(temp)
    out["wiring_share_scaled_pct"] = out["wiring_share_pct"] * out["metal_scale"]
    out["fr_extracted_ghz"] = fr_extracted / 1e9
    out["fr_no_wiring_ghz"] = fr_bare / 1e9
    out["resistive_shift_pct"] = 100 * (fr_extracted - fr_bare) / fr_bare
    out.update(capacitance_figures(capacitances(core)))
    out["runs"] = 2 * len(variants)
    return out


def fail(message):
    print(f"wiring_loss: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    root = Path.cwd().resolve()
    try:
        env = tank.environment()
        if not os.environ.get("SIGNOFF_TEMP"):
            raise WiringError("SIGNOFF_TEMP is not set")
        temp = number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder, env["PDK_ROOT"])
        values = figures(folder, env, root, temp)
    except (WiringError, tank.TankError, NetlistError, spice.SpiceError, rawfile.RawFileError, OSError) as error:
        fail(error)
    for name, value in values.items():
        if not math.isfinite(value):
            fail(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wiring_loss: {values['runs']} ngspice runs, {used.ru_utime + used.ru_stime:.0f} s CPU",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
