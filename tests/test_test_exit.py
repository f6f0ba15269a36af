"""Tests of benches/test_exit.py: the state's raw file, its .ic lines, the stitched record."""

import os
import struct
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import test_exit as te  # noqa: E402
from whole_circuit import BenchError  # noqa: E402


def raw(path, names, rows, points=None, flags="real"):
    header = ["Title: state", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


NAMES = ["time", "v(xdut.a)", "v(n.xm1.nsg13_lv_nmos#gp)", "i(vsup)", "v(vsrc)"]


def test_last_point_reads_the_last_row_not_the_first(tmp_path):
    path = raw(tmp_path / "s.raw", NAMES, [[1e-9, 0.1, 0.2, -1e-6, 1.2], [2e-9, 1.1, 0.3, -2e-6, 1.19]])
    names, values = te.last_point(path)
    assert names == NAMES
    assert values == [2e-9, 1.1, 0.3, -2e-6, 1.19]


@pytest.mark.parametrize("damage", ["short", "points", "complex", "marker"])
def test_last_point_fails_on_a_garbled_file(tmp_path, damage):
    rows = [[1e-9, 0.1, 0.2, -1e-6, 1.2], [2e-9, 1.1, 0.3, -2e-6, 1.19]]
    path = raw(tmp_path / "s.raw", NAMES, rows, points=3 if damage == "points" else None,
               flags="complex" if damage == "complex" else "real")
    if damage == "short":
        path.write_bytes(path.read_bytes()[:-3])
    if damage == "marker":
        path.write_bytes(path.read_bytes().replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(BenchError):
        te.last_point(path)


def test_last_point_fails_on_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        te.last_point(tmp_path / "none.raw")


def test_initial_conditions_hold_circuit_nodes_only():
    lines = te.initial_conditions(NAMES, [2e-9, 1.1, 0.3, -2e-6, 1.19])
    assert lines == [".ic v(xdut.a)=1.1", ".ic v(vsrc)=1.19"]
    with pytest.raises(BenchError):
        te.initial_conditions(["time", "i(vsup)"], [0.0, 1.0])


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
