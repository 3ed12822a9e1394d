#!/usr/bin/env python3
"""The sequencer through the stock OpenROAD flow on sky130hd, timed again at each Liberty corner with a derate."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
CORES = "2"


class FlowError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not installed")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    return Path(home)


def make_command(work, *targets):
    return [tool("make"), "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}", *targets]


def flow_variables(work, environment, *names):
    """values of the flow's own make variables for this design"""
    result = subprocess.run(make_command(work, *(f"print-{name}" for name in names)), env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow could not read {CONFIG}:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no {', '.join(missing)}")
    return values


def last_count(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} in the route log")
    return int(found[-1])


def route_violations(reports, logs):
    """detailed-route DRC markers plus antenna violations of the final check"""
    drc_report = reports / "5_route_drc.rpt"
    antenna_report = reports / "drt_antennas.log"
    route_log = logs / "5_2_route.log"
    for path in (drc_report, antenna_report, route_log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    log = route_log.read_text()
    drc_logged = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log, "violation count")
    nets_logged = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log, "antenna net count")
    pins_logged = last_count(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log, "antenna pin count")

    # the router writes one marker for each violation, and an empty report when there is none
    drc_text = drc_report.read_text()
    drc_markers = len(re.findall(r"(?m)^\s*violation type:", drc_text))
    if drc_markers != drc_logged or (drc_markers == 0 and drc_text.strip()):
        raise FlowError(f"{drc_report} does not agree with the route log ({drc_logged} violations)")
    if (nets_logged == 0) != (pins_logged == 0) or (pins_logged == 0) != (not antenna_report.read_text().strip()):
        raise FlowError(f"{antenna_report} does not agree with the route log ({pins_logged} pins)")
    return drc_logged, pins_logged


def cell_count(logs):
    """placed cells other than fill and taps"""
    text = (logs / "6_report.log").read_text()
    counts = dict(re.findall(r"(?m)^\s+(Total|Fill cell|Tap cell)\s+(\d+)\s+[\d.]+\s*$", text))
    if set(counts) != {"Total", "Fill cell", "Tap cell"}:
        raise FlowError("no cell report in the final log")
    return int(counts["Total"]) - int(counts["Fill cell"]) - int(counts["Tap cell"])


def time_corner(corner, liberty, results, folder, environment):
    """(setup, hold) slack in ns at one corner, with the 5% derate of timing.tcl"""
    environment = dict(environment,
                       TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SDC=str(results / "6_final.sdc"),
                       TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_LIBERTY=liberty)
    for name in ("TIMING_ODB", "TIMING_SDC", "TIMING_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")

    log = folder / f"timing_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run([tool("openroad"), "-no_init", "-exit", str(TIMING)], env=environment,
                                stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed, see {log}")

    figures = {}
    for name in ("endpoints", "setup", "hold"):
        found = re.findall(rf"(?m)^{name} (\S+)$", text)
        if len(found) != 1:
            raise FlowError(f"timing at {corner} printed no {name}, see {log}")
        figures[name] = float(found[0])
    if figures["endpoints"] == 0 or not all(math.isfinite(value) and abs(value) < 1e6 for value in figures.values()):
        raise FlowError(f"nothing was timed at {corner}, see {log}")
    return figures["setup"], figures["hold"], int(figures["endpoints"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=CORES)
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not environment.get(name):
            raise FlowError(f"{name} is not set")

    started = time.monotonic()
    flow_log = folder / "flow.log"
    with open(flow_log, "w") as output:
        result = subprocess.run(make_command(work, "finish"), env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = flow_log.read_text().splitlines()[-30:]
        raise FlowError("the flow stopped:\n" + "\n".join(tail))
    wall = time.monotonic() - started

    variables = flow_variables(work, environment, "CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
    results, reports, logs = (Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    corners = variables["CORNERS"].split()
    libraries = flow_variables(work, environment, *(f"{corner.upper()}_LIB_FILES" for corner in corners))

    setup, hold = [], []
    for corner in corners:
        liberty = libraries[f"{corner.upper()}_LIB_FILES"]
        corner_setup, corner_hold, endpoints = time_corner(corner, liberty, results, folder, environment)
        setup.append(corner_setup)
        hold.append(corner_hold)
        print(f"{corner} corner ({Path(liberty).stem}): setup slack {corner_setup:.3f} ns, "
              f"hold slack {corner_hold:.3f} ns over {endpoints} endpoints")
    if len(setup) < 2:
        raise FlowError("the flow names fewer than two corners")

    drc, antenna = route_violations(reports, logs)
    print(f"{cell_count(logs)} cells besides fill and taps, {drc} routing and {antenna} antenna violations, "
          f"flow {wall:.0f} s")

    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"route_violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
