#!/usr/bin/env python3
"""Runs benches/ctrl_power.sp over the entry, unblock and short-pulse cases at one corner and writes a CSV."""
import argparse
import csv
import fnmatch
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import ctrl_checks, waves  # noqa: E402
from lm.measure import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "ctrl_power.sp"
LIMITS = ROOT / "signoff" / "latchmatch.limits.toml"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

FIGURES = ["errors", "go_pulses", "header_cycles", "ready_ns", "wake_ok_ns", "park_release_ns", "go_ns", "valid_ns",
           "mid_level_ns", "cpu_s_per_ns"]
COLUMNS = (["point", "case", "parameter", "value", "t_sleep", "t_wake", "t_entry", "deck_sha256", "netlists_sha256",
            "status"] + FIGURES + ["findings"])

# Lines of an ngspice log that void a run, after the error patterns that signoff applies.
LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                       r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                       r"^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                       r"^Too (few|many) parameters for subcircuit", re.MULTILINE)


class SweepError(Exception):
    pass


# POINTS
# (a) The default pin times put ready's fall on the clk edge at 45 ns, then PARK at 75, OFF at 85,
# ASLEEP at 95 and the clock block on the falling edge at 100 ns. At typ accept closes between
# 45.4 and 45.6 ns, where the grid is finer to catch a cut set pulse on the go latch.
ENTRY_EDGES_NS = [55.0, 65.0, 75.0, 85.0, 95.0]
ENTRY_NS = sorted({round(44.6 + 0.2 * step, 3) for step in range(8)}
                  | {round(45.4 + 0.025 * step, 3) for step in range(9)}
                  | {round(edge + offset, 3) for edge in ENTRY_EDGES_NS for offset in (-0.2, 0.2, 3.0)}
                  | {99.8, 100.2, 103.0})

# (b) With sleep high before reset ends, the clock is blocked on the falling edge at 80 ns.
UNBLOCK_SLEEP_NS = 1.0
UNBLOCK_EDGES_NS = {"rise": 85.0, "fall": 90.0}
PHASES_PS = list(range(-300, 301, 50))

# (c) sleep rises 0.2 ns before and 1 ns after the clk edge at 45 ns, after two ordinary searches.
# Pulses up to 60 ns end before OFF, so the list runs on to 80 ns to end one in OFF, in ASLEEP
# and past the clock block as well. With sleep rising at 46 ns, OFF starts on the edge at 115 ns,
# and a finer grid ends the pulse around it, where hdr_on can fall for a few hundred picoseconds.
# Steps of 40 ps near 69.7 ns give header pulses too short for the wake detector to answer.
PULSE_SLEEP_NS = [44.8, 46.0]
PULSE_ENTRY_NS = 36.0
PULSES_NS = list(range(5, 81, 5))
OFF_SLEEP_NS = 46.0
OFF_PULSES_NS = sorted({round(68.6 + 0.2 * step, 1) for step in range(13)}
                       | {round(69.6 + 0.04 * step, 2) for step in range(11)})


def points():
    """(name, case, parameter, value, deck parameters) of every point."""
    found = []
    for t_entry in ENTRY_NS:
        found.append((f"a_entry_{t_entry:g}", "a", "t_entry", t_entry, {"t_entry": t_entry}))
    for edge, at in UNBLOCK_EDGES_NS.items():
        for phase in PHASES_PS:
            found.append((f"b_{edge}_{phase:+d}ps", "b", f"t_phase_{edge}", phase * 1e-3,
                          {"t_sleep": UNBLOCK_SLEEP_NS, "t_wake": round(at + phase * 1e-3, 3)}))
    pulses = [(t_sleep, float(pulse)) for t_sleep in PULSE_SLEEP_NS for pulse in PULSES_NS]
    pulses += [(OFF_SLEEP_NS, pulse) for pulse in OFF_PULSES_NS if (OFF_SLEEP_NS, pulse) not in pulses]
    for t_sleep, pulse in pulses:
        found.append((f"c_{t_sleep:g}_{pulse:g}ns", "c", "t_pulse", pulse,
                      {"t_sleep": t_sleep, "t_wake": round(t_sleep + pulse, 3), "t_entry": PULSE_ENTRY_NS}))
    return found


