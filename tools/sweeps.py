#!/usr/bin/env python3
"""Runs the full write run and the wake search sweep through signoff sim and tables every point."""
import argparse
import hashlib
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))

from crossings import Failure, log_reason, parse_figures, simple_table  # noqa: E402
from lm.patterns import FULL_WRITE, ROWS, WAKE_SWEEP  # noqa: E402

CONFIG = Path("benches/sweeps.toml")
OUT = Path("build/sweeps")

FULL_WRITE_CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot", "sf_cold"]
WAKE_CORNERS = ["slow_cold", "slow_hot", "fast_hot"]
WAKE_STEP_NS = 0.1
WAKE_SPAN_NS = 3.0
OFFSET_TOLERANCE_NS = 0.05     # a point whose fall lands further from its target fails

FULL_WRITE_FIGURES = ["errors", "flag_errors", "storage_errors", "flags_checked", "t_search_ns", "flag_lead_ns",
                      "ml_margin_mv", "cpu_s_per_ns"]
WAKE_FIGURES = ["errors", "go_errors", "valid_hold_errors", "flags_checked", "wake_ok_at_ns",
                "fall_after_wake_ok_ns", "t_wake_ns", "cpu_s_per_ns"]
FULL_WRITE_FLAGS = len(FULL_WRITE.searches) * ROWS
WAKE_FLAGS = len(WAKE_SWEEP.searches) * ROWS
CONTROLLER = re.compile(r"^\.subckt lm_ctrl .*?^\.ends lm_ctrl", re.MULTILINE | re.DOTALL)


class SweepError(Exception):
    pass


@dataclass
class Point:
    bench: str
    corner: str
    offset_ns: float | None = None     # wake sweep: target fall after wake_ok; None for the reference run
    fall_ns: float | None = None       # deck parameter search_fall_ns, None to keep the deck's own

    @property
    def name(self):
        if self.bench != "wake_sweep":
            return f"{self.bench}_{self.corner}"
        return f"{self.bench}_{self.corner}_" + ("reference" if self.offset_ns is None else f"{self.offset_ns:.2f}ns")

    def command(self, signoff, config, out):
        line = [signoff, "sim", str(config), self.bench, "--corner", self.corner, "-j", "1",
                "--out", str(out / "runs" / self.name)]
        if self.fall_ns is not None:
            line += ["--at", f"search_fall_ns={self.fall_ns:.4f}"]
        return line


@dataclass
class Outcome:
    point: Point
    figures: dict = field(default_factory=dict)   # name to a float or a Failure
    problems: list = field(default_factory=list)  # why the point fails, empty if it passes
    seconds: float = 0.0
    netlist: str = "none"                         # start of the hash of the cells and controller simulated

    @property
    def passed(self):
        return not self.problems


# ONE POINT
def read_logs(folder):
    """(simulator log, post script log) of the one run under a signoff sim out folder, None where missing."""
    runs = sorted(log.parent for log in folder.glob("spec/*/*/run.log"))
    if len(runs) != 1:
        return None, None
    logs = [runs[0] / name for name in ("run.log", "post.log")]
    return tuple(log.read_text(errors="replace") if log.is_file() else None for log in logs)


def fingerprint(folder):
    """Start of the hash of the leaf cells and the controller netlist of the one run under folder."""
    runs = sorted(folder.glob("spec/*/*/cells.spice"))
    if len(runs) != 1:
        return "none"
    deck = runs[0].with_name("run.sp")
    controller = CONTROLLER.search(deck.read_text(errors="replace")) if deck.is_file() else None
    digest = hashlib.sha256(runs[0].read_bytes())
    digest.update(controller.group(0).encode() if controller else b"no controller")
    return digest.hexdigest()[:8]


def judge(point, returncode, console, log, names, post=None):
    """Outcome of one signoff call from its exit code, console, simulator log and post script log.

    The figures come from the post script's log; a missing log is None.
    """
    outcome = Outcome(point)
    if log is None or post is None:
        missing = "no run log" if log is None else "no post script log"
        outcome.figures = {name: Failure(missing) for name in names}
        outcome.problems.append(f"{missing} ({console_line(console, point.bench)})")
        return outcome
    outcome.figures = parse_figures(post, names)
    if returncode != 0:
        outcome.problems.append(f"signoff exit {returncode} ({console_line(console, point.bench)}); post log ends: "
                                f"{log_reason(post)}; run log ends: {log_reason(log)}")
    for name, value in outcome.figures.items():
        if isinstance(value, Failure):
            outcome.problems.append(f"{name}: {value.reason}")

    # FUNCTION
    flags = FULL_WRITE_FLAGS if point.bench == "full_write" else WAKE_FLAGS
    errors, checked = outcome.figures.get("errors"), outcome.figures.get("flags_checked")
    if isinstance(errors, float) and errors != 0:
        outcome.problems.append(f"{errors:g} errors")
    if isinstance(checked, float) and checked != flags:
        outcome.problems.append(f"{checked:g} flags checked, the sequence has {flags}")

    # PLACEMENT OF THE FALL
    offset = outcome.figures.get("fall_after_wake_ok_ns")
    if point.offset_ns is not None and isinstance(offset, float) and \
            abs(offset - point.offset_ns) > OFFSET_TOLERANCE_NS:
        outcome.problems.append(f"search fell {offset:.3f} ns after wake_ok, the target was {point.offset_ns:.3f} ns")
    return outcome


