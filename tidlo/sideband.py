import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tidlo import measure, netlist, rawfile, spice
from tidlo.netlist import Element, NetlistError, Subckt

FREE_STOP = 25e-9
FREE_WINDOW = 10e-9
TONE_STOP = 60e-9
FIT_SPAN = 40e-9
WINDOW_PASSES = 3
OFFSET = 250e6
TONE_AMPLITUDE = 20e-6
SETTLE_LIMIT = 0.02
MAX_STEP = 0.4e-12

TANK_P = "v(xdut.tank_p)"
TANK_N = "v(xdut.tank_n)"
TAIL = "v(xdut.x)"
OFF_NAME = "tidlo_filter_off"
OFF_CORE = "tidlo_core_nocap"

# sources, loads and start-up noise as in benches/osc.sp
BENCH = """\
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iref refsup iref 250u
rref refsup iref 100k
ven enin 0 pwl(0 0 2n 0 2.05n {vdd})
ren enin en 1k
vb2 b2in 0 {vdd}
vb1 b1in 0 0
vb0 b0in 0 0
rb2 b2in b2 1k
rb1 b1in b1 1k
rb0 b0in b0 1k
vvc vcin 0 0.6
rvc vcin vctrl 100

xdut vdd 0 en iref vctrl b2 b1 b0 outp outn SUBCKT

rlp vdd outp 50
rln vdd outn 50
cpp outp 0 50f
cpn outn 0 50f
inoise 0 xdut.tank_p dc 0 trrandom(2 10p 0 1.7u 0)
"""

class BenchError(RuntimeError):
    pass


def cell(text, name):
    try:
        return netlist.read(text).cell(name)
    except NetlistError as error:
        raise BenchError(str(error)) from None


def filter_off(top, core):
    tidlo = cell(top, "tidlo")
    if "vss" not in tidlo.ports:
        raise BenchError("subckt tidlo has no vss pin")
    for pin in ("x", "vsst"):
        if pin not in core.ports:
            raise BenchError(f"subckt tidlo_core has no {pin} pin")

    cores = tidlo.instances_of("tidlo_core")
    if len(cores) != 1:
        raise BenchError(f"subckt tidlo has {len(cores)} tidlo_core instances, expected one")
    if len(cores[0].nodes) != len(core.ports):
        raise BenchError(f"tidlo_core instance has {len(cores[0].nodes)} nodes for {len(core.ports)} pins")
    plate = dict(zip(core.ports, cores[0].nodes))["vsst"]
    body = list(tidlo.body)

    # filter inductor shorted
    filters = tidlo.instances_of("tidlo_lfilter")
    if len(filters) != 1:
        raise BenchError(f"subckt tidlo has {len(filters)} tidlo_lfilter instances, expected one")
    shorted = filters[0]
    if len(shorted.nodes) != 2:
        raise BenchError(f"filter instance {shorted.name} has {len(shorted.nodes)} nodes, expected two")
    body[body.index(shorted)] = Element(f"V{shorted.name[1:]}", list(shorted.nodes), rest="0")

    # the tail's return stays on vss
    feeds = [item for item in tidlo.elements if item.name.lower() == "xfeedg"]
    if len(feeds) != 1:
        raise BenchError("subckt tidlo has no feed wire Xfeedg")
    if sorted(feeds[0].nodes) != sorted([plate, "vss"]):
        raise BenchError(f"feed wire {feeds[0].name} runs between {' '.join(feeds[0].nodes)}, "
                         f"expected {plate} and vss")

    # The tail's sources share vsst with the filter cap's bottom plate, so shorting the cap
    # would short the tail; the cap is taken out of a copy of the core instead.
    caps = [item for item in core.elements if sorted(item.nodes[:2]) == ["vsst", "x"]]
    if not caps:
        raise BenchError("subckt tidlo_core has no capacitor between x and vsst")
    kept = [item for item in core.body if not any(item is cap for cap in caps)]
    instance = cores[0]
    body[body.index(instance)] = Element(instance.name, list(instance.nodes), OFF_CORE, dict(instance.params))

    lines = Subckt(OFF_CORE, core.ports, core.params, kept).lines()
    lines += Subckt(OFF_NAME, tidlo.ports, tidlo.params, body).lines()
    return "\n".join(lines) + "\n"


def fit_window(stop, beat, span=FIT_SPAN, count=None):
    # an even count lets each half of the window hold whole beat periods too
    if count is None:
        count = 2 * round(span * beat / 2)
    if count < 2:
        raise BenchError(f"a {span * 1e9:g} ns window holds no two beat periods at {beat / 1e6:g} MHz")
    return stop - count / beat, stop


def check_whole(start, stop, beat, tolerance=0.01):
    periods = (stop - start) * beat
    whole = round(periods)
    if whole < 2 or whole % 2 or abs(periods - whole) > tolerance:
        raise BenchError(f"fit window of {periods:.4f} beat periods is not an even whole number")
    return whole


def check_settled(first, second, what):
    change = abs(second / first - 1)
    if change > SETTLE_LIMIT:
        raise BenchError(f"{what} did not settle: carrier amplitude changes {change:.1%} across the window")


def free_frequency(run):
    t = run["time"]
    diff = run[TANK_P] - run[TANK_N]
    stop = t[-1]
    start = stop - FREE_WINDOW
    f0 = measure.frequency(t, diff, start, stop)

    middle = (start + stop) / 2
    check_settled(abs(measure.fundamental(t, diff, f0, start, middle)),
                  abs(measure.fundamental(t, diff, f0, middle, stop)), "the run without tone")
    return f0


