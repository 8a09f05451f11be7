import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "blocks" / "error_contributors.py"

spec = importlib.util.spec_from_file_location("error_contributors", SCRIPT)
contributors = importlib.util.module_from_spec(spec)
sys.modules["error_contributors"] = contributors
spec.loader.exec_module(contributors)


def test_parse_figures_from_log():
    figures = contributors.parse_figures((CASES / "contributors_run.log").read_text())
    assert figures["vptat_m40"] == pytest.approx(0.93254)
    assert figures["vptat_27"] == pytest.approx(1.18663)
    assert figures["vptat_125"] == pytest.approx(1.57401)


@pytest.mark.parametrize("name", ["contributors_garbled.log", "contributors_missing.log",
                                  "contributors_error.log"])
def test_parse_figures_refuses_bad_log(name):
    with pytest.raises(contributors.ContributorError):
        contributors.parse_figures((CASES / name).read_text())


def test_parse_figures_refuses_repeated_value():
    log = "vptat_m40 = 0.9\nvptat_27 = 1.2\nvptat_27 = 1.3\nvptat_125 = 1.6\n"
    with pytest.raises(contributors.ContributorError):
        contributors.parse_figures(log)


def test_ideal_trim_of_a_proportional_sensor_is_exact():
    slope = 4e-3
    low, high = contributors.ideal_trim_error(slope * 233.15, slope * 300.15, slope * 398.15)
    assert low == pytest.approx(0.0, abs=1e-9)
    assert high == pytest.approx(0.0, abs=1e-9)


def test_ideal_trim_removes_a_gain_error():
    slope = 4e-3
    gained = [1.05 * slope * kelvin for kelvin in (233.15, 300.15, 398.15)]
    low, high = contributors.ideal_trim_error(*gained)
    assert high == pytest.approx(0.0, abs=1e-9)
    assert low == pytest.approx(0.0, abs=1e-9)


def test_ideal_trim_offset_known_answer():
    # VPTAT = 1.2 V * T / 300.15 K - 12 mV: the gain trim raises the slope by 1.2 / 1.188,
    # which leaves +0.990 C at 125 C and -0.677 C at -40 C
    def vptat(kelvin):
        return 1.2 * kelvin / 300.15 - 0.012
    low, high = contributors.ideal_trim_error(vptat(233.15), vptat(300.15), vptat(398.15))
    assert high == pytest.approx(0.990, abs=2e-3)
    assert low == pytest.approx(-0.677, abs=2e-3)


def test_ideal_trim_refuses_non_positive():
    with pytest.raises(contributors.ContributorError):
        contributors.ideal_trim_error(0.9, 0.0, 1.6)
    with pytest.raises(contributors.ContributorError):
        contributors.ideal_trim_error(0.9, float("nan"), 1.6)


def test_sigma_known_answer_and_refusals():
    assert contributors.sigma([-0.2, 0.0, 0.2, 0.4]) == pytest.approx(math.sqrt(0.2 / 3))
    for bad in ([1.0], [1.0, float("inf")], []):
        with pytest.raises(contributors.ContributorError):
            contributors.sigma(bad)


def test_correlation_sign():
    values = [0.1, -0.4, 0.3, 0.9]
    assert contributors.correlation(values, [-2 * value for value in values]) == pytest.approx(-1.0)
    assert contributors.correlation(values, [5 + value for value in values]) == pytest.approx(1.0)
    with pytest.raises(contributors.ContributorError):
        contributors.correlation(values, [1.0, 1.0, 1.0, 1.0])


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_variance_table_orders_and_sums(order):
    values = {"small": 0.3, "large": 0.4}
    rows, rss = contributors.variance_table({name: values[name] for name in order}, total=0.5)
    assert [row[0] for row in rows] == ["large", "small"]
    assert rows[0][2] == pytest.approx(0.64)
    assert rows[1][2] == pytest.approx(0.36)
    assert rss == pytest.approx(0.5)


def test_variance_table_refuses_zero_total():
    with pytest.raises(contributors.ContributorError):
        contributors.variance_table({"a": 0.1}, total=0.0)


def test_keep_draw_rewrites_switched_calls_only():
    text = "x='agauss(w, f(a, b), (mm_ok != 1 ? 0 : 1))' y='gauss(1, 1, 2)'"
    result = contributors.keep_draw(text)
    assert "agauss(w, f(a, b), 1)" in result
    assert "((w) + (mm_ok != 1 ? 0 : 1) * (agauss(w, f(a, b), 1) - (w)))" in result
    assert "gauss(1, 1, 2)" in result
    with pytest.raises(contributors.ContributorError):
        contributors.keep_draw("x='agauss(1, 0.1, (mm_ok")


