import argparse
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

# SG13G2 LAYERS (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
TEXT = (63, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

GRID = 0.005            # um, drawing grid
EPS = 1e-6              # um, coordinate tolerance
WELL_RANGE = 10.0       # um, an NMOS farther than this from NWell sees no well edge
POLY_RANGE = 2.0        # um, a gate farther than this from the finger counts as absent

SIDES = ("left", "right", "below", "above")


class LayoutError(Exception):
    pass


class MatchedError(Exception):
    pass


# GDS INPUT
def read_cell(path, name):
    """The named cell of a GDS file, in um."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: file is empty")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise LayoutError(f"{path}: not a readable GDS file ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if not cells:
        raise LayoutError(f"{path}: holds no cell")
    if name not in cells:
        raise LayoutError(f"{path}: no cell {name!r} (cells: {', '.join(sorted(cells))})")
    return cells[name]


def shapes(cell, layer):
    """Flattened polygons of one layer as point arrays."""
    found = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return [polygon.points for polygon in found if abs(polygon.area()) > EPS * EPS]


def merged(cell, layer):
    found = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.boolean(found, [], "or", precision=1e-4) if found else []


# LINE TRACING
def spans(polygons, axis, at):
    """Merged [low, high] intervals along axis (0 for x, 1 for y) of the line at the other coordinate = at."""
    other = 1 - axis
    found = []
    for points in polygons:
        start = points
        end = np.roll(points, -1, axis=0)
        crossing = (start[:, other] <= at) != (end[:, other] <= at)
        if not crossing.any():
            continue
        share = (at - start[crossing, other]) / (end[crossing, other] - start[crossing, other])
        cuts = np.sort(start[crossing, axis] + share * (end[crossing, axis] - start[crossing, axis]))
        found += list(zip(cuts[0::2], cuts[1::2]))
    found.sort()
    joined = []
    for low, high in found:
        if joined and low <= joined[-1][1] + EPS:
            joined[-1][1] = max(joined[-1][1], high)
        else:
            joined.append([low, high])
    return joined


def slices(polygons, axis, low, high):
    """(middle, width) of the strips of [low, high] between the polygons' vertex coordinates along axis."""
    cuts = [low, high]
    for points in polygons:
        inside = points[(points[:, axis] > low + EPS) & (points[:, axis] < high - EPS), axis]
        cuts += list(inside)
    cuts = np.unique(np.round(np.array(cuts) / EPS) * EPS)
    return [((a + b) / 2, b - a) for a, b in zip(cuts[:-1], cuts[1:]) if b - a > EPS]


def enclosing(intervals, low, high):
    for start, stop in intervals:
        if start <= low + EPS and stop >= high - EPS:
            return start, stop
    return None


# FINGERS AND DEVICES
@dataclass
class Finger:
    device: str
    kind: str                # nmos or pmos
    x: float                 # gate centre, um
    y: float
    channel: str             # x or y, the direction of current flow
    width: float
    length: float
    sa: float                # toward the lower coordinate (left, or below)
    sb: float
    gate_a: float | None     # to the next gate on the SA side
    gate_b: float | None
    wells: dict = field(default_factory=dict)   # side -> um, None beyond WELL_RANGE for an NMOS


@dataclass
class Device:
    name: str
    kind: str
    fingers: list
    width: float
    length: float
    sa: float
    sb: float
    gate_a: float            # mean over fingers, absent gates counted at POLY_RANGE
    gate_b: float
    wells: dict              # side -> mean over fingers, far NMOS edges counted at WELL_RANGE


def is_rectangle(points):
    low, high = points.min(axis=0), points.max(axis=0)
    area = abs(gdstk.Polygon(points).area())
    return abs(area - np.prod(high - low)) < 1e-6


def channel_axis(box, activ, poly, name):
    """0 when current flows along x, 1 along y, from where the diffusion continues past the gate."""
    (x0, y0), (x1, y1) = box
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)
    edges = ((x0, x1), (y0, y1))

    def passes(polygons, axis):
        span = enclosing(spans(polygons, axis, centre[1 - axis]), *edges[axis])
        return span is not None and span[0] < edges[axis][0] - EPS and span[1] > edges[axis][1] + EPS

    through = [passes(activ, axis) for axis in (0, 1)]
    if through.count(True) == 1:
        return through.index(True)
    across = [passes(poly, axis) for axis in (0, 1)]
    if across.count(True) == 1:
        return 1 - across.index(True)
    raise LayoutError(f"finger of {name} at ({centre[0]:.3f}, {centre[1]:.3f}): channel direction is unclear")


