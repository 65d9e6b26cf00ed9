import argparse
import sys
from dataclasses import dataclass

import gdstk
import numpy as np

from lm.geometry import (ACTIV, EPS, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK,
                         TOPMETAL2, LayoutError, merged, read_cell)

PRECISION = 1e-4         # um, rounding of boolean results
LATCHUP_DISTANCE = 20.0  # um, LU.b
ARC_POINTS = 3600        # per circle; the 20 um arc then stays within 0.1 nm of a true circle

# WIDE-LINE SPACING (rule, layer name, layer, wider than, parallel run above, space at least), um
# The values agree with rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the kit's KLayout DRC deck, which finds wide
# parts by the same shrink and regrow. The deck runs TM2.bR only among its recommended rules and skips IND areas
# there; here it always runs, everywhere. The deck's messages quote half the width threshold (0.15 um for M1.e).
WIDE_RULES = [("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22), ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6)]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0))

RULES = ["LU.b"] + [rule[0] for rule in WIDE_RULES]


@dataclass
class Violation:
    rule: str
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}): {self.text}"


def boolean(first, second, operation):
    if not first:
        return []
    if not second:
        return list(first) if operation in ("not", "or") else []
    return gdstk.boolean(first, second, operation, precision=PRECISION)


# LU.B
def distances(points, polygons):
    """Euclidean distance from each point to the nearest polygon, zero inside."""
    starts = np.concatenate([polygon.points for polygon in polygons])
    ends = np.concatenate([np.roll(polygon.points, -1, axis=0) for polygon in polygons])
    points = np.asarray(points, dtype=float)
    step = ends - starts
    share = np.einsum("pmk,mk->pm", points[:, None, :] - starts[None], step) / np.maximum(
        np.einsum("mk,mk->m", step, step), EPS * EPS)
    nearest = starts[None] + np.clip(share, 0.0, 1.0)[..., None] * step[None]
    result = np.linalg.norm(points[:, None, :] - nearest, axis=2).min(axis=1)
    result[np.array(gdstk.inside(points, polygons))] = 0.0
    return result


def latchup(cell):
    """Pieces of N+ active outside NWell that lie more than 20 um from a substrate tie (LU.b)."""
    # Layers follow the general derivations that the kit's KLayout DRC deck feeds to LU.b (Pwell, n activ,
    # p tap). PWell is the cell's extent less PWell.block and NWell. N+ is Activ less pSD and nSD.block, inside
    # PWell, and a tie is Activ with pSD inside PWell. The deck's 1 nm cut at DigiSub edges is left out.
    box = cell.bounding_box()
    if box is None:
        raise LayoutError(f"cell {cell.name!r} holds no shapes")
    chip = [gdstk.rectangle(*box)]
    pwell = boolean(boolean(chip, merged(cell, PWELL_BLOCK), "not"), merged(cell, NWELL), "not")
    activ = merged(cell, ACTIV)
    nplus = boolean(boolean(activ, merged(cell, PSD) + merged(cell, NSD_BLOCK), "not"), pwell, "and")
    ties = boolean(boolean(activ, merged(cell, PSD), "and"), pwell, "and")
    summary = f"LU.b checked {len(nplus)} N+ areas outside NWell against {len(ties)} substrate ties"
    if not nplus:
        return [], summary

    if not ties:
        return [Violation("LU.b", *polygon.bounding_box()[0], "N+ active outside NWell and no substrate tie "
                                                               "in the cell") for polygon in nplus], summary

    # The deck grows the ties in 40 octagonal steps of 0.5 um and flags only N+ shapes that miss them entirely,
    # so a long N+ area passes there once one end is near a tie. A round offset is cut from N+ here instead, so
    # every point counts, and each piece left over is measured from its vertices.
    reach = gdstk.offset(ties, LATCHUP_DISTANCE, join="round", tolerance=ARC_POINTS, precision=PRECISION,
                         use_union=True)
    found = []
    for piece in boolean(nplus, reach, "not"):
        far = distances(piece.points, ties)
        worst = int(np.argmax(far))
        if far[worst] <= LATCHUP_DISTANCE + 1e-3:
            continue
        x, y = piece.points[worst]
        found.append(Violation("LU.b", x, y, f"N+ active lies {far[worst]:.3f} um from the nearest substrate "
                                             f"tie, more than {LATCHUP_DISTANCE:g} um"))
    return found, summary


