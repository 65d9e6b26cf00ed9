import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import macro_checks, patterns, stimulus, sweep_checks  # noqa: E402
from lm.macro_checks import NS  # noqa: E402
from lm.measure import MeasureError  # noqa: E402
from lm.patterns import FULL_WRITE, FULL_WRITE_ENTRIES, WAKE_SWEEP  # noqa: E402
from synthetic import Trace, deck_vectors  # noqa: E402

VDD = 1.2
GRID = np.linspace(0.0, 40.0, 8001) * NS
RISES = [10.0 * NS, 30.0 * NS]


def wave(edges, start=0.0):
    trace = Trace(start)
    for at, level in edges:
        trace.step(at, level)
    return trace.sample(GRID / NS)


# GO AND VALID
def test_one_go_per_search_has_no_error():
    go = wave([(11.0, VDD), (14.0, 0.0), (31.0, VDD), (34.0, 0.0)])
    assert sweep_checks.go_errors(GRID, go, VDD, RISES) == 0


def test_doubled_go_and_lost_go_are_each_counted():
    doubled = wave([(11.0, VDD), (12.0, 0.0), (13.0, VDD), (14.0, 0.0), (31.0, VDD), (34.0, 0.0)])
    assert sweep_checks.go_errors(GRID, doubled, VDD, RISES) == 1
    lost_first = wave([(31.0, VDD), (34.0, 0.0)])
    lost_second = wave([(11.0, VDD), (14.0, 0.0)])
    assert sweep_checks.go_errors(GRID, lost_first, VDD, RISES) == 1
    assert sweep_checks.go_errors(GRID, lost_second, VDD, RISES) == 1
    assert sweep_checks.go_errors(GRID, np.zeros_like(GRID), VDD, RISES) == 2


def test_go_below_half_rail_is_no_go():
    runt = wave([(11.0, 0.55), (14.0, 0.0), (31.0, VDD), (34.0, 0.0)])
    assert sweep_checks.go_errors(GRID, runt, VDD, RISES) == 1


def test_valid_held_to_the_next_search_passes():
    valid = wave([(13.0, VDD), (30.2, 0.0), (33.0, VDD)])
    assert sweep_checks.valid_hold_errors(GRID, valid, VDD, RISES) == 0


def test_valid_dropping_before_the_next_search_fails_in_either_search():
    first = wave([(13.0, VDD), (20.0, 0.0), (20.5, VDD), (30.2, 0.0), (33.0, VDD)])
    second = wave([(13.0, VDD), (30.2, 0.0), (33.0, VDD), (36.0, 0.0)])
    assert sweep_checks.valid_hold_errors(GRID, first, VDD, RISES) == 1
    assert sweep_checks.valid_hold_errors(GRID, second, VDD, RISES) == 1


# PLACEMENT
def test_fall_after_wake_ok_is_read_with_its_sign():
    search = wave([(10.0, VDD), (12.25, 0.0), (30.0, VDD), (34.0, 0.0)])
    wake_ok = wave([(11.5, VDD)])
    fall = sweep_checks.pending_fall(GRID, search, VDD, WAKE_SWEEP, RISES)
    awake = sweep_checks.wake_ok_rise(GRID, wake_ok, VDD, 5.0 * NS)
    assert (fall - awake) / NS == pytest.approx(0.75, abs=0.01)
    early = wave([(12.0, VDD)])
    assert (fall - sweep_checks.wake_ok_rise(GRID, early, VDD, 5.0 * NS)) / NS == pytest.approx(0.25, abs=0.01)


def test_search_that_never_falls_or_wake_ok_that_never_rises_fails():
    held = wave([(10.0, VDD)])
    with pytest.raises(MeasureError, match="never falls"):
        sweep_checks.pending_fall(GRID, held, VDD, WAKE_SWEEP, RISES)
    with pytest.raises(MeasureError, match="wake_ok never rises"):
        sweep_checks.wake_ok_rise(GRID, np.zeros_like(GRID), VDD, 5.0 * NS)


# SEQUENCES
def test_full_write_changes_every_stored_node():
    for row, (start, entry) in enumerate(zip(FULL_WRITE.initial, FULL_WRITE_ENTRIES)):
        for bit in range(patterns.BITS):
            assert patterns.cell_state(start, bit) != patterns.cell_state(entry, bit), (row, bit)
    assert sorted(write.row for write in FULL_WRITE.writes) == list(range(patterns.ROWS))
    assert FULL_WRITE.entries_at(FULL_WRITE.stop_ns) == FULL_WRITE_ENTRIES


def test_full_write_searches_come_after_the_writes_and_flip_every_flag_but_all_x():
    last = max(write.end_ns for write in FULL_WRITE.writes)
    assert all(search.start_ns >= last for search in FULL_WRITE.searches)
    expected = FULL_WRITE.expected()
    for row, entry in enumerate(FULL_WRITE_ENTRIES):
        seen = {flags[row] for flags in expected}
        assert seen == ({True} if set(entry) == {"X"} else {True, False}), row
    counts = [[patterns.misses(entry, search.key) for entry in FULL_WRITE_ENTRIES] for search in FULL_WRITE.searches]
    assert any(16 in row for row in counts) and any(1 in row for row in counts)


def test_swept_fall_is_written_as_a_deck_expression():
    text = stimulus.pwl([(2.0, 1), (stimulus.Swept("search_fall_ns", 5.0), 0)])
    assert text == "pwl(0.0000n 0 1.9500n 0 2.0500n {vdd} {(search_fall_ns-0.0500)*1e-9} {vdd} " \
                   "{(search_fall_ns+0.0500)*1e-9} 0)"
    with pytest.raises(ValueError, match="overlaps"):
        stimulus.pwl([(2.0, 1), (stimulus.Swept("search_fall_ns", 2.05), 0)])


@pytest.mark.parametrize("deck, script", [("full_write.sp", "post_full_write.py"),
                                          ("wake_sweep.sp", "post_wake_sweep.py")])
def test_decks_write_every_vector_that_their_post_script_reads(deck, script):
    written = {name.lower() for name in deck_vectors(ROOT / "benches" / deck, "wrdata waves.txt")}
    spec = importlib.util.spec_from_file_location(script[:-3], ROOT / "benches" / script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    wanted = {name if isinstance(name, str) else name[0] for name in module.VECTORS}
    assert wanted <= written


def test_wake_sweep_deck_default_is_the_sequence_nominal_fall():
    pending = WAKE_SWEEP.searches[WAKE_SWEEP.notes["pending"]]
    deck = (ROOT / "benches" / "wake_sweep.sp").read_text()
    assert f".param {pending.fall_param}={pending.start_ns + pending.high_ns:.1f}\n" in deck
    assert pending.start_ns < WAKE_SWEEP.notes["sleep_fall_ns"] < pending.start_ns + pending.high_ns
