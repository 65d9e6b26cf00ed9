"""Figures of the whole-macro benches, from their waves and stored nodes and the sequence that drove them."""
import numpy as np

from lm import measure, patterns
from lm.measure import MeasureError

NS = 1e-9
HOLD_NS = 0.3          # flags hold this long past the next search's rise
PIN_SLIP_NS = 1.0      # a search pin crosses within this of its nominal edge
DIP_NS = 1.0           # vref kick window after the sense instant


def search_rises(time, search, vdd, sequence):
    """Rising crossings of the search pin, exactly one for each search of the sequence."""
    stop = sequence.stop_ns * NS
    if time[-1] < stop - measure.ROUNDING * stop:
        raise MeasureError(f"the data end at {time[-1] / NS:.4f} ns, before the sequence stops at {sequence.stop_ns} ns")
    rises = measure.crossings(time, search, vdd / 2, "rise")
    if len(rises) != len(sequence.searches):
        raise MeasureError(f"search rises {len(rises)} times, the sequence has {len(sequence.searches)} searches")
    for index, (rise, item) in enumerate(zip(rises, sequence.searches)):
        if abs(rise / NS - item.start_ns) > PIN_SLIP_NS:
            raise MeasureError(f"search {index} rises at {rise / NS:.4f} ns, not near {item.start_ns} ns")
    return [float(rise) for rise in rises]


def windows(time, rises):
    """(rise, next rise or end of data) for every search."""
    return list(zip(rises, list(rises[1:]) + [float(time[-1])]))


def hold_ends(time, rises):
    """End of each search's flag hold: the next rise plus HOLD_NS, or the end of data."""
    return [min(rise + HOLD_NS * NS, float(time[-1])) for rise in rises[1:]] + [float(time[-1])]


# FLAGS AND VALID
def valid_edges(time, valid, vdd, start, stop):
    """(first valid rise or None, number of rises, whether valid was low before the first rise)."""
    rises = measure.crossings(time, valid, vdd / 2, "rise", start, stop)
    first = float(rises[0]) if len(rises) else None

    # A valid that is already low at the search rise needs no fall. That is the
    # case after reset, before the first search.
    low = measure.value_at(time, valid, start) < vdd / 2
    fell = measure.crossing(time, valid, vdd / 2, "fall", start, first if first is not None else stop) is not None
    return first, len(rises), low or fell


def search_flag_errors(time, valid, matches, vdd, sequence, rises):
    """(errors, flags checked) of each search: wrong or unclean flags, valid edges and flag hold."""
    expected = sequence.expected()
    counts = []
    for index, ((start, stop), hold_end) in enumerate(zip(windows(time, rises), hold_ends(time, rises))):
        if len(expected[index]) != len(matches):
            raise MeasureError(f"search {index} expects {len(expected[index])} flags, {len(matches)} were given")
        first, count, fell = valid_edges(time, valid, vdd, start, stop)
        errors = int(count > 1) + int(not fell)
        if first is None:
            counts.append((errors + len(matches), 0))
            continue
        for row, match in enumerate(matches):
            level = measure.logic_level(measure.value_at(time, match, first), vdd)
            errors += int(level != int(expected[index][row]))
            errors += int(len(measure.crossings(time, match, vdd / 2, "either", first, hold_end)) > 0)
        counts.append((errors, len(matches)))
    return counts


def flag_errors(time, valid, matches, vdd, sequence, rises):
    """(errors, flags checked) over every search."""
    counts = search_flag_errors(time, valid, matches, vdd, sequence, rises)
    return sum(errors for errors, _ in counts), sum(checked for _, checked in counts)


def _valid_rises(time, valid, vdd, rises):
    found = []
    for index, (start, stop) in enumerate(windows(time, rises)):
        first = valid_edges(time, valid, vdd, start, stop)[0]
        if first is None:
            raise MeasureError(f"valid never rises in search {index}")
        found.append(first)
    return found


def search_time(time, valid, vdd, rises):
    """Longest delay from a search's rise to its valid rise, in s."""
    return max(first - rise for first, rise in zip(_valid_rises(time, valid, vdd, rises), rises))


