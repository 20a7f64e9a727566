import pytest

from conftest import CASES
from onepeak import netlist


def test_flat_names_follow_ngspice():
    cells = netlist.read_cells([CASES / "two_level.spice"])
    devices = netlist.flatten(cells, "middle", "xdut", ["vcc", "0", "out"], {"npn13g2"})
    found = {device.path: device.nodes for device in devices}
    assert found == {
        "xdut.xleft.x1": ["vcc", "xdut.inner", "0", "0"],
        "xdut.xright.x1": ["xdut.inner", "out", "0", "0"],
    }


def test_port_count_mismatch_fails():
    cells = netlist.read_cells([CASES / "two_level.spice"])
    with pytest.raises(ValueError, match="3 ports"):
        netlist.flatten(cells, "middle", "xdut", ["vcc", "0"], {"npn13g2"})


def test_unknown_cell_fails(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text(".subckt top a\nx1 a 0 missing_cell\n.ends top\n")
    with pytest.raises(ValueError, match="unknown subcircuit missing_cell"):
        netlist.flatten(netlist.read_cells([deck]), "top", "", ["a"], {"npn13g2"})


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        netlist.read_cells([tmp_path / "absent.spice"])
