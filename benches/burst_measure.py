#!/usr/bin/env python3
"""Burst figures from a transient of the whole hawburstclock circuit.

Reads the table that a bench writes with ngspice's wrdata (one time column, a header of
vector names: set wr_singlescale, set wr_vecnames) and prints the figures of each burst as
`name = number` lines, the form that signoff reads:

  edges           rising half-supply crossings of ph1, then of ph2, in the burst
  width_ratio     first and last pulse of each phase over that burst's median pulse width
  after_stop_frac highest excursion of either phase after the burst (once the last falling
                  edge has ended) until the next burst's strobe or the end of the record,
                  over the supply
  latency_ns      strobe fall to the first ph1 rise, half-supply crossings
  duty_pct        least and greatest ph1 duty (high time over rise-to-rise period)
  gap_ps          least time between one phase's fall and the other's next rise
  edges_mod32     (tester mode) edges of each phase modulo 32

A burst starts at a strobe fall (half-supply crossing) named in --starts (default: every
strobe fall after --after, which leaves out the power-up) and runs to the next such strobe fall or to the end of the record. A strobe
listed in --late starts a burst whose latency is printed as latency_late_ns (it may start
up to seven stage delays late, by the limits of use), not latency_ns. In tester mode
(--tester) there is no strobe: a run of the ring starts at each rise of the test column after
--after and lasts to the next rise or to the end of the record; --runs N fails the table
unless it holds exactly N runs.

The supply is the column named by --supply (its last value). Any missing or garbled input
raises an error and the script exits non-zero, so that the bench fails.
"""

import argparse
import math
import statistics
import sys


class MeasureError(Exception):
    """The input cannot give the figures."""


def read_table(path):
    """{column name: [floats]} from a wrdata file with a header line of vector names."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no table")
    names = [_plain(name) for name in lines[0]]
    if len(set(names)) != len(names) or "time" not in names:
        raise MeasureError(f"{path}: the header {' '.join(lines[0])} names no time column, or one twice")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number: {' '.join(words)[:80]}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}, line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def _plain(name):
    """v(xdut.ph1) -> xdut.ph1; v(ph1) -> ph1."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def crossings(time, values, level, rising):
    """Times where values cross level upward (rising) or downward, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def pulses(time, values, level):
    """(rise, fall) of every whole pulse above level; a pulse cut by the record's ends is left out."""
    rises, falls = crossings(time, values, level, True), crossings(time, values, level, False)
    found, index = [], 0
    for rise in rises:
        while index < len(falls) and falls[index] <= rise:
            index += 1
        if index == len(falls):
            break
        found.append((rise, falls[index]))
        index += 1
    return found


def highest(time, values, start, stop):
    """Greatest value within [start, stop]."""
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not inside:
        raise MeasureError(f"no sample between {start:.4g} s and {stop:.4g} s")
    return max(inside)


def settled(time, values, fall, low):
    """Where the last pulse's falling edge has ended: past its crossing of low, the first sample
    after which the signal no longer falls. The tail of the edge is no excursion after the stop."""
    after = [moment for moment in crossings(time, values, low, False) if moment >= fall]
    if not after:
        return math.inf
    index = next((i for i, moment in enumerate(time) if moment >= after[0]), len(time) - 1)
    while index + 1 < len(time) and values[index + 1] < values[index]:
        index += 1
    return time[index]


def burst_figures(time, ph1, ph2, supply, start, stop):
    """Figures of one burst in [start, stop): {name: [values]}; nan where the burst can't give one."""
    half, low = supply / 2, supply / 10
    one = [pulse for pulse in pulses(time, ph1, half) if start <= pulse[0] < stop]
    two = [pulse for pulse in pulses(time, ph2, half) if start <= pulse[0] < stop]
    rises1 = [rise for rise in crossings(time, ph1, half, True) if start <= rise < stop]
    rises2 = [rise for rise in crossings(time, ph2, half, True) if start <= rise < stop]
    figures = {"edges": [len(rises1), len(rises2)]}
    if len(one) < 2 or len(two) < 2:
        return figures | {name: [math.nan] for name in ("width_ratio", "after_stop_frac", "latency_ns", "duty_pct", "gap_ps")}
    ratios = []
    for train in (one, two):
        middle = statistics.median(fall - rise for rise, fall in train)
        ratios += [(train[0][1] - train[0][0]) / middle, (train[-1][1] - train[-1][0]) / middle]
    duties = []
    for index, (rise, fall) in enumerate(one):
        period = one[index + 1][0] - rise if index + 1 < len(one) else rise - one[index - 1][0]
        duties.append(100 * (fall - rise) / period)
    gaps = []
    for first, other in ((one, two), (two, one)):
        for rise, fall in first:
            later = [other_rise for other_rise, _ in other if other_rise > rise]
            if later:
                gaps.append(1e12 * (later[0] - fall))
    end = max(settled(time, ph1, one[-1][1], low), settled(time, ph2, two[-1][1], low))
    after = math.nan if end >= stop else max(highest(time, ph1, end, stop), highest(time, ph2, end, stop)) / supply
    return figures | {"width_ratio": ratios, "after_stop_frac": [after], "latency_ns": [1e9 * (one[0][0] - start)],
                      "duty_pct": [min(duties), max(duties)], "gap_ps": [min(gaps)]}


