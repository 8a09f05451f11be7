import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("noise_contributors",
                                              ROOT / "benches" / "blocks" / "noise_contributors.py")
noise_contributors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_contributors)
SNOM = 3.9534e-3


def devices(name):
    total, entries = noise_contributors.parse_noise((CASES / name).read_text())
    return total, noise_contributors.by_device(total, entries)


def test_generators_add_as_powers():
    # 3 uV flicker on the mirror, 3.2 and 2.4 uV (4 uV together) on the segment, 5 uV in all
    total, noise = devices("noise_two_devices.log")
    assert total == pytest.approx(5e-6)
    assert noise["n.xdut.xcore.xm2a.nsg13_hv_pmos"] == pytest.approx(3e-6)
    assert noise["n.xdut.xtrim.xseg0.nr1"] == pytest.approx(4e-6)
    assert noise["rsup"] == 0


@pytest.mark.parametrize("name", ["noise_two_devices.log", "noise_two_devices_reversed.log"])
def test_largest_in_either_order(name):
    total, noise = devices(name)
    noise["n.xdut.xtrim.xseg0.nr1"] = 3.5e-6
    noise["n.xdut.xcore.xm2a.nsg13_hv_pmos"] = 2.0e-6
    rows = noise_contributors.table(noise, total, SNOM)
    assert [row[0] for row in rows[:2]] == ["xdut.xtrim.xseg0", "xdut.xcore.xm2a"]
    assert rows[0][1] == "trim_mux"
    assert rows[0][3] == pytest.approx(3.5e-6 / SNOM)
    assert rows[0][4] == pytest.approx(49.0)


def test_shares_by_block():
    total, noise = devices("noise_two_devices.log")
    blocks = {row[0]: row for row in noise_contributors.block_table(noise, total, SNOM)}
    assert blocks["ptat_core"][3] == pytest.approx(36.0)
    assert blocks["trim_mux"][1] == pytest.approx(4e-6)
    assert blocks["bench"][1] == 0


def test_silent_resistor_is_found():
    total, noise = devices("noise_two_devices.log")
    resistors = {"xdut.xtrim.xseg0", "xdut.xtrim.xseg1"}
    assert noise_contributors.silent_resistors(noise, resistors) == ["xdut.xtrim.xseg1"]
    noise["n.xdut.xtrim.xseg0.nr1"] = 0.0
    assert noise_contributors.silent_resistors(noise, resistors) == ["xdut.xtrim.xseg0", "xdut.xtrim.xseg1"]


def test_every_poly_resistor_listed():
    resistors = noise_contributors.poly_resistors()
    assert "xdut.xcore.xr1a" in resistors
    assert "xdut.xtrim.xseg30" in resistors
    assert not any(".xm" in path for path in resistors)


@pytest.mark.parametrize("name", ["noise_no_total.log", "noise_garbled.log", "noise_sum_mismatch.log"])
def test_bad_log_raises(name):
    with pytest.raises(noise_contributors.NoiseError):
        devices(name)