def test_switch_off_marks_kit_devices_outside_the_group():
    line = "XM1 F1 INP TAIL TAIL sg13_hv_pmos w=240u l=10u ng=24  $ large area"
    assert contributors.switch_off(line, "loop_ota", contributors.keeper("ota_pair")) == line
    off = contributors.switch_off(line, "loop_ota", contributors.keeper("npn"))
    assert off.startswith("XM1 F1 INP TAIL TAIL sg13_hv_pmos w=240u l=10u ng=24 mm_ok=0")
    assert off.endswith("$ large area")
    wire = "XWF1 F1 VSS cparasitic c=5f"
    assert contributors.switch_off(wire, "loop_ota", contributors.keeper("all_off")) == wire
    assert contributors.switch_off(line, "loop_ota", contributors.keeper("all_on")) == line


def test_detail_set_keeps_only_its_part():
    keep = contributors.keeper("mirror_output")
    assert keep("ptat_core", "xm3a") and keep("ptat_core", "xm4a")
    assert not keep("ptat_core", "xm5a") and not keep("ptat_core", "xm1a")
    with pytest.raises(contributors.ContributorError):
        contributors.keeper("no_such_set")


def test_groups_are_disjoint_and_cover_the_core():
    assert contributors.group_of("ptat_core", "xm1a") == "mirror_q"
    assert contributors.group_of("ptat_core", "xm11a") == "mirror_q"
    assert contributors.group_of("ptat_core", "xm10b") == "cascode"
    assert contributors.group_of("ptat_core", "xm7a") == "mirror_out"
    assert contributors.group_of("ptat_core", "xm2b") == "cascode"
    assert contributors.group_of("ptat_core", "xq2_17") == "npn"
    assert contributors.group_of("ptat_core", "xr1c") == "resistor"
    assert contributors.group_of("trim_mux", "xseg4") == "resistor"
    assert contributors.group_of("loop_ota", "XMS2_3") == "ota_sink"
    assert contributors.group_of("loop_ota", "XMPC1") == "ota_load"
    assert contributors.group_of("loop_ota", "XMT1") == "ota_rest"
    assert contributors.group_of("ptat_core", "xrfia") == "other"


def test_bench_errors_known_answer(tmp_path):
    snom = 4e-3
    temperature = np.arange(-40.0, 126.0)
    vptat = 1.01 * snom * (temperature + 273.15)
    (tmp_path / "vptat.txt").write_text("".join(f" {t:.6e}  {v:.9e}\n" for t, v in zip(temperature, vptat)))
    low, high = contributors.bench_errors(tmp_path, snom)
    assert high == pytest.approx(0.98, rel=1e-3)
    assert low == pytest.approx(-0.67, rel=1e-3)


def test_bench_errors_missing_sweep_fails(tmp_path):
    with pytest.raises(Exception):
        contributors.bench_errors(tmp_path, 4e-3)


def test_transient_ops_numbers_the_fallbacks():
    log = (CASES / "contributors_fallback.log").read_text()
    assert contributors.transient_ops(log) == [2, 3]


def test_transient_ops_needs_an_analysis():
    with pytest.raises(contributors.ContributorError):
        contributors.transient_ops("vptat_27 = 1.2\n")


def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_read_run_checks_points_and_agreement(tmp_path, monkeypatch):
    monkeypatch.setattr(contributors, "BUILD", tmp_path)
    good = ("start_steps = 2\nvptat_27 = 1.18\nvptat_125 = 1.57\npoints_high = 17\n"
            "vptat_27_low = 1.18005\nvptat_m40 = 0.92\npoints_low = 13\n")
    write_run(tmp_path / "tt" / "all_on" / "s1", good)
    figures, fallback = contributors.read_run("tt", "all_on", 1)
    assert figures["vptat_125"] == pytest.approx(1.57) and not fallback
    write_run(tmp_path / "tt" / "all_on" / "s2", good.replace("points_low = 13", "points_low = 12"))
    with pytest.raises(contributors.ContributorError):
        contributors.read_run("tt", "all_on", 2)
    write_run(tmp_path / "tt" / "all_on" / "s3", good.replace("vptat_27_low = 1.18005", "vptat_27_low = 1.2129"))
    with pytest.raises(contributors.ContributorError):
        contributors.read_run("tt", "all_on", 3)
    with pytest.raises(contributors.ContributorError):
        contributors.read_run("tt", "all_on", 4)


def test_control_indices_follow_the_start():
    text = contributors.control(2)
    assert "dc temp 13 125 7" in text and "dc temp 40.4 -40 -6.7" in text
    assert "v(vptat)[2]" in text and "v(vptat)[16]" in text and "v(vptat)[12]" in text
