"""Figures of the wake sweep deck: one go and one held valid per search, and where the pending search falls."""
from lm import macro_checks, measure
from lm.macro_checks import NS
from lm.measure import MeasureError


def go_errors(time, go, vdd, rises):
    """Searches whose window holds other than exactly one rise of go, each counted by its excess or lack."""
    errors = 0
    for start, stop in macro_checks.windows(time, rises):
        errors += abs(len(measure.crossings(time, go, vdd / 2, "rise", start, stop)) - 1)
    return errors


def valid_hold_errors(time, valid, vdd, rises):
    """Searches in which valid falls after its first rise and before the next search rises."""
    errors = 0
    for start, stop in macro_checks.windows(time, rises):
        first = measure.crossing(time, valid, vdd / 2, "rise", start, stop)
        if first is not None:
            errors += int(measure.crossing(time, valid, vdd / 2, "fall", first, stop) is not None)
    return errors


def pending_fall(time, search, vdd, sequence, rises):
    """Fall of the search pin that ends the pending search, before the next search rises."""
    start, stop = macro_checks.windows(time, rises)[sequence.notes["pending"]]
    fall = measure.crossing(time, search, vdd / 2, "fall", start, stop)
    if fall is None:
        raise MeasureError(f"search never falls between {start / NS:.4f} and {stop / NS:.4f} ns")
    return fall


def wake_ok_rise(time, wake_ok, vdd, fall):
    """First rise of wake_ok after the sleep pin falls."""
    found = measure.crossing(time, wake_ok, vdd / 2, "rise", fall, float(time[-1]))
    if found is None:
        raise MeasureError(f"wake_ok never rises after sleep falls at {fall / NS:.4f} ns")
    return found
