import pytest

from tidlo import spice


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    """Sets the variables that signoff gives a command bench, over a header and a kit
    folder with empty model files in tmp_path."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in spice.OSDI:
        (osdi / name).write_text("")

    def apply(netlist, **values):
        values = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                  "SIGNOFF_NETLIST": str(netlist), "PDK_ROOT": str(tmp_path / "pdk"), **values}
        for key, value in values.items():
            monkeypatch.setenv(key, value)
        return tmp_path
    return apply
