"""Entries, writes and searches of the macro and wake benches."""
from dataclasses import dataclass, field

BITS = 16
ROWS = 16
CLOCK_NS = 10.0            # 100 MHz
FIRST_EDGE_NS = 5.0        # clk starts low and rises here
EDGE_NS = 0.1              # 10-90 of every driven pin
LAUNCH_NS = 1.0            # pins change this long after a rising clk edge, as from a user flop
SEARCH_HIGH_NS = 4.0
KEY_LATE_NS = 0.05         # latest key arrival after search that the datasheet allows


def check_entry(entry):
    if len(entry) != BITS or set(entry) - set("01X"):
        raise ValueError(f"entry {entry!r} is not {BITS} digits of 0, 1 and X")
    return entry


def digit(entry, bit):
    """Ternary digit of one bit; entries are written most significant bit first."""
    return check_entry(entry)[BITS - 1 - bit]


def cell_state(entry, bit):
    """(x, y) stored for one bit: 0 is x=0 y=1, 1 is x=1 y=0, X is x=y=0."""
    return {"0": (0, 1), "1": (1, 0), "X": (0, 0)}[digit(entry, bit)]


def pins(entry):
    """(wdata, wcare) bit lists that write the entry."""
    return ([int(digit(entry, bit) == "1") for bit in range(BITS)],
            [int(digit(entry, bit) != "X") for bit in range(BITS)])


def misses(entry, key):
    """Cared bits of the entry that differ from the key."""
    if not 0 <= key < 1 << BITS:
        raise ValueError(f"key {key:#x} is not {BITS} bits")
    return sum(1 for bit in range(BITS) if digit(entry, bit) != "X" and int(digit(entry, bit)) != (key >> bit) & 1)


def flags(entries, key):
    return [misses(entry, key) == 0 for entry in entries]


@dataclass
class Write:
    cycle: int             # the write takes the low phase of this clk cycle
    row: int
    entry: str
    honoured: bool = True  # False for a write that the macro must drop (ready low)

    @property
    def launch_ns(self):
        return FIRST_EDGE_NS + self.cycle * CLOCK_NS + LAUNCH_NS

    @property
    def end_ns(self):
        return self.launch_ns + CLOCK_NS


@dataclass
class Search:
    start_ns: float
    key: int
    high_ns: float = SEARCH_HIGH_NS
    key_delay_ns: float = 0.0      # key pins cross half rail this long after search does
    fall_param: str = ""           # deck parameter (ns) that sets the fall in place of high_ns


@dataclass
class Sequence:
    initial: list          # contents at time zero, set as initial conditions
    writes: list
    searches: list
    stop_ns: float
    notes: dict = field(default_factory=dict)

    def entries_at(self, time_ns):
        entries = list(self.initial)
        for write in self.writes:
            if write.honoured and write.end_ns <= time_ns:
                entries[write.row] = check_entry(write.entry)
        return entries

    def expected(self):
        """Expected flags of every search, from the entries written before it starts."""
        return [flags(self.entries_at(search.start_ns), search.key) for search in self.searches]


# MACRO BENCH
# Family A rows are 0 on every cared bit with bit 0 cared; family B rows care about one
# upper bit at 1, with bit 0 at 1 or X. Against 0x0001 every row of both families misses
# by one bit, and 0x0000 and 0xFFFF split them, so that search flips every flag.
MACRO_INITIAL = [
    "0000000000000000",    # 0, beside the replica row: misses 0xFFFF on every bit
    "XXXXXXXXXXXX1XXX",
    "0X0X0X0X0X0X0X00",
    "XXXXXXXXXXXXX1X1",    # 3, rewritten
    "1XXXXXXXXXXXXXX1",
    "0000XXXX0000XXX0",
    "XXXXXXXX1XXXXXXX",
    "0000000000000000",    # 7 and 9 miss 0xFFFF on every bit around the full match in 8
    "0000000000000000",    # 8, rewritten
    "0000000000000000",
    "XXXXX1XXXXXXXXX1",
    "XXXXXXXXXXXXXXX0",
    "XXX1XXXXXXXXXXXX",    # 12, rewritten as all X after the search that flips every flag
    "XXXXXXXXXXXXXX1X",
    "000000XX00000000",    # 14, rewritten
    "0X00X00X00X00X00",
]

