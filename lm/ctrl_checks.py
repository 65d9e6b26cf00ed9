"""Checks and figures of the controller power-sequencing bench: entry, unblock and wake, from its waves."""
from pathlib import Path

from lm import measure, post, waves
from lm.measure import MeasureError

NS = 1e-9
GRACE_NS = 0.5         # after a sleep fall, for the header and the clock to come back
CLOCK_LAG_NS = 0.5     # clk pin rise to the gated clock's rise
SETTLE_NS = 0.5        # after park rises, for valid and the match pins to fall
MID_LEVEL_NS = 1.0     # longest stay between 10 % and 90 % of vdd after the clock restarts

ROWS = 16
MATCHES = [f"v(match_{row})" for row in range(ROWS)]
STATE = ["v(xdut.awake)", "v(xdut.hold)", "v(xdut.park_state)", "v(xdut.hdr_off)", "v(xdut.asleep)"]
SYNCHRONISED = ["v(xdut.sleep_sync)", "v(xdut.wake_sync)", "v(xdut.drain_count_0)", "v(xdut.drain_count_1)"]
OUTPUTS = ["v(ready)", "v(valid)", "v(go_set)", "v(go)", "v(park)", "v(hdr_on)", "v(wen)"] + MATCHES
VECTORS = (["v(clk)", "v(sleep)", "v(search)", "v(wake_ok)", "v(vddv)", "v(xdut.clk_gated)", "v(xdut.isolate)"]
           + OUTPUTS + STATE + SYNCHRONISED)

# AWAKE has only the awake bit of the thermometer code set
AWAKE = {"v(xdut.awake)": 1, "v(xdut.hold)": 0, "v(xdut.park_state)": 0, "v(xdut.hdr_off)": 0, "v(xdut.asleep)": 0}


# EDGES AND WINDOWS
def edges(time, values, vdd, start=None, stop=None):
    """(time, "rise" or "fall") of every vdd/2 crossing in [start, stop), in order."""
    found = [(float(at), "rise") for at in measure.crossings(time, values, vdd / 2, "rise", start, stop)]
    found += [(float(at), "fall") for at in measure.crossings(time, values, vdd / 2, "fall", start, stop)]
    return sorted(found)


def high_windows(time, values, vdd):
    """[start, stop) spans where values stand above vdd/2, the data's ends included."""
    spans, start = [], float(time[0]) if values[0] >= vdd / 2 else None
    for at, edge in edges(time, values, vdd):
        if edge == "rise":
            start = at
        elif start is not None:
            spans.append((start, at))
            start = None
    if start is not None:
        spans.append((start, float(time[-1])))
    return spans


def low_windows(time, values, vdd):
    return high_windows(time, vdd - values, vdd)


def last_sleep_fall(time, sleep, vdd):
    """The sleep pin's last fall, once it has been high and ends low."""
    found = edges(time, sleep, vdd)
    if not found or found[-1][1] != "fall" or sleep[-1] >= vdd / 2:
        raise MeasureError("sleep never falls to end low, so there is no wake to judge")
    return found[-1][0]


def held_search(time, search, vdd, fall):
    """Rise of the search that stays high to the end, after the last sleep fall."""
    found = edges(time, search, vdd)
    if not found or found[-1][1] != "rise":
        raise MeasureError("search does not end high, so there is no held search")
    if found[-1][0] < fall:
        raise MeasureError(f"the held search rises at {found[-1][0] / NS:.4f} ns, before sleep falls at {fall / NS:.4f} ns")
    return found[-1][0]


def settled_delay(time, values, vdd, start, level):
    """Delay from start to the last vdd/2 crossing towards level (1 or 0), or 0 if there is none after start."""
    if measure.logic_level(values[-1], vdd) != level:
        raise MeasureError(f"ends at {values[-1]:.4g} V, not at logic {level}")
    found = edges(time, values, vdd, start)
    if not found:
        return 0.0
    return found[-1][0] - start


def first_rise(time, values, vdd, start, name):
    found = measure.crossing(time, values, vdd / 2, "rise", start)
    if found is None:
        raise MeasureError(f"{name} never rises after {start / NS:.4f} ns")
    return found


def restart(time, column, vdd, fall):
    """First rise of the gated clock after the last sleep fall."""
    found = measure.crossing(time, column["v(xdut.clk_gated)"], vdd / 2, "rise", fall)
    if found is None:
        raise MeasureError(f"the gated clock never rises after sleep falls at {fall / NS:.4f} ns")
    return found


