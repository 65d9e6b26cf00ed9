#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the ranges and tables the printed figures."""
import argparse
import hashlib
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("benches/crossings.toml")
OUT = Path("build/crossings")

CROSSINGS = ["slow_cold", "fast_hot_low", "fast_cold_high", "slow_bcs", "fast_wcs"]
MEMORY_CORNERS = ["sf_write", "fs_hold"]
SAMPLES = 5
JOBS = 2

# BENCHES
# the figures that each bench must print, and where it runs
BENCHES = {
    "senseclk": (["trip_frac", "trip_static_frac", "t_fall_ns", "t_buffer_ns", "t_decide_ns"], CROSSINGS),
    "offset": (["offset_mv"], CROSSINGS),
    "wakedet": (["wake_ok_ns", "detector_ns", "threshold_rise_frac", "threshold_fall_frac", "short_wake_errors",
                 "wake_ok_clear_ns", "rail_fall_ns"], CROSSINGS),
    "header": (["c_ml_ff", "t_ramp_ns", "i_rush_ma", "t_clamp_ns", "vddv_clamped_mv", "i_through_on_ua",
                "i_through_off_ua", "i_vref_clamped_ua"], CROSSINGS),
    "cell": (["write_errors", "hold_errors", "level_high_min_frac", "level_low_max_mv", "t_flip_ns"],
             CROSSINGS + MEMORY_CORNERS),
}
SAMPLED = {"offset"}

# ngspice puts the plot's name in front, as in tran2.t_ramp_ns, once a deck has run two analyses
FIGURE_LINE = re.compile(r"^\s*(?:[A-Za-z]\w*\.)?([A-Za-z_]\w*)\s*=(.*)$")
FAILED_RUNS = re.compile(r"\b(\d+) of (\d+) runs failed")
LOG_CHATTER = re.compile(r"^(ngspice-\d+ done|Note: |No\. of Data Rows|Doing analysis|Reset re-loads)")


class CrossingsError(Exception):
    pass


@dataclass
class Failure:
    reason: str


@dataclass
class Run:
    bench: str
    corner: str
    samples: int = 0

    @property
    def name(self):
        return f"{self.bench}_{self.corner}" + ("_samples" if self.samples else "")

    def folders(self, out):
        """Each simulation's folder under the run's --out, by its row label."""
        base = out / self.name / "spec" / self.bench
        if not self.samples:
            return {"": base / self.corner}
        return {f"seed {seed}": base / f"{self.corner}_sample_{seed}" for seed in range(1, self.samples + 1)}

    def command(self, signoff, config, out):
        line = [signoff, "sim", str(config), self.bench, "--corner", self.corner, "-j", str(JOBS),
                "--out", str(out / self.name)]
        return line + (["--samples", str(self.samples)] if self.samples else [])


@dataclass
class Result:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)   # (figure, sample label) to a float or a Failure
    netlist: str = "none"                         # start of the hash of the cells that the run simulated


# PARSING
def parse_figures(text, names):
    """Each wanted figure printed as 'name = number' in an ngspice log, else a Failure saying why."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, printed = match.group(1), match.group(2).strip()
        try:
            value = float(printed)
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            found[name] = Failure(f"garbled line {line.strip()!r}")
        elif isinstance(found.get(name), Failure):
            continue
        elif name in found and found[name] != value:
            found[name] = Failure(f"printed twice, {found[name]:g} and {value:g}")
        else:
            found[name] = value
    return {name: found.get(name, Failure("not printed")) for name in names}


def log_reason(text):
    """The last line of a log that says something, usually the deck's own message before it quit."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not LOG_CHATTER.match(line.strip())]
    return lines[-1] if lines else "empty log"


