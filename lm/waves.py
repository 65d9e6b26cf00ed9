"""Readers for the tables, listings and logs that ngspice writes in a run folder."""
import math
import re
from pathlib import Path

import numpy as np


class WaveFileError(ValueError):
    pass


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise WaveFileError(f"{path}: file is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WaveFileError(f"{path}: file is empty")
    return text


def _spellings(name):
    return (name,) if isinstance(name, str) else tuple(name)


def read_waves(path, names):
    """Time and the named columns of a wrdata table written with wr_singlescale and wr_vecnames.

    A name may be a tuple of accepted spellings, such as ("i(vsense)", "vsense#branch"),
    and its column is returned under the first one.
    """
    path = Path(path)
    lines = [(number, line.split()) for number, line in enumerate(_text(path).splitlines(), 1) if line.strip()]
    header_line, header = lines[0]
    if header[0].lower() != "time" or any(_number(cell) is not None for cell in header):
        raise WaveFileError(f"{path}: line {header_line} is not a header of vector names starting with time")
    header = [cell.lower() for cell in header]
    repeated = sorted({cell for cell in header if header.count(cell) > 1})
    if repeated:
        raise WaveFileError(f"{path}: header names {', '.join(repeated)} more than once")

    # COLUMNS ASKED FOR
    index = {}
    for name in names:
        spellings = _spellings(name)
        present = [header.index(spelling.lower()) for spelling in spellings if spelling.lower() in header]
        if len(present) != 1:
            state = "absent" if not present else "present under several spellings"
            raise WaveFileError(f"{path}: vector {' or '.join(spellings)} is {state}")
        index[spellings[0]] = present[0]

    # ROWS
    rows = []
    for number, cells in lines[1:]:
        if len(cells) != len(header):
            raise WaveFileError(f"{path}: line {number} has {len(cells)} cells, the header has {len(header)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            rows.append(None)
        if rows[-1] is None or not all(map(math.isfinite, rows[-1])):
            cell = next(cell for cell in cells if _number(cell) is None)
            raise WaveFileError(f"{path}: line {number} holds {cell!r}, which is not a finite number")
    if len(rows) < 2:
        raise WaveFileError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        bad = int(np.nonzero(steps <= 0)[0][0]) + 1
        how = "repeats, as printed," if steps[bad - 1] == 0 else "goes back"
        raise WaveFileError(f"{path}: time does not increase, it {how} at data row {bad + 1} ({table[bad, 0]:.7e} s)")
    return table[:, 0].copy(), {name: table[:, column].copy() for name, column in index.items()}


LISTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_values(path):
    """Values of a listing of "name = number" lines, as ngspice's print writes them for scalars."""
    path = Path(path)
    values = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip():
            continue
        found = LISTED.match(line)
        value = _number(found.group(2)) if found else None
        if value is None:
            raise WaveFileError(f"{path}: line {number} is not 'name = number': {line.strip()[:80]!r}")
        name = found.group(1).lower()
        if name in values:
            raise WaveFileError(f"{path}: {name} is listed twice")
        values[name] = value
    return values


TRANSIENT_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_transient_seconds(path):
    """CPU seconds of the transient analysis, from the line that 'rusage trantime' writes to the log."""
    path = Path(path)
    found = TRANSIENT_TIME.findall(_text(path))
    if len(found) != 1:
        raise WaveFileError(f"{path}: {len(found)} 'Transient analysis time' lines, exactly 1 is needed")
    seconds = _number(found[0])
    if seconds is None or seconds <= 0:
        raise WaveFileError(f"{path}: transient analysis time {found[0]!r} is not a positive number")
    return seconds