def flag_lead(time, valid, matches, vdd, rises):
    """Smallest time from a flag's last move to its search's valid rise, in s. A flag moving after valid makes it negative."""
    leads = []
    for first, rise, hold_end in zip(_valid_rises(time, valid, vdd, rises), rises, hold_ends(time, rises)):
        for match in matches:
            moves = measure.crossings(time, match, vdd / 2, "either", rise, hold_end)
            if len(moves):
                leads.append(first - float(moves[-1]))
    if not leads:
        raise MeasureError("no flag moves in any search")
    return min(leads)


def storage_errors(values, vdd, entries):
    """Stored x and y nodes that are unclean or differ from the entries."""
    names = {f"st_{row}_{bit}_{node}" for row in range(len(entries)) for bit in range(patterns.BITS) for node in "xy"}
    missing = sorted(names - set(values))
    extra = sorted(set(values) - names)
    if missing or extra:
        raise MeasureError(f"storage listing lacks {len(missing)} nodes ({', '.join(missing[:4])}) "
                           f"and has {len(extra)} unknown ones ({', '.join(extra[:4])})")
    errors = 0
    for row, entry in enumerate(entries):
        for bit in range(patterns.BITS):
            for node, state in zip("xy", patterns.cell_state(entry, bit)):
                errors += int(measure.logic_level(values[f"st_{row}_{bit}_{node}"], vdd) != state)
    return errors


# SENSE PATH
def sense_instant(time, sclk, vddv, start, stop):
    instant = measure.crossing(time, sclk, vddv / 2, "rise", start, stop)
    if instant is None:
        raise MeasureError(f"sclk never rises between {start / NS:.4f} and {stop / NS:.4f} ns")
    return instant


def ml_margin(time, mls, sclk, vddv, sequence, rises):
    """(margin, lowest matching ml, highest one-miss ml) in V, at the sense instant of the worst search."""
    worst = None
    for item, (start, stop) in zip(sequence.searches, windows(time, rises)):
        counts = [patterns.misses(entry, item.key) for entry in sequence.entries_at(item.start_ns)]
        if len(counts) != len(mls):
            raise MeasureError(f"{len(counts)} entries and {len(mls)} matchlines")
        if 0 not in counts or 1 not in counts:
            continue
        instant = sense_instant(time, sclk, vddv, start, stop)
        levels = [measure.value_at(time, ml, instant) for ml in mls]
        hit = min(level for level, count in zip(levels, counts) if count == 0)
        near = max(level for level, count in zip(levels, counts) if count == 1)
        if worst is None or hit - near < worst[0]:
            worst = (hit - near, hit, near)
    if worst is None:
        raise MeasureError("no search has both a matching row and a one-bit miss")
    return worst


def sense_sides(time, mls, refs, sclk, vddv, sequence, rises):
    """(match side, miss side) in V: the smallest full-match ml above its own reference and the
    smallest reference above a one-bit-miss ml, each at its search's sense instant, over every search."""
    if len(refs) != len(mls):
        raise MeasureError(f"{len(mls)} matchlines and {len(refs)} references")
    match_side, miss_side = None, None
    for item, (start, stop) in zip(sequence.searches, windows(time, rises)):
        counts = [patterns.misses(entry, item.key) for entry in sequence.entries_at(item.start_ns)]
        if len(counts) != len(mls):
            raise MeasureError(f"{len(counts)} entries and {len(mls)} matchlines")
        if 0 not in counts and 1 not in counts:
            continue
        instant = sense_instant(time, sclk, vddv, start, stop)
        for ml, ref, count in zip(mls, refs, counts):
            above = measure.value_at(time, ml, instant) - measure.value_at(time, ref, instant)
            if count == 0:
                match_side = above if match_side is None else min(match_side, above)
            elif count == 1:
                miss_side = -above if miss_side is None else min(miss_side, -above)
    if match_side is None or miss_side is None:
        raise MeasureError(f"no search has a {'matching row' if match_side is None else 'one-bit miss'}")
    return match_side, miss_side