def tone_result(run, tone_hz):
    t = run["time"]
    diff = run[TANK_P] - run[TANK_N]
    stop = t[-1]

    # carrier from the nominal span first, then again over the chosen window, whose
    # length follows the carrier, so the two are settled together a few times
    # The count of beat periods is chosen once: near an odd count the rounding would
    # otherwise flip between its two even neighbours from pass to pass.
    carrier_hz = measure.frequency(t, diff, stop - FIT_SPAN, stop)
    count = None
    for _ in range(WINDOW_PASSES):
        start, stop = fit_window(stop, tone_hz - 2 * carrier_hz, count=count)
        count = round((stop - start) * (tone_hz - 2 * carrier_hz))
        carrier_hz = measure.frequency(t, diff, start, stop)
    sideband_hz = tone_hz - carrier_hz
    if sideband_hz <= carrier_hz:
        raise BenchError(f"tone at {tone_hz / 1e9:g} GHz puts the sideband below the carrier")
    check_whole(start, stop, sideband_hz - carrier_hz)

    carrier, sideband = measure.fit_tones(t, diff, (carrier_hz, sideband_hz), start, stop)

    # settling
    middle = (start + stop) / 2
    first, _ = measure.fit_tones(t, diff, (carrier_hz, sideband_hz), start, middle)
    second, _ = measure.fit_tones(t, diff, (carrier_hz, sideband_hz), middle, stop)
    check_settled(abs(first), abs(second), "the tone run")

    return {
        "carrier_hz": carrier_hz,
        "sideband_dbc": measure.sideband_dbc(carrier, sideband),
        "x_v": measure.average(t, run[TAIL], start, stop),
    }


def summary(f0_on, f0_off, on, off):
    return {
        "f0_on_ghz": f0_on / 1e9,
        "f0_off_ghz": f0_off / 1e9,
        "sideband_on_dbc": on["sideband_dbc"],
        "sideband_off_dbc": off["sideband_dbc"],
        "rejection_db": off["sideband_dbc"] - on["sideband_dbc"],
        "x_on_v": on["x_v"],
        "x_off_v": off["x_v"],
    }


def required(variable):
    value = os.environ.get(variable)
    if not value:
        raise BenchError(f"{variable} is not set")
    return value


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found")
    return path


def read(path):
    return existing(path).read_text()


def included(header, path):
    try:
        targets = netlist.read_files(header, follow=False).includes
    except NetlistError as error:
        raise BenchError(str(error)) from None
    return any(Path(target).resolve() == path.resolve() for target in targets)


def deck(title, includes, subckt, stop, raw, tone_hz=None):
    lines = [title]
    lines += [f'.include "{path}"' for path in includes]
    lines += ["", BENCH.replace("SUBCKT", subckt)]
    if tone_hz is not None:
        lines.append(f"itone 0 xdut.x sin(0 {TONE_AMPLITUDE:g} {tone_hz:.9e})")
    lines += [
        ".options method=gear reltol=1e-4 klu",
        ".control",
        f"save {TANK_P} {TANK_N} {TAIL}",
        f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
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


def run_bench():
    root = Path.cwd()
    folder = Path(required("SIGNOFF_DIR")).resolve()
    header = Path(required("SIGNOFF_HEADER")).resolve()
    cell_netlist = Path(required("SIGNOFF_NETLIST")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, required("PDK_ROOT"))

    try:
        cells = netlist.read_files(existing(cell_netlist))
    except NetlistError as error:
        raise BenchError(str(error)) from None
    if "tidlo_core" not in cells.subckts:
        raise BenchError(f"{cell_netlist}: no subckt tidlo_core")

    # the cell netlist carries only the core, so the bias comes from its schematic
    includes = [header, cell_netlist]
    if "tidlo_bias" not in cells.subckts:
        includes.append(existing(root / "circuits" / "tidlo_bias.spice"))

    # the header may carry the inductor models already
    inductors = existing(root / "circuits" / "inductors.spice")
    if not included(existing(header), inductors):
        includes.append(inductors)
    top = existing(root / "circuits" / "tidlo.spice")
    includes.append(top)

    # off copy of the top
    off_copy = folder / f"{OFF_NAME}.spice"
    off_copy.write_text(filter_off(read(top), cells.subckts["tidlo_core"]))

    # runs without and with tone
    def configuration(config, subckt, extra):
        free = simulate(folder, f"{config}_free",
                        deck(f"tidlo sideband, filter {config}, no tone", includes + extra,
                             subckt, FREE_STOP, f"{config}_free.raw"))
        f0 = free_frequency(free)
        tone_hz = 2 * f0 + OFFSET
        tone = simulate(folder, f"{config}_tone",
                        deck(f"tidlo sideband, filter {config}, tone at 2 f0 + 250 MHz",
                             includes + extra, subckt, TONE_STOP, f"{config}_tone.raw", tone_hz))
        return f0, tone_result(tone, tone_hz)

    # the two configurations share nothing, so they run side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {config: pool.submit(configuration, config, subckt, extra)
                for config, subckt, extra in (("on", "tidlo", []), ("off", OFF_NAME, [off_copy]))}
        results = {config: job.result() for config, job in jobs.items()}

    (f0_on, on), (f0_off, off) = results["on"], results["off"]
    return summary(f0_on, f0_off, on, off)


def main():
    try:
        values = run_bench()
    except (BenchError, spice.SpiceError, measure.MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"sideband: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"sideband: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
