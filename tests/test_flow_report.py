import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import flow_report  # noqa: E402
from lm.flow_report import FlowReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
SLOW, FAST = flow_report.CORNERS


def report(folder, name, corner, setup, hold):
    path = Path(folder) / name
    path.write_text(f"corner {corner}\nworst slack max {setup}\nworst slack min {hold}\n")
    return path


# KNOWN ANSWERS
def test_route_violations_take_the_last_iteration_and_the_antenna_check():
    assert flow_report.route_violations(CASES / "route.log") == 3 + 2


def test_clean_route_counts_zero(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n")
    assert flow_report.route_violations(log) == 0


def test_slacks_of_one_corner():
    assert flow_report.read_slacks(CASES / "slow.rpt") == (SLOW, 0.4002, 0.2497)


def test_figures_printed(capsys):
    code = flow_report.main(["--route-log", str(CASES / "route.log"), "--rtl", str(CASES / "cells.sv"),
                             "--cells", str(CASES / "cells.txt"), "--edges", str(CASES / "disabled_edges.txt"),
                             str(CASES / "slow.rpt"), str(CASES / "fast.rpt")])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5",
        "setup_slack_ns = 0.4002",
        "hold_slack_ns = 0.1128",
    ]


# WORST OF TWO CORNERS
@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_setup_and_hold_in_both_orders(tmp_path, order):
    slacks = {SLOW: (-0.25, 0.30), FAST: (0.50, -0.125)}
    reports = [report(tmp_path, f"{corner}.rpt", corner, *slacks[corner]) for corner in order]
    assert flow_report.worst_slacks(reports) == (-0.25, -0.125)


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_one_corner_worst_in_both(tmp_path, order):
    slacks = {SLOW: (0.2, 0.7), FAST: (0.9, 1.4)}
    reports = [report(tmp_path, f"{corner}.rpt", corner, *slacks[corner]) for corner in order]
    assert flow_report.worst_slacks(reports) == (0.2, 0.7)


def test_setup_and_hold_are_not_swapped(tmp_path):
    reports = [report(tmp_path, "slow.rpt", SLOW, 3.0, 0.5), report(tmp_path, "fast.rpt", FAST, 4.0, 0.25)]
    setup, hold = flow_report.worst_slacks(reports)
    assert (setup, hold) == (3.0, 0.25)


def test_a_corner_missing(tmp_path):
    with pytest.raises(FlowReportError, match="no timing report for sg13g2_stdcell_fast"):
        flow_report.worst_slacks([report(tmp_path, "slow.rpt", SLOW, 0.1, 0.1)])


def test_a_corner_twice(tmp_path):
    reports = [report(tmp_path, "a.rpt", SLOW, 0.1, 0.1), report(tmp_path, "b.rpt", SLOW, 0.2, 0.2)]
    with pytest.raises(FlowReportError, match="reported twice"):
        flow_report.worst_slacks(reports)


def test_a_corner_of_nokit(tmp_path):
    reports = [report(tmp_path, "slow.rpt", SLOW, 0.1, 0.1), report(tmp_path, "fast.rpt", FAST, 0.1, 0.1),
               report(tmp_path, "other.rpt", "nokit_typ", 0.1, 0.1)]
    with pytest.raises(FlowReportError, match="unexpected corner nokit_typ"):
        flow_report.worst_slacks(reports)


# BROKEN REPORTS
def test_missing_report(tmp_path):
    with pytest.raises(FlowReportError, match="is missing"):
        flow_report.read_slacks(tmp_path / "absent.rpt")


def test_empty_report(tmp_path):
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(FlowReportError, match="is empty"):
        flow_report.read_slacks(tmp_path / "empty.rpt")


@pytest.mark.parametrize("text, message", [
    (f"corner {SLOW}\nworst slack max 0.1\n", "no worst slack min"),
    (f"corner {SLOW}\nworst slack max 0.1x\nworst slack min 0.1\n", "cannot read the slack"),
    (f"corner {SLOW}\nworst slack max INF\nworst slack min 0.1\n", "no constrained path"),
    (f"corner {SLOW}\nworst slack max 0.1\nworst slack min 0.1\nworst slack min 0.2\n", "second worst slack"),
    ("worst slack max 0.1\nworst slack min 0.1\n", "names no corner"),
    (f"corner {SLOW}\nworst slack max 0.1\nError: no design\n", "unexpected line"),
])
def test_garbled_report(tmp_path, text, message):
    (tmp_path / "bad.rpt").write_text(text)
    with pytest.raises(FlowReportError, match=message):
        flow_report.read_slacks(tmp_path / "bad.rpt")


