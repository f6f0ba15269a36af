#!/usr/bin/env python3
"""Run the stock OpenROAD flow on hbc_tester and print its sign-off figures.

The flow ($FLOW_HOME, platform ihp-sg13g2) runs from flow/config.mk with its working folders
under the given folder. flow/report.tcl then times the routed design at the slow and the fast
Liberty corner, from the flow's own extraction and flow/constraint.sdc, and checks antennas.
The figures are the detailed router's last violation count, the antenna violations, and the
worst setup and hold slack over both corners. A missing log, report or section fails the run.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "hbc_tester"
CORNERS = ("slow", "fast")
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# a flow that never ends is a failure, not a result
HANG_SECONDS = 3600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\S+)")
SECTION = re.compile(r"^== (\w+)(?: (\w+))?\s*$", re.M)
SLACK = re.compile(rf"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
ANTENNA = re.compile(r"Found (\S+) net violations")
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)


class FlowError(Exception):
    """The flow did not run, or its logs and reports cannot give a figure."""


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    return float(text)


def route_violations(log):
    """The detailed router's violation count after its last iteration."""
    found = ROUTE_VIOLATIONS.findall(log)
    if not found:
        raise FlowError("the detailed route log has no violation count")
    value = number(found[-1], "detailed route violations")
    if value != int(value) or value < 0:
        raise FlowError(f"detailed route violations: '{found[-1]}' is not a count")
    return int(value)


def sections(report):
    """The report's sections, keyed by their header words (`== slow setup` gives ("slow", "setup"))."""
    headers = list(SECTION.finditer(report))
    parts = {}
    for index, header in enumerate(headers):
        end = headers[index + 1].start() if index + 1 < len(headers) else len(report)
        key = (header[1], header[2]) if header[2] else (header[1],)
        if key in parts:
            raise FlowError(f"the timing report has the section {' '.join(key)} twice")
        parts[key] = report[header.end():end]
    return parts


def worst_slacks(report):
    """Worst setup and hold slack in ns, each the lower of the slow and the fast corner."""
    parts = sections(report)
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in CORNERS:
            text = parts.get((corner, check))
            if text is None:
                raise FlowError(f"the timing report has no {corner} {check} section")
            found = SLACK.findall(text)
            timed = CORNER.findall(text)
            if not found or len(timed) != len(found):
                raise FlowError(f"the {corner} {check} section reports {len(found)} slacks on {len(timed)} paths")
            if set(timed) != {corner}:
                raise FlowError(f"the {corner} {check} section holds paths of the corners {sorted(set(timed))}")
            values += [number(value, f"{corner} {check} slack") for value in found]
        worst[check] = min(values)
    return worst["setup"], worst["hold"]


def antenna_violations(report):
    """Nets that break the antenna rule, from the report's antennas section."""
    text = sections(report).get(("antennas",))
    if text is None:
        raise FlowError("the timing report has no antennas section")
    found = ANTENNA.findall(text)
    if len(found) != 1:
        raise FlowError(f"the antennas section gives {len(found)} net counts, not one")
    value = number(found[0], "antenna violations")
    if value != int(value) or value < 0:
        raise FlowError(f"antenna violations: '{found[0]}' is not a count")
    return int(value)


def run(command, log, environment):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                  timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} did not end within {HANG_SECONDS} s") from None
    if done.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"{' '.join(command[:2])} exited with {done.returncode} (log {log})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", help="work folder; $SIGNOFF_DIR unless given")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    try:
        place = args.out or os.environ.get("SIGNOFF_DIR")
        if not place:
            raise FlowError("no work folder: $SIGNOFF_DIR is not set and --out is not given")
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("$FLOW_HOME does not hold the OpenROAD flow")
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")
        work = Path(place).resolve() / "flow"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        environment = dict(os.environ, HBC_ROOT=str(root))
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={root / 'flow/config.mk'}", f"WORK_HOME={work}", "finish"],
            work / "flow.log", environment)

        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        libraries = Path(flow_home, "platforms", PLATFORM, "lib")
        environment.update(RESULTS_DIR=str(results), HBC_SDC=str(root / "flow/constraint.sdc"),
                           HBC_SLOW_LIB=str(libraries / LIBERTY["slow"]), HBC_FAST_LIB=str(libraries / LIBERTY["fast"]))
        report_log = work / "report.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(root / "flow/report.tcl")], report_log, environment)

        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"{route_log} not found")
        report = report_log.read_text()
        drc = route_violations(route_log.read_text())
        setup, hold = worst_slacks(report)
        antennas = antenna_violations(report)
    except (FlowError, OSError) as error:
        print(f"Error: run_flow: {error}")
        return 1
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
