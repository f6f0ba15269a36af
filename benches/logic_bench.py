#!/usr/bin/env python3
"""Icarus benches of the tester logic, run as signoff command benches.

`tester` compiles benches/tester_tb.sv around the real-number model and rtl/hbc_tester.sv once for
every parameter set in tests/cases/tester_cases.toml and prints the failed and total checks.
`reset` runs benches/reset_tb.sv on the RTL and on a netlist that Yosys maps to sg13g2_stdcell,
and prints how many outputs were ever unknown after reset was asserted, the worse of the two.
Either exits non-zero when it cannot give its figures.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

LOGIC = "rtl/hbc_tester.sv"
MODEL = "model/hawburstclock.sv"
CASES = "tests/cases/tester_cases.toml"
PARAMETERS = {"ibase_ua": "IBASE_UA", "ilsb_ua": "ILSB_UA", "ivdd_ua": "IVDD_UA",
              "qstage_fc": "QSTAGE_FC", "latency_ns": "LATENCY_NS"}
WIDTH = 16
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

# a run that never ends is a failure, not a result
HANG_SECONDS = 600

CHECK = re.compile(r"^check (\d+): (pass|FAIL) ", re.M)
TESTER_SUMMARY = re.compile(r"^tester_tb: checks (\d+) failures (\d+)\s*$", re.M)
RESET_SUMMARY = re.compile(r"^reset_tb: samples (\d+) unknown outputs (\d+)\s*$", re.M)


class BenchError(Exception):
    """The bench cannot run or its log cannot give a result."""


def read_cases(path):
    """The parameter sets of a case file, each a dict with its name, model parameters and measurements."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    sets = data.get("set")
    if not isinstance(sets, list) or not sets:
        raise BenchError(f"{path} has no [[set]]")
    for entry in sets:
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise BenchError(f"{path}: a set has no usable name")
        for key in PARAMETERS:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise BenchError(f"{path}: set {name} has no positive {key}")
        rows = entry.get("measure")
        if not isinstance(rows, list) or not rows:
            raise BenchError(f"{path}: set {name} has no measurements")
        for row in rows:
            if not valid_measurement(row):
                raise BenchError(f"{path}: set {name} has the measurement {row!r}")
    return sets


def valid_measurement(row):
    """A measurement is [code 0..31, window 0..2**WIDTH - 1, reference period in ns > 0, test 0 or 1]."""
    if not isinstance(row, list) or len(row) != 4:
        return False
    code, window, period, test = row
    whole = all(isinstance(value, int) and not isinstance(value, bool) for value in (code, window, test))
    return (whole and isinstance(period, (int, float)) and not isinstance(period, bool)
            and 0 <= code <= 31 and 0 <= window < 2 ** WIDTH and period > 0 and test in (0, 1))


