import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from tidlo import netlist, rawfile, spice

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "varactor"
PLOT = ROOT / "doc" / "plots" / "varactor.png"
PAGE = ROOT / "doc" / "varactor.rst"
LIMITS = ROOT / "signoff" / "tidlo.limits.toml"
CORE = ROOT / "circuits" / "tidlo_core.spice"
INDUCTORS = ROOT / "circuits" / "inductors.spice"

CORNERS = ("tt", "slow_hot")
F_REFERENCE = 24.125e9
WIDTHS = (1.5, 2.0, 3.0, 4.0)
LENGTH = 0.13
VCTRL_STEPS = 21
TABLE_VCTRL = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)
UNITS = ("tidlo_bank_unit", "tidlo_bank_msb")
COMMAND = "make varactor"

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


class CharacterisationError(RuntimeError):
    pass


def corners():
    table = tomllib.loads(LIMITS.read_text())
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise CharacterisationError(f"{LIMITS}: no corner {', '.join(missing)}")
    return [found[name] for name in CORNERS]


def header(corner, pdk_root):
    # the same libraries and sections that signoff loads for a corner
    models = MODELS.replace("$PDK_ROOT", str(pdk_root))
    process = corner["process"]
    passive = {key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    lines = [
        f"* {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive['res']}",
        f".lib {models}/cornerCAP.lib cap_{passive['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{passive['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines)


def unit_lines():
    cells = netlist.read_files(CORE)
    units = []
    for name in UNITS:
        unit = cells.cell(name)
        if unit.ports != ["vdd", "vss", "bit", "tank_p", "tank_n"]:
            raise CharacterisationError(f"{name} has ports {' '.join(unit.ports)}, expected vdd vss bit tank_p tank_n")
        units.append(unit)
    return "\n\n".join("\n".join(unit.lines()) for unit in units), units


def vctrl_points():
    return np.round(np.linspace(0.1, 1.1, VCTRL_STEPS), 3)


def raw_name(corner, vctrl):
    return f"{corner['name']}_v{round(vctrl * 1000):04d}.raw"


def deck(corner, pdk_root):
    subckt, _ = unit_lines()
    varactors = []
    for index, width in enumerate(WIDTHS):
        varactors += [f"vg{index} g{index} 0 dc 0 ac 1",
                      f"xv{index} vc g{index} vc well sg13_lv_pmos w={width}u l={LENGTH}u ng=1 pre_layout=0 rfmode=1"]

    control = ["set filetype=binary"]
    for vctrl in vctrl_points():
        control += ["destroy all", f"alterparam vctrl={vctrl}", "reset",
                    f"ac lin 1 {F_REFERENCE:g} {F_REFERENCE:g}", f"write {raw_name(corner, vctrl)}"]

    bank = []
    for index, name in enumerate(UNITS):
        bank += [f"xon{index} vdd 0 bon on{index}p on{index}n {name}",
                 f"von{index}p on{index}p 0 dc {{vdd}} ac 0.5",
                 f"von{index}n on{index}n 0 dc {{vdd}} ac 0.5 180",
                 f"xoff{index} vdd 0 0 off{index}p off{index}n {name}",
                 f"voff{index}p off{index}p 0 dc {{vdd}} ac 0.5",
                 f"voff{index}n off{index}n 0 dc {{vdd}} ac 0.5 180"]

    body = "\n".join(varactors)
    units = "\n".join(bank)
    commands = "\n".join(control)
    return f"""varactor and bank unit at {F_REFERENCE / 1e9:g} GHz, {corner['name']}
{header(corner, pdk_root)}
.param vctrl=0.6

{subckt}

* varactors: gate held at vss, channel at vctrl, well at vdd
vwell well 0 {{vdd}}
vvc vc 0 {{vctrl}}
{body}

* bank units, differential drive about the tank's dc level
vdd vdd 0 {{vdd}}
vbon bon 0 {{vdd}}
{units}

.options reltol=1e-4
.control
{commands}
.endc
.end
"""


def admittance(plot, source):
    # the source's current flows into its positive node, so the circuit takes the negative
    return -complex(plot[f"i({source})"][0])


def measure(folder, corner):
    omega = 2 * math.pi * F_REFERENCE
    varactor = {width: [] for width in WIDTHS}
    bank = {(name, state): [] for name in UNITS for state in ("on", "off")}
    for vctrl in vctrl_points():
        plot = rawfile.load(folder / raw_name(corner, vctrl))
        for index, width in enumerate(WIDTHS):
            y = admittance(plot, f"vg{index}")
            varactor[width].append((y.imag / omega, y.imag / y.real))
        for index, name in enumerate(UNITS):
            for state in ("on", "off"):
                y = admittance(plot, f"v{state}{index}p")
                bank[(name, state)].append((y.imag / omega, y.imag / y.real))

    for width, values in varactor.items():
        values = np.array(values)
        if not np.all(np.isfinite(values)) or np.any(values[:, 0] <= 0):
            raise CharacterisationError(f"{corner['name']}: varactor of {width} um has no positive capacitance")
        varactor[width] = {"c_per_um": values[:, 0] / (width * 1e-6), "q": values[:, 1]}

    # the bank does not depend on vctrl, so the points must agree
    states = {}
    for (name, state), values in bank.items():
        values = np.array(values)
        if np.ptp(values[:, 0]) > 1e-3 * abs(values[:, 0].mean()):
            raise CharacterisationError(f"{corner['name']}: {name} {state} moves with vctrl")
        states.setdefault(name, {})[state] = {"c_diff": values[0, 0], "q": values[0, 1]}
    return varactor, states


def plot(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vctrl = vctrl_points()
    figure, (cap_axis, q_axis) = plt.subplots(1, 2, figsize=(9, 4.5), dpi=100)
    colours = dict(zip(WIDTHS, ("tab:blue", "tab:orange", "tab:green", "tab:red")))
    styles = {"tt": "-", "slow_hot": "--"}
    for name, (varactor, _) in results.items():
        for width, values in varactor.items():
            style = dict(color=colours[width], linestyle=styles[name], linewidth=1.2)
            label = f"W={width:g} um, {name}"
            cap_axis.plot(vctrl, values["c_per_um"] * 1e15 * 1e-6, label=label, **style)
            q_axis.plot(vctrl, values["q"], label=label, **style)

    cap_axis.set_ylabel("C per um of width (fF/um)")
    q_axis.set_ylabel("Q")
    q_axis.set_ylim(bottom=0)
    for axis in (cap_axis, q_axis):
        axis.set_xlabel("Vctrl (V)")
        axis.grid(True, linewidth=0.3)
    q_axis.legend(fontsize=7, ncol=2)
    figure.suptitle(f"sg13_lv_pmos varactor, one finger, L={LENGTH} um, pre_layout=0, rfmode=1, "
                    f"{F_REFERENCE / 1e9:g} GHz", fontsize=10)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)


def table(rows, header, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def varactor_rows(results, key, scale, digits):
    vctrl = list(vctrl_points())
    rows = []
    for value in TABLE_VCTRL:
        index = vctrl.index(value)
        row = [f"{value:.1f}"]
        for width in WIDTHS:
            for name in CORNERS:
                row.append(f"{results[name][0][width][key][index] * scale:.{digits}f}")
        rows.append(row)
    return rows


def describe_unit(unit):
    caps = [e for e in unit.elements if e.model == "cap_cmim"]
    switches = [e for e in unit.elements if e.model == "sg13_lv_nmos" and e.nodes[1] == "gate"]
    if not caps or not switches:
        raise CharacterisationError(f"{unit.name}: no cap_cmim or no switch on net gate")
    cap, switch = caps[0].params, switches[0].params
    return (f"with {len(caps)} cap_cmim of {cap.get('w')} by {cap.get('l')} and a switch of {len(switches)} "
            f"sg13_lv_nmos {'finger' if len(switches) == 1 else 'fingers'} of {switch.get('w')} by {switch.get('l')}")


def page(results, units):
    header = ["Vctrl (V)"] + [f"{width:g} um, {name}" for width in WIDTHS for name in CORNERS]
    widths = [8] + [11] * (len(header) - 1)
    capacitance = table(varactor_rows(results, "c_per_um", 1e9, 3), header, widths)
    quality = table(varactor_rows(results, "q", 1, 1), header, widths)

    bank_rows = []
    for unit in UNITS:
        for name in CORNERS:
            on, off = results[name][1][unit]["on"], results[name][1][unit]["off"]
            step = on["c_diff"] - off["c_diff"]
            bank_rows.append([f"``{unit}``", name, f"{2 * on['c_diff'] * 1e15:.2f}", f"{2 * off['c_diff'] * 1e15:.2f}",
                              f"{2 * step * 1e15:.2f}", f"{step * 1e15:.2f}", f"{on['q']:.1f}", f"{off['q']:.1f}"])
    bank = table(bank_rows, ["Unit", "Corner", "C on, per side (fF)", "C off, per side (fF)", "Step, per side (fF)",
                             "Step, differential (fF)", "Q on", "Q off"], [16, 10, 12, 12, 12, 12, 8, 8])
    described = "\n".join(f"- ``{unit.name}``, {describe_unit(unit)}" for unit in units)

    corner_text = " and ".join(f"{c['name']} ({c['process']}, {c['vdd']} V, {c['temp']} C, "
                               f"{c.get('cap', 'typical')} passives)" for c in corners())
    return f"""Varactor and bank unit
======================

.. This page and doc/plots/varactor.png are generated by ``{COMMAND}``
   (``python3 -m tidlo.varactor``). Edit the script, not the page.

The tables give the small-signal capacitance and Q of the tank's tuning
devices at {F_REFERENCE / 1e9:g} GHz, in the form that the extracted core is
simulated, with one instance per finger, ``ng=1``, ``pre_layout=0`` and
``rfmode=1``. The corners are {corner_text}. Each run loads the kit's corner
libraries as signoff does, and the runs are kept in build/varactor/.

Varactor
--------

Each varactor is one ``sg13_lv_pmos`` finger of L = {LENGTH} um with its
gate held at 0 V (as the bias resistor holds it at vss), source and drain at
Vctrl and the n-well at vdd. The gate admittance Y gives C = Im(Y) / w and
Q = Im(Y) / Re(Y). The coupling capacitor and the bias resistor are left
out. The first table gives the capacitance per um of finger width, and the
second the Q, for each finger width and corner.

Capacitance per um of finger width (fF/um):

{capacitance}

Q:

{quality}

.. figure:: plots/varactor.png

   Capacitance per um and Q of the varactor against Vctrl, made by
   ``{COMMAND}``. Solid lines are tt, dashed lines slow_hot.

Bank units
----------

The bank has two kinds of unit, as written in circuits/tidlo_core.spice:

{described}

Each is simulated whole, with its bias resistors and inverter, and driven
differentially at tank_p and tank_n about vdd. The bit is at vdd for on and
at 0 V for off. The capacitance per side is twice the differential
capacitance, and the step is what one unit adds when it turns on.

{bank}
"""


def main():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        results = {}
        _, units = unit_lines()
        for corner in corners():
            folder = RUN / corner["name"]
            folder.mkdir(parents=True, exist_ok=True)
            spice.write_spiceinit(folder, pdk_root)
            raws = [raw_name(corner, vctrl) for vctrl in vctrl_points()]
            spice.run(folder, "varactor", deck(corner, pdk_root), raws)
            results[corner["name"]] = measure(folder, corner)
        plot(results)
        PAGE.write_text(page(results, units))
    except (CharacterisationError, netlist.NetlistError, spice.SpiceError, rawfile.RawFileError,
            OSError, tomllib.TOMLDecodeError) as error:
        print(f"varactor: {error}", file=sys.stderr)
        return 1
    print(f"wrote {PAGE.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
