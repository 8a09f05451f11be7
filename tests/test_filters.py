import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import filters  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VT = filters.BOLTZMANN_OVER_Q * 300.15


def quiet_ripple(**nodes):
    ripple = {node: 0j for node in filters.NODES}
    ripple.update(nodes)
    return ripple


def point(**values):
    base = {name: 1.0 for name in filters.OPERATING}
    base.update({"q1_ic": VT, "q1_gm": 1.0, "pair_ids": VT, "pair_gm": 1.0, "vt": VT})
    base.update(values)
    return base


def test_node_ripple_is_a_capacitive_divider_at_high_frequency():
    amplitude = filters.node_ripple(0.1, 2 * math.pi * 1e12, 1e6, 10e-15, 90e-15, 0.0)
    assert amplitude == pytest.approx(0.1 * 10 / 100, rel=1e-6)


def test_node_ripple_falls_with_gm():
    w = 2 * math.pi * 1e6
    amplitude = filters.node_ripple(0.1, w, 1e3, 1e-12, 0.0, 1e-3)
    assert amplitude == pytest.approx(0.1 * 1e-12 * 1e3 * w / 2, rel=1e-4)


def test_junction_term_known_answer_and_sign():
    # n = 1: Q1 with 2 mV and Q2 with 1 mV lose 3e-6 / (4 VT) of delta-VBE
    shift = filters.junction_term(quiet_ripple(va=0.002, qb=0.001j), point())
    assert shift == pytest.approx(-3e-6 / (4 * VT), rel=1e-9)
    swapped = filters.junction_term(quiet_ripple(va=0.001, qb=0.002), point())
    assert swapped == pytest.approx(3e-6 / (4 * VT), rel=1e-9)


def test_junction_term_uses_the_measured_ideality():
    shift = filters.junction_term(quiet_ripple(va=0.002), point(q1_ic=2 * VT))
    assert shift == pytest.approx(-4e-6 / (8 * VT), rel=1e-9)


def test_input_pair_term_sign_follows_the_gate_with_more_ripple():
    more_on_plus = filters.input_pair_term(quiet_ripple(inp=0.003, tail=0.001), point())
    assert more_on_plus == pytest.approx((0.002 ** 2 - 0.001 ** 2) / (4 * VT), rel=1e-9)
    more_on_minus = filters.input_pair_term(quiet_ripple(inn=0.003, tail=0.001), point())
    assert more_on_minus == pytest.approx(-more_on_plus, rel=1e-9)


def test_mirror_gate_term_known_answer():
    # vov = 2 * 1e-6 / 1e-5 = 0.2 V, 10 mV: relative 1.25e-3, times n VT and the mismatch
    ripple = quiet_ripple(pgate=0.01, vdd=0.0)
    shift = filters.mirror_gate_term(ripple, point(mirror_ids=1e-6, mirror_gm=1e-5))
    assert shift == pytest.approx(VT * 1.25e-3 * filters.MIRROR_MISMATCH, rel=1e-9)


def test_tap_term_known_answer_and_sign():
    # one switch at vov 1 V, gate 100 mV, 10 mV across it: (0.1 - 0.005) * 0.01 / 2
    ripple = quiet_ripple(sw1_gate=0.1, sw1_near=0.01, sw1_far=0.0)
    assert filters.tap_term(ripple, point()) == pytest.approx(4.75e-4, rel=1e-9)
    reversed_ripple = quiet_ripple(sw1_gate=0.1, sw1_near=0.0, sw1_far=0.01)
    assert filters.tap_term(reversed_ripple, point()) == pytest.approx(-4.75e-4, rel=1e-9)
    # a gate in quadrature leaves only the channel's own mid-point: -0.005 * 0.01 / 2
    quadrature = quiet_ripple(sw1_gate=0.1j, sw1_near=0.01, sw1_far=0.0)
    assert filters.tap_term(quadrature, point()) == pytest.approx(-2.5e-5, rel=1e-9)


def test_to_celsius_scales_by_the_gain_and_slope():
    assert filters.to_celsius(1e-4, {"vptat": 1.2, "dvbe": 0.06}, 4e-3) == pytest.approx(0.5, rel=1e-12)
    assert filters.to_celsius(-1e-4, {"vptat": 1.2, "dvbe": 0.06}, 4e-3) == pytest.approx(-0.5, rel=1e-12)


def test_refilter_adds_a_pole_on_a_resistive_node():
    frequency, resistance, capacitance = 1e8, 1e3, 1e-12
    supply = {node: [0j] * len(filters.FREQUENCIES) for node in filters.NODES}
    supply["va"] = [0.01 + 0j] * len(filters.FREQUENCIES)
    transfer = {"cqa": {node: [0j] * len(filters.FREQUENCIES) for node in filters.NODES}}
    transfer["cqa"]["va"] = [resistance + 0j] * len(filters.FREQUENCIES)
    index = filters.FREQUENCIES.index(frequency)
    ripple = filters.refilter(supply, transfer, {"cqa": capacitance}, index, frequency)
    expected = 0.01 / (1 + 2j * math.pi * frequency * resistance * capacitance)
    assert ripple["va"] == pytest.approx(expected, rel=1e-9)
    removed = filters.refilter(supply, transfer, {"cqa": -capacitance / 2}, index, frequency)
    assert removed["va"] == pytest.approx(0.01 / (1 - 1j * math.pi * frequency * resistance * capacitance), rel=1e-9)


