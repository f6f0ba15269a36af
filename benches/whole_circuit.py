#!/usr/bin/env python3
"""Run a whole-circuit bench as a signoff command bench, optionally trimmed on the core first.

The trim code of a process corner is the one that brings the core nearest 160 MHz at 1.2 V and
27 C. With --trim, benches/trim_core.sp searches it on hbc_core and its phase-block load, each
transient from the operating point, before the whole circuit runs at that code; the deck then
reads it from its `.param trim_code=-1` line, which is given the code. Both decks are built from
the corner's model lines ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST), with the deck's
includes expanded and its own copies of those cells left out, as signoff does for a plain deck.
Each log is printed whole, so that signoff reads the figures and any ngspice error from it.

With --restart the deck runs twice: at `.param stage=1` it writes every node's voltage at its
end to state.raw, and at stage=2 it runs again with those voltages as .ic lines, so that a part of
a record (a burst at a small time step, say) starts from a state that an earlier transient reached.
"""

import argparse
import os
import re
import resource
import struct
import subprocess
import sys
from pathlib import Path

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|PPerror", re.M)
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


class BenchError(Exception):
    """The bench cannot run or its log cannot give a result."""


def expand(path, root, depth=0):
    """Lines of a SPICE file with every relative .include replaced by the file's own lines.
    A relative path is looked up beside the including file, then in root."""
    if depth > 8:
        raise BenchError(f"includes nested too deep at {path}")
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    found = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match or os.path.isabs(match[1]):
            found.append(line)
            continue
        target = next((place for place in (Path(path).parent / match[1], Path(root) / match[1]) if place.is_file()), None)
        if target is None:
            raise BenchError(f"{path}: included file {match[1]} not found")
        found += expand(target, root, depth + 1)
    return found


def defined(text):
    """Names of the subcircuits that a netlist defines, lower case."""
    return {match[1].lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def without(lines, names):
    """The lines less every .subckt ... .ends block whose name is in names."""
    kept, skipping = [], False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        elif ENDS.match(line):
            skipping = False
    if skipping:
        raise BenchError("a .subckt block has no .ends")
    return kept


def given(lines, params):
    """The lines with each `.param NAME=...` line of params set to the value given; each must occur once."""
    result = list(lines)
    for name, value in params.items():
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.I)
        places = [index for index, line in enumerate(result) if pattern.match(line)]
        if len(places) != 1:
            raise BenchError(f"the deck has {len(places)} lines `.param {name}=...`, not one")
        result[places[0]] = f".param {name}={value}"
    return result


def compose(deck, root, header, netlist, stdcells, params=None):
    """A deck to run: the bench's title, the corner's model lines, the cells, the kit's standard
    cells and the bench's body with its includes expanded and its own copies of the cells left out."""
    lines = expand(deck, root)
    if not lines or lines[0].lstrip().startswith("."):
        raise BenchError(f"{deck} has no title line")
    cells = defined(Path(netlist).read_text())
    body = given(without(lines[1:], cells), params or {})
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {stdcells}", *body, ".end", ""])


def errors(text):
    """The lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def core_code(text):
    """The code that benches/trim_core.sp printed (trim_core_code = N), an integer from 0 to 31."""
    values = re.findall(r"(?m)^\s*trim_core_code\s*=\s*(\S+)", text)
    if len(values) != 1:
        raise BenchError(f"the core trim printed {len(values)} codes, not one")
    try:
        code = float(values[0])
    except ValueError:
        raise BenchError(f"the core trim printed the code {values[0]}") from None
    if not 0 <= code <= 31 or code != int(code):
        raise BenchError(f"the core trim printed the code {values[0]}")
    return int(code)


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


def initial_conditions(names, values, nodes=None):
    """.ic lines for every circuit node (the devices' inner nodes, named with '#', left to the
    operating point), or for those of nodes only."""
    lines = [f".ic {name}={value:.12g}" for name, value in zip(names, values)
             if name.startswith("v(") and "#" not in name and (nodes is None or name in nodes)]
    if not lines:
        raise BenchError("the state holds no node voltage")
    return lines


def simulate(text, folder, name):
    """Run a deck with ngspice in folder; the log's text. Fails on an ngspice error or exit code."""
    deck, log = Path(folder) / f"{name}.sp", Path(folder) / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = log.read_text()
    print(output)
    print(f"* {deck.name}: {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s of CPU")
    if found := errors(output):
        raise BenchError(f"ngspice failed in {log}: {found[0]}")
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} in {log}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck", help="the whole-circuit bench, a plain ngspice deck")
    parser.add_argument("--trim", action="store_true", help="search the code on the core first and hold it")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="give a `.param NAME=...` line of the deck this value")
    parser.add_argument("--restart", action="store_true",
                        help="run the deck at stage=1, which writes its state (state.raw), then at stage=2 from that state")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        needed = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR")}
        if not all(needed.values()) or not os.environ.get("PDK_ROOT"):
            raise BenchError("run it as a signoff command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR or $PDK_ROOT is not set")
        stdcells = Path(os.environ["PDK_ROOT"], STDCELLS)
        if not stdcells.is_file():
            raise BenchError(f"{stdcells} not found")
        setting = {"header": needed["HEADER"], "netlist": needed["NETLIST"], "stdcells": stdcells}
        params = {}
        for setting_text in args.set:
            name, equals, value = setting_text.partition("=")
            if not equals or not re.fullmatch(r"\w+", name) or not re.fullmatch(r"[\w.+-]+", value):
                raise BenchError(f"--set {setting_text}: not NAME=VALUE")
            params[name] = value
        if args.trim:
            trim = simulate(compose(root / "benches/trim_core.sp", root, **setting), needed["DIR"], "trim_core")
            params["trim_code"] = core_code(trim)
        if args.restart:
            folder = Path(needed["DIR"])
            simulate(compose(root / args.deck, root, params=params | {"stage": 1}, **setting), folder, "state")
            names, values = last_point(folder / "state.raw")
            (folder / "state.inc").write_text("\n".join(initial_conditions(names, values)) + "\n")
            (folder / "state.raw").unlink()
            deck = compose(root / args.deck, root, params=params | {"stage": 2}, **setting)
            simulate(deck.replace("\n.end\n", "\n.include state.inc\n.end\n"), folder, "run")
        else:
            simulate(compose(root / args.deck, root, params=params, **setting), needed["DIR"], "run")
    except BenchError as error:
        print(f"Error: whole_circuit: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