def test_route_log_without_a_count(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(FlowReportError, match="DRT-0199"):
        flow_report.route_violations(log)


def test_route_log_without_the_antenna_check(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowReportError, match="ANT-0002"):
        flow_report.route_violations(log)


def test_route_log_with_a_garbled_count(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = many.\n[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(FlowReportError, match="cannot read"):
        flow_report.route_violations(log)


def test_missing_route_log_fails_the_command(tmp_path, capsys):
    code = flow_report.main(["--route-log", str(tmp_path / "absent.log"), "--rtl", str(CASES / "cells.sv"),
                             "--cells", str(CASES / "cells.txt"), "--edges", str(CASES / "disabled_edges.txt"),
                             str(CASES / "slow.rpt"), str(CASES / "fast.rpt")])
    assert code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "route log" in captured.err and "is missing" in captured.err


# HAND CELLS
def test_rtl_cells_unroll_generate_loops():
    cells = flow_report.rtl_cells((CASES / "cells.sv").read_text())
    assert cells == {"clock_pin_gate": "sg13g2_and2_1",
                     "done_group[0].gate": "sg13g2_nand3_1", "done_group[1].gate": "sg13g2_nand3_1",
                     "row[0].wordline_gate": "sg13g2_nand2_1", "row[1].wordline_gate": "sg13g2_nand2_1"}


def test_hand_cells_as_routed():
    rtl = flow_report.rtl_cells((CASES / "cells.sv").read_text())
    assert flow_report.compare_cells(rtl, flow_report.read_routed_cells(CASES / "cells.txt")) == []


def edited_listing(tmp_path, old, new):
    path = tmp_path / "cells.txt"
    text = (CASES / "cells.txt").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return flow_report.read_routed_cells(path)


@pytest.mark.parametrize("old, new, message", [
    ("clock_pin_gate sg13g2_and2_1 1", "clock_pin_gate sg13g2_and2_2 1",
     "clock_pin_gate is sg13g2_and2_2 in the routed design, sg13g2_and2_1 in the RTL"),
    ("clock_pin_gate sg13g2_and2_1 1", "clock_pin_gate sg13g2_and2_1 0", "clock_pin_gate is not dont_touch"),
    ("done_group\\[1\\].gate sg13g2_nand3_1 1\n", "",
     "done_group[1].gate (sg13g2_nand3_1) is missing from the routed design"),
    ("hold10 sg13g2_dlygate4sd3_1 0", "hold10 sg13g2_dlygate4sd3_1 1", "hold10 is dont_touch but not in the RTL"),
])
def test_changed_hand_cells_are_found(tmp_path, old, new, message):
    rtl = flow_report.rtl_cells((CASES / "cells.sv").read_text())
    problems = flow_report.compare_cells(rtl, edited_listing(tmp_path, old, new))
    assert problems == [message]


def test_changed_hand_cell_fails_the_command(tmp_path, capsys):
    shutil.copy(CASES / "cells.txt", tmp_path / "cells.txt")
    listing = tmp_path / "cells.txt"
    listing.write_text(listing.read_text().replace("sg13g2_and2_1 1", "sg13g2_and2_4 1"))
    code = flow_report.main(["--route-log", str(CASES / "route.log"), "--rtl", str(CASES / "cells.sv"),
                             "--cells", str(listing), "--edges", str(CASES / "disabled_edges.txt"),
                             str(CASES / "slow.rpt"), str(CASES / "fast.rpt")])
    assert code == 1
    assert "clock_pin_gate is sg13g2_and2_4" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "clock_pin_gate sg13g2_and2_1\n", "clock_pin_gate nokit_and2 1\n",
                                  "clock_pin_gate sg13g2_and2_1 yes\n"])
def test_garbled_listing(tmp_path, text):
    (tmp_path / "cells.txt").write_text(text)
    with pytest.raises(FlowReportError):
        flow_report.read_routed_cells(tmp_path / "cells.txt")


def test_rtl_without_kit_cells():
    with pytest.raises(FlowReportError, match="no kit cell"):
        flow_report.rtl_cells("module empty;\nendmodule\n")


# LOOP CUTS
def test_every_loop_cut_named():
    assert flow_report.unnamed_loop_cuts(CASES / "disabled_edges.txt") == []


@pytest.mark.parametrize("line", ["go_latch A Y loop", "seen_gate A Y when: B loop"])
def test_a_loop_cut_without_a_constraint(tmp_path, line):
    edges = tmp_path / "edges.txt"
    edges.write_text((CASES / "disabled_edges.txt").read_text() + line + "\n")
    assert flow_report.unnamed_loop_cuts(edges) == [" ".join(line.split()[:3])]


def test_unnamed_loop_cut_fails_the_command(tmp_path, capsys):
    edges = tmp_path / "edges.txt"
    edges.write_text((CASES / "disabled_edges.txt").read_text() + "go_latch A Y loop\n")
    code = flow_report.main(["--route-log", str(CASES / "route.log"), "--rtl", str(CASES / "cells.sv"),
                             "--cells", str(CASES / "cells.txt"), "--edges", str(edges),
                             str(CASES / "slow.rpt"), str(CASES / "fast.rpt")])
    assert code == 1
    assert "go_latch A Y" in capsys.readouterr().err


def test_missing_edge_report(tmp_path):
    with pytest.raises(FlowReportError, match="disabled-edge report"):
        flow_report.unnamed_loop_cuts(tmp_path / "absent.txt")