def test_read_phasors_known_values():
    phasors = filters.read_phasors(CASES / "ripple_ac_small.txt", "plain")
    assert phasors["va"][2] == pytest.approx(0.002 - 0.0015j)
    assert phasors["vdd"][0] == pytest.approx(0.001 - 0.0005j)


@pytest.mark.parametrize("name", ["ripple_ac_garbled.txt", "ripple_ac_short.txt", "no_such_file.txt"])
def test_bad_ac_output_fails(name):
    with pytest.raises(filters.AcError):
        filters.read_phasors(CASES / name, "filtered")


def test_missing_sensor_columns_fail():
    with pytest.raises(filters.AcError):
        filters.read_phasors(CASES / "ripple_ac_small.txt", "cqa")


def test_read_netlist_known_values():
    values = filters.read_netlist(CASES / "ptat_core_filters.sp")
    assert values["cqa"] == pytest.approx(486e-15, rel=1e-9)
    assert values["cqb"] == pytest.approx(300e-15, rel=1e-9)
    assert values["cf"] == pytest.approx(2.4e-12, rel=1e-9)
    assert values["RFI"] == pytest.approx(2.6e3, rel=1e-9)
    assert values["RF"] == pytest.approx(163.2e3, rel=1e-9)


def test_netlist_without_a_filter_fails():
    with pytest.raises(filters.AcError):
        filters.read_netlist(CASES / "ptat_core_no_cf.sp")


def test_smallest_takes_the_least_that_meets_in_either_order():
    assert filters.smallest([3.0, 1.0, 0.4], lambda c: 2 * c, 1.0) == (0.4, 0.8)
    assert filters.smallest([0.4, 3.0], lambda c: 2 * c, 1.0) == (0.4, 0.8)
    assert filters.smallest([1.0, 0.2], lambda c: 1 / c, 1.0) == (1.0, 1.0)


def test_smallest_fails_when_nothing_meets():
    with pytest.raises(ValueError):
        filters.smallest([1.0, 2.0], lambda c: c, 0.5)


def test_core_sum_takes_no_credit_for_cancellation():
    terms = {"junction": -0.1, "input pair": 0.02, "mirror gate": 0.0, "tap": 0.3}
    assert filters.core_sum(terms) == pytest.approx(0.12)


def test_thermal_voltage_follows_the_corner_temperature(tmp_path):
    (tmp_path / "corner.inc").write_text(".lib cornerHBT.lib hbt_typ\n.temp 125\n.param vdd=3.0\n")
    assert filters.read_temperature(tmp_path / "corner.inc") == pytest.approx(125.0)
    (tmp_path / "ripple_op.txt").write_text(" ".join(["scale"] + [f"plain_{n}" for n in filters.OPERATING])
                                            + "\n" + " ".join(["3.0"] + ["1.0"] * len(filters.OPERATING)) + "\n")
    operating = filters.read_operating(tmp_path / "ripple_op.txt", "plain", 125.0)
    assert operating["vt"] == pytest.approx(0.034310, rel=1e-4)


def test_missing_temperature_or_run_folder_fails(tmp_path):
    (tmp_path / "corner.inc").write_text(".param vdd=3.0\n")
    with pytest.raises(filters.AcError):
        filters.read_temperature(tmp_path / "corner.inc")
    with pytest.raises(filters.AcError):
        filters.Model(tmp_path / "no_run", CASES / "ptat_core_filters.sp", tmp_path / "params.sp")


def test_read_phasors_takes_a_finer_grid_that_holds_the_decade_points(tmp_path):
    lines = (CASES / "ripple_ac_small.txt").read_text().splitlines()
    extra = lines[2].split()
    extra[0] = "2.154e+06"
    finer = tmp_path / "finer.txt"
    finer.write_text("\n".join(lines[:2] + [" ".join(extra)] + lines[2:]) + "\n")
    phasors = filters.read_phasors(finer, "plain")
    frequencies = filters.read_frequencies(finer)
    assert len(frequencies) == 5
    assert filters.index_of(frequencies, 1e7) == 2
    assert phasors["va"][2] == filters.read_phasors(CASES / "ripple_ac_small.txt", "plain")["va"][1]


def test_read_phasors_refuses_a_grid_out_of_order(tmp_path):
    lines = (CASES / "ripple_ac_small.txt").read_text().splitlines()
    swapped = tmp_path / "swapped.txt"
    swapped.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(filters.AcError):
        filters.read_phasors(swapped, "plain")
