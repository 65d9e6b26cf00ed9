import stat
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import sweeps  # noqa: E402
from crossings import Failure  # noqa: E402
from sweeps import Outcome, Point  # noqa: E402

RUN_LOG = "Circuit: * run at tt, 1.2 v, 25 c\nNo. of Data Rows : 5120\nTransient analysis time = 1210.5\n"

FULL_WRITE_LOG = textwrap.dedent("""\
    errors = 0
    flag_errors = 0
    storage_errors = 0
    flags_checked = 96
    t_search_ns = 2.13
    flag_lead_ns = 0.31
    ml_margin_mv = 402.5
    cpu_s_per_ns = 4.84
    """)

WAKE_LOG = textwrap.dedent("""\
    errors = 0
    go_errors = 0
    valid_hold_errors = 0
    flags_checked = 32
    wake_ok_at_ns = 128.71
    fall_after_wake_ok_ns = 1.02
    t_wake_ns = 6.4
    cpu_s_per_ns = 2.9
    """)


# ONE POINT
def test_clean_full_write_log_passes_with_its_figures():
    outcome = sweeps.judge(Point("full_write", "typ"), 0, "full_write typ: done", RUN_LOG,
                           sweeps.FULL_WRITE_FIGURES, FULL_WRITE_LOG)
    assert outcome.passed
    assert outcome.figures["t_search_ns"] == 2.13 and outcome.figures["flags_checked"] == 96


def test_errors_or_short_flag_count_fail_the_point():
    log = FULL_WRITE_LOG.replace("errors = 0\nflag", "errors = 3\nflag")
    outcome = sweeps.judge(Point("full_write", "typ"), 0, "", RUN_LOG, sweeps.FULL_WRITE_FIGURES, log)
    assert not outcome.passed and "3 errors" in outcome.problems[0]
    log = FULL_WRITE_LOG.replace("flags_checked = 96", "flags_checked = 48")
    outcome = sweeps.judge(Point("full_write", "typ"), 0, "", RUN_LOG, sweeps.FULL_WRITE_FIGURES, log)
    assert outcome.problems == ["48 flags checked, the sequence has 96"]


def test_failed_run_fails_even_with_clean_figures():
    console = "full_write slow_hot: ngspice: exit code 1; see run.log\n"
    log = RUN_LOG + "timestep too small; trouble with node xdut.ml_3\nngspice-45 done\n"
    outcome = sweeps.judge(Point("full_write", "slow_hot"), 1, console, log, sweeps.FULL_WRITE_FIGURES,
                           FULL_WRITE_LOG)
    assert not outcome.passed
    assert "exit 1" in outcome.problems[0] and "timestep too small" in outcome.problems[0]


@pytest.mark.parametrize("log, post", [(None, FULL_WRITE_LOG), (RUN_LOG, None), (RUN_LOG, ""),
                                       (RUN_LOG, "post_full_write: waves.txt: file is missing\n")])
def test_missing_or_empty_log_fails_every_figure(log, post):
    outcome = sweeps.judge(Point("full_write", "typ"), 0, "", log, sweeps.FULL_WRITE_FIGURES, post)
    assert not outcome.passed
    assert all(isinstance(value, Failure) for value in outcome.figures.values())


def test_garbled_or_missing_figure_fails():
    outcome = sweeps.judge(Point("full_write", "typ"), 0, "", RUN_LOG, sweeps.FULL_WRITE_FIGURES,
                           FULL_WRITE_LOG.replace("t_search_ns = 2.13", "t_search_ns = 2.1.3"))
    assert any("garbled" in problem and "t_search_ns" in problem for problem in outcome.problems)
    outcome = sweeps.judge(Point("full_write", "typ"), 0, "", RUN_LOG, sweeps.FULL_WRITE_FIGURES,
                           FULL_WRITE_LOG.replace("errors = 0\n", "", 1))
    assert outcome.problems == ["errors: not printed"]


def test_wake_point_fails_when_its_fall_misses_the_target_either_way():
    for printed, target in [("1.02", 1.0), ("0.98", 1.0)]:
        log = WAKE_LOG.replace("1.02", printed)
        assert sweeps.judge(Point("wake_sweep", "slow_cold", target), 0, "", RUN_LOG, sweeps.WAKE_FIGURES, log).passed
    for printed, target in [("1.10", 1.0), ("0.90", 1.0), ("-1.02", 1.02)]:
        log = WAKE_LOG.replace("1.02", printed)
        outcome = sweeps.judge(Point("wake_sweep", "slow_cold", target), 0, "", RUN_LOG, sweeps.WAKE_FIGURES, log)
        assert not outcome.passed and "target" in outcome.problems[0]


