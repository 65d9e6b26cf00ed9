import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_offsets(folders):
    """offset_mv of each sample folder's run.log; a folder without exactly one figure fails."""
    offsets = []
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise SystemExit(f"{log}: missing")
        found = FIGURE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise SystemExit(f"{log}: {len(found)} offset_mv lines, expected one")
        try:
            offsets.append(float(found[0]))
        except ValueError:
            raise SystemExit(f"{log}: offset_mv {found[0]!r} is not a number") from None
    return np.array(offsets)


def main():
    parser = argparse.ArgumentParser(description="Histogram of the offset bench's mismatch samples.")
    parser.add_argument("spec", type=Path, help="the offset bench's folder, holding typ_sample_N folders")
    parser.add_argument("output", type=Path)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    folders = [args.spec / f"typ_sample_{number}" for number in range(1, args.samples + 1)]
    offsets = read_offsets(folders)
    mean, sigma = offsets.mean(), offsets.std(ddof=1)

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.hist(offsets, bins=12, color="tab:blue", edgecolor="white")
    for value, style in ((mean, "k-"), (mean - 3 * sigma, "k--"), (mean + 3 * sigma, "k--")):
        axis.axvline(value, color=style[0], linestyle=style[1:], linewidth=0.8)
    axis.set_xlabel("latch input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{args.title}\nmean {mean:.1f} mV, sigma {sigma:.1f} mV, {len(offsets)} samples", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