# CORNER HEADER
def corner(name):
    """(models and options header, vdd) of a corner of the specification."""
    table = tomllib.loads(LIMITS.read_text())
    found = [entry for entry in table.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        names = ", ".join(entry.get("name", "?") for entry in table.get("corner", []))
        raise SweepError(f"corner {name!r} is not one of {names}")
    entry = found[0]
    process = entry["process"]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), MODELS)
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{entry.get('res', 'typ')}",
                "CAP": f"cap_{entry.get('cap', 'typ')}", "HBT": f"hbt_{entry.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"]
    return lines, float(entry["vdd"])


def spiceinit():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), OSDI)
    libraries = sorted(folder.glob("*.osdi"))
    if not libraries:
        raise SweepError(f"no compiled models in {folder}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in libraries]) + "\n"


# RUN DECKS
def snapshot(folder):
    """Copies the deck and the netlists that it reads into folder, so an edit or a rebuild during the sweep cannot mix them."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(DECK, folder / DECK.name)
    copies = {}
    for line in (folder / DECK.name).read_text().splitlines():
        if line.lower().startswith(".include"):
            source = (DECK.parent / line.split()[1]).resolve()
            if not source.is_file():
                raise SweepError(f"{DECK.name} includes {source}, which is missing")
            copies[line] = folder / source.name
            shutil.copyfile(source, copies[line])
    cells = sorted((ROOT / "cells").glob("*.spice"))
    if not cells:
        raise SweepError("no cell netlists under cells/")
    for cell in cells:
        shutil.copyfile(cell, folder / cell.name)
    return copies, [folder / cell.name for cell in cells]


def fingerprints(folder):
    """(deck hash, hash of every other file) of a snapshot folder, 16 hex digits each."""
    files = sorted(path for path in folder.iterdir() if path.is_file())
    if DECK.name not in [path.name for path in files]:
        raise SweepError(f"{folder} holds no copy of {DECK.name}")
    netlists = hashlib.sha256()
    for path in files:
        if path.name != DECK.name:
            netlists.update(path.name.encode() + b"\0" + hashlib.sha256(path.read_bytes()).digest())
    return hashlib.sha256((folder / DECK.name).read_bytes()).hexdigest()[:16], netlists.hexdigest()[:16]


def run_deck(header, copies, cells, parameters):
    """The deck's text with the corner header, absolute includes and the point's parameter values."""
    lines = (cells[0].parent / DECK.name).read_text().splitlines()
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELL)
    body = []
    for line in lines[1:]:
        if line in copies:
            line = f".include {copies[line]}"
        # the corner's header sets vdd; the deck's own value, read later, would win over it
        if re.match(r"^\.param vdd=", line):
            continue
        body.append(line)
    for name, value in parameters.items():
        pattern = re.compile(rf"^\.param {name}=\S+$")
        matched = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(matched) != 1:
            raise SweepError(f"{DECK.name} has {len(matched)} '.param {name}=' lines, exactly 1 is needed")
        body[matched[0]] = f".param {name}={value:g}"
    includes = [f".include {stdcell}"] + [f".include {cell}" for cell in cells]
    return "\n".join([lines[0]] + header + includes + body) + "\n"


def deck_parameters(deck=DECK):
    """Default values of the deck's numeric parameters."""
    found = {}
    for line in deck.read_text().splitlines():
        matched = re.fullmatch(r"\.param (\w+)=([-+0-9.eE]+)", line.strip())
        if matched:
            found[matched.group(1)] = float(matched.group(2))
    return found


def log_errors(text):
    return [line.strip()[:160] for line in text.splitlines() if LOG_ERROR.search(line)]


def run_point(point, header, copies, cells, vdd, sweep):
    """One CSV row of a point: its run, its figures and findings."""
    name, case, parameter, value, parameters = point
    folder = sweep / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    snapshot_folder = cells[0].parent
    deck_hash, netlists_hash = fingerprints(snapshot_folder)
    settings = deck_parameters(snapshot_folder / DECK.name) | parameters
    row = {"point": name, "case": case, "parameter": parameter, "value": f"{value:g}",
           "t_sleep": f"{settings['t_sleep']:g}", "t_wake": f"{settings['t_wake']:g}",
           "t_entry": f"{settings['t_entry']:g}", "deck_sha256": deck_hash, "netlists_sha256": netlists_hash}
    try:
        deck.write_text(run_deck(header, copies, cells, parameters))
        (folder / ".spiceinit").write_text(spiceinit())
        environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=log,
                                  stderr=subprocess.STDOUT)
        problems = log_errors((folder / "run.log").read_text(errors="replace"))
        if done.returncode != 0 or problems:
            reason = problems[0] if problems else f"exit status {done.returncode}"
            return row | {"status": f"ngspice failed: {reason}"}
        results, failures, findings = ctrl_checks.figures(folder, vdd)
    except (SweepError, waves.WaveFileError, MeasureError, OSError) as error:
        return row | {"status": f"could not run: {error}"}
    values = dict(results)
    if "errors" not in values:
        return row | {"status": f"could not run: {'; '.join(failures)}"}
    row["status"] = "ran" if not failures else f"ran, figures missing: {'; '.join(failures)}"
    for figure in FIGURES:
        if figure in values:
            row[figure] = str(values[figure]) if isinstance(values[figure], int) else f"{values[figure]:.6g}"
    row["findings"] = "; ".join(findings)
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="corner of the specification, such as typ")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice processes at a time (default 2)")
    parser.add_argument("--cases", default="abc", help="cases to run, any of a, b and c (default abc)")
    parser.add_argument("--only", nargs="+", metavar="PATTERN", help="run only the points whose names match")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweeps", help="folder of the runs and the table")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if not set(arguments.cases) <= set("abc") or not arguments.cases:
        parser.error("--cases takes letters among a, b and c")

    try:
        header, vdd = corner(arguments.corner)
        sweep = arguments.out / f"ctrl_power_{arguments.corner}"
        copies, cells = snapshot(sweep / "netlists")
    except (SweepError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"sweep_ctrl_power: {error}", file=sys.stderr)
        return 1
    for copy in sorted((sweep / "netlists").iterdir()):
        print(f"sweep_ctrl_power: {copy.name} sha256 {hashlib.sha256(copy.read_bytes()).hexdigest()[:16]}")
    deck_hash, netlists_hash = fingerprints(sweep / "netlists")
    print(f"sweep_ctrl_power: deck {deck_hash}, netlists {netlists_hash}")

    chosen = [point for point in points() if point[1] in arguments.cases]
    if arguments.only:
        chosen = [point for point in chosen if any(fnmatch.fnmatch(point[0], pattern) for pattern in arguments.only)]
    if not chosen:
        print("sweep_ctrl_power: no point matches", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        rows = list(pool.map(lambda point: run_point(point, header, copies, cells, vdd, sweep), chosen))

    table = arguments.out / f"ctrl_power_{arguments.corner}.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)

    unrun = [row for row in rows if not row["status"].startswith("ran")]
    failing = [row for row in rows if row["status"].startswith("ran") and row.get("errors") not in ("0", None)]
    for row in unrun:
        print(f"sweep_ctrl_power: {row['point']}: {row['status']}", file=sys.stderr)
    for row in failing:
        print(f"sweep_ctrl_power: {row['point']}: {row['errors']} errors: {row['findings']}")
    print(f"sweep_ctrl_power: {len(rows)} points, {len(unrun)} not run, {len(failing)} with errors, table {table}")
    return 1 if unrun else 0


if __name__ == "__main__":
    sys.exit(main())
