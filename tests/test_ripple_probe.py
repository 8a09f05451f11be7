import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import ripple_probe  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORE = """.subckt ptat_core VDD VSS VA
xm1a N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u
xq1_1 VA VA VSS VSS npn13G2 Nx=1
xq1_2 VA VA VSS VSS npn13G2 Nx=1
.ends ptat_core
"""


def test_probe_directions_and_shared_probe():
    probes = [("m1a", r"xm1a", (0,), "out"), ("q1", r"xq1_\d+", (0, 1), "in")]
    text = ripple_probe.insert_probes(CORE, "ptat_core", probes)
    lines = text.splitlines()
    assert "xm1a N1_m1a PGATE VDD VDD sg13_hv_pmos w=20u l=4u" in lines
    assert "xq1_2 VA_q1 VA_q1 VSS VSS npn13G2 Nx=1" in lines
    # current out of the pmos drain and into the npn collector both read positive
    assert "vprobe_m1a N1_m1a N1 0" in lines
    assert "vprobe_q1 VA VA_q1 0" in lines
    assert sum(line.startswith("vprobe_q1") for line in lines) == 1
    assert lines.index("vprobe_q1 VA VA_q1 0") < lines.index(".ends ptat_core")


def test_probe_without_instance_raises():
    with pytest.raises(ripple_probe.ProbeError):
        ripple_probe.insert_probes(CORE, "ptat_core", [("m9a", r"xm9a", (0,), "out")])


def test_probe_in_another_subcircuit_raises():
    with pytest.raises(ripple_probe.ProbeError):
        ripple_probe.insert_probes(CORE, "loop_ota", [("m1a", r"xm1a", (0,), "out")])


def test_probe_on_two_nodes_raises():
    with pytest.raises(ripple_probe.ProbeError):
        ripple_probe.insert_probes(CORE, "ptat_core", [("m1a", r"xm1a", (0, 1), "out")])


def test_known_shift_ripple_and_relative_current():
    columns = ripple_probe.read_table(CASES / "ripple_probe_small.txt")
    figures = ripple_probe.analyse(columns, voltages=[("a - b", "a", "b"), ("b - a", "b", "a")],
                                   currents=[("i", "i")])
    up, down = figures["voltages"]
    assert up["quiet"] == pytest.approx(0.5)
    assert up["shift"] == pytest.approx(0.5, rel=1e-9)
    assert down["shift"] == pytest.approx(-0.5, rel=1e-9)
    assert up["ripple"] == pytest.approx(0.2, rel=1e-9)
    current = figures["currents"][0]
    assert current["shift"] == pytest.approx(-0.02e-6, rel=1e-6)
    assert current["relative"] == pytest.approx(-0.01, rel=1e-6)


def test_saturation_margin_takes_the_smaller_swing_either_sign():
    figures = {"voltages": [
        {"label": "xm1a vds", "low": -0.52, "high": -0.49},
        {"label": "xm2a vds", "low": 0.49, "high": 0.52}]}
    margins = ripple_probe.saturation_margins(figures, {"xm1a": 0.29, "xm2a": -0.29})
    assert margins["xm1a"] == pytest.approx(0.20)
    assert margins["xm2a"] == pytest.approx(0.20)


def test_saturation_margin_without_vds_raises():
    with pytest.raises(ripple_probe.ProbeError):
        ripple_probe.saturation_margins({"voltages": []}, {"xm1a": 0.29})


def test_vdsat_read_from_the_log():
    log = "@n.xdut.xcore.xm3a.nsg13_hv_pmos[vdss] = 2.861751e-01\n"
    assert ripple_probe.read_vdsat(log) == {"xm3a": pytest.approx(0.2861751)}


def test_garbled_and_missing_tables_raise():
    with pytest.raises(ripple_probe.ProbeError):
        ripple_probe.read_table(CASES / "ripple_probe_garbled.txt")
    with pytest.raises(ripple_probe.ProbeError):
        ripple_probe.read_table(CASES / "no_such_probe.txt")


def test_missing_column_raises():
    columns = ripple_probe.read_table(CASES / "ripple_probe_small.txt")
    with pytest.raises(ripple_probe.ProbeError):
        ripple_probe.analyse(columns, voltages=[("c", "c", None)], currents=[])


def split_figures(**changes):
    volts = {"vptat": (1.2, 0.0044), "vtap": (1.19, 0.004), "iout": (1.3, -0.003), "r2b": (1.1, -0.001),
             "vptat - vtap (buffer)": (0.01, 0.0008)}
    volts.update(changes)
    return {"voltages": [{"label": label, "quiet": quiet, "shift": shift} for label, (quiet, shift) in volts.items()],
            "currents": [{"label": "xm3a", "relative": -0.001}, {"label": "xm4a", "relative": -0.003}]}


def test_path_split_known_answer():
    split = ripple_probe.paths(split_figures(), 0.004)
    assert split["core"] == pytest.approx(-0.6)
    assert split["tap"] == pytest.approx(1.5)
    assert split["buffer"] == pytest.approx(0.2)
    assert split["total"] == pytest.approx(1.1)
    assert split["rest"] == pytest.approx(0.0, abs=1e-12)


def test_path_split_follows_the_sign_of_the_tap():
    split = ripple_probe.paths(split_figures(vtap=(1.19, -0.008)), 0.004)
    assert split["tap"] == pytest.approx(-1.5)


def test_path_split_without_a_string_end_raises():
    figures = split_figures()
    figures["voltages"] = [row for row in figures["voltages"] if row["label"] != "r2b"]
    with pytest.raises(ripple_probe.ProbeError):
        ripple_probe.paths(figures, 0.004)


def test_path_split_without_an_output_mirror_current_raises():
    figures = split_figures()
    figures["currents"] = figures["currents"][:1]
    with pytest.raises(ripple_probe.ProbeError):
        ripple_probe.paths(figures, 0.004)
