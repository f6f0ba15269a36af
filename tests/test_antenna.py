"""Tests of layout/antenna.py's reading of the kit's antenna report (KLayout .lyrdb).

The cases in tests/cases are reports in the deck's own format: every rule of the deck as a
category, and the places as items.
"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import antenna  # noqa: E402


def test_known_places_per_rule():
    counts = antenna.read_report(CASES / "antenna_known.lyrdb", "hbc_core")
    assert counts["Ant.b_Metal3"] == 3
    assert counts["Ant.b_TopMetal2"] == 1
    assert counts["Ant.g"] == 1
    assert counts["Ant.b_Metal4"] == 0
    assert sum(counts.values()) == 5


def test_clean_report_has_every_rule_and_no_place():
    counts = antenna.read_report(CASES / "antenna_clean.lyrdb", "hbc_core")
    assert set(antenna.RULES) <= set(counts)
    assert sum(counts.values()) == 0


@pytest.mark.parametrize("case, message", [
    ("antenna_garbled.lyrdb", "unreadable"),
    ("antenna_no_metal5.lyrdb", "Ant.b_Metal5"),
    ("antenna_missing.lyrdb", "no report"),
])
def test_bad_report_fails(case, message):
    with pytest.raises(antenna.ReportError, match=message):
        antenna.read_report(CASES / case, "hbc_core")


def test_report_of_another_cell_fails():
    with pytest.raises(antenna.ReportError, match="not 'hbc_ring'"):
        antenna.read_report(CASES / "antenna_known.lyrdb", "hbc_ring")


def test_missing_layout_fails_with_no_figure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "antenna.py"), str(tmp_path / "none.gds"),
                           "--cell", "hbc_core", "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "violations" not in done.stdout


def test_diodes_per_net_in_the_extraction():
    diodes = antenna.read_diodes(CASES / "antenna_core.spice", "hbc_core")
    assert diodes == {"code0": 2, "en": 2}


def test_netlist_without_the_cell_fails():
    with pytest.raises(antenna.ReportError, match="no subcircuit hbc_ring"):
        antenna.read_diodes(CASES / "antenna_core.spice", "hbc_ring")
