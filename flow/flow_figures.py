import argparse
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}")


# DETAILED ROUTER
def router_violations(log_text):
    """Violations left after the detailed router's last iteration."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise ReportError("no violation count in the detailed router's log")
    return int(counts[-1])


# KLAYOUT DRC
def drc_violations(lyrdb_text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report is not readable: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("DRC report has no item list")
    return len(items.findall("item"))


# STATIC TIMING
def worst_slacks(sta_text):
    """Worst setup and hold slack (ns) of one corner's OpenSTA log."""
    if "timing done" not in sta_text.splitlines():
        raise ReportError("OpenSTA stopped before the end of its script")
    errors = [line for line in sta_text.splitlines() if line.startswith("Error")]
    if errors:
        raise ReportError(f"OpenSTA: {errors[0]}")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", sta_text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"worst {kind} slack '{found[0]}' is not a number")
        if not math.isfinite(value):
            raise ReportError(f"worst {kind} slack is {found[0]}, no path is constrained")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def unannotated_drivers(sta_text):
    """Drivers without parasitics, less those whose outputs are left open."""
    found = re.findall(r"^Found (\d+) unannotated drivers\.", sta_text, re.MULTILINE)
    open_outputs = re.findall(r"^open outputs (\d+)\s*$", sta_text, re.MULTILINE)
    if len(found) != 1 or len(open_outputs) != 1:
        raise ReportError("no parasitic annotation summary in the OpenSTA log")
    return max(int(found[0]) - int(open_outputs[0]), 0)


def cell_size(sta_text):
    count = re.findall(r"^cells (\d+)\s*$", sta_text, re.MULTILINE)
    area = re.findall(r"^area (\S+)\s*$", sta_text, re.MULTILINE)
    if len(count) != 1 or len(area) != 1:
        raise ReportError("no cell count or area in the OpenSTA log")
    return int(count[0]), float(area[0])


def corner_slack(sta_text):
    """The lower of setup and hold slack, the corner's figure."""
    setup, hold = worst_slacks(sta_text)
    return min(setup, hold)


def run_corner(name, liberty, results, reports, sdc):
    environment = dict(os.environ, FLOW_LIBERTY=str(liberty), FLOW_TOP="ssece_ctrl",
                       FLOW_NETLIST=str(results / "6_final.v"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(sdc))
    for key in ("FLOW_LIBERTY", "FLOW_NETLIST", "FLOW_SPEF", "FLOW_SDC"):
        if not Path(environment[key]).is_file():
            raise ReportError(f"missing {environment[key]}")
    result = subprocess.run(["sta", "-no_init", "-exit", str(HERE / "corner_timing.tcl")],
                            env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (reports / f"timing_{name}.log").write_text(text)
    if result.returncode != 0:
        raise ReportError(f"OpenSTA failed at the {name} corner (exit {result.returncode})")
    if unannotated_drivers(text) != 0:
        raise ReportError(f"SPEF leaves drivers unannotated at the {name} corner")
    return text


def main():
    parser = argparse.ArgumentParser()
    for option in ("--results", "--reports", "--logs", "--sdc", "--slow", "--fast"):
        parser.add_argument(option, type=Path, required=True)
    arguments = parser.parse_args()

    try:
        violations = router_violations(read_text(arguments.logs / "5_2_route.log"))
        violations += drc_violations(read_text(arguments.reports / "block_drc.lyrdb"))
        slow = run_corner("slow", arguments.slow, arguments.results, arguments.reports,
                          arguments.sdc)
        fast = run_corner("fast", arguments.fast, arguments.results, arguments.reports,
                          arguments.sdc)
        figures = {"route_violations": violations,
                   "slack_slow_ns": corner_slack(slow),
                   "slack_fast_ns": corner_slack(fast)}
        cells, area = cell_size(slow)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"cell_count = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
