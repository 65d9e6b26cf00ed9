import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lm import patterns

ROOT = Path(__file__).resolve().parents[1]


class Trace:
    """Piecewise-linear waveform, built in time order in ns."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def to(self, at, level):
        if at <= self.points[-1][0]:
            raise ValueError(f"point at {at} ns is not after {self.points[-1][0]} ns")
        self.points.append((at, level))

    def step(self, at, level, width=0.1):
        if level != self.level:
            self.to(at - width / 2, self.level)
            self.to(at + width / 2, level)

    def sample(self, grid):
        points = np.array(self.points)
        return np.interp(grid, points[:, 0], points[:, 1])


def time_grid(traces, stop_ns, even, scattered, seed):
    """Sorted grid in ns: even and seeded random points, and every corner of the traces."""
    rng = np.random.default_rng(seed)
    grid = np.concatenate([np.linspace(0, stop_ns, even), rng.uniform(0, stop_ns, scattered)]
                          + [np.array([point[0] for point in trace.points]) for trace in traces])
    grid = np.unique(np.round(grid, 4))
    return grid[grid <= stop_ns]


def storage(entries, low=0.01, high=1.19):
    return {f"st_{row}_{bit}_{node}": (high if state else low)
            for row, entry in enumerate(entries) for bit in range(patterns.BITS)
            for node, state in zip("xy", patterns.cell_state(entry, bit))}


def deck_vectors(deck, command):
    """Vectors of the deck's first control line that starts with command, continuation lines included."""
    lines = Path(deck).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(command))
    words = lines[start][len(command):].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def write_run(folder, order, time, column, values, branch="i(vsense)", seconds=300.0):
    """waves.txt, storage.txt and run.log laid out as ngspice writes them, vectors in the deck's order."""
    names = ["time"] + [branch if name == "i(vsense)" else name for name in order]
    table = np.column_stack([time] + [column.get(name, np.zeros_like(time)) for name in order])
    lines = [" " + " ".join(f"{name:<14s}" for name in names)]
    lines += [" " + "  ".join(f"{value:.7e}" for value in row) + " " for row in table]
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")
    (folder / "storage.txt").write_text("".join(f"{name} = {value:.7e}\n" for name, value in values.items()))
    (folder / "run.log").write_text(f"No. of Data Rows : {len(time)}\nTransient analysis time = {seconds}\n")


def run_post(script, folder, vdd, **environment):
    """(exit status, printed figures, stderr) of a post script run as signoff runs it."""
    settings = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": "25"}
    settings.update(environment)
    env = {key: value for key, value in (os.environ | settings).items() if value is not None}
    done = subprocess.run([sys.executable, script], cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"([a-z_]+) = (-?[0-9.]+(?:e[-+][0-9]+)?)", line)
        assert found, f"unparsed output line {line!r}"
        figures[found.group(1)] = float(found.group(2))
    return done.returncode, figures, done.stderr
