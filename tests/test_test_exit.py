"""Tests of benches/test_exit.py: the state's comparison, the stitched and joined records."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import test_exit as te  # noqa: E402
from test_whole_circuit import raw  # noqa: E402
from whole_circuit import BenchError  # noqa: E402


def test_stitched_joins_the_shared_run_and_the_shifted_exit():
    shared = {"time": [0.0, 1.0, 2.0, 3.0], "ph1": [0.0, 1.0, 0.0, 1.0]}
    own = {"time": [0.0, 0.5, 1.5], "ph1": [0.0, 0.7, 0.2]}
    columns = te.stitched(shared, own, 2.0)
    assert columns["time"] == [0.0, 1.0, 2.0, 2.5, 3.5]
    assert columns["ph1"] == [0.0, 1.0, 0.0, 0.7, 0.2]


def test_stitched_fails_on_other_columns_or_a_short_shared_run():
    with pytest.raises(BenchError):
        te.stitched({"time": [0.0], "ph1": [0.0]}, {"time": [0.0], "ph2": [0.0]}, 0.0)
    with pytest.raises(BenchError):
        te.stitched({"time": [1.0], "ph1": [0.0]}, {"time": [0.0], "ph1": [0.0]}, 0.5)


def test_printed_reads_one_positive_value():
    assert te.printed("period              =  5.730160e-09\nd32 = 1.8e-07\n", "period") == pytest.approx(5.73016e-9)
    for log in ("", "period = 1\nperiod = 2\n", "period = abc\n", "period = -1e-9\n"):
        with pytest.raises(BenchError):
            te.printed(log, "period")


STATE = ["time", "v(xdut.a)", "v(xdut.xctrl.test_n)", "v(xdut.xctrl.tl2)", "i(vsup)", "v(texit_n)"]
NODES = {"v(xdut.a)", "v(xdut.xctrl.test_n)", "v(xdut.xctrl.tl2)"}


def states(tmp_path, first, second, times=(3e-8, 3e-8)):
    one = raw(tmp_path / "one.raw", STATE, [[1e-8, 0.0, 0.0, 0.0, 0.0, 0.0], [times[0], *first]])
    two = raw(tmp_path / "two.raw", STATE, [[2e-8, 1.0, 1.0, 1.0, 0.0, 0.0], [times[1], *second]])
    return one, two


def test_equal_states_differ_by_nothing(tmp_path):
    one, two = states(tmp_path, [1.1, 0.2, 0.9, -1e-6, 2e-8], [1.1, 0.2, 0.9, -1e-6, 2e-8])
    assert te.state_difference(one, two, NODES, 3e-8) == (0.0, "v(xdut.xctrl.tl2)")


def test_the_largest_difference_is_found_in_either_order_and_sign(tmp_path):
    base = [1.1, 0.2, 0.9, -1e-6, 2e-8]
    for moved in ([1.1, 0.25, 0.8, -1e-6, 2e-8], [1.1, 0.15, 1.0, -1e-6, 2e-8], [1.13, 0.2, 0.92, -1e-6, 2e-8]):
        expected = max((abs(left - right), name) for left, right, name in
                       zip(base, moved, ["v(xdut.a)", "v(xdut.xctrl.test_n)", "v(xdut.xctrl.tl2)"]))
        for pair in ((base, moved), (moved, base)):
            one, two = states(tmp_path, *pair)
            largest, node = te.state_difference(one, two, NODES, 3e-8)
            assert largest == pytest.approx(expected[0]) and node == expected[1]


def test_a_node_off_by_more_than_the_tolerance_is_found(tmp_path):
    off = 1.5 * te.TOLERANCE
    one, two = states(tmp_path, [1.1, 0.2, 0.9, 0.0, 2e-8], [1.1, 0.2 + off, 0.9 + 0.5 * te.TOLERANCE, 0.0, 2e-8])
    largest, node = te.state_difference(one, two, NODES, 3e-8)
    assert largest > te.TOLERANCE and node == "v(xdut.xctrl.test_n)"
    assert largest == pytest.approx(off)


def test_currents_and_nodes_outside_the_state_are_not_compared(tmp_path):
    one, two = states(tmp_path, [1.1, 0.2, 0.9, -1e-6, 2e-8], [1.1, 0.2, 0.9, -1.0, 3e-8])
    assert te.state_difference(one, two, NODES, 3e-8)[0] == 0.0


def test_states_at_other_times_fail(tmp_path):
    one, two = states(tmp_path, [1.1, 0.2, 0.9, 0.0, 0.0], [1.1, 0.2, 0.9, 0.0, 0.0], times=(3e-8, 3e-8 + 1e-12))
    with pytest.raises(BenchError):
        te.state_difference(one, two, NODES, 3e-8)
    one, two = states(tmp_path, [1.1, 0.2, 0.9, 0.0, 0.0], [1.1, 0.2, 0.9, 0.0, 0.0], times=(3.1e-8, 3.1e-8))
    with pytest.raises(BenchError):
        te.state_difference(one, two, NODES, 3e-8)


def test_a_missing_node_file_or_garbled_state_fails(tmp_path):
    one, two = states(tmp_path, [1.1, 0.2, 0.9, 0.0, 0.0], [1.1, 0.2, 0.9, 0.0, 0.0])
    with pytest.raises(BenchError):
        te.state_difference(one, two, NODES | {"v(xdut.xctrl.tk)"}, 3e-8)
    with pytest.raises(BenchError):
        te.state_difference(one, tmp_path / "none.raw", NODES, 3e-8)
    two.write_bytes(two.read_bytes()[:-5])
    with pytest.raises(BenchError):
        te.state_difference(one, two, NODES, 3e-8)
    with pytest.raises(BenchError):
        te.state_difference(one, one, set(), 3e-8)


def test_joined_takes_the_first_record_up_to_the_time_and_the_second_after_it():
    first = {"time": [0.0, 1.0, 2.0], "ph1": [0.1, 0.2, 0.3]}
    second = {"time": [0.0, 1.5, 2.0, 2.5, 4.0], "ph1": [9.0, 9.1, 9.2, 0.4, 0.5]}
    assert te.joined(first, second, 2.0) == {"time": [0.0, 1.0, 2.0, 2.5, 4.0], "ph1": [0.1, 0.2, 0.3, 0.4, 0.5]}


def test_joined_fails_on_records_that_do_not_meet():
    first = {"time": [0.0, 1.0, 2.0], "ph1": [0.1, 0.2, 0.3]}
    with pytest.raises(BenchError):
        te.joined(first, {"time": [0.0, 3.0], "ph2": [0.0, 1.0]}, 2.0)
    with pytest.raises(BenchError):
        te.joined(first, {"time": [0.0, 3.0], "ph1": [0.0, 1.0]}, 2.5)
    with pytest.raises(BenchError):
        te.joined(first, {"time": [0.0, 2.0], "ph1": [0.0, 1.0]}, 2.0)


def test_shifted_and_cut_move_and_end_the_record():
    record = {"time": [0.0, 1.0, 2.0], "ph1": [0.1, 0.2, 0.3]}
    assert te.shifted(record, 5.0) == {"time": [5.0, 6.0, 7.0], "ph1": [0.1, 0.2, 0.3]}
    assert te.cut(record, 1.5) == {"time": [0.0, 1.0], "ph1": [0.1, 0.2]}


def pulses(period, delay=0.0, count=4, step=1e-12, edge=50e-12):
    """ph1 and ph2 as trapezoids of a period (ph2 half a period later), ph1 moved by delay; each
    rise crosses half supply at offset + k * period exactly."""
    time = [index * step for index in range(int(round(count * period / step)) + 1)]
    def wave(offset):
        values = []
        for moment in time:
            phase = (moment - offset + edge / 2) % period
            high = period / 4
            level = min(phase / edge, 1.0) if phase < high else max(1.0 - (phase - high) / edge, 0.0)
            values.append(1.2 * level)
        return values
    return {"time": time, "ph1": wave(period / 8 + delay), "ph2": wave(period / 2 + period / 8), "vsrc": [1.2] * len(time)}


def test_phase_difference_is_the_largest_shift_of_a_rise_in_either_order():
    base = pulses(1e-9)
    late = pulses(1e-9, delay=5e-12)
    assert te.phase_difference(base, base, 4e-9) == 0.0
    assert te.phase_difference(base, late, 4e-9) == pytest.approx(5e-12, rel=0.01)
    assert te.phase_difference(late, base, 4e-9) == pytest.approx(5e-12, rel=0.01)


def test_phase_difference_is_infinite_for_an_extra_rise_and_fails_on_a_missing_column():
    base = pulses(1e-9)
    fast = pulses(0.8e-9, count=5)
    assert te.phase_difference(base, fast, 4e-9) == float("inf")
    with pytest.raises(BenchError):
        te.phase_difference(base, {name: values for name, values in base.items() if name != "ph2"}, 4e-9)
