#!/usr/bin/env python3
"""Leaving tester mode at six points of a period around the counter's hold cycle, as a signoff
command bench.

benches/test_exit.sp enters tester mode from rest, writes every node's voltage about 3.5 periods
before the 32nd rise of a (the counter's hold cycle) and measures the period and d32 (test's rise
to that rise). Each exit then runs from that state (benches/test_exit_restart.sp with the state
as .ic lines): test falls at d32 plus -0.5, -0.3, -0.1, +0.1, +0.3 or +0.5 periods and the
record runs 32.5 periods and 40 ns on, past the next hold cycle's drain, so that a restart would
show. Each exit's record is the shared part up to the state and its own part after it, judged by
benches/burst_measure.py in tester mode as one run from test's rise.
"""

import os
import re
import struct
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import burst_measure  # noqa: E402
import whole_circuit  # noqa: E402
from whole_circuit import BenchError  # noqa: E402

SHARES = (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5)
TEST_ON = 2.5e-6


def printed(text, name):
    """The one value that ngspice printed as `name = value`."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise BenchError(f"the log printed {name} {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"the log printed {name} = {values[0]}") from None
    if not value > 0:
        raise BenchError(f"the log printed {name} = {values[0]}")
    return value


def last_point(path):
    """(names, values) of the last point of an ngspice binary raw file with real data."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    except TypeError:
        raise BenchError(f"{path}: the header gives no number of variables or points") from None
    if "Flags: real" not in header:
        raise BenchError(f"{path} holds no real data")
    listing = header.split("Variables:\n", 1)[-1].splitlines()
    names = [line.split()[1] for line in listing if len(line.split()) >= 3][:count]
    if len(names) != count or names[0] != "time":
        raise BenchError(f"{path}: {len(names)} variables listed, not {count}, or the first is not time")
    start = marker + len(b"Binary:\n")
    if points < 1 or len(data) != start + 8 * count * points:
        raise BenchError(f"{path}: {len(data) - start} bytes of data for {points} points of {count} variables")
    values = struct.unpack(f"<{count}d", data[start + 8 * count * (points - 1):])
    return names, list(values)


def initial_conditions(names, values):
    """.ic lines for every circuit node (the devices' inner nodes, named with '#', left to the operating point)."""
    lines = [f".ic {name}={value:.12g}" for name, value in zip(names, values)
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise BenchError("the state holds no node voltage")
    return lines


def stitched(shared, own, start):
    """One record: the shared run up to start, then the exit's own run shifted by start."""
    if set(shared) != set(own):
        raise BenchError("the shared and the exit's records have other columns")
    columns = {name: [] for name in shared}
    for index, time in enumerate(shared["time"]):
        if time <= start:
            for name in shared:
                columns[name].append(shared[name][index])
    if not columns["time"]:
        raise BenchError("the shared record ends before the state")
    for index, time in enumerate(own["time"]):
        if time > 0:
            for name in own:
                columns[name].append(own[name][index] + (start if name == "time" else 0.0))
    return columns


def main():
    root = Path.cwd()
    try:
        needed = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR")}
        if not all(needed.values()) or not os.environ.get("PDK_ROOT"):
            raise BenchError("run it as a signoff command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR or $PDK_ROOT is not set")
        folder = Path(needed["DIR"])
        stdcells = Path(os.environ["PDK_ROOT"], whole_circuit.STDCELLS)
        setting = {"header": needed["HEADER"], "netlist": needed["NETLIST"], "stdcells": stdcells}

        log = whole_circuit.simulate(whole_circuit.compose(root / "benches/test_exit.sp", root, **setting), folder, "run")
        period, d32 = printed(log, "period"), printed(log, "d32")
        names, values = last_point(folder / "test_exit_state.raw")
        start = values[0]
        (folder / "test_exit_state.inc").write_text("\n".join(initial_conditions(names, values)) + "\n")
        (folder / "test_exit_state.raw").unlink()
        shared = burst_measure.read_table(folder / "test_exit_seed.dat")
        print(f"* state at {start:.6g} s, period {period:.6g} s, d32 {d32:.6g} s")

        for number, share in enumerate(SHARES):
            exit_time = TEST_ON + d32 + share * period - start
            end = exit_time + 32.5 * period + 40e-9
            deck = whole_circuit.compose(root / "benches/test_exit_restart.sp", root,
                                         params={"texit": f"{exit_time:.6e}", "tend": f"{end:.6e}"}, **setting)
            deck = deck.replace("\n.end\n", f"\n.include {folder / 'test_exit_state.inc'}\n.end\n")
            whole_circuit.simulate(deck, folder, f"exit_{number}")
            own = burst_measure.read_table(folder / "test_exit_restart.dat")
            columns = stitched(shared, own, start)
            (folder / "test_exit_restart.dat").rename(folder / f"exit_{number}.dat")
            runs = burst_measure.tester_runs(columns, "vsrc", after=TEST_ON - 10e-9, runs=1)
            print(f"* exit at d32 {share:+.1f} periods")
            for name, found in runs[0][1].items():
                for value in found:
                    print(f"{name} = {value:.6g}")
    except (BenchError, burst_measure.MeasureError) as error:
        print(f"Error: test_exit: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