def test_reference_run_is_not_held_to_a_target():
    log = WAKE_LOG.replace("1.02", "7.5")
    assert sweeps.judge(Point("wake_sweep", "slow_hot"), 0, "", RUN_LOG, sweeps.WAKE_FIGURES, log).passed


def test_points_are_placed_from_the_reference_wake_ok():
    reference = sweeps.judge(Point("wake_sweep", "slow_hot"), 0, "", RUN_LOG, sweeps.WAKE_FIGURES, WAKE_LOG)
    points, failed = sweeps.wake_points(reference, [0.0, 1.5])
    assert [point.fall_ns for point in points] == pytest.approx([128.71, 130.21])
    assert failed == []
    assert points[1].command("signoff", "c.toml", Path("o"))[-2:] == ["--at", "search_fall_ns=130.2100"]


def test_failed_reference_fails_its_corner_points():
    reference = sweeps.judge(Point("wake_sweep", "fast_hot"), 1, "", None, sweeps.WAKE_FIGURES)
    points, failed = sweeps.wake_points(reference, [0.0, 0.5])
    assert points == [] and len(failed) == 2
    assert all("reference" in outcome.problems[0] for outcome in failed)


@pytest.mark.parametrize("text, expected", [("0:1:0.5", [0.0, 0.5, 1.0]), ("0:3:0.1", None), ("1.0", [1.0]),
                                            ("0,2.5", [0.0, 2.5])])
def test_offsets_are_read_from_a_list_or_a_range(text, expected):
    found = sweeps.offsets(text)
    if expected is None:
        assert len(found) == 31 and found[-1] == 3.0
    else:
        assert found == expected


@pytest.mark.parametrize("text", ["0:3", "3:0:0.5", "0:3:0", "a,b", ""])
def test_garbled_offsets_are_refused(text):
    with pytest.raises(sweeps.SweepError):
        sweeps.offsets(text)


# TABLES
def test_table_lists_failures_with_their_reason():
    good = Outcome(Point("full_write", "typ"), {name: 1.0 for name in sweeps.FULL_WRITE_FIGURES}, [], 600.0)
    bad = Outcome(Point("full_write", "fast_hot"), {name: Failure("no run log") for name in sweeps.FULL_WRITE_FIGURES},
                  ["no run log (SIGNOFF ERROR: no corner fast_hot)"], 5.0)
    lines, failures = sweeps.full_write_table([good, bad], "intro")
    assert failures == 1
    assert lines[0].startswith(".. generated by tools/sweeps.py")
    rows = [line for line in lines if line.startswith(("typ", "fast_hot"))]
    assert rows[0].endswith("pass") and rows[1].endswith("FAIL [1]")
    assert "1. full_write_fast_hot: no run log (SIGNOFF ERROR: no corner fast_hot)" in lines


# WHOLE RUN
FAKE_SIGNOFF = """\
#!/usr/bin/env python3
import sys
from pathlib import Path
bench, corner = sys.argv[3], sys.argv[sys.argv.index("--corner") + 1]
out = Path(sys.argv[sys.argv.index("--out") + 1])
fall = float(sys.argv[sys.argv.index("--at") + 1].split("=")[1]) if "--at" in sys.argv else 140.0
if corner == "fast_hot":
    print("SIGNOFF ERROR: ngspice crashed")
    sys.exit(2)
folder = out / "spec" / bench / (corner + (f"_search_fall_ns_{fall}" if "--at" in sys.argv else ""))
folder.mkdir(parents=True)
lost = fall - 128.5 < 0.6
(folder / "run.log").write_text("Transient analysis time = 300\\n")
(folder / "post.log").write_text(
    f"errors = {17 if lost else 0}\\ngo_errors = {1 if lost else 0}\\nvalid_hold_errors = 0\\n"
    f"flags_checked = 32\\nwake_ok_at_ns = 128.5\\nfall_after_wake_ok_ns = {fall - 128.5:.4f}\\n"
    "t_wake_ns = 6.1\\ncpu_s_per_ns = 2.0\\n")
"""