# MID LEVELS
def mid_level_dwell(time, values, vdd, start, stop):
    """Longest span in [start, stop] that values spend between 10 % and 90 % of vdd, in s."""
    bounds = [start, stop]
    for level in (0.1 * vdd, 0.9 * vdd):
        bounds += list(measure.crossings(time, values, level, "either", start, stop))
    bounds = sorted(bounds)
    longest = 0.0
    for left, right in zip(bounds, bounds[1:]):
        if right > left and measure.logic_level(measure.value_at(time, values, (left + right) / 2), vdd) is None:
            longest = max(longest, right - left)
    return longest


def worst_mid_level(time, column, vdd, start, names):
    """(longest mid-level dwell in s, vector) among the named vectors from start to the end of data."""
    if not names:
        raise MeasureError("no vector to judge for mid levels")
    stop = float(time[-1])
    if not start < stop:
        raise MeasureError(f"the mid-level window starts at {start / NS:.4f} ns, at or past the end of data")
    dwells = [(mid_level_dwell(time, column[name], vdd, start, stop), name) for name in names]
    return max(dwells)


# CHECKS
# Each returns a list of findings, one sentence for each error.
def header_while_awake(time, column, vdd):
    """hdr_on stays high wherever sleep is low, past GRACE_NS after each sleep fall."""
    findings = []
    for start, stop in low_windows(time, column["v(sleep)"], vdd):
        start = start if start == time[0] else start + GRACE_NS * NS
        if stop - start <= 0:
            continue
        lowest = measure.window_min(time, column["v(hdr_on)"], start, stop)
        if measure.logic_level(lowest, vdd) != 1:
            findings.append(f"hdr_on falls to {lowest:.3g} V while sleep is low ({start / NS:.3f} to {stop / NS:.3f} ns)")
    return findings


def clock_while_awake(time, column, vdd):
    """Every clk rise while sleep is low reaches the gated clock within CLOCK_LAG_NS."""
    findings, judged = [], 0
    gated = measure.crossings(time, column["v(xdut.clk_gated)"], vdd / 2, "rise")
    for start, stop in low_windows(time, column["v(sleep)"], vdd):
        start = start if start == time[0] else start + GRACE_NS * NS
        for rise in measure.crossings(time, column["v(clk)"], vdd / 2, "rise", start, stop):
            if rise + CLOCK_LAG_NS * NS > time[-1]:
                continue
            judged += 1
            if not any(rise <= at <= rise + CLOCK_LAG_NS * NS for at in gated):
                findings.append(f"clk rises at {rise / NS:.3f} ns while sleep is low and the gated clock does not follow")
    if not judged:
        raise MeasureError("no clk rise while sleep is low, so the clock block cannot be judged")
    return findings


def go_while_parked(time, column, vdd):
    """go and the controller's go_set stay low wherever park is high, so no search is cut or left running."""
    findings = []
    for start, stop in high_windows(time, column["v(park)"], vdd):
        for name in ("v(go_set)", "v(go)"):
            highest = measure.window_max(time, column[name], start, stop) if stop > start else 0.0
            if measure.logic_level(highest, vdd) != 0:
                findings.append(f"{name} reaches {highest:.3g} V while park is high ({start / NS:.3f} to {stop / NS:.3f} ns)")
    return findings


def outputs_while_parked(time, column, vdd):
    """valid and every match stay low while park is high, SETTLE_NS after park rises."""
    findings = []
    for start, stop in high_windows(time, column["v(park)"], vdd):
        start = start if start == time[0] else start + SETTLE_NS * NS
        if stop - start <= 0:
            continue
        for name in ["v(valid)"] + MATCHES:
            highest = measure.window_max(time, column[name], start, stop)
            if measure.logic_level(highest, vdd) != 0:
                findings.append(f"{name} reaches {highest:.3g} V while park is high ({start / NS:.3f} to {stop / NS:.3f} ns)")
    return findings


def searches_complete(time, column, vdd):
    """Every go rise is followed by a valid rise before the next go rise or the end of data."""
    findings = []
    launches = list(measure.crossings(time, column["v(go)"], vdd / 2, "rise"))
    for launch, following in zip(launches, launches[1:] + [float(time[-1])]):
        if measure.crossing(time, column["v(valid)"], vdd / 2, "rise", launch, following) is None:
            findings.append(f"the search launched at {launch / NS:.3f} ns never raises valid")
    return findings


