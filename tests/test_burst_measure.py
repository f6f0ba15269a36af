"""Tests of benches/burst_measure.py on piecewise-linear signals with known answers."""

import bisect
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import burst_measure as bm  # noqa: E402

VDD, EDGE = 1.2, 50e-12
PERIOD, WIDTH = 6.25e-9, 6.25e-9 * 4 / 14


def pulse_corners(starts_widths, high=VDD, edge=EDGE):
    """Corners (t, v) of a train of trapezoid pulses; start is where the rise begins."""
    corners = [(0.0, 0.0)]
    for start, width in starts_widths:
        corners += [(start, 0.0), (start + edge, high), (start + width, high), (start + width + edge, 0.0)]
    return corners


def value_at(corners, moment):
    times = [time for time, _ in corners]
    place = bisect.bisect_right(times, moment)
    if place >= len(corners):
        return corners[-1][1]
    (t0, v0), (t1, v1) = corners[place - 1], corners[place]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)


def write_table(path, signals, stop):
    """signals: {name: corners}. One time column holding every corner of every signal."""
    moments = sorted({time for corners in signals.values() for time, _ in corners if time <= stop} | {stop})
    with open(path, "w") as stream:
        stream.write(" time " + " ".join(f"v({name})" for name in signals) + "\n")
        for moment in moments:
            stream.write(f" {moment:.9e} " + " ".join(f"{value_at(corners, moment):.6e}" for corners in signals.values()) + "\n")
    return path


def burst(first_rise, count=32, period=PERIOD, width=WIDTH, shift=PERIOD / 2, widths=None):
    """Rise starts of ph1 and ph2 pulses: ph2 starts shift after each ph1 start."""
    widths = widths or [width] * count
    one = [(first_rise + k * period, widths[k]) for k in range(count)]
    two = [(first_rise + shift + k * period, width) for k in range(count)]
    return one, two


def strobe(falls, low_for=100e-9, edge=EDGE):
    """Strobe high at rest, falling (edge starting) at each time in falls."""
    corners = [(0.0, VDD)]
    for fall in falls:
        corners += [(fall, VDD), (fall + edge, 0.0), (fall + low_for, 0.0), (fall + low_for + edge, VDD)]
    return corners


def run_main(tmp_path, capsys, signals, stop, *options):
    path = write_table(tmp_path / "burst.dat", signals, stop)
    code = bm.main([str(path), *options])
    out = capsys.readouterr().out
    found = {}
    for line in out.splitlines():
        if "=" in line:
            name, value = (word.strip() for word in line.split("="))
            found.setdefault(name, []).append(float(value))
    return code, found


def one_burst_signals(**changes):
    one, two = burst(first_rise=11e-9 - EDGE / 2, **changes)
    return {"strobe": strobe([10e-9 - EDGE / 2]), "ph1": pulse_corners(one), "ph2": pulse_corners(two),
            "vsrc": [(0.0, VDD), (1.0, VDD)]}


def test_known_burst(tmp_path, capsys):
    code, found = run_main(tmp_path, capsys, one_burst_signals(), 400e-9)
    assert code == 0
    assert found["edges"] == [32, 32]
    assert found["latency_ns"][0] == pytest.approx(1.0, abs=0.005)
    assert min(found["duty_pct"]) == pytest.approx(100 * 4 / 14, abs=0.05)
    assert max(found["duty_pct"]) == pytest.approx(100 * 4 / 14, abs=0.05)
    # ph1 falls at 11 + 1.786 ns, ph2 rises at 11 + 3.125 ns: 1339 ps; the other gap is the same.
    assert found["gap_ps"][0] == pytest.approx(1e12 * (PERIOD / 2 - WIDTH), abs=2)
    assert all(ratio == pytest.approx(1.0, abs=1e-6) for ratio in found["width_ratio"])
    assert found["after_stop_frac"][0] == pytest.approx(0.0, abs=1e-9)


def test_half_burst_counts_half(tmp_path, capsys):
    _, found = run_main(tmp_path, capsys, one_burst_signals(count=16), 400e-9)
    assert found["edges"] == [16, 16]


def test_latency_from_strobe_fall_to_ph1_rise(tmp_path, capsys):
    signals = one_burst_signals()
    # The strobe rose at 2 ns before falling at 10 ns: the latency counts from the fall only.
    signals["strobe"] = [(0.0, 0.0), (2e-9, 0.0), (2e-9 + EDGE, VDD)] + strobe([10e-9 - EDGE / 2])[1:]
    _, found = run_main(tmp_path, capsys, signals, 400e-9)
    assert found["latency_ns"][0] == pytest.approx(1.0, abs=0.005)
    assert found["latency_ns"][0] < 1e9 * WIDTH  # not measured to ph1's fall


def test_cut_first_and_last_pulse(tmp_path, capsys):
    widths = [WIDTH / 2] + [WIDTH] * 30 + [WIDTH * 0.8]
    _, found = run_main(tmp_path, capsys, one_burst_signals(widths=widths), 400e-9)
    ratios = found["width_ratio"]
    assert ratios[0] == pytest.approx(0.5, abs=0.01)
    assert ratios[1] == pytest.approx(0.8, abs=0.01)
    assert ratios[2:] == pytest.approx([1.0, 1.0], abs=1e-6)
    assert min(found["duty_pct"]) == pytest.approx(100 * 2 / 14, abs=0.1)


