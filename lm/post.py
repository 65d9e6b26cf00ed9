"""Run-folder reading, figure collection and reporting shared by the post scripts of the whole-macro benches."""
import os
import sys
from pathlib import Path

from lm import waves
from lm.measure import MeasureError
from lm.patterns import ROWS

MATCHES = [f"v(match_{row})" for row in range(ROWS)]
MATCHLINES = [f"v(xdut.ml_{row})" for row in range(ROWS)]
# local references and done outputs of the 16 rows and, last, the replica row
REFERENCES = [f"v(xdut.vrl_{row})" for row in range(ROWS + 1)]
DONES = [f"v(xdut.done_{row})" for row in range(ROWS + 1)]
BRANCH = ("i(vsense)", "vsense#branch")


class InputError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise InputError(f"{name} is not set")
    return value


def supply_volts():
    text = setting("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise InputError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not vdd > 0:
        raise InputError(f"SIGNOFF_VDD {vdd} V is not positive")
    return vdd


def read_run(folder, vectors):
    """(time, columns, stored node values, transient CPU seconds) of a run folder."""
    time, column = waves.read_waves(folder / "waves.txt", vectors)
    stored = waves.read_values(folder / "storage.txt")
    seconds = waves.read_transient_seconds(folder / "run.log")
    return time, column, stored, seconds


def collect(steps):
    """(figures, failures) of steps that each return a list of (name, value)."""
    # Each step runs on its own so that one failure does not hide the other
    # figures. The script still exits non-zero at the end.
    results, failures = [], []
    for step in steps:
        try:
            results += step()
        except MeasureError as error:
            failures.append(str(error))
    return results, failures


def main(program, figures):
    """Prints the figures of the run folder that signoff names, and returns the exit status."""
    try:
        results, failures = figures(Path(setting("SIGNOFF_DIR")), supply_volts())
    except (InputError, waves.WaveFileError, MeasureError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for failure in failures:
        print(f"{program}: {failure}", file=sys.stderr)
    return 1 if failures else 0
