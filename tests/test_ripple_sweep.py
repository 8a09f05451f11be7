import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ripple_sweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_points_one_two_five_a_decade():
    assert ripple_sweep.frequencies(1e6, 5e7) == [1e6, 2e6, 5e6, 1e7, 2e7, 5e7]
    assert ripple_sweep.frequencies(1e6, 1e9)[-1] == 1e9
    assert len(ripple_sweep.frequencies(1e6, 1e9)) == 10


def test_bad_range_raises():
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.frequencies(1e7, 1e6)


def test_values_known_answer():
    figures = ripple_sweep.read_values(CASES / "ripple_sweep_values.csv")
    assert figures == {"shift_c": pytest.approx(0.0285), "shift_plain_c": pytest.approx(0.0499)}


def test_missing_garbled_and_absent_values_raise():
    for name in ("ripple_sweep_missing.csv", "ripple_sweep_garbled.csv", "no_such_values.csv"):
        with pytest.raises(ripple_sweep.SweepError):
            ripple_sweep.read_values(CASES / name)


def test_table_marks_a_point_over_the_limit_and_one_without_figure():
    points = [(1e6, {"shift_c": 0.03, "shift_plain_c": 0.05}), (1e8, {"shift_c": 0.38, "shift_plain_c": 0.01}),
              (1e9, None)]
    text = ripple_sweep.table("fast", 3.0, points, "make ripple-sweep", "2026-12-25")
    assert "| 1 MHz | 0.0300 | 0.0500 | yes |" in text
    assert "| 100 MHz | 0.3800 | 0.0100 | no |" in text
    assert "| 1 GHz | not measured | not measured | no |" in text
