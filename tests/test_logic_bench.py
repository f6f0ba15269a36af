"""Tests of benches/logic_bench.py: the case file and the testbenches' result lines."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic_bench as lb  # noqa: E402

ROOT = Path(__file__).parent.parent

TESTER_LOG = """\
check 1: pass code 16 window 64 reference 20.000 ns test 1: count 6, expected 6.520
check 2: FAIL code 16 window 3001 reference 20.000 ns test 1: count 611, expected 305.727, done 1
check 3: pass code 22 window 300 reference 25.000 ns test 0: count 0, expected 0.000
tester_tb: checks 3 failures 1
"""


def test_the_project_cases_read():
    sets = lb.read_cases(ROOT / lb.CASES)
    assert [entry["name"] for entry in sets] == ["slow", "typical", "fast"]
    assert sum(len(entry["measure"]) for entry in sets) >= 10


def test_a_bad_case_fails(tmp_path):
    good = (ROOT / lb.CASES).read_text()
    for old, new, reason in [("[0, 65535, 25.0, 1]", "[0, 65536, 25.0, 1]", "measurement"),
                             ("[31, 257, 25.0, 1]", "[32, 257, 25.0, 1]", "measurement"),
                             ("[9, 0, 20.0, 1]", "[9, 0, 20.0]", "measurement"),
                             ("ilsb_ua = 0.45", "ilsb_ua = -0.45", "ilsb_ua"),
                             ("qstage_fc = 10.0", "qstage = 10.0", "qstage_fc")]:
        case = tmp_path / "cases.toml"
        case.write_text(good.replace(old, new, 1))
        with pytest.raises(lb.BenchError, match=reason):
            lb.read_cases(case)
    case.write_text(good.replace("[[set]]", "[set", 1))
    with pytest.raises(lb.BenchError, match="cannot read"):
        lb.read_cases(case)
    with pytest.raises(lb.BenchError, match="cannot read"):
        lb.read_cases(tmp_path / "missing.toml")


def test_tester_result_counts_checks_and_failures():
    assert lb.tester_result(TESTER_LOG, 3) == (3, 1)
    assert lb.tester_result(TESTER_LOG.replace("FAIL", "pass").replace("failures 1", "failures 0"), 3) == (3, 0)


def test_tester_result_fails_on_a_missing_or_inconsistent_log():
    with pytest.raises(lb.BenchError, match="0 result lines"):
        lb.tester_result(TESTER_LOG.replace("tester_tb: checks 3 failures 1\n", ""), 3)
    with pytest.raises(lb.BenchError, match="of 4 measurements"):
        lb.tester_result(TESTER_LOG, 4)
    with pytest.raises(lb.BenchError, match="printed 2 checks"):
        lb.tester_result(TESTER_LOG.replace("check 3: pass", "check three"), 3)
    with pytest.raises(lb.BenchError, match="0 failures"):
        lb.tester_result(TESTER_LOG.replace("failures 1", "failures 0"), 3)


def test_reset_result():
    assert lb.reset_result("reset_tb: samples 57 unknown outputs 2\n") == 2
    with pytest.raises(lb.BenchError, match="sampled no output"):
        lb.reset_result("reset_tb: samples 0 unknown outputs 0\n")
    with pytest.raises(lb.BenchError, match="0 result lines"):
        lb.reset_result("reset_tb: samples 57 unknown outputs x\n")


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lb.BenchError, match="iverilog is not installed"):
        lb.run(["iverilog", "-V"], tmp_path, "tool.log")


SOURCE = """\
`timescale 1ns/1ps
module hawburstclock #(parameter real IBASE_UA = 1.0, ILSB_UA = 1.0, IVDD_UA = 1.0, QSTAGE_FC = 1.0, LATENCY_NS = 1.0)
  (input strobe, init, test, input [4:0] code, output ph1, ph2, rclk);
  real half_ns;
  reg ring = 1'b0;
  always_comb half_ns = DIVIDE * 7.0 * QSTAGE_FC / (IBASE_UA + code * ILSB_UA + IVDD_UA);
  always begin
    if (test) #(half_ns) ring = ~ring;
    else begin ring = 1'b0; @(test); end
  end
  assign rclk = ring & test;
  assign ph1 = 1'b0;
  assign ph2 = 1'b0;
endmodule
"""

KNOWN = """\
[[set]]
name = "known"
ibase_ua = 12.0
ilsb_ua = 0.5
ivdd_ua = 2.0
qstage_fc = 10.0
latency_ns = 1.0
measure = [[0, 1000, 20.0, 1], [12, 2000, 25.0, 1], [31, 0, 20.0, 1], [4, 500, 20.0, 0]]
"""


@pytest.mark.parametrize("divide, failures", [(32, 0), (16, 2), (64, 2)])
def test_the_tester_bench_judges_a_source_of_known_frequency(tmp_path, capsys, divide, failures):
    """rclk at the ring over 32 passes every check; over 16 or 64 fails the two that count edges."""
    model = tmp_path / "source.sv"
    model.write_text(SOURCE.replace("DIVIDE", f"{divide}.0"))
    cases = tmp_path / "known.toml"
    cases.write_text(KNOWN)
    lb.tester(ROOT, tmp_path, cases, model)
    printed = capsys.readouterr().out
    assert f"failures = {failures}\n" in printed and "checks = 4\n" in printed


LOGIC = """\
module hbc_tester (input clk, rst_n, rclk, start, input [15:0] window, input shift,
                   output busy, done, sdo);
  reg held, loose;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) held <= 1'b0; else held <= start;
  always @(posedge clk) loose <= shift;
  assign busy = held;
  assign done = LOOSE_DONE;
  assign sdo = loose;
endmodule
"""


@pytest.mark.parametrize("done, unknown", [("1'b0", 1), ("loose", 2), ("held", 1)])
def test_the_reset_bench_counts_outputs_of_a_register_without_reset(tmp_path, done, unknown):
    """sdo comes from a register that reset does not reach, and done from it or from a reset one."""
    logic = tmp_path / "logic.sv"
    logic.write_text(LOGIC.replace("LOOSE_DONE", done))
    lb.compile_bench([logic, ROOT / "benches/reset_tb.sv"], "reset.vvp", tmp_path)
    assert lb.reset_result(lb.run(["vvp", "-n", "reset.vvp"], tmp_path, "reset.log")) == unknown