def test_excursion_after_stop(tmp_path, capsys):
    signals = one_burst_signals()
    bump = [(300e-9, 0.0), (301e-9, 0.3), (302e-9, 0.0)]
    signals["ph2"] = signals["ph2"] + bump
    _, found = run_main(tmp_path, capsys, signals, 400e-9)
    assert found["after_stop_frac"][0] == pytest.approx(0.25, abs=0.001)
    assert found["edges"] == [32, 32]


def test_tail_of_the_last_edge_is_no_excursion(tmp_path, capsys):
    """The last pulse falls fast to 0.15 V, then slowly to 0 over 2 ns: no excursion."""
    signals = one_burst_signals()
    last_start = signals["ph2"][-4][0]
    fall = last_start + WIDTH + EDGE
    signals["ph2"] = signals["ph2"][:-1] + [(fall, 0.15), (fall + 0.5e-9, 0.11), (fall + 1e-9, 0.07), (fall + 2e-9, 0.0)]
    _, found = run_main(tmp_path, capsys, signals, 400e-9)
    assert found["after_stop_frac"][0] == pytest.approx(0.0, abs=0.01)
    assert found["edges"] == [32, 32]


@pytest.mark.parametrize("shift", [PERIOD / 2 - 0.4e-9, PERIOD / 2 + 0.4e-9])
def test_least_gap_in_either_order(tmp_path, capsys, shift):
    """ph2 placed early or late: the least gap is on one side or the other, and both are seen."""
    _, found = run_main(tmp_path, capsys, one_burst_signals(shift=shift), 400e-9)
    gap_12 = shift - WIDTH  # ph1 fall to ph2 rise
    gap_21 = PERIOD - shift - WIDTH  # ph2 fall to next ph1 rise
    assert found["gap_ps"][0] == pytest.approx(1e12 * min(gap_12, gap_21), abs=2)


def test_overlap_gives_negative_gap(tmp_path, capsys):
    _, found = run_main(tmp_path, capsys, one_burst_signals(shift=WIDTH - 0.2e-9), 400e-9)
    assert found["gap_ps"][0] == pytest.approx(-200, abs=2)


@pytest.mark.parametrize("order", [(1.0, 1.6), (1.6, 1.0)])
def test_duty_extremes_in_either_order(tmp_path, capsys, order):
    widths = [WIDTH] * 32
    widths[5], widths[20] = WIDTH * order[0], WIDTH * order[1]
    _, found = run_main(tmp_path, capsys, one_burst_signals(widths=widths), 400e-9)
    assert max(found["duty_pct"]) == pytest.approx(100 * 4 / 14 * 1.6, abs=0.1)
    assert min(found["duty_pct"]) == pytest.approx(100 * 4 / 14, abs=0.1)


def test_two_bursts_and_a_late_start(tmp_path, capsys):
    one_a, two_a = burst(first_rise=11e-9)
    one_b, two_b = burst(first_rise=262e-9 + 2e-9)
    signals = {"strobe": strobe([10e-9, 110e-9, 262e-9], low_for=50e-9), "ph1": pulse_corners(one_a + one_b),
               "ph2": pulse_corners(two_a + two_b), "vsrc": [(0.0, VDD), (1.0, VDD)]}
    code, found = run_main(tmp_path, capsys, signals, 600e-9, "--starts", "0,2", "--late", "2")
    assert code == 0
    assert found["edges"] == [32, 32, 32, 32]
    assert found["latency_ns"] == pytest.approx([1.0], abs=0.03)
    assert found["latency_late_ns"] == pytest.approx([2.0], abs=0.03)


def test_strobe_falls_before_after_are_not_counted(tmp_path, capsys):
    one, two = burst(first_rise=211e-9 - EDGE / 2)
    signals = {"strobe": strobe([50e-9 - EDGE / 2, 210e-9 - EDGE / 2], low_for=50e-9), "ph1": pulse_corners(one),
               "ph2": pulse_corners(two), "vsrc": [(0.0, VDD), (1.0, VDD)]}
    code, found = run_main(tmp_path, capsys, signals, 600e-9, "--after", "100e-9")
    assert code == 0
    assert found["edges"] == [32, 32]
    assert found["latency_ns"] == pytest.approx([1.0], abs=0.005)
    code, found = run_main(tmp_path, capsys, signals, 600e-9)
    assert found["edges"] == [0, 0, 32, 32]


def pin_corners(rises_falls, edge=EDGE):
    """The test pin: low at rest, high from each rise to its fall."""
    corners = [(0.0, 0.0)]
    for rise, fall in rises_falls:
        corners += [(rise, 0.0), (rise + edge, VDD), (fall, VDD), (fall + edge, 0.0)]
    return corners