def diffusion_ends(box, axis, activ, name):
    """Effective SA and SB of one finger over the width strips of its diffusion."""
    low, high = box[0][axis], box[1][axis]
    across = 1 - axis
    length = high - low
    width = box[1][across] - box[0][across]
    inverse_a = inverse_b = 0.0
    for middle, strip in slices(activ, across, box[0][across], box[1][across]):
        span = enclosing(spans(activ, axis, middle), low, high)
        if span is None:
            raise LayoutError(f"finger of {name}: gate is not over continuous diffusion")
        inverse_a += strip / width / (low - span[0] + length / 2)
        inverse_b += strip / width / (span[1] - high + length / 2)
    return 1 / inverse_a - length / 2, 1 / inverse_b - length / 2


def next_gates(box, axis, poly):
    """Distance from each gate edge to the next poly along the channel centre line, None beyond POLY_RANGE."""
    low, high = box[0][axis], box[1][axis]
    middle = (box[0][1 - axis] + box[1][1 - axis]) / 2
    found = spans(poly, axis, middle)
    before = [low - stop for start, stop in found if stop <= low + EPS]
    after = [start - high for start, stop in found if start >= high - EPS]
    gate_a = min(before) if before and min(before) <= POLY_RANGE + EPS else None
    gate_b = min(after) if after and min(after) <= POLY_RANGE + EPS else None
    return gate_a, gate_b


def well_distances(box, kind, nwell, name):
    """Distance from the gate to the well edge on each side, the nearest over the gate's extent."""
    result = {}
    for axis, sides in ((0, ("left", "right")), (1, ("below", "above"))):
        low, high = box[0][axis], box[1][axis]
        across = 1 - axis
        toward_low, toward_high = [], []
        for middle, _ in slices(nwell, across, box[0][across], box[1][across]):
            found = spans(nwell, axis, middle)
            if kind == "pmos":
                span = enclosing(found, low, high)
                if span is None:
                    raise LayoutError(f"PMOS finger of {name}: gate is not wholly inside NWell")
                toward_low.append(low - span[0])
                toward_high.append(span[1] - high)
                continue
            for start, stop in found:
                if stop <= low + EPS:
                    toward_low.append(low - stop)
                elif start >= high - EPS:
                    toward_high.append(start - high)
                else:
                    toward_low.append(0.0)
                    toward_high.append(0.0)
        for side, distances in zip(sides, (toward_low, toward_high)):
            nearest = min(distances) if distances else None
            if kind == "nmos" and nearest is not None and nearest > WELL_RANGE + EPS:
                nearest = None
            result[side] = nearest
    return result


def device_labels(cell, layer):
    return [label for label in cell.get_labels(layer=layer[0], texttype=layer[1]) if label.text.strip()]


def find_fingers(cell, label_layer=TEXT):
    activ = shapes(cell, ACTIV)
    poly = shapes(cell, GATPOLY)
    nwell = shapes(cell, NWELL)
    labels = device_labels(cell, label_layer)
    if not labels:
        raise LayoutError(f"cell {cell.name!r} has no device labels on layer "
                          f"{label_layer[0]}/{label_layer[1]}")
    if not activ or not poly:
        raise LayoutError(f"cell {cell.name!r} has no gate (GatPoly over Activ)")

    gates = [polygon.points for polygon in gdstk.boolean(merged(cell, GATPOLY), merged(cell, ACTIV), "and",
                                                         precision=1e-4)]
    taken = {}
    fingers = []
    for label in labels:
        name = label.text.strip()
        point = tuple(label.origin)
        hits = [index for index, gate in enumerate(gates) if gdstk.inside([point], [gdstk.Polygon(gate)])[0]]
        if not hits:
            raise LayoutError(f"label {name} at ({point[0]:.3f}, {point[1]:.3f}) is on no gate")
        index = hits[0]
        if index in taken:
            raise LayoutError(f"labels {taken[index]} and {name} sit on the same gate")
        taken[index] = name
        gate = gates[index]
        if not is_rectangle(gate):
            raise LayoutError(f"gate of {name} at ({point[0]:.3f}, {point[1]:.3f}) is not a rectangle")
        box = (tuple(gate.min(axis=0)), tuple(gate.max(axis=0)))
        centre = ((box[0][0] + box[1][0]) / 2, (box[0][1] + box[1][1]) / 2)
        kind = "pmos" if enclosing(spans(nwell, 0, centre[1]), centre[0], centre[0]) else "nmos"
        axis = channel_axis(box, activ, poly, name)
        sa, sb = diffusion_ends(box, axis, activ, name)
        gate_a, gate_b = next_gates(box, axis, poly)
        fingers.append(Finger(
            device=name, kind=kind, x=centre[0], y=centre[1], channel="xy"[axis],
            width=box[1][1 - axis] - box[0][1 - axis], length=box[1][axis] - box[0][axis],
            sa=sa, sb=sb, gate_a=gate_a, gate_b=gate_b, wells=well_distances(box, kind, nwell, name)))
    return fingers