def held_search_completes(time, column, vdd, fall):
    """The search held high after the last sleep fall launches once and raises valid once, which stays high."""
    held = held_search(time, column["v(search)"], vdd, fall)
    findings = []
    launches = len(measure.crossings(time, column["v(go)"], vdd / 2, "rise", held))
    if launches != 1:
        findings.append(f"the held search launches go {launches} times")
    settles = len(measure.crossings(time, column["v(valid)"], vdd / 2, "rise", held))
    if settles != 1:
        findings.append(f"valid rises {settles} times during the held search")
    elif measure.logic_level(column["v(valid)"][-1], vdd) != 1:
        findings.append("valid does not stay high to the end of the held search")
    return findings


# edges allowed after the last sleep fall, and the level at the end
AFTER_WAKE = {
    "v(ready)": ([(), ("rise",), ("fall", "rise")], 1),
    "v(park)": ([(), ("fall",)], 0),
    "v(xdut.isolate)": ([(), ("fall",)], 0),
}


def wake_order(time, column, vdd, fall):
    """After the last sleep fall ready rises once, park and isolation release once, and the state ends AWAKE."""
    findings = []
    for name, (allowed, level) in AFTER_WAKE.items():
        moves = tuple(edge for _, edge in edges(time, column[name], vdd, fall))
        if moves not in allowed:
            findings.append(f"{name} moves {' '.join(moves)} after sleep falls")
        if measure.logic_level(column[name][-1], vdd) != level:
            findings.append(f"{name} ends at {column[name][-1]:.3g} V, not at logic {level}")
    ending = {name: measure.logic_level(column[name][-1], vdd) for name in STATE}
    if ending != AWAKE:
        bits = " ".join(f"{name[7:-1]}={'x' if bit is None else bit}" for name, bit in ending.items())
        findings.append(f"the power state ends as {bits}, not AWAKE")
    return findings


def mid_levels(time, column, vdd, fall):
    """No output or state bit stays at a mid level longer than MID_LEVEL_NS once the clock restarts."""
    if measure.crossing(time, column["v(xdut.clk_gated)"], vdd / 2, "rise", fall) is None:
        return [f"the gated clock never restarts after sleep falls at {fall / NS:.3f} ns"]
    dwell, name = worst_mid_level(time, column, vdd, restart(time, column, vdd, fall), OUTPUTS + STATE + SYNCHRONISED)
    if dwell > MID_LEVEL_NS * NS:
        return [f"{name} stays at a mid level for {dwell / NS:.3f} ns after the clock restarts"]
    return []


def findings(time, column, vdd):
    """Every finding of the run, in check order."""
    fall = last_sleep_fall(time, column["v(sleep)"], vdd)
    found = []
    found += header_while_awake(time, column, vdd)
    found += clock_while_awake(time, column, vdd)
    found += go_while_parked(time, column, vdd)
    found += outputs_while_parked(time, column, vdd)
    found += searches_complete(time, column, vdd)
    found += held_search_completes(time, column, vdd, fall)
    found += wake_order(time, column, vdd, fall)
    found += mid_levels(time, column, vdd, fall)
    return found


# FIGURES
def figures(folder, vdd):
    """(figures, failures, findings) of a run folder. Figures are (name, value) pairs in print order."""
    folder = Path(folder)
    time, column = waves.read_waves(folder / "waves.txt", VECTORS)
    seconds = waves.read_transient_seconds(folder / "run.log")
    fall = last_sleep_fall(time, column["v(sleep)"], vdd)
    found = []

    def errors():
        found.extend(findings(time, column, vdd))
        return [("errors", len(found))]

    def held():
        return held_search(time, column["v(search)"], vdd, fall)

    steps = [
        errors,
        lambda: [("go_pulses", len(measure.crossings(time, column["v(go)"], vdd / 2, "rise")))],
        lambda: [("header_cycles", len(measure.crossings(time, column["v(hdr_on)"], vdd / 2, "fall")))],
        lambda: [("ready_ns", settled_delay(time, column["v(ready)"], vdd, fall, 1) / NS)],
        lambda: [("wake_ok_ns", settled_delay(time, column["v(wake_ok)"], vdd, fall, 1) / NS)],
        lambda: [("park_release_ns", settled_delay(time, column["v(park)"], vdd, fall, 0) / NS)],
        lambda: [("go_ns", (first_rise(time, column["v(go)"], vdd, held(), "go") - fall) / NS)],
        lambda: [("valid_ns", (first_rise(time, column["v(valid)"], vdd, held(), "valid") - fall) / NS)],
        lambda: [("mid_level_ns", worst_mid_level(time, column, vdd, restart(time, column, vdd, fall),
                                                  OUTPUTS + STATE + SYNCHRONISED)[0] / NS)],
        lambda: [("cpu_s_per_ns", seconds / ((time[-1] - time[0]) / NS))],
    ]
    results, failures = post.collect(steps)
    return results, failures, found
