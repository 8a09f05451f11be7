import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import coupling  # noqa: E402


def test_known_block():
    table = coupling.coupling(coupling.read(CASES / "coupling_block.spice"))
    assert table[("VDD", "INP")] == pytest.approx(0.5e-15)
    assert table[("PCAS", "TAIL")] == pytest.approx(1.5e-15)
    assert table[("CTRL", "INN")] == pytest.approx(0.25e-15)
    assert sum(table.values()) == pytest.approx(2.25e-15)


def test_either_terminal_order():
    forward = coupling.coupling([("VDD", "INP", 1e-15), ("INN", "PCAS", 3e-15)])
    backward = coupling.coupling([("INP", "VDD", 1e-15), ("PCAS", "INN", 3e-15)])
    assert forward == backward
    assert forward[("VDD", "INP")] == pytest.approx(1e-15)
    assert forward[("PCAS", "INN")] == pytest.approx(3e-15)


def test_other_nets_left_out():
    table = coupling.coupling([("VDD", "VSS", 1e-12), ("INP", "INN", 1e-12)])
    assert sum(table.values()) == 0


def test_units():
    assert coupling.farads("2.5f") == pytest.approx(2.5e-15)
    assert coupling.farads("1e-15") == pytest.approx(1e-15)
    assert coupling.farads("0.1p") == pytest.approx(1e-13)
    with pytest.raises(coupling.CouplingError):
        coupling.farads("fast")


def test_garbled_line_fails():
    with pytest.raises(coupling.CouplingError):
        coupling.read(CASES / "coupling_garbled.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(coupling.CouplingError):
        coupling.read(tmp_path / "none.spice")


def test_netlist_without_wiring_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt block A B\nX0 A B VSS rppd l=1u w=1u\n.ends\n")
    with pytest.raises(coupling.CouplingError):
        coupling.read(path)


def test_main_sums_every_netlist(capsys):
    path = str(CASES / "coupling_block.spice")
    assert coupling.main([path, path]) == 0
    assert "coupling_ff = 4.5000" in capsys.readouterr().out


def test_main_fails_on_garbled(capsys):
    assert coupling.main([str(CASES / "coupling_garbled.spice")]) == 1