def console_line(console, bench):
    """The console line that says what happened: signoff's line for the bench, else an error, else the last."""
    lines = [line.strip() for line in console.splitlines() if line.strip()]
    marked = [line for line in lines if "ERROR" in line or "Traceback" in line or "exit code" in line]
    own = [line for line in lines if line.startswith(bench + " ")]
    return (own or marked or lines or ["no output"])[-1]


def execute(point, signoff, config, out):
    # An earlier sweep's logs in the same folder would pass for this run's if signoff stopped early.
    shutil.rmtree(out / "runs" / point.name, ignore_errors=True)
    line = point.command(signoff, config, out)
    started = time.monotonic()
    try:
        done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
        returncode, console = done.returncode, done.stdout + done.stderr
    except OSError as error:
        returncode, console = 127, f"{line[0]} could not start: {error}"
    seconds = time.monotonic() - started
    (out / "logs").mkdir(parents=True, exist_ok=True)
    (out / "logs" / f"{point.name}.txt").write_text(" ".join(line) + "\n" + console + f"exit {returncode}\n")
    log, post = read_logs(out / "runs" / point.name)
    names = FULL_WRITE_FIGURES if point.bench == "full_write" else WAKE_FIGURES
    outcome = judge(point, returncode, console, log, names, post)
    outcome.seconds = seconds
    outcome.netlist = fingerprint(out / "runs" / point.name)
    return outcome


NOT_RUN = "not run (the sweep stopped before this point ended)"


def run_all(points, signoff, config, out, jobs, progress=None):
    """Outcomes in the order of points. progress is called with the outcomes so far after each
    point ends, the rest standing as not run, so that a stopped sweep still leaves its table."""
    outcomes = [Outcome(point, problems=[NOT_RUN]) for point in points]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(execute, point, signoff, config, out): index for index, point in enumerate(points)}
        for future in as_completed(futures):
            outcomes[futures[future]] = future.result()
            if progress:
                progress(list(outcomes))
    return outcomes


# PLANS
def offsets(text):
    """Targets in ns from 'a,b,c' or 'start:stop:step' (stop included)."""
    try:
        if ":" in text:
            start, stop, step = (float(part) for part in text.split(":"))
            if not step > 0 or stop < start:
                raise ValueError
            count = int(round((stop - start) / step)) + 1
            return [round(start + index * step, 6) for index in range(count)]
        return [float(part) for part in text.split(",")]
    except ValueError:
        raise SweepError(f"offsets {text!r} are neither a,b,c nor start:stop:step with stop >= start") from None


def check_corners(config, corners):
    known = {corner["name"] for corner in config.get("corner", [])}
    missing = [name for name in corners if name not in known]
    if missing:
        raise SweepError(f"the configuration has no corner {', '.join(missing)}")


def check_bench(config, bench):
    if bench not in {item["name"] for item in config.get("bench", [])}:
        raise SweepError(f"the configuration has no bench {bench}")


def wake_points(reference, targets):
    """Sweep points of one corner, placed from the reference run's wake_ok time."""
    awake = reference.figures.get("wake_ok_at_ns")
    points = [Point("wake_sweep", reference.point.corner, target) for target in targets]
    if not isinstance(awake, float):
        return [], [Outcome(point, problems=["the reference run gave no wake_ok time"]) for point in points]
    for point in points:
        point.fall_ns = awake + point.offset_ns
    return points, []


# TABLES
def provenance(config_path):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        modified = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    except OSError:
        commit, modified = "", ""
    state = f"commit {commit}" + (" with local changes" if modified.strip() else "") if commit else "no git commit"
    return (f"Figures printed by ``signoff sim`` with {config_path}, one call per point, from {state}. "
            f"The netlist column gives the start of the hash of the cells and the controller that each run "
            f"simulated, since both may change while a sweep runs.")


def table_lines(title, header, rows, notes, intro):
    lines = [".. generated by tools/sweeps.py; run the make target again rather than edit", "",
             title, "=" * len(title), "", intro, ""]
    lines += simple_table(header, rows) + [""]
    lines += [f"{number}. {note}" for number, note in enumerate(notes, 1)] + ([""] if notes else [])
    return lines


