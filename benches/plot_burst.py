#!/usr/bin/env python3
"""Plot strobe, ph1 and ph2 of a burst bench's table (benches/burst.sp writes burst.dat).

Two panels: the whole first burst, and its first few cycles. The figure says which run made it.
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import burst_measure as bm  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--title", default="hawburstclock burst")
    args = parser.parse_args(argv)
    try:
        columns = bm.read_table(args.table)
        for name in ("strobe", "ph1", "ph2", "vsrc"):
            if name not in columns:
                raise bm.MeasureError(f"the table has no column {name}")
        falls = bm.crossings(columns["time"], columns["strobe"], columns["vsrc"][-1] / 2, False)
        if not falls:
            raise bm.MeasureError("the strobe never falls")
    except bm.MeasureError as error:
        print(f"plot_burst: {error}", file=sys.stderr)
        return 1
    start = falls[0]
    time = [1e9 * (moment - start) for moment in columns["time"]]
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), dpi=100)
    for axis, (low, high) in zip(axes, ((-10, 260), (-2, 16))):
        for offset, name in ((2.8, "strobe"), (1.4, "ph1"), (0.0, "ph2")):
            pairs = [(t, v + offset) for t, v in zip(time, columns[name]) if low <= t <= high]
            axis.plot([t for t, _ in pairs], [v for _, v in pairs], linewidth=0.8, label=name)
        axis.set_xlim(low, high)
        axis.set_yticks([0.6, 2.0, 3.4], ["ph2", "ph1", "strobe"])
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("time from the first strobe fall (ns)")
    axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
