"""The xschem symbol of hawburstclock: a schematic that places it netlists an instance whose pins
follow the .subckt line of spice/hawburstclock.spice, and the netlist includes every level."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt_pins():
    text = (ROOT / "spice/hawburstclock.spice").read_text()
    match = re.search(r"(?im)^\.subckt\s+hawburstclock\s+(.+)$", text)
    assert match, "spice/hawburstclock.spice has no .subckt hawburstclock line"
    return match[1].split()


def netlist(tmp_path):
    os.makedirs(Path.home() / ".xschem", exist_ok=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem/xschemrc"),
                           "--tcl", "set undo_type memory", "-o", str(tmp_path), "-N", "place.spice",
                           str(ROOT / "tests/cases/hawburstclock_place.sch")],
                          capture_output=True, text=True, timeout=120, check=False)
    assert done.returncode == 0, done.stdout + done.stderr
    return (tmp_path / "place.spice").read_text()


def test_instance_pins_follow_the_subckt_line(tmp_path):
    text = netlist(tmp_path)
    lines = [line.split() for line in text.splitlines() if line.lower().startswith("x1 ")]
    assert len(lines) == 1, text
    assert lines[0][-1] == "hawburstclock"
    assert lines[0][1:-1] == subckt_pins()


def test_netlist_includes_the_top_level_and_every_leaf(tmp_path):
    text = netlist(tmp_path)
    included = [Path(path) for path in re.findall(r"(?im)^\.include\s+(\S+)$", text)]
    assert ROOT / "spice/hawburstclock.spice" in included
    leaves = {path.stem for path in (ROOT / "xschem").glob("*.sch")}
    assert leaves <= {path.stem for path in included if path.parent == ROOT / "build/xschem"}
    for path in included:
        assert path.is_file(), f"{path} is not built (make netlists)"


def test_pins_of_the_symbol_are_the_subckt_pins_in_order():
    text = (ROOT / "xschem/hawburstclock.sym").read_text()
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=\w+\}", text)
    assert pins == subckt_pins()
