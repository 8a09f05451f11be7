import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "blocks" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def states(rows):
    return {row["figure"]: row["state"] for row in rows}


def test_block_log_figures():
    figures = crossings.parse_figures((CASES / "crossings_block.log").read_text())
    assert figures["gain_db"] == pytest.approx(69.3)
    assert figures["sys_offset_mv"] == pytest.approx(-0.081)
    assert figures["gm_us"] == pytest.approx(27.2)
    assert "TEMP" not in figures


def test_signoff_summary_figures():
    figures = crossings.parse_figures((CASES / "crossings_signoff.txt").read_text())
    assert figures["error_c"] == pytest.approx(2.3808)
    assert figures["trim_code"] == 16
    assert figures["slope_mv_per_k"] == pytest.approx(3.9621)


def test_loop_ota_rows():
    figures = crossings.parse_figures((CASES / "crossings_block.log").read_text())
    found = states(crossings.rows_for("ss_hot_3v0", "loop_ota_dc", figures))
    assert found["gain_db"] == "pass"
    assert found["sys_offset_mv"] == "pass"
    # offsets of either sign past 0.2 mV miss
    assert found["icm_lo_offset_mv"] == "miss"
    assert found["icm_hi_offset_mv"] == "miss"
    assert found["out_lo_offset_mv"] == "pass"
    assert found["out_hi_offset_mv"] == "missing"
    assert found["gm_us"] == "recorded"


def test_error_over_limit_is_a_miss():
    figures = crossings.parse_figures((CASES / "crossings_signoff.txt").read_text())
    found = states(crossings.rows_for("ss_hot_3v0", "function", figures))
    assert found == {"error_c": "miss", "trim_code": "pass"}
    found = states(crossings.rows_for("ss_hot_3v0", "function", {"error_c": 1.19, "trim_code": 31}))
    assert found == {"error_c": "pass", "trim_code": "miss"}


def test_failed_figure_is_missing():
    figures = crossings.parse_figures((CASES / "crossings_failed.log").read_text())
    assert "settle_error_pct" not in figures
    found = states(crossings.rows_for("ss_cold_3v6", "startup", figures))
    assert found["settle_error_pct"] == "missing"


def test_judge_bounds():
    assert crossings.judge(49.0, "min", 50.0) == "miss"
    assert crossings.judge(51.0, "min", 50.0) == "pass"
    assert crossings.judge(0.05, "max", 0.1) == "pass"
    assert crossings.judge(0.2, "max", 0.1) == "miss"
    assert crossings.judge(-0.3, "abs", 0.2) == "miss"
    assert crossings.judge(0.3, "abs", 0.2) == "miss"
    assert crossings.judge(0.45, "range", (0.3, 0.6)) == "pass"
    assert crossings.judge(0.9, "range", (0.3, 0.6)) == "miss"
    assert crossings.judge(float("nan"), "max", 0.1) == "missing"
    assert crossings.judge(None, "max", 0.1) == "missing"
    with pytest.raises(crossings.CrossingError):
        crossings.judge(1.0, "between", 0.1)


def test_table_lists_misses(tmp_path):
    rows = crossings.rows_for("ff_wcs", "dcpsr", {"sens_c": 0.25})
    rows += crossings.rows_for("ff_wcs", "loop_stability", {"pm_deg": 61.0})
    table = tmp_path / "table.md"
    misses = crossings.write_table(rows, table)
    assert [row["figure"] for row in misses] == ["sens_c"]
    text = table.read_text()
    misses_part = text.split("## Misses")[1]
    assert "sens_c" in misses_part and "pm_deg" not in misses_part


def test_config_holds_its_case_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "CONFIG_DIR", tmp_path)
    crossings.write_config("ff_hot_3v0")
    text = crossings.config_path("ff_hot_3v0").read_text()
    assert text.count("[[corner]]") == 1
    assert 'name = "ff_hot_3v0"' in text
    assert 'process = "ff"' in text and "vdd = 3.0" in text and "temp = 125" in text
    assert crossings.config_path("ss_hot_3v0") != crossings.config_path("ff_hot_3v0")


def test_jobs_below_one_is_refused():
    with pytest.raises(SystemExit):
        crossings.main(["--jobs", "0"])


def test_table_names_its_run(tmp_path):
    rows = crossings.rows_for("ff_wcs", "dcpsr", {"sens_c": 0.01})
    table = tmp_path / "table.md"
    crossings.write_table(rows, table, "commit abc1234")
    assert "This table is from the run of commit abc1234." in table.read_text()
    crossings.write_table(rows, table)
    assert "This table is from the run of" not in table.read_text()
