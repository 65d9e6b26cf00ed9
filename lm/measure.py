"""Crossings, samples, extremes and integrals of simulated waveforms."""
import numpy as np

EDGES = ("rise", "fall", "either")

# Window ends computed in ns and scaled to seconds miss the printed sample times by
# one rounding step, so bounds within this fraction of the record count as inside.
ROUNDING = 1e-9


class MeasureError(ValueError):
    pass


def _arrays(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time ({time.shape}) and values ({values.shape}) differ in shape")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least 2 points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, values


def _levels(level, time):
    level = np.asarray(level, dtype=float)
    if level.ndim == 0:
        return np.full(time.shape, float(level))
    if level.shape != time.shape:
        raise MeasureError(f"level ({level.shape}) and time ({time.shape}) differ in shape")
    return level


def _inside(time, start, stop):
    slack = ROUNDING * (time[-1] - time[0])
    if not start < stop:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] is empty")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] runs past the data [{time[0]:.6g}, {time[-1]:.6g}]")
    return max(start, time[0]), min(stop, time[-1])


def crossings(time, values, level, edge="rise", after=None, before=None):
    """Interpolated times where values cross level (a number or one value per point), after <= t < before."""
    if edge not in EDGES:
        raise MeasureError(f"edge {edge!r} is not one of {', '.join(EDGES)}")
    time, values = _arrays(time, values)
    offset = values - _levels(level, time)
    below = offset < 0
    rising = below[:-1] & ~below[1:]
    falling = ~below[:-1] & below[1:]
    chosen = {"rise": rising, "fall": falling, "either": rising | falling}[edge]
    index = np.nonzero(chosen)[0]
    share = -offset[index] / (offset[index + 1] - offset[index])
    found = time[index] + share * (time[index + 1] - time[index])
    if after is not None:
        found = found[found >= after]
    if before is not None:
        found = found[found < before]
    return found


def crossing(time, values, level, edge="rise", after=None, before=None):
    """First crossing in the window, or None."""
    found = crossings(time, values, level, edge, after, before)
    return float(found[0]) if len(found) else None


def value_at(time, values, at):
    time, values = _arrays(time, values)
    slack = ROUNDING * (time[-1] - time[0])
    if not time[0] - slack <= at <= time[-1] + slack:
        raise MeasureError(f"time {at:.6g} lies outside the data [{time[0]:.6g}, {time[-1]:.6g}]")
    return float(np.interp(at, time, values))


def _window(time, values, start, stop):
    time, values = _arrays(time, values)
    start, stop = _inside(time, start, stop)
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    return points, np.interp(points, time, values)


def window_min(time, values, start, stop):
    return float(_window(time, values, start, stop)[1].min())


def window_max(time, values, start, stop):
    return float(_window(time, values, start, stop)[1].max())


def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop on the samples' own grid."""
    points, samples = _window(time, values, start, stop)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def logic_level(value, vdd, low=0.1, high=0.9):
    """1 above high*vdd, 0 below low*vdd, None in between."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd!r} is not positive")
    if not np.isfinite(value):
        raise MeasureError(f"level {value!r} is not finite")
    if value > high * vdd:
        return 1
    if value < low * vdd:
        return 0
    return None