# WIDE-LINE SPACING
def edges(polygons, cell_name):
    """Vertical and horizontal edges as rows (fixed coordinate, low, high, outward normal sign)."""
    vertical, horizontal = [], []
    for polygon in polygons:
        points = polygon.points
        following = np.roll(points, -1, axis=0)
        x, y = points[:, 0], points[:, 1]
        turn = 1.0 if np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y) > 0 else -1.0
        for (x0, y0), (x1, y1) in zip(points, following):
            if abs(x1 - x0) < EPS and abs(y1 - y0) > EPS:
                vertical.append((x0, min(y0, y1), max(y0, y1), turn * np.sign(y1 - y0)))
            elif abs(y1 - y0) < EPS and abs(x1 - x0) > EPS:
                horizontal.append((y0, min(x0, x1), max(x0, x1), -turn * np.sign(x1 - x0)))
            elif abs(x1 - x0) > EPS and abs(y1 - y0) > EPS:
                raise LayoutError(f"cell {cell_name!r}: metal edge from ({x0:.3f}, {y0:.3f}) to "
                                  f"({x1:.3f}, {y1:.3f}) is not Manhattan, which the spacing check cannot judge")
    return np.array(vertical).reshape(-1, 4), np.array(horizontal).reshape(-1, 4)


def open_pieces(metal, axis, near, far, low, high):
    """Parts of [low, high] along the run where no metal lies between the two edges at near and far."""
    corners = [(near, low), (far, high)] if axis == 0 else [(low, near), (high, far)]
    blocked = []
    for polygon in boolean([gdstk.rectangle(*corners)], metal, "and"):
        extent = polygon.points[:, 1 - axis]
        blocked.append((extent.min(), extent.max()))
    pieces, start = [], low
    for begin, end in sorted(blocked):
        if begin > start + EPS:
            pieces.append((start, begin))
        start = max(start, end)
    if high > start + EPS:
        pieces.append((start, high))
    return pieces


def wide_spacing(cell, rule, layer_name, layer, width, run, space):
    metal = merged(cell, layer)
    if not metal:
        return []
    wide = gdstk.offset(metal, -width / 2, join="miter", precision=PRECISION)
    wide = [polygon for polygon in gdstk.offset(wide, width / 2, join="miter", precision=PRECISION)
            if polygon.area() > EPS]
    if not wide:
        return []

    found = {}
    for axis, (wide_edges, metal_edges) in enumerate(zip(edges(wide, cell.name), edges(metal, cell.name))):
        # axis 0: vertical edges, spaced along x; axis 1: horizontal edges, spaced along y
        for level, low, high, normal in wide_edges:
            gap = (metal_edges[:, 0] - level) * normal
            overlap = np.minimum(metal_edges[:, 2], high) - np.maximum(metal_edges[:, 1], low)
            facing = ((metal_edges[:, 3] == -normal) & (gap > EPS) & (gap < space - EPS)
                      & (overlap > run + EPS))
            for other, start, stop in metal_edges[facing][:, :3]:
                near, far = sorted((level, other))
                for begin, end in open_pieces(metal, axis, near, far, max(low, start), min(high, stop)):
                    if end - begin <= run + EPS:
                        continue
                    key = (axis, round(near, 4), round(far, 4), round(begin, 4), round(end, 4))
                    middle = ((near + far) / 2, (begin + end) / 2)
                    x, y = middle if axis == 0 else middle[::-1]
                    found[key] = Violation(rule, x, y, f"{layer_name} space {far - near:.3f} um over a run of "
                                                       f"{end - begin:.3f} um beside a line wider than {width:g} um, "
                                                       f"needs {space:g} um")
    return list(found.values())


# COMMAND LINE
def check(gds, cell_name):
    cell = read_cell(gds, cell_name)
    violations, summary = latchup(cell)
    for rule in WIDE_RULES:
        violations += wide_spacing(cell, *rule)
    return violations, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lm.kit_rules",
                                     description="LU.b and wide-line spacing of one cell of a layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args(argv)

    try:
        violations, summary = check(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2

    for violation in sorted(violations, key=lambda item: (RULES.index(item.rule), item.x, item.y)):
        print(violation)
    counts = ", ".join(f"{rule} {sum(item.rule == rule for item in violations)}" for rule in RULES)
    print(f"{arguments.cell}: {len(violations)} violations ({counts}); {summary}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
