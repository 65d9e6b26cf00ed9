import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

HERE = Path(__file__).resolve().parent


class TableError(ValueError):
    pass


class RangeError(TableError):
    pass


# TABLE KINDS
@dataclass(frozen=True)
class Schema:
    keys: tuple
    text: tuple
    numbers: tuple

    @property
    def columns(self):
        return self.text + self.numbers


SCHEMAS = {
    "gmid": Schema(
        keys=("device", "corner", "L_um", "vgs"),
        text=("device", "corner"),
        numbers=("L_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "cgg_per_w", "vth_v"),
    ),
    "leakage": Schema(
        keys=("device", "corner", "W_um", "L_um"),
        text=("device", "corner"),
        numbers=("W_um", "L_um", "i_drain_a", "i_source_a", "i_bulk_a", "i_gate_a"),
    ),
    "inverter": Schema(
        keys=("corner", "fanout"),
        text=("corner",),
        numbers=("fanout", "tphl_s", "tplh_s", "tpd_s", "tfall_s", "trise_s", "slew_s"),
    ),
}

FILES = {"gmid": "gmid.csv", "leakage": "leakage.csv", "inverter": "inverter.csv"}


class Table:
    def __init__(self, kind, columns, comment=""):
        self.kind = kind
        self.schema = SCHEMAS[kind]
        self.columns = columns
        self.comment = comment

    def __len__(self):
        return len(next(iter(self.columns.values())))

    def __getitem__(self, name):
        if name not in self.columns:
            raise TableError(f"{self.kind} table has no column {name!r}")
        return self.columns[name]

    def values(self, name):
        return sorted(set(self[name].tolist()))

    def select(self, **match):
        keep = np.ones(len(self), dtype=bool)
        for name, wanted in match.items():
            column = self[name]
            if name in self.schema.text:
                keep &= column == wanted
            else:
                keep &= np.isclose(column, float(wanted), rtol=1e-9, atol=1e-12)
        if not keep.any():
            raise TableError(f"{self.kind} table has no rows for {match}")
        return Table(self.kind, {name: column[keep] for name, column in self.columns.items()}, self.comment)


# READING
def load(path, kind):
    if kind not in SCHEMAS:
        raise TableError(f"unknown table kind {kind!r}")
    schema = SCHEMAS[kind]
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")

    with path.open(newline="") as handle:
        lines = handle.read().splitlines()
    comment = []
    while lines and lines[0].startswith("#"):
        comment.append(lines.pop(0).lstrip("# "))
    if not lines:
        raise TableError(f"{path}: no header row")

    rows = list(csv.reader(lines))
    header = [name.strip() for name in rows[0]]
    missing = [name for name in schema.columns if name not in header]
    extra = [name for name in header if name not in schema.columns]
    if missing or extra or len(set(header)) != len(header):
        raise TableError(f"{path}: columns {header} do not match the {kind} table (missing {missing}, unknown {extra})")
    body = rows[1:]
    if not body:
        raise TableError(f"{path}: no data rows")

    cells = {name: [] for name in header}
    for number, row in enumerate(body, start=2 + len(comment)):
        if len(row) != len(header):
            raise TableError(f"{path}:{number}: {len(row)} cells, expected {len(header)}")
        for name, cell in zip(header, row):
            cells[name].append(cell.strip())

    columns = {}
    for name in schema.text:
        values = cells[name]
        if any(not value for value in values):
            raise TableError(f"{path}: empty cell in column {name}")
        columns[name] = np.array(values, dtype=object)
    for name in schema.numbers:
        try:
            values = np.array([float(cell) for cell in cells[name]])
        except ValueError as error:
            raise TableError(f"{path}: column {name}: {error}") from None
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: column {name} holds a value that is not finite")
        columns[name] = values

    keys = list(zip(*(columns[name].tolist() for name in schema.keys)))
    if len(set(keys)) != len(keys):
        seen = set()
        twice = next(key for key in keys if key in seen or seen.add(key))
        raise TableError(f"{path}: duplicated row {dict(zip(schema.keys, twice))}")

    return Table(kind, columns, "\n".join(comment))


def load_committed(kind):
    return load(HERE / FILES[kind], kind)


# INTERPOLATION
def interpolate(x, y, at, what="x"):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2:
        raise TableError(f"need two points to interpolate in {what}")
    step = np.diff(x)
    if np.all(step < 0):
        x, y = x[::-1], y[::-1]
    elif not np.all(step > 0):
        raise TableError(f"{what} is not monotonic over the curve")
    low, high = x[0], x[-1]
    slack = 1e-9 * max(abs(low), abs(high), 1e-30)
    if not (low - slack <= at <= high + slack):
        raise RangeError(f"{what} = {at:g} lies outside the table ({low:g} to {high:g})")
    return float(PchipInterpolator(x, y)(min(max(at, low), high)))


def _branch(curve, axis):
    # gm/ID peaks in weak inversion and falls after it, so only the falling
    # branch up to the end of the sweep is single valued.
    order = np.argsort(curve["vgs"])
    x = curve[axis][order]
    if axis == "gm_id":
        start = int(np.argmax(x))
        return order[start:]
    if axis in ("vgs", "id_per_w"):
        return order
    raise TableError(f"cannot look up by {axis!r}; use vgs, id_per_w or gm_id")


def _curve_entry(curve, axis, at, column):
    index = _branch(curve, axis)
    return interpolate(curve[axis][index], curve[column][index], at, what=axis)


def gmid(table, device, corner, L_um, column, **at):
    if table.kind != "gmid":
        raise TableError("gmid() needs a gmid table")
    if len(at) != 1:
        raise TableError("give exactly one of vgs=, id_per_w= or gm_id=")
    (axis, value), = at.items()
    part = table.select(device=device, corner=corner)
    lengths = part.values("L_um")
    L_um = float(L_um)

    exact = [length for length in lengths if math.isclose(length, L_um, rel_tol=1e-9)]
    if exact:
        return _curve_entry(part.select(L_um=exact[0]), axis, value, column)

    # Between two lengths the entry is interpolated in 1/L, which is exact
    # for a drive current proportional to W/L.
    if not lengths[0] < L_um < lengths[-1]:
        raise RangeError(f"L = {L_um:g} um lies outside the table ({lengths[0]:g} to {lengths[-1]:g} um)")
    upper = next(length for length in lengths if length > L_um)
    lower = max(length for length in lengths if length < L_um)
    below = _curve_entry(part.select(L_um=lower), axis, value, column)
    above = _curve_entry(part.select(L_um=upper), axis, value, column)
    share = (1 / L_um - 1 / lower) / (1 / upper - 1 / lower)
    return below + share * (above - below)


def leakage(table, device, corner, W_um, L_um, column):
    if table.kind != "leakage":
        raise TableError("leakage() needs a leakage table")
    for name, value in (("W_um", W_um), ("L_um", L_um)):
        grid = table.select(device=device, corner=corner).values(name)
        if not grid[0] <= value <= grid[-1]:
            raise RangeError(f"{name} = {value:g} lies outside the table ({grid[0]:g} to {grid[-1]:g})")
    row = table.select(device=device, corner=corner, W_um=W_um, L_um=L_um)
    return float(row[column][0])


def inverter(table, corner, fanout, column):
    if table.kind != "inverter":
        raise TableError("inverter() needs an inverter table")
    part = table.select(corner=corner)
    order = np.argsort(part["fanout"])
    x = part["fanout"][order]
    y = part[column][order]
    if not x[0] <= fanout <= x[-1]:
        raise RangeError(f"fanout = {fanout:g} lies outside the table ({x[0]:g} to {x[-1]:g})")
    return float(np.interp(fanout, x, y))