def local_ref_dip(time, refs, dones, sclk, vddv, rises):
    """Largest drop of the local reference of the row that decides last, below its level at the
    search rise, from the sense instant to DIP_NS after it, in V."""
    if len(refs) != len(dones):
        raise MeasureError(f"{len(refs)} references and {len(dones)} done outputs")
    dips = []
    for index, (start, stop) in enumerate(windows(time, rises)):
        instant = sense_instant(time, sclk, vddv, start, stop)
        decided = [measure.crossing(time, done, vddv / 2, "rise", instant, stop) for done in dones]
        if None in decided:
            raise MeasureError(f"row {decided.index(None)} never decides in search {index}")
        last = int(np.argmax(decided))
        lowest = measure.window_min(time, refs[last], instant, instant + DIP_NS * NS)
        dips.append(measure.value_at(time, refs[last], start) - lowest)
    return max(dips)


def path_segments(time, stages, rises, search_index):
    """Delays along the search path of one search, in s.

    stages lists (name, wave, level, edge) in path order from the search pin; each
    segment runs from one stage's first crossing after the one before to the next.
    """
    start, stop = windows(time, rises)[search_index]
    found, after = [], start
    for name, wave, level, edge in stages:
        at = measure.crossing(time, wave, level, edge, after, stop)
        if at is None:
            raise MeasureError(f"{name} never crosses {level:.4g} V ({edge}) in search {search_index}")
        found.append((name, at))
        after = at
    return [(name, at - before) for (_, before), (name, at) in zip(found, found[1:])]


def vref_dip(time, vref, sclk, vddv, rises):
    """Largest drop of vref below its level at the search rise, from the sense instant to DIP_NS after it, in V."""
    dips = []
    for start, stop in windows(time, rises):
        instant = sense_instant(time, sclk, vddv, start, stop)
        lowest = measure.window_min(time, vref, instant, instant + DIP_NS * NS)
        dips.append(measure.value_at(time, vref, start) - lowest)
    return max(dips)


def replica_time(time, rsl, det, vddv, start, stop):
    """Delay from the replica search line to the detector output, both through half vddv."""
    line = measure.crossing(time, rsl, vddv / 2, "rise", start, stop)
    trip = measure.crossing(time, det, vddv / 2, "rise", start, stop)
    if line is None or trip is None:
        raise MeasureError(f"{'rsl' if line is None else 'det'} never rises between {start / NS:.4f} and {stop / NS:.4f} ns")
    if trip <= line:
        raise MeasureError(f"det rises at {trip / NS:.4f} ns, before rsl at {line / NS:.4f} ns")
    return trip - line


def replica_skew(time, rsl, det, vddv, rises, pairs):
    """Largest difference of replica times within a pair of searches, in percent of their mean."""
    spans = windows(time, rises)
    if not pairs:
        raise MeasureError("no replica pairs are listed")
    skews = []
    for first, second in pairs:
        if not (0 <= first < len(spans) and 0 <= second < len(spans)):
            raise MeasureError(f"replica pair ({first}, {second}) names a search that does not exist")
        times = [replica_time(time, rsl, det, vddv, *spans[index]) for index in (first, second)]
        skews.append(abs(times[0] - times[1]) / (0.5 * (times[0] + times[1])) * 100)
    return max(skews)


# SUPPLY
def search_energy(time, supply, branch, sequence):
    """Largest supply energy over one clock period from a search that no write overlaps, in J.

    branch is i(vsense). vsense sits between the 1 ohm feed (its + node) and the
    macro's vdd pin (its - node), and ngspice counts a source's current from + to -
    through the source, so current into the macro is +i(vsense).
    """
    # Windows start at the nominal search edge instead of the measured crossing,
    # so the last search's period ends with the run rather than a few ps past it.
    power = np.asarray(supply, dtype=float) * np.asarray(branch, dtype=float)
    energies = []
    for item in sequence.searches:
        start, stop = item.start_ns * NS, (item.start_ns + patterns.CLOCK_NS) * NS
        if any(write.launch_ns * NS < stop and start < write.end_ns * NS for write in sequence.writes):
            continue
        energies.append(measure.integral(time, power, start, stop))
    if not energies:
        raise MeasureError("every search overlaps a write")
    return max(energies)


def cpu_per_ns(seconds, time):
    return seconds / ((time[-1] - time[0]) / NS)
