"""Tests of benches/bad_strobe_measure.py on piecewise-linear signals with known answers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bad_strobe_measure as bsm  # noqa: E402
from test_burst_measure import EDGE, VDD, WIDTH, burst, pulse_corners, write_table  # noqa: E402

SUPPLY = [(0.0, VDD), (1.0, VDD)]
QUIET = [(0.0, 0.0), (1.0, 0.0)]


def bouncing(first, bounces=3, spacing=2e-9, low_for=100e-9):
    """Strobe high at rest, falling at first and bouncing back up bounces - 1 times, 1 ns each."""
    corners = [(0.0, VDD)]
    for k in range(bounces):
        fall = first + k * spacing
        corners += [(fall, VDD), (fall + EDGE, 0.0)]
        if k < bounces - 1:
            corners += [(fall + 1e-9, 0.0), (fall + 1e-9 + EDGE, VDD)]
    end = first + (bounces - 1) * spacing + low_for
    return corners + [(end, 0.0), (end + EDGE, VDD)]


def run(tmp_path, capsys, signals, stop, *options):
    path = write_table(tmp_path / "bad_strobe.dat", signals, stop)
    code = bsm.main([str(path), *options])
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = (word.strip() for word in line.split("="))
        found.setdefault(name, []).append(float(value))
    return code, found


def bounce_and_burst(**changes):
    one, two = burst(first_rise=12e-9, **changes)
    return {"strobe": bouncing(10e-9), "ph1": pulse_corners(one), "ph2": pulse_corners(two), "vsrc": SUPPLY}


def test_bounce_with_one_whole_burst(tmp_path, capsys):
    code, found = run(tmp_path, capsys, bounce_and_burst(), 400e-9)
    assert code == 0
    assert found["started"] == [1]
    assert found["edges"] == [32, 32]
    assert found["edges_mod32"] == [0, 0]
    assert found["width_ratio"] == pytest.approx([1.0, 1.0], abs=1e-6)
    assert found["after_stop_frac"] == pytest.approx([0.0], abs=1e-9)


def test_ignored_strobe(tmp_path, capsys):
    signals = {"strobe": bouncing(10e-9, bounces=1, low_for=3e-9), "ph1": QUIET, "ph2": QUIET, "vsrc": SUPPLY}
    code, found = run(tmp_path, capsys, signals, 400e-9)
    assert code == 0
    assert found["started"] == [0]
    assert found["edges"] == [0, 0]
    assert found["width_ratio"] == [1.0, 1.0]
    assert found["after_stop_frac"] == pytest.approx([0.0], abs=1e-9)


def test_ignored_strobe_with_a_bump(tmp_path, capsys):
    """No edge crosses half the supply, but ph2 rises to 0.3 V: the excursion shows it."""
    signals = {"strobe": bouncing(10e-9), "ph1": QUIET, "ph2": [(0.0, 0.0), (50e-9, 0.0), (51e-9, 0.3), (52e-9, 0.0)],
               "vsrc": SUPPLY}
    code, found = run(tmp_path, capsys, signals, 400e-9)
    assert code == 0
    assert found["started"] == [0]
    assert found["after_stop_frac"] == pytest.approx([0.25], abs=0.001)


def test_burst_and_a_restart_counts_off(tmp_path, capsys):
    """A bounce that restarts 31 more cycles: 63 a phase, 31 modulo 32."""
    one, two = burst(first_rise=12e-9, count=63)
    signals = {"strobe": bouncing(10e-9), "ph1": pulse_corners(one), "ph2": pulse_corners(two), "vsrc": SUPPLY}
    code, found = run(tmp_path, capsys, signals, 600e-9)
    assert code == 0
    assert found["edges"] == [63, 63]
    assert found["edges_mod32"] == [31, 31]


@pytest.mark.parametrize("narrow", [0, 31])
def test_cut_pulse_first_or_last(tmp_path, capsys, narrow):
    widths = [WIDTH] * 32
    widths[narrow] = WIDTH * 0.4
    code, found = run(tmp_path, capsys, bounce_and_burst(widths=widths), 400e-9)
    assert code == 0
    assert found["width_ratio"][0] == pytest.approx(0.4, abs=0.01)
    assert found["width_ratio"][1] == pytest.approx(1.0, abs=1e-6)


def test_window_starts_at_the_first_fall_after(tmp_path, capsys):
    """A power-up strobe edge before --after is left out; the burst after the next fall is counted."""
    one, two = burst(first_rise=212e-9)
    strobe = [(0.0, 0.0), (5e-9, 0.0), (5e-9 + EDGE, VDD)] + bouncing(210e-9)[1:]
    signals = {"strobe": strobe, "ph1": pulse_corners(one), "ph2": pulse_corners(two), "vsrc": SUPPLY}
    code, found = run(tmp_path, capsys, signals, 600e-9, "--after", "100e-9")
    assert code == 0
    assert found["edges"] == [32, 32]


def test_one_phase_alone_fails(tmp_path, capsys):
    signals = bounce_and_burst()
    signals["ph2"] = QUIET
    code, found = run(tmp_path, capsys, signals, 400e-9)
    assert code == 1 and not found


def test_burst_cut_by_the_record_end(tmp_path, capsys):
    """The record ends inside the burst: the counts fall short, and the pulse cut by the end
    counts as an excursion after the last whole one."""
    code, found = run(tmp_path, capsys, bounce_and_burst(), 100e-9)
    assert code == 0
    assert found["edges"] == [15, 14]
    assert found["edges_mod32"] == [15, 14]
    assert found["after_stop_frac"] == pytest.approx([1.0], abs=1e-6)


def test_no_strobe_fall_fails(tmp_path, capsys):
    signals = bounce_and_burst()
    signals["strobe"] = SUPPLY
    code, found = run(tmp_path, capsys, signals, 400e-9)
    assert code == 1 and not found


def test_missing_strobe_column_fails(tmp_path, capsys):
    signals = bounce_and_burst()
    del signals["strobe"]
    code, found = run(tmp_path, capsys, signals, 400e-9)
    assert code == 1 and not found


def test_garbled_line_fails(tmp_path, capsys):
    path = write_table(tmp_path / "bad_strobe.dat", bounce_and_burst(), 400e-9)
    lines = path.read_text().split("\n")
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert bsm.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert bsm.main([str(tmp_path / "absent.dat")]) == 1


def test_slow_ramp_burst_starting_before_half_supply(tmp_path, capsys):
    """A strobe falling over 20 ns: the first ph1 rise comes before the strobe reaches half
    supply (the trigger trips above it) and still counts; at half supply it would be left out."""
    ramp = [(0.0, VDD), (10e-9, VDD), (30e-9, 0.0), (200e-9, 0.0), (200e-9 + EDGE, VDD)]
    one, two = burst(first_rise=19e-9)
    signals = {"strobe": ramp, "ph1": pulse_corners(one), "ph2": pulse_corners(two), "vsrc": SUPPLY}
    code, found = run(tmp_path, capsys, signals, 400e-9)
    assert code == 0
    assert found["edges"] == [32, 32]
    assert found["edges_mod32"] == [0, 0]


def test_strobe_that_never_leaves_the_top_fails(tmp_path, capsys):
    """A dip to 95% of the supply is no fall: the table gives no window."""
    signals = bounce_and_burst()
    signals["strobe"] = [(0.0, VDD), (10e-9, VDD), (11e-9, 0.95 * VDD), (12e-9, VDD)]
    code, found = run(tmp_path, capsys, signals, 400e-9)
    assert code == 1 and not found