def run(command, folder, log_name):
    """Run a tool in folder, keep its output in log_name and return it; a missing tool, a non-zero
    exit or a hang raises."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not end within {HANG_SECONDS} s") from None
    output = done.stdout + done.stderr
    (Path(folder) / log_name).write_text(output)
    print(output, end="" if output.endswith("\n") or not output else "\n")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}")
    return output


def tester_result(log, measurements):
    """Checks and failures of one tester_tb run that was given `measurements` measurements."""
    lines = CHECK.findall(log)
    summary = TESTER_SUMMARY.findall(log)
    if len(summary) != 1:
        raise BenchError(f"the testbench printed {len(summary)} result lines, not one")
    checks, failures = map(int, summary[0])
    failed = sum(verdict == "FAIL" for _, verdict in lines)
    if not checks == len(lines) == measurements or failures != failed:
        raise BenchError(f"the testbench reports {checks} checks and {failures} failures, "
                         f"but printed {len(lines)} checks ({failed} failed) of {measurements} measurements")
    return checks, failures


def reset_result(log):
    """Unknown outputs of one reset_tb run; a run that sampled nothing gives no result."""
    summary = RESET_SUMMARY.findall(log)
    if len(summary) != 1:
        raise BenchError(f"the reset testbench printed {len(summary)} result lines, not one")
    samples, unknown = map(int, summary[0])
    if samples == 0:
        raise BenchError("the reset testbench sampled no output")
    return unknown


def compile_bench(sources, output, folder, overrides=()):
    command = ["iverilog", "-g2012", "-o", output, *overrides, *map(str, sources)]
    run(command, folder, Path(output).with_suffix(".compile.log").name)


def tester(root, folder, cases, model):
    sets = read_cases(cases)
    checks = failures = 0
    for entry in sets:
        name = entry["name"]
        measure = folder / f"{name}.measure"
        measure.write_text("".join(f"{code} {window} {period} {test}\n" for code, window, period, test in entry["measure"]))
        overrides = [f"-Ptester_tb.{PARAMETERS[key]}={float(entry[key])!r}" for key in PARAMETERS]
        compile_bench([root / LOGIC, model, root / "benches/tester_tb.sv"], f"{name}.vvp", folder, overrides)
        log = run(["vvp", "-n", f"{name}.vvp", f"+measure={measure.name}"], folder, f"{name}.log")
        done, failed = tester_result(log, len(entry["measure"]))
        checks += done
        failures += failed
    print(f"failures = {failures}")
    print(f"checks = {checks}")


def synthesise(root, folder, cells):
    """A gate-level netlist of the logic on the kit's standard cells."""
    liberty = cells / "lib" / LIBERTY
    if not liberty.is_file():
        raise BenchError(f"{liberty} not found")
    netlist = folder / "hbc_tester_gates.v"
    script = (f"read_slang {root / LOGIC}; synth -top hbc_tester -flatten; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; "
              f"opt_clean; write_verilog -noattr {netlist.name}")
    run(["yosys", "-q", "-p", script], folder, "synthesis.log")
    if not netlist.is_file() or "module hbc_tester" not in netlist.read_text():
        raise BenchError("Yosys wrote no netlist of hbc_tester")
    return netlist


def reset(root, folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("$PDK_ROOT is not set")
    cells = Path(pdk) / STDCELLS
    bench = root / "benches/reset_tb.sv"
    compile_bench([root / LOGIC, bench], "reset_rtl.vvp", folder)
    in_rtl = reset_result(run(["vvp", "-n", "reset_rtl.vvp"], folder, "reset_rtl.log"))

    # timing checks off: the kit's specify blocks use edges that Icarus cannot model
    models = [cells / "verilog" / "sg13g2_stdcell.v", cells / "verilog" / "sg13g2_udp.v"]
    compile_bench([synthesise(root, folder, cells), *models, bench], "reset_gates.vvp", folder, ["-gno-specify"])
    in_gates = reset_result(run(["vvp", "-n", "reset_gates.vvp"], folder, "reset_gates.log"))

    print(f"* unknown outputs after reset: {in_rtl} in the RTL, {in_gates} in the gate-level netlist")
    print(f"unknown_outputs = {max(in_rtl, in_gates)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["tester", "reset"])
    parser.add_argument("--cases", default=CASES, help="parameter sets and measurements (tester)")
    parser.add_argument("--model", default=MODEL, help="the real-number model (tester)")
    parser.add_argument("--out", help="work folder; $SIGNOFF_DIR unless given")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        place = args.out or os.environ.get("SIGNOFF_DIR")
        if not place:
            raise BenchError("no work folder: $SIGNOFF_DIR is not set and --out is not given")
        folder = Path(place).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        model = Path(args.model).resolve()
        needed = [root / LOGIC] + ([model] if args.bench == "tester" else [])
        for source in needed:
            if not source.is_file():
                raise BenchError(f"{source} not found")
        if args.bench == "tester":
            tester(root, folder, root / args.cases, model)
        else:
            reset(root, folder)
    except BenchError as error:
        print(f"Error: logic_bench {args.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
