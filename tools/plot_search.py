import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lm import waves  # noqa: E402
from lm.patterns import MACRO, ROWS, misses  # noqa: E402

NS = 1e-9


def main():
    parser = argparse.ArgumentParser(description="Plots one search of a macro bench run folder.")
    parser.add_argument("folder", type=Path, help="run folder holding waves.txt")
    parser.add_argument("output", type=Path)
    parser.add_argument("--search", type=int, default=3, help="index of the search in the macro sequence")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    item = MACRO.searches[args.search]
    names = (["v(search)", "v(key_0)", "v(xdut.sclk)", "v(valid)", "v(vref)", "v(xdut.rml)"]
             + [f"v(xdut.ml_{row})" for row in range(ROWS)])
    time, column = waves.read_waves(args.folder / "waves.txt", names)
    window = (time >= (item.start_ns - 0.5) * NS) & (time <= (item.start_ns + 4.0) * NS)
    entries = MACRO.entries_at(item.start_ns)
    at = time[window] / NS - item.start_ns

    # MATCHLINES AND CONTROL
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    labels = {0: "full match", 1: "one-bit miss"}
    for row in range(ROWS):
        count = misses(entries[row], item.key)
        colour = "tab:green" if count == 0 else "tab:orange" if count == 1 else "tab:grey"
        label = labels.pop(count, None)
        top.plot(at, column[f"v(xdut.ml_{row})"][window], colour, linewidth=0.8, label=label)
    top.plot(at, column["v(xdut.rml)"][window], "tab:blue", linewidth=1.0, label="replica")
    top.plot(at, column["v(vref)"][window], "k--", linewidth=0.8, label="vref")
    top.set_ylabel("matchlines (V)")
    top.legend(loc="lower left")
    for name, label in (("v(search)", "search"), ("v(key_0)", "key_0"), ("v(xdut.sclk)", "sclk"), ("v(valid)", "valid")):
        bottom.plot(at, column[name][window], label=label)
    bottom.set_xlabel(f"time after the search at {item.start_ns:g} ns (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="center right")
    top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
