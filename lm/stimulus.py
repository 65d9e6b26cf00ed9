"""Types out the pin sources and initial entries of a bench from its sequence."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from lm import patterns
from lm.patterns import BITS, CLOCK_NS, EDGE_NS, FIRST_EDGE_NS, ROWS

SOURCE_OHMS = 50


@dataclass(frozen=True)
class Swept:
    """An edge time set by a deck parameter in ns, ordered by its nominal value."""
    param: str
    nominal: float

    def __float__(self):
        return self.nominal


def pwl_time(time, offset):
    if isinstance(time, Swept):
        return f"{{({time.param}{offset:+.4f})*1e-9}}"
    return f"{float(time) + offset:.4f}n"


def pwl(events, start=0):
    """PWL text for a list of (time_ns, level 0 or 1), each edge a ramp of EDGE_NS centred on its time."""
    merged = {}
    for time, new in sorted(events, key=lambda event: float(event[0])):
        merged[time] = new     # the last of several events at one time wins
    points, level, last = [(pwl_time(0.0, 0.0), start)], start, -1.0
    for time, new in sorted(merged.items(), key=lambda event: float(event[0])):
        if new == level:
            continue
        if float(time) - EDGE_NS / 2 <= last:
            raise ValueError(f"edge at {float(time)} ns overlaps the one before")
        points += [(pwl_time(time, -EDGE_NS / 2), level), (pwl_time(time, EDGE_NS / 2), new)]
        level, last = new, float(time) + EDGE_NS / 2
    return "pwl(" + " ".join(f"{time} {'{vdd}' if value else '0'}" for time, value in points) + ")"


def source(pin, events, start=0):
    return [f"v_{pin} p_{pin} 0 {pwl(events, start)}", f"r_{pin} p_{pin} {pin} {SOURCE_OHMS}"]


def clock(stop_ns, blocked=()):
    edges = []
    time = FIRST_EDGE_NS
    while time < stop_ns:
        edges += [(time, 1), (time + CLOCK_NS / 2, 0)]
        time += CLOCK_NS
    return edges


def search_events(searches):
    search, keys = [], {bit: [] for bit in range(BITS)}
    for item in searches:
        fall = item.start_ns + item.high_ns
        search += [(item.start_ns, 1), (Swept(item.fall_param, fall) if item.fall_param else fall, 0)]
        for bit in range(BITS):
            keys[bit].append((item.start_ns + item.key_delay_ns, (item.key >> bit) & 1))
    return search, keys


def write_events(writes):
    we, address, data, care = [], {bit: [] for bit in range(4)}, {bit: [] for bit in range(BITS)}, {bit: [] for bit in range(BITS)}
    for item in writes:
        we += [(item.launch_ns, 1), (item.end_ns, 0)]
        for bit in range(4):
            address[bit].append((item.launch_ns, (item.row >> bit) & 1))
        wdata, wcare = patterns.pins(item.entry)
        for bit in range(BITS):
            data[bit].append((item.launch_ns, wdata[bit]))
            care[bit].append((item.launch_ns, wcare[bit]))
    return we, address, data, care


def initial_conditions(entries, instance="xdut.xarr"):
    # Only x and y are set. With xb and yb set as well the operating point took 270 s of
    # gmin stepping at slow_cold against 120 s, and the cells settle to the same state.
    lines = []
    for row, entry in enumerate(entries):
        for bit in range(BITS):
            x, y = patterns.cell_state(entry, bit)
            cell = f"{instance}.xc_{row}_{bit}"
            values = {"x": x, "y": y}
            lines.append(".ic " + " ".join(f"v({cell}.{node})={'{vdd}' if level else '0'}" for node, level in values.items()))
    return lines


def storage_probe(instance="xdut.xarr", output="storage.txt"):
    """Control lines that print every stored x and y at the end of the run."""
    names = [f"st_{row}_{bit}_{node}" for row in range(ROWS) for bit in range(BITS) for node in "xy"]
    lines = ["let last = length(time) - 1"]
    lines += [f"let st_{row}_{bit}_{node} = v({instance}.xc_{row}_{bit}.{node})[last]"
              for row in range(ROWS) for bit in range(BITS) for node in "xy"]
    for start in range(0, len(names), 64):
        lines.append(f"print {' '.join(names[start:start + 64])} {'>' if start == 0 else '>>'} {output}")
    return lines


def storage_saves(instance="xdut.xarr"):
    nodes = [f"v({instance}.xc_{row}_{bit}.{node})" for row in range(ROWS) for bit in range(BITS) for node in "xy"]
    return [".save " + " ".join(nodes[start:start + 16]) for start in range(0, len(nodes), 16)]


def bench_lines(sequence, sleep_events=(), rst_events=((3.0, 1),), clock_events=None):
    search, keys = search_events(sequence.searches)
    we, address, data, care = write_events(sequence.writes)
    lines = ["* PIN SOURCES"]
    lines += source("clk", clock_events if clock_events is not None else clock(sequence.stop_ns))
    lines += source("rst_n", list(rst_events))
    lines += source("sleep", list(sleep_events))
    lines += source("search", search)
    for bit in range(BITS):
        lines += source(f"key_{bit}", keys[bit])
    lines += source("we", we)
    for bit in range(4):
        lines += source(f"waddr_{bit}", address[bit])
    for bit in range(BITS):
        lines += source(f"wdata_{bit}", data[bit])
        lines += source(f"wcare_{bit}", care[bit])
    lines.append("* INITIAL ENTRIES")
    lines += initial_conditions(sequence.initial)
    lines.append("* STORAGE SAVED FOR THE END PROBE")
    lines += storage_saves()
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sequences = {"macro": patterns.MACRO, "wake": patterns.WAKE, "search": patterns.SEARCH,
                 "full_write": patterns.FULL_WRITE, "wake_sweep": patterns.WAKE_SWEEP}
    parser.add_argument("bench", choices=list(sequences))
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    sequence = sequences[args.bench]
    sleep = []
    if "sleep_rise_ns" in sequence.notes:
        sleep = [(sequence.notes["sleep_rise_ns"], 1), (sequence.notes["sleep_fall_ns"], 0)]
    head = f"* generated by lm/stimulus.py from lm/patterns.py ({args.bench}); edit those, not this file"
    args.output.write_text("\n".join([head] + bench_lines(sequence, sleep_events=sleep)) + "\n")
    probe = args.output.with_name("storage_probe.inc")
    probe.write_text("\n".join(["* generated by lm/stimulus.py; edit the generator, not this file"] + storage_probe()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
