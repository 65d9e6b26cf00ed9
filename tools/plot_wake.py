import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lm import waves  # noqa: E402
from lm.patterns import WAKE  # noqa: E402

NS = 1e-9


def main():
    parser = argparse.ArgumentParser(description="Plots the wake of a wake bench run folder.")
    parser.add_argument("folder", type=Path, help="run folder holding waves.txt")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    names = ["v(sleep)", "v(xdut.hdr_on)", "v(xdut.vddv)", "v(xdut.wake_ok)", "v(xdut.park)", "v(valid)", "v(ready)"]
    time, column = waves.read_waves(args.folder / "waves.txt", names)
    start = WAKE.notes["sleep_fall_ns"]
    window = (time >= (start - 1.0) * NS) & (time <= (start + 24.0) * NS)
    at = time[window] / NS - start

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for name, label in (("v(sleep)", "sleep"), ("v(xdut.vddv)", "vddv"), ("v(xdut.wake_ok)", "wake_ok")):
        top.plot(at, column[name][window], label=label)
    top.set_ylabel("V")
    top.legend(loc="center right")
    for name, label in (("v(xdut.park)", "park"), ("v(valid)", "valid"), ("v(ready)", "ready")):
        bottom.plot(at, column[name][window], label=label)
    bottom.set_xlabel(f"time after sleep falls at {start:g} ns (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="center right")
    top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
