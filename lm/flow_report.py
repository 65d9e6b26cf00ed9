"""Figures of the controller's stock OpenROAD flow, read from its logs and the timing reports."""
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("sg13g2_stdcell_slow_1p08V_125C", "sg13g2_stdcell_fast_1p32V_m40C")

DRT_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$")
CORNER_LINE = re.compile(r"^corner (\S+)\s*$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
# the flow may put hold buffers ahead of these (flow/hand_cells.tcl)
FREE_CELLS = re.compile(r"row\[\d+\]\.wordline_gate$")
CELL_LINE = re.compile(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\(")
LOOP_LINE = re.compile(r"^\s*for\s*\(\s*genvar\s+(\w+)\s*=\s*0\s*;\s*\1\s*<\s*(\d+)\s*;\s*\1\+\+\s*\)\s*"
                       r"begin\s*:\s*(\w+)")


class FlowReportError(Exception):
    pass


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{what} {path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowReportError(f"{what} {path} is empty")
    return text


def _count(text, pattern, what, source):
    found = [match.group(1) for line in text.splitlines() if (match := pattern.search(line))]
    if not found:
        raise FlowReportError(f"{source} has no {what} line")
    if not found[-1].isdigit():
        raise FlowReportError(f"{source}: cannot read the {what} count '{found[-1]}'")
    return int(found[-1])


# ROUTING
def route_violations(route_log):
    """Detailed-route violations after the last iteration plus antenna nets left after repair."""
    text = _read(route_log, "route log")
    drc = _count(text, DRT_VIOLATIONS, "detailed-route violations (DRT-0199)", route_log)
    antenna = _count(text, ANTENNA_NETS, "antenna check (ANT-0002)", route_log)
    return drc + antenna


# TIMING
def read_slacks(report):
    """(corner, setup slack, hold slack) in ns from one corner's worst-slack report."""
    text = _read(report, "timing report")
    corner, slacks = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if match := CORNER_LINE.match(line):
            corner = match.group(1)
        elif match := SLACK_LINE.match(line):
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowReportError(f"{report}:{number}: cannot read the slack '{match.group(2)}'") from None
            if not math.isfinite(value):
                raise FlowReportError(f"{report}:{number}: slack {match.group(2)} means no constrained path")
            if match.group(1) in slacks:
                raise FlowReportError(f"{report}:{number}: second worst slack {match.group(1)}")
            slacks[match.group(1)] = value
        else:
            raise FlowReportError(f"{report}:{number}: unexpected line '{line.strip()}'")
    if corner is None:
        raise FlowReportError(f"{report} names no corner")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowReportError(f"{report} has no worst slack {kind}")
    return corner, slacks["max"], slacks["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the slow and fast corner reports, each corner exactly once."""
    seen = {}
    for report in reports:
        corner, setup, hold = read_slacks(report)
        if corner in seen:
            raise FlowReportError(f"corner {corner} is reported twice")
        seen[corner] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in seen]
    if missing:
        raise FlowReportError(f"no timing report for {', '.join(missing)}")
    extra = sorted(set(seen) - set(CORNERS))
    if extra:
        raise FlowReportError(f"unexpected corner {', '.join(extra)}")
    return min(setup for setup, _ in seen.values()), min(hold for _, hold in seen.values())


# HAND CELLS
def rtl_cells(text):
    """{instance: master} for every kit cell that the RTL instantiates by name, generate loops unrolled."""
    cells, loop = {}, None
    for line in text.splitlines():
        if match := LOOP_LINE.match(line):
            loop = (match.group(3), int(match.group(2)))
            continue
        if match := CELL_LINE.match(line):
            master, name = match.groups()
            if loop is None:
                cells[name] = master
            else:
                label, count = loop
                for index in range(count):
                    cells[f"{label}[{index}].{name}"] = master
        if re.match(r"^\s*end\b", line):
            loop = None
    if not cells:
        raise FlowReportError("the RTL instantiates no kit cell")
    return cells


def read_routed_cells(listing):
    """{instance: (master, dont_touch)} from the routed design's instance listing."""
    text = _read(listing, "instance listing")
    cells = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or not fields[1].startswith("sg13g2_") or fields[2] not in ("0", "1"):
            raise FlowReportError(f"{listing}:{number}: unexpected line '{line.strip()}'")
        cells[fields[0].replace("\\", "")] = (fields[1], fields[2] == "1")
    return cells


def compare_cells(rtl, routed):
    """Problems where the routed design's hand cells differ from the RTL's own instances."""
    problems = []
    for name, master in sorted(rtl.items()):
        if name not in routed:
            problems.append(f"{name} ({master}) is missing from the routed design")
            continue
        routed_master, dont_touch = routed[name]
        if routed_master != master:
            problems.append(f"{name} is {routed_master} in the routed design, {master} in the RTL")
        if not dont_touch and not FREE_CELLS.match(name):
            problems.append(f"{name} is not dont_touch")
    problems += [f"{name} is dont_touch but not in the RTL"
                 for name, (_, dont_touch) in sorted(routed.items()) if dont_touch and name not in rtl]
    return problems


# LOOPS
def unnamed_loop_cuts(edges):
    """Arcs where the timer cut a loop that no set_disable_timing names, from report_disabled_edges."""
    text = _read(edges, "disabled-edge report")
    cuts = []
    for line in text.splitlines():
        reasons = line.split(" ", 3)[-1] if line.count(" ") >= 3 else ""
        if "loop" in reasons and "constraint" not in reasons:
            cuts.append(" ".join(line.split()[:3]))
    return cuts


# FIGURES
def figures(route_log, reports, rtl, listing, edges):
    problems = compare_cells(rtl_cells(_read(rtl, "RTL")), read_routed_cells(listing))
    if problems:
        raise FlowReportError("hand cells changed by the flow: " + "; ".join(problems))
    cuts = unnamed_loop_cuts(edges)
    if cuts:
        raise FlowReportError("the SDC names no reason for the loop cuts at " + ", ".join(cuts))
    setup, hold = worst_slacks(reports)
    return route_violations(route_log), setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--rtl", required=True)
    parser.add_argument("--cells", required=True, help="instances of the routed design")
    parser.add_argument("--edges", required=True, help="report_disabled_edges of the routed design")
    parser.add_argument("reports", nargs="+", help="worst-slack report of each corner")
    args = parser.parse_args(argv)
    try:
        violations, setup, hold = figures(args.route_log, args.reports, args.rtl, args.cells, args.edges)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    # signoff adds the bench's name (ctrl_flow) to each figure
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
