"""Tests of benches/whole_circuit.py: deck composition, the core trim's code, a state's raw file and its .ic lines."""

import os
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import whole_circuit as wc  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def project(tmp_path):
    """A bench that includes a fixture, which includes a cell's own copy and a level above it."""
    write(tmp_path / "spice/core.spice", ".subckt core a b\nr1 a b 1k\n.ends core\n")
    write(tmp_path / "spice/top.spice", ".include core.spice\n.subckt top a\nxc a 0 core\n.ends top\n")
    write(tmp_path / "benches/fixture.inc", ".include spice/top.spice\n.param trim_code=-1\nxt n top\n")
    write(tmp_path / "benches/bench.sp", "bench title\n.include benches/fixture.inc\n.control\nrun\n.endc\n.end\n")
    write(tmp_path / "cells.spice", "* cells\n.SUBCKT Core a b\nr1 a b 2k\n.ends\n")
    return tmp_path


def compose(project, params=None):
    return wc.compose(project / "benches/bench.sp", project, "header.spice", project / "cells.spice", "std.spice", params)


def test_compose_expands_includes_and_drops_the_cells_own_copies(project):
    lines = compose(project, {"trim_code": 17}).splitlines()
    assert lines[:4] == ["bench title", ".include header.spice", f".include {project / 'cells.spice'}", ".include std.spice"]
    assert ".subckt top a" in lines and "xt n top" in lines
    assert not any("r1 a b 1k" in line or line.startswith(".include spice") for line in lines)
    assert lines.count(".param trim_code=17") == 1 and ".param trim_code=-1" not in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_compose_fails_without_the_param_line_or_an_include(project):
    with pytest.raises(wc.BenchError, match="code_given"):
        compose(project, {"code_given": 3})
    write(project / "benches/fixture.inc", ".include spice/missing.spice\n")
    with pytest.raises(wc.BenchError, match="missing.spice"):
        compose(project)


def test_compose_fails_on_an_unclosed_subckt(project):
    write(project / "benches/fixture.inc", ".include spice/top.spice\nxt n top\n.subckt core a b\nr1 a b 1k\n")
    with pytest.raises(wc.BenchError, match=".ends"):
        compose(project)


def test_core_code_reads_the_one_code():
    assert wc.core_code("trim search: code 9 at 161.4 MHz on a\ntrim_core_code = 9.000000e+00\n") == 9
    assert wc.core_code("trim_core_code = 3.100000e+01\ntrim_core_mhz = 1.58e+02\n") == 31


@pytest.mark.parametrize("log", ["", "trim_core_code = 1.2e+01\ntrim_core_code = 1.3e+01\n", "trim_core_code = 3.2e+01\n",
                                 "trim_core_code = 7.5e+00\n", "trim_core_code = nan\n"])
def test_core_code_fails_on_a_missing_or_garbled_code(log):
    with pytest.raises(wc.BenchError):
        wc.core_code(log)


def test_errors_finds_ngspice_failures_and_not_figures():
    log = "error = 1.2e-02\nError: no burst after the first strobe\ndoAnalyses: TRAN:  Timestep too small; time = 3e-06\n"
    assert wc.errors(log) == ["Error: no burst after the first strobe", "doAnalyses: TRAN:  Timestep too small; time = 3e-06"]
    assert wc.errors("trim_error_pct = 0.5\nNote: Starting dynamic gmin stepping\n") == []
    assert wc.errors("PPerror: syntax error\nedges = 32\n") == ["PPerror: syntax error"]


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
    names, values = wc.last_point(path)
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
    with pytest.raises(wc.BenchError):
        wc.last_point(path)


def test_last_point_fails_on_a_missing_file(tmp_path):
    with pytest.raises(wc.BenchError):
        wc.last_point(tmp_path / "none.raw")


def test_initial_conditions_hold_circuit_nodes_only():
    lines = wc.initial_conditions(NAMES, [2e-9, 1.1, 0.3, -2e-6, 1.19])
    assert lines == [".ic v(xdut.a)=1.1", ".ic v(vsrc)=1.19"]
    with pytest.raises(wc.BenchError):
        wc.initial_conditions(["time", "i(vsup)"], [0.0, 1.0])


@pytest.fixture
def staged(project, monkeypatch):
    """The project's bench with a stage parameter, run as a command bench by a stand-in for ngspice
    that writes a state at stage 1 (unless told not to) and keeps each deck it is given."""
    write(project / "benches/bench.sp", "bench title\n.include benches/fixture.inc\n.param stage=1\n.control\nrun\n.endc\n.end\n")
    folder = project / "run"
    folder.mkdir()
    for name, value in (("HEADER", "header.spice"), ("NETLIST", str(project / "cells.spice")), ("DIR", str(folder))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setenv("PDK_ROOT", str(project))
    write(project / wc.STDCELLS, "* standard cells\n")
    monkeypatch.chdir(project)
    decks = {}

    def simulate(text, where, name):
        decks[name] = text
        if ".param stage=1" in text.splitlines() and not decks.get("no state"):
            raw(Path(where) / "state.raw", NAMES, [[1e-9, 0.1, 0.2, -1e-6, 1.2], [2.49e-6, 1.08, 0.3, -2e-6, 1.08]])
        return ""

    monkeypatch.setattr(wc, "simulate", simulate)
    return folder, decks


def test_restart_runs_stage_2_from_the_last_point_of_stage_1(staged):
    folder, decks = staged
    assert wc.main(["benches/bench.sp", "--restart"]) == 0
    assert ".param stage=1" in decks["state"].splitlines() and ".include state.inc" not in decks["state"]
    lines = decks["run"].splitlines()
    assert ".param stage=2" in lines and lines[-2:] == [".include state.inc", ".end"]
    assert (folder / "state.inc").read_text() == ".ic v(xdut.a)=1.08\n.ic v(vsrc)=1.08\n"
    assert not (folder / "state.raw").exists()


def test_restart_fails_without_a_state(staged):
    folder, decks = staged
    decks["no state"] = True
    assert wc.main(["benches/bench.sp", "--restart"]) == 1
    assert "run" not in decks and not (folder / "state.inc").exists()
