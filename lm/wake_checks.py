"""Figures of the wake bench: power-down isolation, sleep current and the first search after wake."""
from lm import macro_checks, measure, patterns
from lm.macro_checks import NS, PIN_SLIP_NS
from lm.measure import MeasureError

QUIET_PERIODS = 10     # clk periods that the sleep current is averaged over


# SLEEP PIN AND WAKE EVENTS
def sleep_fall(time, sleep, vdd, sequence):
    """Falling crossing of the sleep pin, once it has risen and fallen exactly once near its nominal edges."""
    edges = {}
    for edge, note in (("rise", "sleep_rise_ns"), ("fall", "sleep_fall_ns")):
        found = measure.crossings(time, sleep, vdd / 2, edge)
        nominal = sequence.notes[note]
        if len(found) != 1 or abs(found[0] / NS - nominal) > PIN_SLIP_NS:
            seen = f"at {', '.join(f'{at / NS:.4f}' for at in found)} ns" if len(found) else "nowhere"
            raise MeasureError(f"sleep {edge}s {seen}, the sequence has one {edge} at {nominal} ns")
        edges[edge] = float(found[0])
    return edges["fall"]


def first_rise(time, values, vdd, start, stop, name):
    """First rise through vdd/2 in [start, stop)."""
    found = measure.crossing(time, values, vdd / 2, "rise", start, stop)
    if found is None:
        raise MeasureError(f"{name} never rises between {start / NS:.4f} and {stop / NS:.4f} ns")
    return found


def pending_window(time, sequence, rises):
    """(rise, next rise or end of data) of the search that is pending across wake."""
    return macro_checks.windows(time, rises)[sequence.notes["pending"]]


def full_match_rows(sequence):
    """Rows that fully match the pending search's key."""
    item = sequence.searches[sequence.notes["pending"]]
    entries = sequence.entries_at(item.start_ns)
    rows = [row for row, entry in enumerate(entries) if patterns.misses(entry, item.key) == 0]
    if not rows:
        raise MeasureError(f"no row fully matches the pending key {item.key:#06x}")
    return rows


# ERRORS
def ready_errors(time, ready, wake_ok, vdd, fall):
    """1 if ready does not rise after the sleep pin falls, or rises before wake_ok does."""
    stop = float(time[-1])
    ready_rise = measure.crossing(time, ready, vdd / 2, "rise", fall, stop)
    awake = measure.crossing(time, wake_ok, vdd / 2, "rise", fall, stop)
    return int(ready_rise is None or awake is None or ready_rise < awake)


def isolation_errors(time, pins, vdd, sequence):
    """1 if any of the pins leaves a clean low during the quiet window."""
    start, stop = (at * NS for at in sequence.notes["quiet_ns"])
    return int(any(measure.logic_level(measure.window_max(time, pin, start, stop), vdd) != 0 for pin in pins))


def errors(time, valid, ready, wake_ok, matches, stored, vdd, sequence, rises, fall):
    """(errors, flags checked) over the flags of every search, the entries at the end, ready and the quiet window."""
    flagged, checked = macro_checks.flag_errors(time, valid, matches, vdd, sequence, rises)
    lost = macro_checks.storage_errors(stored, vdd, sequence.entries_at(sequence.stop_ns))
    ordered = ready_errors(time, ready, wake_ok, vdd, fall)
    isolated = isolation_errors(time, [valid, ready] + list(matches), vdd, sequence)
    return flagged + lost + ordered + isolated, checked


# WAKE TIME
def wake_time(time, valid, matches, vdd, sequence, rises, fall):
    """Delay from the sleep pin's fall to the valid rise of the pending search, in s, once its flags are right."""
    index = sequence.notes["pending"]
    wrong = macro_checks.search_flag_errors(time, valid, matches, vdd, sequence, rises)[index][0]
    if wrong:
        raise MeasureError(f"the pending search has {wrong} flag errors, so its valid rise is no wake time")
    start, stop = pending_window(time, sequence, rises)
    first = first_rise(time, valid, vdd, start, stop, "valid")
    if first <= fall:
        raise MeasureError(f"valid rises at {first / NS:.4f} ns, before sleep falls at {fall / NS:.4f} ns")
    return first - fall


# SLEEP CURRENT
def sleep_current(time, branch, clk, vdd, sequence):
    """Mean supply current over the quiet window, in A. branch is +i(vsense), the current into the macro."""
    start_ns, stop_ns = sequence.notes["quiet_ns"]
    if stop_ns - start_ns < QUIET_PERIODS * patterns.CLOCK_NS:
        raise MeasureError(f"quiet window of {stop_ns - start_ns:g} ns is shorter than {QUIET_PERIODS} clk periods")

    # The clock must run through the window, since a toggling clock is part of
    # the power-down current that the window has to catch.
    start, stop = start_ns * NS, stop_ns * NS
    mean = measure.integral(time, branch, start, stop) / (stop - start)
    edges = len(measure.crossings(time, clk, vdd / 2, "rise", start, stop))
    if edges < QUIET_PERIODS:
        raise MeasureError(f"clk rises {edges} times in the quiet window, at least {QUIET_PERIODS} are needed")
    if not mean > 0:
        raise MeasureError(f"supply current into the macro averages {mean * 1e6:.4g} uA over the quiet window")
    return mean


# MATCHLINES AFTER WAKE
def ml_at(time, mls, rows, at):
    """Lowest of the listed matchlines at one instant, in V."""
    if not rows or max(rows) >= len(mls):
        raise MeasureError(f"rows {rows} are not all among {len(mls)} matchlines")
    return min(measure.value_at(time, mls[row], at) for row in rows)


def ml_over_vref(time, mls, rows, vref, sclk, vddv, go, stop):
    """Lowest matchline minus vref of the listed rows at the first sense instant after go, in V."""
    # Look for the sense edge only from go on. Before wake sclk is compared with a
    # collapsed vddv, and any ripple can cross half of it.
    instant = macro_checks.sense_instant(time, sclk, vddv, go, stop)
    return ml_at(time, mls, rows, instant) - measure.value_at(time, vref, instant)
