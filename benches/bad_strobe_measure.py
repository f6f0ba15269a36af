#!/usr/bin/env python3
"""Figures of one badly shaped strobe (runt, bouncing fall, slow ramp) from a whole-circuit record.

Reads the wrdata table of benches/bad_strobe.sp (time, strobe, ph1, ph2 and the supply). The
window runs from the strobe's first fall through 90% of the supply after --after to the end of
the record, whatever the strobe does after it (a bounce falls more than once). It opens there
and not at half supply because on a slow ramp the trigger, which trips a little above half
supply, starts the burst before the strobe reaches half. The IP must either ignore the strobe
or give exactly one whole burst:

  started          1 when either phase pulses in the window, 0 when the strobe was ignored
  edges            rising half-supply crossings of ph1, then of ph2 (0 or 32)
  edges_mod32      the same modulo 32 (0 for an ignored strobe or a whole burst)
  width_ratio      narrowest and widest pulse of either phase over that phase's median; an
                   ignored strobe cuts no pulse and gives 1 and 1
  after_stop_frac  highest excursion of either phase after the last pulse has fallen (the whole
                   window when the strobe was ignored), over the supply
  gap_ps           least time between one phase's fall and the other's next rise (started only)

One phase pulsing while the other does not, fewer than two pulses on a phase, or any missing or
garbled input raises an error and the script exits non-zero, so that the bench fails.
"""

import argparse
import sys

import burst_measure as bm


def strobe_window(columns, supply_name, after=0.0):
    """Figures of the window from the strobe's first fall through 90% of the supply after the time
    after to the record's end."""
    time, supply = bm._time_and_supply(columns, supply_name, "strobe")
    falls = [fall for fall in bm.crossings(time, columns["strobe"], 0.9 * supply, False) if fall >= after]
    if not falls:
        raise bm.MeasureError("the strobe never falls")
    start, stop = falls[0], time[-1]
    if start >= stop:
        raise bm.MeasureError("the record ends at the strobe's fall")
    rises = [[rise for rise in bm.crossings(time, columns[name], supply / 2, True) if start <= rise < stop]
             for name in ("ph1", "ph2")]
    if not rises[0] and not rises[1]:
        excursion = max(bm.highest(time, columns[name], start, stop) for name in ("ph1", "ph2")) / supply
        return {"started": [0], "edges": [0, 0], "edges_mod32": [0, 0], "width_ratio": [1.0, 1.0],
                "after_stop_frac": [excursion]}
    if not rises[0] or not rises[1]:
        raise bm.MeasureError(f"one phase pulses and the other does not ({len(rises[0])} and {len(rises[1])} rises)")
    figures = bm.tester_run(columns, supply, start, stop)
    return {"started": [1], "edges": figures["edges"], "edges_mod32": figures["edges_mod32"],
            "width_ratio": figures["width_ratio"], "after_stop_frac": figures["after_stop_frac"],
            "gap_ps": figures["gap_ps"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", help="wrdata file: time, strobe, ph1, ph2 and the supply")
    parser.add_argument("--supply", default="vsrc", help="column of the supply voltage")
    parser.add_argument("--after", type=float, default=0.0, metavar="SECONDS",
                        help="the window starts at the first strobe fall (90%% of the supply) from this time on")
    args = parser.parse_args(argv)
    try:
        figures = strobe_window(bm.read_table(args.table), bm._plain(args.supply), args.after)
    except bm.MeasureError as error:
        print(f"bad_strobe_measure: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
