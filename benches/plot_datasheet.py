#!/usr/bin/env python3
"""Plots of the datasheet (doc/datasheet.md) from a signoff run's figures and the model's records.

  freq_code.png      ring frequency against trim code at the three corners (model records)
  drift.png          frequency deviation over supply and temperature at the held code (drift rows)
  latency_parts.png  the strobe-to-ph1 latency split at start_n, en and a (burst bench logs)

--run is a signoff output folder (build/signoff/hawburstclock after `signoff run`), which holds
spec/values.csv and each run's log under spec/BENCH/WHERE/; --codes is the model's frequency
record (columns corner, code, freq_mhz); --label and --records-label name the runs that made
them and go into the titles. A missing file, column or figure fails the script.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
PARTS = (("lat_start_ns", "strobe to start_n"), ("lat_en_ns", "start_n to en"),
         ("lat_a_ns", "en to a"), ("lat_ph1_ns", "a to ph1"))


class PlotError(Exception):
    """An input cannot give the plot."""


def rows(path, columns):
    """The rows of a CSV file as dicts; every column named must be there."""
    try:
        with open(path, newline="") as stream:
            found = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if not found or not set(columns) <= set(found[0]):
        raise PlotError(f"{path}: no rows, or not the columns {', '.join(columns)}")
    return found


def number(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: not a number: {text!r}") from None


def place(where):
    """(corner, {name: value}) from a values.csv place such as 'slow_cold temp=-40 vdd=1.08'."""
    words = where.split()
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise PlotError(f"place {where!r}: {word!r} is not NAME=VALUE")
        settings[name] = number(value, where)
    return words[0], settings


def drift_points(run):
    """{corner: [(vdd, temp, deviation_pct)]} from the drift rows of values.csv."""
    points = {}
    for row in rows(Path(run, "spec/values.csv"), ("row", "where", "value")):
        if row["row"] != "drift":
            continue
        corner, settings = place(row["where"])
        if "vdd" not in settings or "temp" not in settings:
            raise PlotError(f"drift at {row['where']!r} names no vdd and temp")
        points.setdefault(corner, []).append((settings["vdd"], settings["temp"], number(row["value"], row["where"])))
    if set(points) != set(CORNERS):
        raise PlotError(f"drift rows at {sorted(points)}, not at the three corners")
    return points


def printed(log, name):
    """The value that a log printed once as `name = value`."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(values) != 1:
        raise PlotError(f"{name} printed {len(values)} times, not once")
    return number(values[0], name)


def latency_parts(run):
    """{corner: {part: ns}} from the burst bench's logs at each corner's own supply."""
    parts = {}
    for corner in CORNERS:
        log = Path(run, "spec/burst", corner, "command.log")
        try:
            text = log.read_text()
        except OSError as error:
            raise PlotError(f"cannot read {log}: {error}") from None
        parts[corner] = {name: printed(text, name) for name, _ in PARTS}
    return parts


def frequencies(path):
    """{corner: [(code, MHz)]} from the model's record, each corner with the 32 codes."""
    curves = {}
    for row in rows(path, ("corner", "code", "freq_mhz")):
        curves.setdefault(row["corner"], []).append((int(number(row["code"], path)), number(row["freq_mhz"], path)))
    for corner in CORNERS:
        if sorted(code for code, _ in curves.get(corner, [])) != list(range(32)):
            raise PlotError(f"{path}: {corner} does not hold the codes 0 to 31 once each")
    return curves


def plot_codes(curves, label, png):
    figure, axis = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    for corner in CORNERS:
        pairs = sorted(curves[corner])
        axis.plot([c for c, _ in pairs], [f for _, f in pairs], marker=".", color=COLOURS[corner], label=corner)
    axis.axhline(160, color="grey", linewidth=0.8)
    axis.axhspan(160 * 0.98, 160 * 1.02, color="grey", alpha=0.15)
    axis.set_xlabel("trim code")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title(f"frequency against code at each corner's supply and temperature:\nmodel ({label})", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def plot_drift(points, label, png):
    figure, axes = plt.subplots(1, 3, figsize=(7.2, 2.8), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for vdd, style in ((1.08, "v-"), (1.32, "^-")):
            pairs = sorted((temp, value) for volts, temp, value in points[corner] if abs(volts - vdd) < 1e-6)
            if not pairs:
                raise PlotError(f"no drift point at {corner}, {vdd} V")
            axis.plot([t for t, _ in pairs], [v for _, v in pairs], style, color=COLOURS[corner], label=f"{vdd} V")
        axis.axhline(20, color="grey", linewidth=0.8)
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("|f / f(1.2 V, 27 C) - 1| (%)")
    figure.suptitle(f"drift at the held code: core extracted ({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def plot_latency(parts, label, png):
    figure, axis = plt.subplots(figsize=(5.6, 2.6), dpi=100)
    colours = ("tab:grey", "tab:orange", "tab:blue", "tab:purple")
    for row, corner in enumerate(CORNERS):
        start = 0.0
        for (name, text), colour in zip(PARTS, colours):
            end = parts[corner][name]
            if end < start:
                raise PlotError(f"{corner}: {name} ends before the part ahead of it")
            axis.barh(row, end - start, left=start, color=colour, label=text if row == 0 else None)
            start = end
    axis.axvline(1.5, color="black", linewidth=0.8)
    axis.set_yticks(range(len(CORNERS)), CORNERS)
    axis.set_xlabel("time from the strobe's half-supply crossing (ns)")
    axis.set_title(f"latency and its parts: core extracted, other cells schematic\n({label})", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", required=True, help="signoff output folder of the main configuration")
    parser.add_argument("--codes", required=True, help="the model's frequency record (corner, code, freq_mhz)")
    parser.add_argument("--label", required=True, help="the signoff run, for the titles")
    parser.add_argument("--records-label", required=True, help="the run that made the model's records, for its title")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        curves = frequencies(args.codes)
        points = drift_points(args.run)
        parts = latency_parts(args.run)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    plot_codes(curves, args.records_label, Path(args.out, "freq_code.png"))
    plot_drift(points, args.label, Path(args.out, "drift.png"))
    plot_latency(parts, args.label, Path(args.out, "latency_parts.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
