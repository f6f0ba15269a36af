"""Tests of benches/whole_circuit.py: deck composition and the core trim's code."""

import os
import sys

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
