import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop_gain.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("loop_gain", SCRIPT)
loop_gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_gain)

# two-pole case of loop_gain_two_pole.sp: a0 = 1000, poles at 1 khz and 5 mhz
A0, P1, P2 = 1000.0, 1e3, 5e6


def two_pole_by_hand():
    # |T| = 1 is a quadratic in f^2
    a = 1 / (P1 ** 2 * P2 ** 2)
    b = 1 / P1 ** 2 + 1 / P2 ** 2
    c = 1 - A0 ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(ugf / P1) + math.atan(ugf / P2))
    return pm, ugf


def probe_columns(frequency, drive_admittance, load_admittance, transconductance):
    """Both probe runs of a loop whose driving node sinks G v(load) into Ya, loaded by Yb."""
    ya, yb, g = drive_admittance, load_admittance, transconductance
    v1 = (g + yb) / (ya + g + yb)
    i1 = yb * (v1 - 1)
    v2 = 1 / (ya + yb + g)
    i2 = yb * v2
    return {"v1": v1, "i1": i1, "v2": v2, "i2": i2}


def write_probe(path, frequency, columns):
    header = "frequency " + " ".join(f"{name} {name}" for name in loop_gain.VECTORS)
    rows = [frequency]
    for name in loop_gain.VECTORS:
        rows += [columns[name].real, columns[name].imag]
    np.savetxt(path, np.column_stack(rows), header=header, comments="", fmt="%.12e")
    return path


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


def test_two_pole_case_matches_hand_figures():
    pm, ugf = two_pole_by_hand()
    result = run(str(CASES / "loop_gain_two_pole.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert values["ugf_hz"] == pytest.approx(ugf, rel=0.005)


def test_probe_current_is_used():
    # output conductance on the driving side and a capacitive load make i1 and i2 count
    frequency = np.logspace(0, 9, 226)
    s = 2j * math.pi * frequency
    ya = 1e-6 + s * 1e-12
    yb = 1e-6 + s * 4e-12
    g = 1e-2 / (1 + s / (2 * math.pi * 2e6))
    gain = loop_gain.loop_gain(probe_columns(frequency, ya, yb, g))
    np.testing.assert_allclose(gain, g / (ya + yb), rtol=1e-9)

    expected = g / (ya + yb)
    pm, ugf = loop_gain.margins(frequency, expected)
    magnitude = np.abs(expected)
    crossing = np.argmax(magnitude < 1)
    assert frequency[crossing - 1] <= ugf <= frequency[crossing]
    phase = 180 + np.degrees(np.angle(expected[crossing]))
    assert pm == pytest.approx(phase, abs=2.0)


def test_reversed_probe_fails(tmp_path):
    frequency = np.logspace(0, 9, 226)
    s = 2j * math.pi * frequency
    ya = 1e-6 + s * 1e-12
    yb = 1e-6 + s * 4e-12
    g = -1e-2 / (1 + s / (2 * math.pi * 2e6))
    path = write_probe(tmp_path / "tian.txt", frequency, probe_columns(frequency, ya, yb, g))
    result = run(str(path))
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_margins_rejects_no_crossing():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(loop_gain.LoopGainError):
        loop_gain.margins(frequency, 100.0 / (1 + 1j * frequency / 1e12))
    with pytest.raises(loop_gain.LoopGainError):
        loop_gain.margins(frequency, 0.5 / (1 + 1j * frequency / 1e3))


@pytest.mark.parametrize("name", ["loop_gain_garbled.txt", "loop_gain_short.txt"])
def test_bad_files_fail(name):
    with pytest.raises(loop_gain.LoopGainError):
        loop_gain.read_probe(CASES / name)
    result = run(str(CASES / name))
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "tian.txt"))
    assert result.returncode != 0
    result = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_wrong_header_fails(tmp_path):
    text = (CASES / "loop_gain_two_pole.txt").read_text().splitlines()
    swapped = text[0].replace("v1", "vx", 1)
    path = tmp_path / "tian.txt"
    path.write_text("\n".join([swapped] + text[1:]) + "\n")
    with pytest.raises(loop_gain.LoopGainError):
        loop_gain.read_probe(path)


def state_case(tmp_path, **changes):
    """The two-pole probe beside a state file, with some operating-point values replaced."""
    shutil.copy(CASES / "loop_gain_two_pole.txt", tmp_path / "tian.txt")
    lines = []
    for line in (CASES / "loop_state_normal.txt").read_text().splitlines():
        name = line.split(" = ")[0]
        lines.append(f"{name} = {changes[name]!r}" if name in changes else line)
    (tmp_path / "state.txt").write_text("\n".join(lines) + "\n")
    return tmp_path / "tian.txt"


def test_normal_state_keeps_margins(tmp_path):
    pm, _ = two_pole_by_hand()
    result = run("--state", str(state_case(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["pm_deg"] == pytest.approx(pm, abs=0.2)


@pytest.mark.parametrize("changes", [
    {"vptat_v": 3.03},
    {"vptat_v": 1.12},
    {"vptat_v": 1.30},
    {"va_v": 0.7021, "vb_v": 0.7010},
    {"va_v": 0.7010, "vb_v": 0.7021},
])
def test_other_state_prints_failed(tmp_path, changes):
    result = run("--state", str(state_case(tmp_path, **changes)))
    assert result.returncode == 0, result.stderr
    assert "pm_deg = failed" in result.stdout.splitlines()
    assert "ugf_hz = failed" in result.stdout.splitlines()
    assert "not the normal state" in result.stderr


@pytest.mark.parametrize("changes", [
    {"vptat_v": 1.13},
    {"vptat_v": 1.29},
    {"va_v": 0.7019, "vb_v": 0.7010},
    {"va_v": 0.7010, "vb_v": 0.7019},
])
def test_state_just_inside_passes(tmp_path, changes):
    state = loop_gain.read_state(state_case(tmp_path, **changes).parent / "state.txt")
    assert loop_gain.state_faults(state) == []


def test_state_ignored_without_option(tmp_path):
    path = state_case(tmp_path, vptat_v=3.03)
    result = run(str(path))
    assert result.returncode == 0, result.stderr
    assert "pm_deg" in figures(result.stdout)


@pytest.mark.parametrize("changes", [
    {"vptat_low_v": 1.2966608258, "vptat_high_v": 1.1243955465},
    {"offset_limit_v": 0.0},
    {"vptat_v": float("nan")},
])
def test_unusable_state_fails(tmp_path, changes):
    result = run("--state", str(state_case(tmp_path, **changes)))
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


@pytest.mark.parametrize("name", ["loop_state_garbled.txt", "loop_state_short.txt"])
def test_bad_state_files_fail(tmp_path, name):
    shutil.copy(CASES / "loop_gain_two_pole.txt", tmp_path / "tian.txt")
    shutil.copy(CASES / name, tmp_path / "state.txt")
    with pytest.raises(loop_gain.LoopGainError):
        loop_gain.read_state(tmp_path / "state.txt")
    result = run("--state", str(tmp_path / "tian.txt"))
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_missing_state_file_fails(tmp_path):
    shutil.copy(CASES / "loop_gain_two_pole.txt", tmp_path / "tian.txt")
    result = run("--state", str(tmp_path / "tian.txt"))
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
