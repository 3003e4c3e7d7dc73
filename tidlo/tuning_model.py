from dataclasses import dataclass
from pathlib import Path


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    code: int
    vctrl_24g125: float
    kvco: float
    amplitude: float
    band_margin_mhz: float


def fit(folder: Path, header: Path, netlist: Path, vdd: float) -> Fit:
    """The describing-function fit of the core at one corner: the code of largest band
    margin, the Vctrl of 24.125 GHz at that code (V), the local Kvco there (Hz/V, negative)
    and the single-ended tank amplitude there (V peak)."""
    raise NotImplementedError