MACRO = Sequence(
    initial=MACRO_INITIAL,
    writes=[
        Write(cycle=3, row=3, entry="X0XX0XX0XX0XX0X0"),     # don't-cares
        Write(cycle=4, row=8, entry="1111111111111111"),     # full match of 0xFFFF
        Write(cycle=5, row=14, entry="XXXXXXXXXX0XXXXX"),    # one-bit miss of 0xFFFF and 0x0020
        Write(cycle=11, row=12, entry="XXXXXXXXXXXXXXXX"),   # all X
    ],
    searches=[
        Search(10.0, 0x0001),      # every row one bit off, before the writes
        Search(70.0, 0x0020),
        Search(80.0, 0x0000),
        Search(90.0, 0xFFFF),      # flips every flag
        Search(100.0, 0x8421),
        Search(110.0, 0x7BDE),
        Search(130.0, 0x0000),
        Search(140.0, 0xFFFF),
        Search(150.0, 0x0000, key_delay_ns=KEY_LATE_NS),   # every key bit late, every flag flips
    ],
    stop_ns=160.0,
    notes={"every_flag_flips": (2, 3), "replica_pairs": [(2, 3), (6, 7)], "all_miss": 0},
)


# WAKE BENCH
# Reset with sleep low, power-down entry with clk running, a quiet window for the sleep
# current, then wake with a full-match search already pending and a write that arrives
# before ready and must be dropped.
WAKE = Sequence(
    initial=MACRO.entries_at(MACRO.stop_ns),
    writes=[
        Write(cycle=23, row=5, entry="1111111111111111", honoured=False),
        Write(cycle=24, row=9, entry="XXXXXXXXXXXXXXXX", honoured=False),
    ],
    searches=[
        Search(232.0, 0xFFFF, high_ns=10.5),   # pending across wake, falls between go and valid at slow
        Search(290.0, 0x0000),
    ],
    stop_ns=300.0,
    notes={"sleep_rise_ns": 26.0, "sleep_fall_ns": 236.0, "quiet_ns": (130.0, 230.0), "pending": 0},
)


# SEARCH DECK
# The macro bench's first search (every row one bit off) and a search of 0xFFFF on the same
# entries (full matches, a one-bit miss in row 11, all-miss rows 7 to 9), in a short deck
# whose time step can be bounded across both searches.
SEARCH = Sequence(
    initial=MACRO_INITIAL,
    writes=[],
    searches=[Search(10.0, 0x0001), Search(20.0, 0xFFFF)],
    stop_ns=26.0,
)


# FULL WRITE RUN
# Every row is written through the write path over a scrambled array, then read by six
# searches. Each row matches at least once and misses at least once, rows 0 and 1 miss on
# all 16 bits, ten rows miss by one bit, and rows 3 to 6 match two keys that differ in
# their X bits.
FULL_WRITE_ENTRIES = [
    "0000000000000000",    # 0, beside the replica row: misses 0xFFFF on every bit
    "1111111111111111",
    "XXXXXXXXXXXXXXXX",
    "00000000XXXXXXXX",
    "XXXXXXXX11111111",
    "11111111XXXXXXXX",
    "XXXXXXXX00000000",
    "1111111111111110",
    "000000000000000X",
    "0000000011111111",
    "1111111100000000",
    "X0000000XXXXXXX0",
    "1XXXXXXX1111111X",
    "0000000X00000001",
    "1111111XXXXXXXX1",
    "XXXXXXX011111111",
]


def scrambled(entry, row):
    """An entry that differs from the one to be written in every bit: cared bits inverted,
    X bits stored as 1 or 0 by the parity of bit and row."""
    return "".join({"0": "1", "1": "0"}.get(value, "10"[(index + row) % 2])
                   for index, value in enumerate(check_entry(entry)))


FULL_WRITE_FIRST_CYCLE = 2
FULL_WRITE_SEARCH_NS = 190.0
FULL_WRITE_KEYS = [0xFFFF, 0x0000, 0x00FF, 0xFF00, 0xFFFE, 0x0001]

FULL_WRITE = Sequence(
    initial=[scrambled(entry, row) for row, entry in enumerate(FULL_WRITE_ENTRIES)],
    writes=[Write(cycle=FULL_WRITE_FIRST_CYCLE + row, row=row, entry=entry)
            for row, entry in enumerate(FULL_WRITE_ENTRIES)],
    searches=[Search(FULL_WRITE_SEARCH_NS + index * CLOCK_NS, key) for index, key in enumerate(FULL_WRITE_KEYS)],
    stop_ns=FULL_WRITE_SEARCH_NS + len(FULL_WRITE_KEYS) * CLOCK_NS,
)


# WAKE SWEEP DECK
# The wake bench's power-down and wake with a full-match search pending, with a short quiet
# window. The pending search falls at the deck parameter search_fall_ns, which the sweep
# places after wake_ok. A second search checks that the next one is neither lost nor merged.
WAKE_SWEEP = Sequence(
    initial=WAKE.initial,
    writes=[],
    searches=[
        Search(122.0, 0xFFFF, high_ns=18.0, fall_param="search_fall_ns"),   # falls after valid unless swept
        Search(160.0, 0x0000),
    ],
    stop_ns=170.0,
    notes={"sleep_rise_ns": 26.0, "sleep_fall_ns": 126.0, "quiet_ns": (115.0, 125.0), "pending": 0},
)
