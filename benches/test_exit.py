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

The exits at +0.3 and +0.5 periods leave test after the counter has passed its hold state, so the
ring runs on through a second cycle of 32 while run = 1 holds en whatever test_n does. Both
latches pass test's fall in the same ph2 window, after which exit_5 should be in exit_4's state.
So exit_4 runs on to exit_5's end (its own figures still end at its own end) and writes every
node at the check time, CHECK periods after the hold cycle's rise of a, and exit_5 runs from the
state only to that time and writes its nodes there. When no node of the state differs by more
than TOLERANCE and no rise of ph1 or ph2 up to then by more than PHASE_TOLERANCE, exit_5's record
goes on as exit_4's. Otherwise exit_5 runs on from its own state at the check time to its end.
The log says which, with the largest differences.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import burst_measure  # noqa: E402
import whole_circuit  # noqa: E402
from whole_circuit import BenchError, initial_conditions, last_point  # noqa: E402

SHARES = (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5)
TEST_ON = 2.5e-6
SAME_TIME = 1e-15

# The check is 2 periods and 6 stage delays after the hold cycle's rise of a, in the gap between
# ph2's fall and ph1's rise, where the ring moves least and a join cuts no pulse. Full runs of
# both exits at typical and slow_cold put the settled states there within 19 mV (the trigger's
# floating stack nodes nb1 and nb2, charged when run rises) and their rises within 6 ps, while
# the integration alone lets the two rings drift 21 ps apart over the second cycle. A latch that
# has not yet passed test's fall differs by hundreds of millivolts (tl2 by 186 mV).
CHECK = 2 + 6 / 14
TOLERANCE = 0.05
PHASE_TOLERANCE = 25e-12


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


def state_difference(first, second, nodes, time):
    """(largest difference, node) over nodes between the states in two raw files (their last points),
    both written at time."""
    states = []
    for path in (first, second):
        names, values = last_point(path)
        if abs(values[0] - time) > SAME_TIME:
            raise BenchError(f"{path} holds the state at {values[0]:.9g} s, not at {time:.9g} s")
        state = dict(zip(names, values))
        missing = sorted(set(nodes) - set(state))
        if missing:
            raise BenchError(f"{path} holds no {missing[0]}")
        states.append(state)
    if not nodes:
        raise BenchError("no node to compare")
    return max((abs(states[0][name] - states[1][name]), name) for name in sorted(nodes))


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


def phase_difference(first, second, at):
    """Largest difference in time between the rises of ph1 and of ph2 in two records up to the time
    at; infinite where one record has more rises than the other."""
    largest = 0.0
    for name in ("ph1", "ph2"):
        rises = []
        for record in (first, second):
            if name not in record or "vsrc" not in record:
                raise BenchError(f"the record has no column {name} or vsrc")
            half = record["vsrc"][-1] / 2
            rises.append([rise for rise in burst_measure.crossings(record["time"], record[name], half, True) if rise <= at])
        if len(rises[0]) != len(rises[1]):
            return math.inf
        largest = max([largest] + [abs(one - two) for one, two in zip(*rises)])
    return largest


def joined(first, second, at):
    """One record: first up to the time at, then second after it (both counted from the same start)."""
    if set(first) != set(second):
        raise BenchError("the records to join have other columns")
    if not first["time"] or abs(first["time"][-1] - at) > SAME_TIME:
        raise BenchError(f"the first record does not end at {at:.9g} s")
    columns = {name: [value for time, value in zip(first["time"], first[name]) if time <= at] for name in first}
    for index, time in enumerate(second["time"]):
        if time > at:
            for name in second:
                columns[name].append(second[name][index])
    if len(columns["time"]) == len(first["time"]):
        raise BenchError(f"the second record ends before {at:.9g} s")
    return columns


def shifted(columns, start):
    """The record with its time counted from start instead of zero."""
    return {name: [value + start for value in values] if name == "time" else values for name, values in columns.items()}


def cut(columns, end):
    """The record up to the time end."""
    return {name: [value for time, value in zip(columns["time"], values) if time <= end] for name, values in columns.items()}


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

        nodes = {name for name in names if name.startswith("v(") and "#" not in name}
        saves = folder / "test_exit_saves.inc"
        saves.write_text("".join(f".save {name}\n" for name in sorted(nodes)))

        def restart(name, state, **times):
            """Run the restart deck from the .ic lines in state; its own record."""
            deck = whole_circuit.compose(root / "benches/test_exit_restart.sp", root,
                                         params={key: f"{value:.6e}" for key, value in times.items()}, **setting)
            included = [state, saves] if "tcheck" in times else [state]
            deck = deck.replace("\n.end\n", "".join(f"\n.include {path}" for path in included) + "\n.end\n")
            whole_circuit.simulate(deck, folder, name)
            (folder / "test_exit_restart.dat").rename(folder / f"{name}.dat")
            return burst_measure.read_table(folder / f"{name}.dat")

        def exit_times(share):
            exit_time = TEST_ON + d32 + share * period - start
            return float(f"{exit_time:.6e}"), float(f"{exit_time + 32.5 * period + 40e-9:.6e}")

        check = float(f"{TEST_ON + d32 + CHECK * period - start:.6e}")
        for number, share in enumerate(SHARES):
            exit_time, end = exit_times(share)
            state = folder / "test_exit_state.inc"
            if number < 4:
                own = restart(f"exit_{number}", state, texit=exit_time, tend=end)
            elif number == 4:
                longer = restart("exit_4", state, texit=exit_time, tend=exit_times(SHARES[5])[1], tcheck=check)
                (folder / "test_exit_check.raw").rename(folder / "exit_4_check.raw")
                own = cut(longer, end)
            else:
                own = restart("exit_5", state, texit=exit_time, tend=check, tcheck=check)
                (folder / "test_exit_check.raw").rename(folder / "exit_5_check.raw")
                largest, node = state_difference(folder / "exit_4_check.raw", folder / "exit_5_check.raw", nodes, check)
                shift = phase_difference(longer, own, check)
                compared = f"{check:.6g} s after the state, largest difference {largest:.3g} V ({node}), rises {shift:.3g} s apart"
                if largest <= TOLERANCE and shift <= PHASE_TOLERANCE:
                    print(f"* exit_5 equals exit_4 at {compared}: exit_4's record goes on from there")
                    own = joined(own, longer, check)
                else:
                    print(f"* exit_5 differs from exit_4 at {compared}: it runs on from its own state")
                    names_5, values_5 = last_point(folder / "exit_5_check.raw")
                    onward = folder / "exit_5_state.inc"
                    onward.write_text("\n".join(initial_conditions(names_5, values_5, nodes)) + "\n")
                    own = joined(own, shifted(restart("exit_5_on", onward, texit=-1, tend=end - check), check), check)
                for raw in ("exit_4_check.raw", "exit_5_check.raw"):
                    (folder / raw).unlink()
            columns = stitched(shared, own, start)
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