def effective(fingers):
    """BSIM-style effective SA and SB: the width-weighted mean of 1/(S + L/2) over fingers, back as a length."""
    widths = np.array([finger.width for finger in fingers])
    half = np.array([finger.length for finger in fingers]) / 2
    length = float(np.average(2 * half, weights=widths))
    values = []
    for side in ("sa", "sb"):
        distances = np.array([getattr(finger, side) for finger in fingers])
        inverse = np.average(1 / (distances + half), weights=widths)
        values.append(float(1 / inverse - length / 2))
    return length, values[0], values[1]


def group_devices(fingers):
    by_name = {}
    for finger in fingers:
        by_name.setdefault(finger.device, []).append(finger)
    devices = {}
    for name, group in by_name.items():
        kinds = {finger.kind for finger in group}
        if len(kinds) > 1:
            raise LayoutError(f"device {name} has fingers both inside and outside NWell")
        kind = kinds.pop()
        length, sa, sb = effective(group)
        wells = {}
        for side in SIDES:
            values = [finger.wells[side] for finger in group]
            wells[side] = float(np.mean([WELL_RANGE if value is None else value for value in values]))
        gate_a = float(np.mean([POLY_RANGE if finger.gate_a is None else finger.gate_a for finger in group]))
        gate_b = float(np.mean([POLY_RANGE if finger.gate_b is None else finger.gate_b for finger in group]))
        devices[name] = Device(name=name, kind=kind, fingers=group, width=sum(finger.width for finger in group),
                               length=length, sa=sa, sb=sb, gate_a=gate_a, gate_b=gate_b, wells=wells)
    return devices


# MATCHED PAIRS
def read_matched(path, cell):
    """(label layer, pairs) for one cell from the matched-pair file."""
    path = Path(path)
    if not path.is_file():
        raise MatchedError(f"{path}: no such file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MatchedError(f"{path}: not valid TOML ({error})") from None
    layer = table.get("label_layer", list(TEXT))
    if (not isinstance(layer, list) or len(layer) != 2
            or not all(isinstance(value, int) and value >= 0 for value in layer)):
        raise MatchedError(f"{path}: label_layer must be [layer, datatype], not {layer!r}")
    section = table.get(cell)
    if not isinstance(section, dict):
        raise MatchedError(f"{path}: no [{cell}] table")
    pairs = section.get("pairs")
    if not isinstance(pairs, list):
        raise MatchedError(f"{path}: [{cell}] has no pairs list")
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(name, str) and name for name in pair)
                or pair[0] == pair[1]):
            raise MatchedError(f"{path}: [{cell}] pair {pair!r} is not two different instance names")
    return tuple(layer), [tuple(pair) for pair in pairs]


@dataclass
class PairResult:
    first: str
    second: str
    differences: dict        # quantity -> first minus second, um
    reasons: list

    @property
    def flagged(self):
        return bool(self.reasons)


def compare(devices, first, second):
    missing = [name for name in (first, second) if name not in devices]
    if missing:
        return PairResult(first, second, {}, [f"{name} not found" for name in missing])
    a, b = devices[first], devices[second]
    reasons = []
    if a.kind != b.kind:
        reasons.append(f"{first} is {a.kind.upper()} but {second} is {b.kind.upper()}")
    if len(a.fingers) != len(b.fingers):
        reasons.append(f"{len(a.fingers)} fingers against {len(b.fingers)}")
    quantities = {"W": (a.width, b.width), "L": (a.length, b.length), "SA": (a.sa, b.sa), "SB": (a.sb, b.sb),
                  "gate_a": (a.gate_a, b.gate_a), "gate_b": (a.gate_b, b.gate_b)}
    quantities.update({f"well_{side}": (a.wells[side], b.wells[side]) for side in SIDES})
    differences = {}
    for quantity, (value_a, value_b) in quantities.items():
        differences[quantity] = round(value_a - value_b, 6) + 0.0
        if abs(value_a - value_b) > GRID + EPS:
            reasons.append(f"{quantity} differs by {value_a - value_b:+.4f} um "
                           f"({value_a:.4f} against {value_b:.4f})")
    return PairResult(first, second, differences, reasons)


# REPORTS
def number(value, far=None):
    if value is None or (far is not None and value >= far - EPS):
        return "none"
    return f"{value:.3f}"