def ring_runs(counts, gap=400e-9, first=20e-9):
    """One run of the ring a test pulse, with counts[k] pulses on each phase in run k."""
    ones, twos, tests = [], [], []
    for index, count in enumerate(counts):
        start = first + index * gap
        one, two = burst(first_rise=start + 2e-9, count=count)
        ones, twos = ones + one, twos + two
        tests.append((start, start + 12e-9))
    return {"test": pin_corners(tests), "ph1": pulse_corners(ones), "ph2": pulse_corners(twos),
            "vsrc": [(0.0, VDD), (1.0, VDD)]}


def test_tester_runs_count_modulo_32(tmp_path, capsys):
    code, found = run_main(tmp_path, capsys, ring_runs([40, 32]), 800e-9, "--tester", "--after", "10e-9")
    assert code == 0
    assert found["edges"] == [40, 40, 32, 32]
    assert found["edges_mod32"] == [8, 8, 0, 0]
    assert found["width_ratio"] == pytest.approx([1.0, 1.0, 1.0, 1.0], abs=1e-6)
    assert found["after_stop_frac"] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_tester_runs_restart_shows_in_its_own_run(tmp_path, capsys):
    """A restart of 31 more pulses in the second of three runs: that run alone is off by 31."""
    code, found = run_main(tmp_path, capsys, ring_runs([32, 63, 32]), 1200e-9, "--tester", "--runs", "3")
    assert code == 0
    assert found["edges_mod32"] == [0, 0, 31, 31, 0, 0]


@pytest.mark.parametrize("counts", [[32, 64, 64, 32], [64, 32, 32, 64]])
def test_tester_runs_of_one_or_two_bursts(tmp_path, capsys, counts):
    """Leaving tester mode around the hold cycle (R10) stops the ring after 32 or 64 cycles,
    in either order: both are whole, and each run's own count is printed."""
    code, found = run_main(tmp_path, capsys, ring_runs(counts, gap=500e-9), 2000e-9, "--tester", "--runs", "4")
    assert code == 0
    assert found["edges"] == [count for count in counts for _ in range(2)]
    assert found["edges_mod32"] == [0] * 8


@pytest.mark.parametrize("narrow", [0, 31])
def test_tester_runs_runt_in_either_place(tmp_path, capsys, narrow):
    """A runt first or last in the run: the narrowest width over the median shows it."""
    signals = ring_runs([32])
    one = list(burst(first_rise=22e-9)[0])
    one[narrow] = (one[narrow][0], WIDTH * 0.3)
    signals["ph1"] = pulse_corners(one)
    code, found = run_main(tmp_path, capsys, signals, 400e-9, "--tester", "--runs", "1")
    assert code == 0
    assert found["width_ratio"][0] == pytest.approx(0.3, abs=0.01)


def test_tester_runs_wrong_number_fails(tmp_path, capsys):
    code, found = run_main(tmp_path, capsys, ring_runs([32] * 5), 2100e-9, "--tester", "--runs", "6")
    assert code == 1 and not found


def test_tester_runs_one_dead_run_fails(tmp_path, capsys):
    """Six test pulses, but the ring never starts in the fourth: the table fails as a whole."""
    code, found = run_main(tmp_path, capsys, ring_runs([32, 32, 32, 0, 32, 32]), 2500e-9, "--tester", "--runs", "6")
    assert code == 1 and not found


def test_tester_mode_needs_the_test_column(tmp_path, capsys):
    signals = ring_runs([32])
    del signals["test"]
    code, found = run_main(tmp_path, capsys, signals, 400e-9, "--tester")
    assert code == 1 and not found


def test_runs_without_tester_mode_fails(tmp_path, capsys):
    code, found = run_main(tmp_path, capsys, one_burst_signals(), 400e-9, "--runs", "1")
    assert code == 1 and not found


def test_missing_file_fails(tmp_path, capsys):
    assert bm.main([str(tmp_path / "absent.dat")]) == 1


def test_missing_column_fails(tmp_path, capsys):
    signals = one_burst_signals()
    del signals["ph2"]
    code, found = run_main(tmp_path, capsys, signals, 400e-9)
    assert code == 1 and not found


def test_garbled_line_fails(tmp_path, capsys):
    path = write_table(tmp_path / "burst.dat", one_burst_signals(), 400e-9)
    lines = path.read_text().split("\n")
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert bm.main([str(path)]) == 1


def test_no_strobe_fall_fails(tmp_path, capsys):
    signals = one_burst_signals()
    signals["strobe"] = [(0.0, VDD), (1.0, VDD)]
    code, found = run_main(tmp_path, capsys, signals, 400e-9)
    assert code == 1 and not found


def test_no_pulses_gives_zero_edges_and_no_other_figure(tmp_path, capsys):
    signals = one_burst_signals()
    signals["ph1"] = signals["ph2"] = [(0.0, 0.0), (1.0, 0.0)]
    code, found = run_main(tmp_path, capsys, signals, 400e-9)
    assert code == 0
    assert found["edges"] == [0, 0]
    assert math.isnan(found["latency_ns"][0]) and math.isnan(found["duty_pct"][0])