def test_whole_sweep_places_points_and_tables_every_one(tmp_path):
    fake = tmp_path / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    out = tmp_path / "sweeps"
    code = sweeps.main(["wake-sweep", "--out", str(out), "--signoff", str(fake), "--offsets", "0,1.0", "-j", "2"])
    assert code == 1
    table = (out / "wake_sweep.rst").read_text()
    rows = [line.split() for line in table.splitlines() if line.startswith(("slow_", "fast_"))]
    assert [(row[0], row[1], "pass" if row[-1] == "pass" else row[-2]) for row in rows] == [
        ("slow_cold", "reference", "pass"), ("slow_hot", "reference", "pass"), ("fast_hot", "reference", "FAIL"),
        ("slow_cold", "0.00", "FAIL"), ("slow_cold", "1.00", "pass"), ("slow_hot", "0.00", "FAIL"),
        ("slow_hot", "1.00", "pass"), ("fast_hot", "0.00", "FAIL"), ("fast_hot", "1.00", "FAIL")]
    assert "SIGNOFF ERROR: ngspice crashed" in table and "17 errors" in table
    assert (out / "logs" / "wake_sweep_slow_hot_1.00ns.txt").read_text().splitlines()[0].split()[-2:] == \
        ["--at", "search_fall_ns=129.5000"]


def test_missing_signoff_or_corner_fails(tmp_path):
    out = tmp_path / "sweeps"
    assert sweeps.main(["full-write", "--out", str(out), "--signoff", str(tmp_path / "nothing"),
                        "--corners", "typ"]) == 1
    assert "could not start" in (out / "full_write.rst").read_text()
    assert sweeps.main(["full-write", "--out", str(out), "--corners", "nokit_corner"]) == 2


def test_netlist_hash_follows_the_cells_and_the_controller(tmp_path):
    folder = tmp_path / "spec" / "full_write" / "typ"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    deck = ".lib models tt\n.subckt lm_ctrl clk\nx1 a b inv\n.ends lm_ctrl\n.end\n"
    (folder / "run.sp").write_text(deck)
    first = sweeps.fingerprint(tmp_path)
    (folder / "run.sp").write_text(deck.replace(".lib models tt", ".lib models ss"))
    assert sweeps.fingerprint(tmp_path) == first
    (folder / "run.sp").write_text(deck.replace("inv", "buf"))
    assert sweeps.fingerprint(tmp_path) != first
    assert sweeps.fingerprint(tmp_path / "nothing") == "none"


def test_table_is_rewritten_after_each_point_with_the_rest_not_run(tmp_path):
    fake = tmp_path / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    seen = []
    points = [Point("wake_sweep", corner) for corner in ("slow_cold", "slow_hot")]
    outcomes = sweeps.run_all(points, str(fake), "c.toml", tmp_path, 1,
                              lambda done: seen.append([outcome.problems for outcome in done]))
    assert seen == [[[], [sweeps.NOT_RUN]], [[], []]]
    assert [outcome.point.corner for outcome in outcomes] == ["slow_cold", "slow_hot"]


def test_logs_left_by_an_earlier_sweep_are_not_read(tmp_path):
    stale = tmp_path / "runs" / "full_write_typ" / "spec" / "full_write" / "typ"
    stale.mkdir(parents=True)
    (stale / "run.log").write_text(RUN_LOG)
    (stale / "post.log").write_text(FULL_WRITE_LOG)
    outcome = sweeps.execute(Point("full_write", "typ"), str(tmp_path / "nothing"), "c.toml", tmp_path)
    assert not outcome.passed and "could not start" in outcome.problems[0]


def test_point_on_another_netlist_than_its_reference_fails(tmp_path):
    fake = tmp_path / "signoff"
    changing = FAKE_SIGNOFF.replace('(folder / "run.log")', '(folder / "cells.spice").write_text(f"* {fall}\\\\n")\n'
                                                           '(folder / "run.log")', 1)
    fake.write_text(changing)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    out = tmp_path / "sweeps"
    assert sweeps.main(["wake-sweep", "--out", str(out), "--signoff", str(fake), "--offsets", "1.0",
                        "--corners", "slow_cold"]) == 1
    table = (out / "wake_sweep.rst").read_text()
    assert "is not the reference run's" in table
    assert [line.split()[-1] for line in table.splitlines() if line.startswith("slow_cold")] == ["pass", "[1]"]


def test_failed_post_script_is_named_from_the_bench_line_of_the_console():
    console = ("wake_sweep slow_cold search_fall_ns=130.085: the post of bench wake_sweep exited with 1: "
               "post_wake_sweep: the pending search has 16 flag errors\n"
               "Not a sign-off. Schematic of lm_sldrv and 34 more; runs in x\n")
    post = WAKE_LOG.replace("errors = 0\ngo", "errors = 17\ngo").replace("t_wake_ns = 6.4\n", "")
    outcome = sweeps.judge(Point("wake_sweep", "slow_cold", 1.0), 1, console, RUN_LOG, sweeps.WAKE_FIGURES, post)
    assert "the post of bench wake_sweep exited with 1" in outcome.problems[0]
    assert "t_wake_ns: not printed" in outcome.problems and "17 errors" in outcome.problems
