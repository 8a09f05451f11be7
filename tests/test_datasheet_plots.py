import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

SNOM = 4.0e-3


def ripple_tree(tmp_path, post=CASES / "datasheet_post.log"):
    for frequency in ("1000000.0", "1000000000.0"):
        folder = tmp_path / "spec" / "ripple" / f"tt_fripple_{frequency}_vdd_3.0"
        folder.mkdir(parents=True)
        shutil.copy(post, folder / "post.log")
    return tmp_path


def corner_tree(tmp_path, bench, name, source):
    for corner in plots.CORNERS:
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        shutil.copy(source, folder / name)
    return tmp_path


def test_emirr_known_answer():
    # 0.25 c at 4 mV/K is 1 mV, 100 mV over 1 mV is 40 db
    assert plots.emirr_db(0.25, SNOM) == pytest.approx(40.0, abs=1e-9)
    assert plots.emirr_db(2.5, SNOM) == pytest.approx(20.0, abs=1e-9)
    assert plots.emirr_db(0.5, SNOM) == pytest.approx(33.98, abs=0.01)


def test_emirr_refuses_zero_shift_and_bad_slope():
    with pytest.raises(plots.PlotError):
        plots.emirr_db(0.0, SNOM)
    with pytest.raises(plots.PlotError):
        plots.emirr_db(0.25, -SNOM)


def test_post_keeps_filtered_and_plain_apart():
    assert plots.read_post(CASES / "datasheet_post.log") == (0.0372166, 0.0358569)


def test_garbled_post_raises():
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_post(CASES / "datasheet_post_garbled.log")


def test_ripple_runs_read_frequency_and_supply(tmp_path):
    points = plots.read_ripple_runs(ripple_tree(tmp_path))
    assert sorted(point["frequency_hz"] for point in points) == [1e6, 1e9]
    assert {point["vdd"] for point in points} == {3.0}
    assert {point["corner"] for point in points} == {"tt"}


def test_garbled_post_in_a_run_raises(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_ripple_runs(ripple_tree(tmp_path, CASES / "datasheet_post_garbled.log"))


def test_missing_ripple_folder_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_ripple_runs(tmp_path)


def test_startup_columns_in_order():
    time, supply, vptat = plots.read_startup(CASES / "datasheet_startup.txt")
    assert time[2] == pytest.approx(10e-6)
    assert supply[2] == pytest.approx(3.3)
    assert vptat[-1] == pytest.approx(1.2011, rel=1e-3)


def test_garbled_and_missing_startup_raise(tmp_path):
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_startup(CASES / "datasheet_startup_garbled.txt")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_startup(tmp_path / "startup.txt")


def test_model_sweep(tmp_path):
    points = plots.read_model_sweep(CASES / "datasheet_model.csv")
    assert [point["plain_c"] for point in points] == [0.01, 5.0]
    with pytest.raises(plots.PlotError, match="corner"):
        plots.read_model_sweep(CASES / "datasheet_model_garbled.csv")


def test_missing_build_folder_fails_without_plots(tmp_path, capsys):
    out = tmp_path / "plots"
    assert plots.main(["--runs", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert "no such build folder" in capsys.readouterr().err
    assert not out.exists()


def test_missing_corner_fails_before_drawing(tmp_path, capsys):
    runs = corner_tree(tmp_path / "runs", "loop_stability", "tian.txt", CASES / "loop_gain_two_pole.txt")
    (runs / "spec" / "loop_stability" / "fast" / "tian.txt").unlink()
    out = tmp_path / "plots"
    assert plots.main(["--runs", str(runs), "--out", str(out), "--plots", "loop"]) == 1
    assert "fast" in capsys.readouterr().err
    assert not out.exists()


def test_loop_plot_written(tmp_path):
    runs = corner_tree(tmp_path / "runs", "loop_stability", "tian.txt", CASES / "loop_gain_two_pole.txt")
    out = tmp_path / "plots"
    assert plots.main(["--runs", str(runs), "--out", str(out), "--plots", "loop"]) == 0
    image = (out / "loop.png").read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(image) < 60000


def test_startup_plot_needs_its_waveform(tmp_path, capsys):
    runs = corner_tree(tmp_path / "runs", "startup", "run.log", CASES / "datasheet_post.log")
    assert plots.main(["--runs", str(runs), "--out", str(tmp_path / "plots"), "--plots", "startup"]) == 1
    assert "wrote no waveform" in capsys.readouterr().err


def test_vptat_error_uses_the_trim(tmp_path):
    temperature = np.arange(-40.0, 126.0)
    sweep = tmp_path / "vptat.txt"
    sweep.write_text("".join(f" {t:.6e}  {1.02 * SNOM * (t + 273.15):.9e}\n" for t in temperature))
    curves = plots.read_vptat(corner_tree(tmp_path / "runs", "function", "vptat.txt", sweep), SNOM)
    error = curves["slow"][2]
    assert error[-1] == pytest.approx(0.02 * 98, rel=1e-3)
    assert error[0] == pytest.approx(-0.02 * 67, rel=1e-3)