def _time_and_supply(columns, supply_name, start_name):
    """The time column and the supply (its last value), once the columns a record needs are there."""
    for name in (start_name, "ph1", "ph2", supply_name):
        if name not in columns:
            raise MeasureError(f"the table has no column {name}")
    time, supply = columns["time"], columns[supply_name][-1]
    if not 0.5 < supply < 2:
        raise MeasureError(f"the supply reads {supply:g} V")
    return time, supply


def bursts(columns, supply_name, starts=None, late=(), after=0.0):
    """[(strobe index, figures)] of every burst, from the strobe falls named in starts.
    Strobe falls before the time after (the power-up) are not counted."""
    time, supply = _time_and_supply(columns, supply_name, "strobe")
    falls = [fall for fall in crossings(time, columns["strobe"], supply / 2, False) if fall >= after]
    if not falls:
        raise MeasureError("the strobe never falls")
    chosen = list(range(len(falls))) if starts is None else list(starts)
    if not chosen or any(not 0 <= index < len(falls) for index in chosen) or chosen != sorted(set(chosen)):
        raise MeasureError(f"--starts {chosen} does not fit the {len(falls)} strobe falls")
    found = []
    for place, index in enumerate(chosen):
        stop = falls[chosen[place + 1]] if place + 1 < len(chosen) else time[-1]
        figures = burst_figures(time, columns["ph1"], columns["ph2"], supply, falls[index], stop)
        if index in late:
            figures["latency_late_ns"] = figures.pop("latency_ns")
        found.append((index, figures))
    return found


def tester_run(columns, supply, start, stop):
    """One run of the ring in tester mode within [start, stop): edges and edges modulo 32, the
    narrowest and widest pulse of either phase over that phase's median, after-stop, gaps."""
    time = columns["time"]
    figures = burst_figures(time, columns["ph1"], columns["ph2"], supply, start, stop)
    edges = figures["edges"]
    ratios = []
    for name in ("ph1", "ph2"):
        train = [pulse for pulse in pulses(time, columns[name], supply / 2) if start <= pulse[0] < stop]
        if len(train) < 2:
            raise MeasureError(f"{name} has fewer than two pulses in the run from {start:.4g} s")
        middle = statistics.median(fall - rise for rise, fall in train)
        ratios += [min(fall - rise for rise, fall in train) / middle, max(fall - rise for rise, fall in train) / middle]
    return {"edges": edges, "edges_mod32": [edge % 32 for edge in edges], "width_ratio": [min(ratios), max(ratios)],
            "after_stop_frac": figures["after_stop_frac"], "gap_ps": figures["gap_ps"]}


def tester_runs(columns, supply_name, after=0.0, runs=None):
    """[(run index, figures)] of every run of the ring in tester mode: from each rise of test after
    the time after to the next rise or the end of the record. runs, if given, is how many there must be."""
    time, supply = _time_and_supply(columns, supply_name, "test")
    rises = [rise for rise in crossings(time, columns["test"], supply / 2, True) if rise >= after]
    if not rises:
        raise MeasureError("test never rises")
    if runs is not None and len(rises) != runs:
        raise MeasureError(f"{len(rises)} runs in tester mode, not {runs}")
    stops = rises[1:] + [time[-1]]
    return [(index, tester_run(columns, supply, start, stop)) for index, (start, stop) in enumerate(zip(rises, stops))]


def _indices(text):
    return [int(word) for word in text.split(",") if word.strip()] if text else []


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", help="wrdata file: time, strobe (or test), ph1, ph2 and the supply")
    parser.add_argument("--supply", default="vsrc", help="column of the supply voltage")
    parser.add_argument("--starts", help="strobe falls (0, 1, ...) that start a burst; default every one")
    parser.add_argument("--late", help="strobe falls whose burst may start late (latency_late_ns)")
    parser.add_argument("--after", type=float, default=0.0, metavar="SECONDS", help="count strobe falls (tester mode: test rises) from this time on")
    parser.add_argument("--tester", action="store_true", help="tester mode: a run of the ring from each rise of test")
    parser.add_argument("--runs", type=int, help="tester mode: the number of runs the table must hold")
    args = parser.parse_args(argv)
    try:
        if args.runs is not None and not args.tester:
            raise MeasureError("--runs goes with --tester")
        columns = read_table(args.table)
        if args.tester:
            found = tester_runs(columns, _plain(args.supply), args.after, args.runs)
        else:
            starts = _indices(args.starts) if args.starts else None
            found = bursts(columns, _plain(args.supply), starts, set(_indices(args.late)), args.after)
    except MeasureError as error:
        print(f"burst_measure: {error}", file=sys.stderr)
        return 1
    for label, figures in found:
        print(f"* {'run in tester mode' if args.tester else 'burst from strobe'} {label}")
        for name, values in figures.items():
            for value in values:
                print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