def console_reason(console, bench):
    lines = [line.strip() for line in console.splitlines()
             if line.startswith(bench + " ") or "ERROR" in line or "Traceback" in line]
    if lines:
        return lines[0]
    lines = [line.strip() for line in console.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def collect(run, returncode, console, logs, names):
    """Figures of one signoff call from its exit code, its console and each simulation's log (None if missing)."""
    result = Result(run.bench, run.corner)
    parsed = {label: parse_figures(text, names) if text is not None else None for label, text in logs.items()}
    silent = [label for label, figures in parsed.items()
              if figures is None or all(isinstance(value, Failure) for value in figures.values())]

    if returncode != 0:
        counted = FAILED_RUNS.search(console)
        reason = console_reason(console, run.bench)
        if not run.samples or not counted or int(counted.group(1)) != len(silent):
            # a voided run can still have printed figures, so none of this call's figures stand
            for label, text in logs.items():
                detail = reason if text is None else f"{reason}; log ends: {log_reason(text)}"
                for name in names:
                    result.figures[(name, label)] = Failure(f"run failed ({detail})")
            return result

    for label, figures in parsed.items():
        for name in names:
            if figures is None:
                result.figures[(name, label)] = Failure("no run log")
            elif label in silent and returncode != 0:
                result.figures[(name, label)] = Failure(f"run failed; log ends: {log_reason(logs[label])}")
            else:
                result.figures[(name, label)] = figures[name]
    return result


# RUNS
def plan(config, benches=None):
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    decks = {bench["name"] for bench in config.get("bench", [])}
    runs = []
    for bench, (names, where) in BENCHES.items():
        if benches and bench not in benches:
            continue
        if bench not in decks:
            raise CrossingsError(f"the configuration has no bench {bench}")
        for corner in where:
            if corner not in corners:
                raise CrossingsError(f"the configuration has no corner {corner}")
            runs.append(Run(bench, corner))
            if bench in SAMPLED:
                runs.append(Run(bench, corner, SAMPLES))
    return runs, corners


def execute(run, signoff, config, out):
    line = run.command(signoff, config, out)
    try:
        done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return 127, f"{line[0]} could not start: {error}"
    console = done.stdout + done.stderr
    (out / "logs").mkdir(parents=True, exist_ok=True)
    (out / "logs" / f"{run.name}.txt").write_text(" ".join(line) + "\n" + console + f"exit {done.returncode}\n")
    return done.returncode, console


def read_logs(run, out):
    logs = {}
    for label, folder in run.folders(out).items():
        log = folder / "run.log"
        logs[label] = log.read_text(errors="replace") if log.is_file() else None
    return logs


def fingerprint(run, out):
    for folder in run.folders(out).values():
        cells = folder / "cells.spice"
        if cells.is_file():
            return hashlib.sha256(cells.read_bytes()).hexdigest()[:8]
    return "none"


def inputs(config):
    """Cell schematics and decks that the configuration names, as paths under the project."""
    paths = [cell["schematic"] for cell in config.get("cell", []) if "schematic" in cell]
    paths += [bench["deck"] for bench in config.get("bench", []) if "deck" in bench]
    return sorted(set(paths))


def snapshot(paths):
    found = {}
    for path in paths:
        file = ROOT / path
        found[path] = hashlib.sha256(file.read_bytes()).hexdigest() if file.is_file() else "missing"
    return found


# TABLES
def cell_text(value, notes, where):
    if isinstance(value, Failure):
        notes.append(f"{where}: {value.reason}")
        return f"FAIL [{len(notes)}]"
    return f"{value:.4g}"


def bench_rows(bench, results, corners, notes):
    names = BENCHES[bench][0]
    labels = [""] + [f"seed {seed}" for seed in range(1, SAMPLES + 1)] if bench in SAMPLED else [""]
    merged = {}
    for result in results:
        if result.bench == bench:
            merged.update({(figure, label, result.corner): value for (figure, label), value in result.figures.items()})
    rows = []
    for name in names:
        for label in labels:
            row = [name + (f" ({label})" if label else " (nominal)" if len(labels) > 1 else "")]
            for corner in corners:
                value = merged.get((name, label, corner), Failure("no run"))
                where = f"{bench} at {corner}" + (f", {label}" if label else "")
                row.append(cell_text(value, notes, where + f", {name}"))
            rows.append(row)
    netlists = {corner: sorted({result.netlist for result in results
                                if (result.bench, result.corner) == (bench, corner)}) for corner in corners}
    rows.append(["netlist"] + ["/".join(netlists[corner]) or "no run" for corner in corners])
    return rows


def simple_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def tables(results, corners, provenance):
    """Lines of the reStructuredText table file; the text copy drops the markup."""
    lines = [".. generated by tools/crossings.py; run make crossings again rather than edit", "",
             "Crossings of the ranges", "=======================", "", provenance, ""]
    header = ["corner", "process", "vdd (V)", "temp (C)", "res", "cap"]
    rows = [[name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", corner.get("res", "typ"),
             corner.get("cap", "typ")] for name, corner in corners.items()]
    lines += simple_table(header, rows) + [""]
    failures = 0
    for bench, (names, where) in BENCHES.items():
        if not any(result.bench == bench for result in results):
            continue
        notes = []
        lines += [bench, "-" * len(bench), ""]
        lines += simple_table(["figure"] + where, bench_rows(bench, results, where, notes)) + [""]
        lines += [f"{number}. {note}" for number, note in enumerate(notes, 1)] + ([""] if notes else [])
        failures += len(notes)
    return lines, failures


def provenance(changed=()):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        modified = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    except OSError:
        commit, modified = "", ""
    state = f"commit {commit}" + (" with local changes" if modified.strip() else "") if commit else "no git commit"
    text = (f"Figures printed by ``signoff sim`` on schematics, one call per bench and corner, from {state}. "
            f"The offset bench runs once without mismatch and once with {SAMPLES} fixed-seed samples. "
            f"The netlist row gives the start of the hash of the cells that each run simulated.")
    if changed:
        text += (f" Note that {', '.join(changed)} changed while the runs went on, so columns with another "
                 f"netlist hash come from other cells.")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="only these benches")
    args = parser.parse_args(argv)

    try:
        config = tomllib.loads((ROOT / args.config).read_text())
        runs, corners = plan(config, args.bench)
    except (OSError, tomllib.TOMLDecodeError, CrossingsError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    before = snapshot(inputs(config))
    results = []
    for run in runs:
        print(f"crossings: {run.bench} at {run.corner}" + (f", {run.samples} samples" if run.samples else ""),
              flush=True)
        returncode, console = execute(run, args.signoff, args.config, out)
        result = collect(run, returncode, console, read_logs(run, out), BENCHES[run.bench][0])
        result.netlist = fingerprint(run, out)
        results.append(result)
    after = snapshot(inputs(config))
    changed = [path for path in before if before[path] != after[path]]
    if changed:
        print(f"crossings: changed during the runs: {', '.join(changed)}", file=sys.stderr)

    used = {name: corners[name] for name in corners if any(run.corner == name for run in runs)}
    lines, failures = tables(results, used, provenance(changed))
    (out / "table.rst").write_text("\n".join(lines) + "\n")
    text = [line for line in lines if not line.startswith("..")]
    (out / "table.txt").write_text("generated by tools/crossings.py\n" + "\n".join(text).replace("``", "") + "\n")
    print(f"crossings: {failures} failed figures; tables in {args.out}/table.rst and table.txt")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
