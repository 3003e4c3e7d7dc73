import numpy as np
import pytest

from tidlo import osc
from tidlo.measure import MeasureError
from tidlo.rawfile import Plot, RawFileError

FREQ = 24.1e9
VDD = 1.2


def made_up_run(ibuf_p, ibuf_n, itail=2.75e-3):
    time = np.linspace(0.0, 30e-9, 30 * 24 * 40 + 1)
    phase = 2 * np.pi * FREQ * time
    grown = 0.27 / (1 + np.exp(-(time - 5e-9) / 0.3e-9))

    # the coil current swings with the tank, its mean is half the tail current a side
    ripple = 4e-3 * np.sin(phase)
    variables = {
        "time": time,
        "v(xdut.tank_p)": VDD + grown * np.sin(phase),
        "v(xdut.tank_n)": VDD - grown * np.sin(phase),
        "v(outp)": VDD - 50 * ibuf_p - 0.2 * np.sin(phase + 0.4),
        "v(outn)": VDD - 50 * ibuf_n + 0.2 * np.sin(phase + 0.4),
        "i(vdd)": np.full_like(time, -(ibuf_p + ibuf_n + itail + 0.6e-3)),
        "i(vrefsup)": np.full_like(time, -0.25e-3),
        "i(@r.xdut.xtank.r1[i])": -itail / 2 + ripple,
        "i(@r.xdut.xtank.r2[i])": itail / 2 + ripple,
    }
    return Plot("tidlo osc case", "Transient Analysis", variables)


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


@pytest.mark.parametrize("ibuf_p, ibuf_n", [(7.0e-3, 6.2e-3), (6.2e-3, 7.0e-3)])
def test_dc_currents(ibuf_p, ibuf_n):
    values = osc.figures(made_up_run(ibuf_p, ibuf_n))

    assert values["ibuf_p_ma"] == pytest.approx(ibuf_p * 1e3, abs=2e-3)
    assert values["ibuf_n_ma"] == pytest.approx(ibuf_n * 1e3, abs=2e-3)
    assert values["ibuf_min_ma"] == pytest.approx(6.2, abs=2e-3)
    assert values["ibuf_max_ma"] == pytest.approx(7.0, abs=2e-3)
    assert values["itail_ma"] == pytest.approx(2.75, abs=2e-3)


def test_output_power_of_made_up_run():
    values = osc.figures(made_up_run(7e-3, 7e-3))

    # 0.2 V peak into 50 ohm is -3.98 dBm
    assert values["pout_min_dbm"] == pytest.approx(-3.98, abs=0.02)
    assert values["freq_ghz"] == pytest.approx(FREQ / 1e9, rel=1e-4)


def test_missing_coil_current():
    run = made_up_run(7e-3, 7e-3)
    del run.variables["i(@r.xdut.xtank.r2[i])"]

    with pytest.raises(RawFileError, match="r2"):
        osc.figures(run)


def test_garbled_drain_voltage():
    run = made_up_run(7e-3, 7e-3)
    run.variables["v(outn)"][5000] = np.nan

    with pytest.raises(MeasureError, match="non-finite"):
        osc.figures(run)
