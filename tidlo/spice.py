import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURE = re.compile(r"\berror\b|timestep too small|transient op started|aborted", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    folder: Path
    header: Path
    netlist: Path
    vdd: float


def bench_environment(error=SpiceError):
    """The run folder, header, cell netlist and supply that signoff gives a command bench,
    with the folder made and its start-up file written; error is raised on anything missing."""
    def required(name):
        value = os.environ.get(name)
        if not value:
            raise error(f"{name} is not set")
        return value

    folder = Path(required("SIGNOFF_DIR")).resolve()
    header = Path(required("SIGNOFF_HEADER")).resolve()
    netlist = Path(required("SIGNOFF_NETLIST")).resolve()
    try:
        vdd = float(required("SIGNOFF_VDD"))
    except ValueError:
        raise error(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    for path in (header, netlist):
        if not path.is_file():
            raise error(f"{path} not found")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        write_spiceinit(folder, required("PDK_ROOT"))
    except SpiceError as problem:
        raise error(str(problem)) from None
    return Bench(folder, header, netlist, vdd)


def write_spiceinit(folder, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set norefvalue"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SpiceError(f"{osdi / name} not found")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, deck, raws):
    """Run ngspice on deck in folder; fail on any error line, a transient
    fallback of the operating point, or a raw file that was not written."""
    folder = Path(folder)
    for raw in raws:
        (folder / raw).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"

    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                    stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {name}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if FAILURE.search(line):
            raise SpiceError(f"ngspice on {name}: {line.strip()}, see {log}")
    for raw in raws:
        if not (folder / raw).is_file():
            raise SpiceError(f"ngspice wrote no {raw} on {name}, see {log}")
    return log
