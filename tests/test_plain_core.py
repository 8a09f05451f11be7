import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plain_core  # noqa: E402

SAMPLE = """.subckt ptat_core VDD VSS CTRL PGATE INP INN
* mirror gate filter
xrf CTRL PGATE VSS rhigh w=0.5u l=60u
xrfia VA INN VSS rppd w=2u l=20u
* mirror units: two
xm1 VA PGATE VDD VDD sg13_hv_pmos w=1u l=1u
xq1 VAX VA VSS VSS npn13G2
xr1 VB VSS VSS rppd w=2u l=40u
.ends ptat_core
"""


def test_filters_dropped_and_nodes_renamed():
    text = plain_core.plain(SAMPLE)
    assert ".subckt ptat_core_plain VDD VSS CTRL PGATE INP INN" in text
    assert "rhigh" not in text and "xrfia" not in text
    assert "xm1 INN PGATE VDD VDD" in text
    assert "xq1 VAX INN VSS" in text
    assert "xr1 INP VSS" in text
    assert text.rstrip().endswith(".ends ptat_core_plain")


def test_plain_core_gets_its_own_loads():
    text = plain_core.plain(SAMPLE)
    assert "xwva INN VSS cparasitic c=8f" in text
    assert "xwpg PGATE VSS cparasitic c=30f" in text
    assert text.index("xwpg") < text.index(".ends ptat_core_plain")


def test_loads_left_in_the_drawn_core_fail():
    loaded = SAMPLE.replace(".ends ptat_core", "xwva VA VSS cparasitic c=8f\n.ends ptat_core")
    with pytest.raises(ValueError):
        plain_core.plain(loaded)


def test_missing_filter_label_fails():
    with pytest.raises(ValueError):
        plain_core.plain(SAMPLE.replace("* mirror gate filter\n", ""))


def test_committed_plain_core_is_current():
    result = subprocess.run([sys.executable, str(ROOT / "scripts/plain_core.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