def finger_rows(fingers):
    header = ["device", "type", "x", "y", "W", "L", "SA", "SB", "gate_a", "gate_b"] + [f"well_{s}" for s in SIDES]
    rows = []
    for finger in sorted(fingers, key=lambda item: (item.device, item.x, item.y)):
        far = WELL_RANGE if finger.kind == "nmos" else None
        rows.append([finger.device, finger.kind, f"{finger.x:.3f}", f"{finger.y:.3f}", f"{finger.width:.3f}",
                     f"{finger.length:.3f}", f"{finger.sa:.3f}", f"{finger.sb:.3f}",
                     number(finger.gate_a), number(finger.gate_b)]
                    + [number(finger.wells[side], far) for side in SIDES])
    return header, rows


def device_rows(devices):
    header = ["device", "type", "fingers", "W", "L", "SA_eff", "SB_eff", "gate_a", "gate_b"] + [
        f"well_{s}" for s in SIDES]
    rows = []
    for name in sorted(devices):
        device = devices[name]
        far = WELL_RANGE if device.kind == "nmos" else None
        rows.append([name, device.kind, str(len(device.fingers)), f"{device.width:.3f}", f"{device.length:.3f}",
                     f"{device.sa:.3f}", f"{device.sb:.3f}", number(device.gate_a, POLY_RANGE),
                     number(device.gate_b, POLY_RANGE)]
                    + [number(device.wells[side], far) for side in SIDES])
    return header, rows


def pair_rows(results):
    quantities = ["SA", "SB", "gate_a", "gate_b"] + [f"well_{s}" for s in SIDES]
    header = ["pair"] + [f"d{quantity}" for quantity in quantities] + ["result"]
    rows = []
    for result in results:
        values = [f"{result.differences[q]:+.4f}" if q in result.differences else "-" for q in quantities]
        rows.append([f"{result.first}/{result.second}"] + values + ["flagged" if result.flagged else "matched"])
    return header, rows


def plain_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip()]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)


def rst_table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([f".. table:: {title}", ""] + ["   " + line for line in lines + [rule]] + [""])


def write_rst(path, gds, cell, devices, results):
    note = (f"Distances are in um. SA and SB run from the gate to the end of its diffusion toward the lower and the "
            f"higher coordinate, and SA_eff and SB_eff are their BSIM-style averages over the fingers. gate_a and "
            f"gate_b are the spaces to the next gate, none beyond {POLY_RANGE:g} um. Well distances are taken from "
            f"the gate, and an NMOS sees none beyond {WELL_RANGE:g} um.")
    text = [f".. Generated by lm/geometry.py from {gds}, cell {cell}. Do not edit.", "",
            textwrap.fill(note, 100), "", rst_table(f"Devices of {cell}", *device_rows(devices))]
    if results:
        text.append(rst_table(f"Matched pairs of {cell}", *pair_rows(results)))
    Path(path).write_text("\n".join(text))


# COMMAND LINE
def measure(gds, cell_name, matched):
    label_layer, pairs = read_matched(matched, cell_name)
    cell = read_cell(gds, cell_name)
    fingers = find_fingers(cell, label_layer)
    devices = group_devices(fingers)
    results = [compare(devices, first, second) for first, second in pairs]
    return fingers, devices, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lm.geometry",
                                     description="SA, SB and well distances of the labelled devices of a layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--matched", required=True, help="TOML file with the matched pairs of each cell")
    parser.add_argument("--rst", help="write the device and pair tables as RST")
    arguments = parser.parse_args(argv)

    try:
        fingers, devices, results = measure(arguments.gds, arguments.cell, arguments.matched)
    except (LayoutError, MatchedError) as error:
        print(f"geometry: error: {error}", file=sys.stderr)
        return 2

    print(f"{arguments.cell}: {len(devices)} devices, {len(fingers)} fingers, "
          f"{len(results)} matched pairs (um; grid {GRID} um)")
    print()
    print(plain_table(*finger_rows(fingers)))
    print()
    print(plain_table(*device_rows(devices)))
    if results:
        print()
        print(plain_table(*pair_rows(results)))
    if arguments.rst:
        write_rst(arguments.rst, arguments.gds, arguments.cell, devices, results)

    flagged = [result for result in results if result.flagged]
    for result in flagged:
        print(f"flagged pair {result.first}/{result.second}: {'; '.join(result.reasons)}")
    print(f"{arguments.cell}: {len(flagged)} of {len(results)} pairs flagged")
    return 1 if flagged else 0


if __name__ == "__main__":
    sys.exit(main())
