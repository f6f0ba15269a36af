#!/usr/bin/env python3
"""Antenna check of a drawn cell: the kit's KLayout antenna deck, and its report read back.

    python3 layout/antenna.py build/layout/hbc_core.gds --cell hbc_core [--out DIR] [--netlist FILE]

Prints each rule that has places (antenna: RULE N) and the figure violations = N, the
places over every rule of the deck. With a netlist (default $SIGNOFF_NETLIST, the cell's
extraction), also the antenna diodes that the extraction holds on each net, and the figure
diodes = N. Exits non-zero, with no figure, when KLayout or the deck is missing, the deck
fails, its report is missing, unreadable, of another cell or lacks one of the deck's rules, or
the netlist lacks the cell.
"""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"

# the rules that the kit's antenna deck writes, each a category of its report
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c"]
         + [f"Ant.{r}_{m}" for m in METALS for r in "be"]
         + [f"Ant.{r}_{v}" for v in VIAS for r in "df"]
         + ["Ant.g", "Ant.h", "Ant.i"])


class ReportError(Exception):
    pass


def read_report(path, cell):
    """Places per rule in a KLayout report database (.lyrdb) of the antenna deck."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"no report at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable report {path}: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"{path} is not a report database")
    top = root.findtext("top-cell")
    if top != cell:
        raise ReportError(f"report of cell {top!r}, not {cell!r}")
    categories = root.find("categories")
    if categories is None:
        raise ReportError("report has no categories")
    names = [c.findtext("name") for c in categories.iter("category")]
    missing = [r for r in RULES if r not in names]
    if missing:
        raise ReportError("report lacks rules " + ", ".join(missing))
    counts = dict.fromkeys(names, 0)
    items = root.find("items")
    if items is None:
        raise ReportError("report has no items section")
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in counts:
            raise ReportError(f"item of unknown rule {name!r}")
        counts[name] += 1
    return counts


def read_diodes(path, cell):
    """Antenna diodes (dantenna, dpantenna) in a cell's SPICE subcircuit: their count on each net."""
    lines = pathlib.Path(path).read_text().splitlines()
    counts = {}
    inside = found = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            continue
        if key == ".ends" and inside:
            break
        if inside and key.startswith("x"):
            model = [w for w in words[1:] if "=" not in w]
            if model and model[-1].lower() in ("dantenna", "dpantenna"):
                net = model[1] if model[-1].lower() == "dantenna" else model[0]
                counts[net] = counts.get(net, 0) + 1
    if not found:
        raise ReportError(f"no subcircuit {cell} in {path}")
    return counts


def run_deck(gds, cell, out):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise ReportError("no klayout binary on PATH")
    deck = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / DECK
    if not deck.is_file():
        raise ReportError(f"no antenna deck at {deck}")
    if not pathlib.Path(gds).is_file():
        raise ReportError(f"no layout at {gds}")
    out.mkdir(parents=True, exist_ok=True)
    report = out / f"{cell}_antenna.lyrdb"
    if report.exists():
        report.unlink()
    # one thread, deep (hierarchical) mode, as the deck's own runner does
    command = [klayout, "-b", "-r", str(deck),
               "-rd", f"input={pathlib.Path(gds).resolve()}", "-rd", f"topcell={cell}",
               "-rd", f"report={report.resolve()}", "-rd", f"log={(out / 'antenna.log').resolve()}",
               "-rd", "threads=1", "-rd", "run_mode=deep"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (out / "klayout.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ReportError(f"klayout exited {done.returncode} (see {out / 'klayout.out'})")
    return report


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/antenna")))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args()
    try:
        counts = read_report(run_deck(args.gds, args.cell, args.out), args.cell)
        diodes = read_diodes(args.netlist, args.cell) if args.netlist else None
    except (ReportError, OSError, subprocess.TimeoutExpired) as error:
        print(f"Error: antenna: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        if count:
            print(f"antenna: {name} {count}")
    if diodes is not None:
        for net, count in sorted(diodes.items()):
            print(f"antenna: {count} diode(s) on {net}")
        print(f"diodes = {sum(diodes.values())}")
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