def figure_text(value):
    return "FAIL" if isinstance(value, Failure) or value is None else f"{value:.4g}"


def result_text(outcome, notes):
    if outcome.passed:
        return "pass"
    notes.append(f"{outcome.point.name}: " + "; ".join(outcome.problems))
    return f"FAIL [{len(notes)}]"


def full_write_table(outcomes, intro):
    notes, rows = [], []
    for outcome in outcomes:
        rows.append([outcome.point.corner] + [figure_text(outcome.figures.get(name)) for name in FULL_WRITE_FIGURES]
                    + [f"{outcome.seconds / 60:.1f}", outcome.netlist, result_text(outcome, notes)])
    header = ["corner"] + FULL_WRITE_FIGURES + ["minutes", "netlist", "result"]
    return table_lines("Full write run", header, rows, notes, intro), len(notes)


def wake_table(outcomes, intro):
    notes, rows = [], []
    for outcome in outcomes:
        target = "reference" if outcome.point.offset_ns is None else f"{outcome.point.offset_ns:.2f}"
        rows.append([outcome.point.corner, target]
                    + [figure_text(outcome.figures.get(name)) for name in WAKE_FIGURES]
                    + [f"{outcome.seconds / 60:.1f}", outcome.netlist, result_text(outcome, notes)])
    header = ["corner", "target (ns)"] + WAKE_FIGURES + ["minutes", "netlist", "result"]
    return table_lines("Wake search sweep", header, rows, notes, intro), len(notes)


def write_table(out, name, lines):
    (out / f"{name}.rst").write_text("\n".join(lines) + "\n")


# COMMANDS
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["full-write", "wake-sweep"])
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--corners", help="comma-separated corners instead of the sweep's own")
    parser.add_argument("--offsets", default=f"0:{WAKE_SPAN_NS}:{WAKE_STEP_NS}",
                        help="wake sweep targets after wake_ok in ns, as a,b,c or start:stop:step")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    default = FULL_WRITE_CORNERS if args.sweep == "full-write" else WAKE_CORNERS
    corners = args.corners.split(",") if args.corners else default
    bench = args.sweep.replace("-", "_")
    try:
        if args.jobs < 1:
            raise SweepError(f"-j {args.jobs} is not a positive count")
        config = tomllib.loads((ROOT / args.config).read_text())
        check_corners(config, corners)
        check_bench(config, bench)
        targets = offsets(args.offsets) if bench == "wake_sweep" else []
    except (OSError, tomllib.TOMLDecodeError, SweepError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 2

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    intro = provenance(args.config)
    if bench == "full_write":
        def progress(outcomes):
            write_table(out, bench, full_write_table(outcomes, intro)[0])

        outcomes = run_all([Point(bench, corner) for corner in corners], args.signoff, args.config, out, args.jobs,
                           progress)
        lines, failures = full_write_table(outcomes, intro)
    else:
        intro += (f" The reference run at each corner keeps the deck's own fall (search_fall_ns) and places the "
                  f"points from its wake_ok time. A point whose fall lands more than {OFFSET_TOLERANCE_NS} ns "
                  f"from its target fails.")
        order = {corner: index for index, corner in enumerate(corners)}

        def ordered(references, others):
            return references + sorted(others, key=lambda outcome: (order[outcome.point.corner],
                                                                    outcome.point.offset_ns))

        # The reference run keeps the deck's late fall and gives each corner's wake_ok time,
        # which places the points. The circuit is the same until the search falls.
        waiting = [Outcome(Point(bench, corner, target), problems=[NOT_RUN]) for corner in corners
                   for target in targets]
        references = run_all([Point(bench, corner) for corner in corners], args.signoff, args.config, out,
                             args.jobs, lambda done: write_table(out, bench, wake_table(done + waiting, intro)[0]))
        points, unplaced = [], []
        for reference in references:
            placed, failed = wake_points(reference, targets)
            points += placed
            unplaced += failed
        swept = run_all(points, args.signoff, args.config, out, args.jobs,
                        lambda done: write_table(out, bench, wake_table(ordered(references, done + unplaced),
                                                                        intro)[0]))
        netlists = {reference.point.corner: reference.netlist for reference in references}
        for outcome in swept:
            if outcome.netlist != netlists[outcome.point.corner]:
                outcome.problems.append(f"netlist {outcome.netlist} is not the reference run's "
                                        f"{netlists[outcome.point.corner]}, so the point may be misplaced")
        outcomes = ordered(references, swept + unplaced)
        lines, failures = wake_table(outcomes, intro)
    write_table(out, bench, lines)
    print(f"sweeps: {bench}, {failures} failed points of {len(outcomes)}; table in {args.out}/{bench}.rst")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
