import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import macro_checks, patterns, waves  # noqa: E402
from lm.macro_checks import NS  # noqa: E402
from lm.measure import MeasureError  # noqa: E402
from lm.patterns import MACRO, ROWS  # noqa: E402
from synthetic import Trace, run_post, storage, time_grid, write_run  # noqa: E402

VDD = 1.2
VDDV = 1.18
VREF = 0.78 * VDD
PIN = 1.19                 # vdd pin after the 1 ohm feed
IDLE = 1e-3                # steady supply current, A
WRITE_PEAK = 20e-3         # a write's current pulse, large enough to win if a write were counted
SENSE_NS = 1.5             # sclk and the ml samples, after the search rise
PULSE_NS = 1.0             # base of each search's supply triangle
CASES = ROOT / "tests" / "cases" / "measure"
COUNT = len(MACRO.searches)


def ns(values):
    return [value * NS for value in values]


# SYNTHETIC BENCH
def default_settings():
    return {
        "valid_ns": [2.0, 2.3, 2.1, 2.2, 2.05, 2.15, 2.25, 2.1, 2.12],
        "lead_ns": {},                   # (search, row): flag settles this long before valid
        "flag_v": {},                    # (search, row): level held instead of the expected one
        "no_valid": set(),               # searches whose valid never rises
        "double_valid": set(),           # searches whose valid rises twice
        "stuck_valid": set(),            # searches whose valid holds high from the one before
        "glitch": set(),                 # (search, row): flag swings the wrong way at 0.8 ns first
        "hit_v": [1.15, 1.14, 1.16, 1.12, 1.15, 1.13, 1.17, 1.15, 1.14],
        "near_v": [0.70, 0.72, 0.69, 0.71, 0.74, 0.70, 0.68, 0.73, 0.71],
        "dip_mv": [5, 8, 6, 14, 7, 9, 10, 6, 7],
        "local_dip_mv": [3, 4, 2, 9, 3, 5, 4, 3, 3],   # on the replica row's reference, which decides last
        "replica_ns": [0.8, 0.8, 0.8, 0.84, 0.8, 0.8, 0.8, 0.78, 0.8],
        "peak_a": [2e-3, 3e-3, 5e-3, 4e-3, 3e-3, 2e-3, 1e-3, 2.5e-3, 1.5e-3],
    }


def ml_level(settings, index, row, misses):
    if misses == 0:
        return settings["hit_v"][index] - 0.002 * row
    if misses == 1:
        return settings["near_v"][index] - 0.002 * row
    return 0.3


def build(sequence=MACRO, **changes):
    """Time grid and every saved vector of the macro bench, as the deck names them."""
    settings = default_settings()
    settings.update(changes)
    expected = sequence.expected()
    search, valid, sclk, vref = Trace(0.0), Trace(0.0), Trace(0.0), Trace(VREF)
    rsl, det, current = Trace(0.0), Trace(0.0), Trace(IDLE)
    flags = [Trace(0.0) for _ in range(ROWS)]
    mls = [Trace(VDDV) for _ in range(ROWS)]
    refs = [Trace(VREF) for _ in range(ROWS + 1)]
    dones = [Trace(0.0) for _ in range(ROWS + 1)]
    pulses = [(item.start_ns + 0.5, settings["peak_a"][index]) for index, item in enumerate(sequence.searches)]
    pulses += [(write.launch_ns + 0.5, WRITE_PEAK) for write in sequence.writes]
    for start, peak in sorted(pulses):
        current.to(start, IDLE)
        current.to(start + PULSE_NS / 2, IDLE + peak)
        current.to(start + PULSE_NS, IDLE)

    for index, item in enumerate(sequence.searches):
        start = item.start_ns
        search.step(start, VDD)
        search.step(start + item.high_ns, 0.0)

        # valid and the flags
        settle = start + settings["valid_ns"][index]
        events = []
        if index not in settings["stuck_valid"]:
            events.append((start + 0.5, 0.0))
            if index not in settings["no_valid"]:
                events.append((settle, VDD))
                if index in settings["double_valid"]:
                    events += [(settle + 0.3, 0.0), (settle + 0.6, VDD)]
        for at, level in events:
            valid.step(at, level)
        moves = []
        for row in range(ROWS):
            level = settings["flag_v"].get((index, row), VDD if expected[index][row] else 0.0)
            if (index, row) in settings["glitch"]:
                moves.append((start + 0.8, row, VDD - level))
            moves.append((settle - settings["lead_ns"].get((index, row), 0.3), row, level))
        for at, row, level in sorted(moves):
            flags[row].step(at, level)

        # sense path
        sense = start + SENSE_NS
        sclk.step(sense, VDDV)
        sclk.step(sense + 1.0, 0.0)
        vref.to(start, VREF)
        vref.to(sense, VREF - 0.002)     # drift before the kick, so the dip counts from the search rise
        vref.to(sense + 0.2, VREF - settings["dip_mv"][index] * 1e-3)
        vref.to(sense + 0.8, VREF)
        rsl.step(start + 0.7, VDDV)
        det.step(start + 0.7 + settings["replica_ns"][index], VDDV)
        rsl.step(start + 2.7, 0.0)
        det.step(start + 2.9, 0.0)
        for row, (ref, done) in enumerate(zip(refs, dones)):
            # row 0 dips most but decides first, so a dip read on the wrong row shows
            local = settings["local_dip_mv"][index] if row == ROWS else (20 if row == 0 else 1)
            ref.to(sense, VREF)
            ref.to(sense + 0.3, VREF - local * 1e-3)
            ref.to(sense + 0.9, VREF)
            done.step(sense + 0.2 + 0.01 * row, VDDV)
            done.step(sense + 1.2, 0.0)
        entries = sequence.entries_at(item.start_ns)
        for row, ml in enumerate(mls):
            ml.to(start + 0.6, VDDV)
            ml.to(sense, ml_level(settings, index, row, patterns.misses(entries[row], item.key)))
            ml.to(sense + 1.0, ml.level)
            ml.to(sense + 1.3, VDDV)

    # time grid
    traces = [search, valid, sclk, vref, rsl, det, current] + flags + mls + refs + dones
    grid = time_grid(traces, sequence.stop_ns, 1501, 1500, seed=7)

    column = {"v(search)": search.sample(grid), "v(valid)": valid.sample(grid), "v(xdut.sclk)": sclk.sample(grid),
              "v(vref)": vref.sample(grid), "v(xdut.rsl)": rsl.sample(grid), "v(xdut.xsc.det)": det.sample(grid),
              "i(vsense)": current.sample(grid), "v(vdd)": np.full(grid.shape, PIN),
              "v(xdut.vddv)": np.full(grid.shape, VDDV)}
    for row in range(ROWS):
        column[f"v(match_{row})"] = flags[row].sample(grid)
        column[f"v(xdut.ml_{row})"] = mls[row].sample(grid)
    for row in range(ROWS + 1):
        column[f"v(xdut.vrl_{row})"] = refs[row].sample(grid)
        column[f"v(xdut.done_{row})"] = dones[row].sample(grid)
    return grid * NS, column


def flag_errors(**changes):
    time, column = build(**changes)
    rises = macro_checks.search_rises(time, column["v(search)"], VDD, MACRO)
    matches = [column[f"v(match_{row})"] for row in range(ROWS)]
    return macro_checks.flag_errors(time, column["v(valid)"], matches, VDD, MACRO, rises)


@pytest.fixture(scope="module")
def clean():
    time, column = build()
    rises = macro_checks.search_rises(time, column["v(search)"], VDD, MACRO)
    return time, column, rises


def matches_of(column):
    return [column[f"v(match_{row})"] for row in range(ROWS)]


# SEARCH EDGES
def test_search_rises_are_found(clean):
    rises = clean[2]
    assert [rise / NS for rise in rises] == pytest.approx([item.start_ns for item in MACRO.searches], abs=1e-9)


def test_missing_search_edge_fails():
    short = replace(MACRO, searches=MACRO.searches[:-1])
    time, column = build(short)
    with pytest.raises(MeasureError, match="rises 8 times"):
        macro_checks.search_rises(time, column["v(search)"], VDD, MACRO)


def test_data_ending_early_fails(clean):
    time, column, _ = clean
    keep = time < 145 * NS
    with pytest.raises(MeasureError, match="before the sequence stops"):
        macro_checks.search_rises(time[keep], column["v(search)"][keep], VDD, MACRO)


# FLAG ERRORS
def test_clean_run_has_no_errors(clean):
    time, column, rises = clean
    assert macro_checks.flag_errors(time, column["v(valid)"], matches_of(column), VDD, MACRO, rises) == (0, COUNT * ROWS)


def test_wrong_flag_is_one_error():
    wrong = 0.0 if MACRO.expected()[4][5] else VDD
    assert flag_errors(flag_v={(4, 5): wrong}) == (1, COUNT * ROWS)


def test_unclean_flag_is_one_error():
    assert MACRO.expected()[1][15] and MACRO.expected()[2][15]
    assert flag_errors(flag_v={(1, 15): 0.8}) == (1, COUNT * ROWS)


def test_late_flag_is_wrong_and_moves_in_the_hold():
    assert flag_errors(lead_ns={(3, 9): -0.2}) == (2, COUNT * ROWS)


def test_flag_moving_just_after_the_next_search_is_an_error():
    # A flag of search 4 that settles 0.1 ns after its rise breaks the hold of search 3.
    changed = [row for row in range(ROWS) if MACRO.expected()[3][row] != MACRO.expected()[4][row]][0]
    assert flag_errors(lead_ns={(4, changed): 2.05 - 0.1}) == (1, COUNT * ROWS)


def test_missing_valid_rise_is_sixteen_errors():
    assert flag_errors(no_valid={5}) == (ROWS, (COUNT - 1) * ROWS)


def test_second_valid_rise_is_one_error():
    assert flag_errors(double_valid={2}) == (1, COUNT * ROWS)


def test_valid_that_never_falls_is_counted():
    assert flag_errors(stuck_valid={3}) == (ROWS + 1, (COUNT - 1) * ROWS)


def test_wrong_expected_width_fails(clean):
    time, column, rises = clean
    with pytest.raises(MeasureError, match="expects 16 flags"):
        macro_checks.flag_errors(time, column["v(valid)"], matches_of(column)[:15], VDD, MACRO, rises)


# STORAGE
def test_storage_matches_the_final_entries():
    final = MACRO.entries_at(MACRO.stop_ns)
    assert macro_checks.storage_errors(storage(final), VDD, final) == 0
    assert final[12] == "X" * 16 and final[8] == "1" * 16


def test_storage_faults_are_counted():
    final = MACRO.entries_at(MACRO.stop_ns)
    values = storage(final)
    values["st_3_2_x"] = 1.19 if values["st_3_2_x"] < 0.6 else 0.01
    values["st_9_15_y"] = 0.6
    assert macro_checks.storage_errors(values, VDD, final) == 2


def test_storage_of_the_initial_entries_is_wrong_where_writes_changed_them():
    final = MACRO.entries_at(MACRO.stop_ns)
    changed = sum(patterns.cell_state(old, bit) != patterns.cell_state(new, bit)
                  for old, new in zip(MACRO.initial, final) for bit in range(patterns.BITS))
    errors = macro_checks.storage_errors(storage(MACRO.initial), VDD, final)
    assert errors >= changed > 0


@pytest.mark.parametrize("change", ["drop", "add"])
def test_incomplete_storage_listing_fails(change):
    final = MACRO.entries_at(MACRO.stop_ns)
    values = storage(final)
    if change == "drop":
        del values["st_15_15_y"]
    else:
        values["st_16_0_x"] = 0.0
    with pytest.raises(MeasureError, match="storage listing"):
        macro_checks.storage_errors(values, VDD, final)


# TIMING
def test_search_time_is_the_worst(clean):
    time, column, rises = clean
    assert macro_checks.search_time(time, column["v(valid)"], VDD, rises) / NS == pytest.approx(2.3, abs=1e-9)


def test_search_time_worst_in_either_order():
    delays = [2.0, 2.1, 2.1, 2.2, 2.05, 2.15, 2.6, 2.1, 2.12]
    time, column = build(valid_ns=delays)
    rises = macro_checks.search_rises(time, column["v(search)"], VDD, MACRO)
    assert macro_checks.search_time(time, column["v(valid)"], VDD, rises) / NS == pytest.approx(2.6, abs=1e-9)


def test_search_time_needs_every_valid():
    time, column = build(no_valid={6})
    rises = macro_checks.search_rises(time, column["v(search)"], VDD, MACRO)
    with pytest.raises(MeasureError, match="search 6"):
        macro_checks.search_time(time, column["v(valid)"], VDD, rises)
    with pytest.raises(MeasureError, match="search 6"):
        macro_checks.flag_lead(time, column["v(valid)"], matches_of(column), VDD, rises)


def lead(**changes):
    time, column = build(**changes)
    rises = macro_checks.search_rises(time, column["v(search)"], VDD, MACRO)
    return macro_checks.flag_lead(time, column["v(valid)"], matches_of(column), VDD, rises) / NS


def test_flags_settling_before_valid(clean):
    time, column, rises = clean
    assert macro_checks.flag_lead(time, column["v(valid)"], matches_of(column), VDD, rises) / NS == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("leads", [{(1, 15): 0.25, (6, 0): 0.28}, {(1, 15): 0.28, (6, 0): 0.25}])
def test_flag_lead_is_the_smallest(leads):
    assert lead(lead_ns=leads) == pytest.approx(0.25, abs=1e-9)


def test_flag_lead_counts_from_the_last_move():
    # row 3 holds 0 through searches 0 and 1, so its swing in search 1 is two moves
    assert lead(glitch={(1, 3)}, lead_ns={(1, 3): 0.2}) == pytest.approx(0.2, abs=1e-9)
    assert flag_errors(glitch={(1, 3)}, lead_ns={(1, 3): 0.2}) == (0, COUNT * ROWS)


def test_late_flag_makes_the_lead_negative():
    assert lead(lead_ns={(3, 9): -0.2}) == pytest.approx(-0.2, abs=1e-9)


# SENSE PATH
def margins(settings=None):
    settings = settings or default_settings()
    found = []
    for index, item in enumerate(MACRO.searches):
        counts = [patterns.misses(entry, item.key) for entry in MACRO.entries_at(item.start_ns)]
        if 0 in counts and 1 in counts:
            hit = min(ml_level(settings, index, row, count) for row, count in enumerate(counts) if count == 0)
            near = max(ml_level(settings, index, row, count) for row, count in enumerate(counts) if count == 1)
            found.append((hit - near, hit, near, index))
    return found


def ml_margin(**changes):
    time, column = build(**changes)
    rises = macro_checks.search_rises(time, column["v(search)"], VDD, MACRO)
    mls = [column[f"v(xdut.ml_{row})"] for row in range(ROWS)]
    return macro_checks.ml_margin(time, mls, column["v(xdut.sclk)"], column["v(xdut.vddv)"], MACRO, rises)


def test_ml_margin_of_the_worst_search():
    found = margins()
    assert len(found) >= 2
    worst = min(found)
    assert ml_margin() == pytest.approx(worst[:3], abs=1e-9)
    assert worst[0] > 0.3


@pytest.mark.parametrize("order", [0, 1])
def test_ml_margin_worst_in_either_order(order):
    first, second = [entry[3] for entry in margins()[:2]]
    hits = list(default_settings()["hit_v"])
    hits[first if order == 0 else second] = 0.95
    settings = default_settings() | {"hit_v": hits}
    worst = min(margins(settings))
    assert worst[3] == (first if order == 0 else second)
    assert ml_margin(hit_v=hits) == pytest.approx(worst[:3], abs=1e-9)


def test_ml_margin_needs_a_search_with_both_rows(clean):
    time, column, rises = clean
    only = replace(MACRO, searches=MACRO.searches[:1])
    mls = [column[f"v(xdut.ml_{row})"] for row in range(ROWS)]
    with pytest.raises(MeasureError, match="both"):
        macro_checks.ml_margin(time, mls, column["v(xdut.sclk)"], column["v(xdut.vddv)"], only, rises[:1])


def test_ml_margin_needs_the_sense_clock(clean):
    time, column, rises = clean
    mls = [column[f"v(xdut.ml_{row})"] for row in range(ROWS)]
    with pytest.raises(MeasureError, match="sclk never rises"):
        macro_checks.ml_margin(time, mls, np.zeros_like(time), column["v(xdut.vddv)"], MACRO, rises)


@pytest.mark.parametrize("dips, worst", [([5, 8, 6, 14, 7, 9, 10, 6, 7], 14), ([14, 8, 6, 5, 7, 9, 10, 7, 19], 19)])
def test_vref_dip_is_the_largest(dips, worst):
    time, column = build(dip_mv=dips)
    rises = macro_checks.search_rises(time, column["v(search)"], VDD, MACRO)
    dip = macro_checks.vref_dip(time, column["v(vref)"], column["v(xdut.sclk)"], column["v(xdut.vddv)"], rises)
    assert dip * 1e3 == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("delays, worst", [
    ([0.8, 0.8, 0.8, 0.84, 0.8, 0.8, 0.8, 0.78, 0.8], 0.04 / 0.82 * 100),
    ([0.8, 0.8, 0.84, 0.8, 0.8, 0.8, 0.70, 0.8, 0.8], 0.10 / 0.75 * 100),
])
def test_replica_skew_is_the_largest_pair(delays, worst):
    time, column = build(replica_ns=delays)
    rises = macro_checks.search_rises(time, column["v(search)"], VDD, MACRO)
    skew = macro_checks.replica_skew(time, column["v(xdut.rsl)"], column["v(xdut.xsc.det)"], column["v(xdut.vddv)"],
                                     rises, MACRO.notes["replica_pairs"])
    assert skew == pytest.approx(worst, abs=1e-6)


def test_replica_skew_needs_the_detector(clean):
    time, column, rises = clean
    with pytest.raises(MeasureError, match="det never rises"):
        macro_checks.replica_skew(time, column["v(xdut.rsl)"], np.zeros_like(time), column["v(xdut.vddv)"],
                                  rises, [(2, 3)])
    with pytest.raises(MeasureError, match="does not exist"):
        macro_checks.replica_skew(time, column["v(xdut.rsl)"], column["v(xdut.xsc.det)"], column["v(xdut.vddv)"],
                                  rises, [(2, 9)])


# SUPPLY
def energy(peaks):
    return PIN * (IDLE * patterns.CLOCK_NS * NS + 0.5 * PULSE_NS * NS * max(peaks)) * 1e12


def test_search_energy_skips_searches_under_a_write(clean):
    time, column, _ = clean
    overlapped = [index for index, item in enumerate(MACRO.searches)
                  if any(write.launch_ns < item.start_ns + patterns.CLOCK_NS and item.start_ns < write.end_ns
                         for write in MACRO.writes)]
    assert overlapped == [5]
    peaks = [peak for index, peak in enumerate(default_settings()["peak_a"]) if index not in overlapped]
    found = macro_checks.search_energy(time, column["v(vdd)"], column["i(vsense)"], MACRO) * 1e12
    assert found == pytest.approx(energy(peaks), rel=1e-9)
    assert found == pytest.approx(1.19 * (10 + 2.5), rel=1e-9)


@pytest.mark.parametrize("peaks", [[2e-3, 3e-3, 5e-3, 4e-3, 3e-3, 2e-3, 1e-3, 2.5e-3, 1.5e-3],
                                   [2e-3, 3e-3, 1e-3, 4e-3, 3e-3, 2e-3, 1e-3, 1.5e-3, 6e-3]])
def test_search_energy_is_the_largest(peaks):
    time, column = build(peak_a=peaks)
    found = macro_checks.search_energy(time, column["v(vdd)"], column["i(vsense)"], MACRO) * 1e12
    assert found == pytest.approx(energy(peaks[:5] + peaks[6:]), rel=1e-9)


def test_search_energy_fails_without_a_free_search(clean):
    time, column, _ = clean
    busy = replace(MACRO, writes=[patterns.Write(cycle=0, row=0, entry="X" * 16)],
                   searches=[patterns.Search(10.0, 0x0001)])
    with pytest.raises(MeasureError, match="overlaps a write"):
        macro_checks.search_energy(time, column["v(vdd)"], column["i(vsense)"], busy)
    late = replace(MACRO, searches=[patterns.Search(155.0, 0x0001)])
    with pytest.raises(MeasureError, match="runs past"):
        macro_checks.search_energy(time, column["v(vdd)"], column["i(vsense)"], late)


def test_cpu_per_ns(clean):
    time = clean[0]
    assert macro_checks.cpu_per_ns(320.0, time) == pytest.approx(2.0, rel=1e-9)


# NGSPICE SIGN AND FORMATS
@pytest.fixture(scope="module")
def sign_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply_sign")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "supply_sign.sp", folder)
    with open(folder / "run.log", "w") as log:
        subprocess.run([ngspice, "-b", "supply_sign.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       check=True, timeout=120)
    return folder


def test_current_into_the_pin_is_plus_i_vsense(sign_run):
    time, column = waves.read_waves(sign_run / "waves.txt", ["v(vdd)", ("i(vsense)", "vsense#branch")])
    load = 1.2 * 1000 / 1001
    assert column["v(vdd)"] == pytest.approx(np.full(time.shape, load), abs=1e-6)
    assert column["i(vsense)"] == pytest.approx(np.full(time.shape, load / 1000), abs=1e-9)
    bench = patterns.Sequence(initial=[], writes=[], searches=[patterns.Search(5.0, 0)], stop_ns=20.0)
    found = macro_checks.search_energy(time, column["v(vdd)"], column["i(vsense)"], bench)
    assert found == pytest.approx(load ** 2 / 1000 * 10 * NS, rel=1e-6)


def test_print_listing_and_log_of_ngspice_are_read(sign_run):
    values = waves.read_values(sign_run / "storage.txt")
    assert values == pytest.approx({"st_0_0_x": 1.2 * 1000 / 1001, "st_0_0_y": 1.2 / 1001, "st_0_1_x": 1.2}, abs=1e-6)
    assert waves.read_transient_seconds(sign_run / "run.log") > 0


# POST SCRIPT
DECK_ORDER = (["v(clk)", "v(search)", "v(valid)", "v(ready)", "v(key_0)", "v(vdd)", "i(vsense)", "v(vref)"]
              + [f"v(match_{row})" for row in range(ROWS)] + [f"v(xdut.ml_{row})" for row in range(ROWS)]
              + ["v(xdut.rml)", "v(xdut.rsl)", "v(xdut.sclk)", "v(xdut.go)", "v(xdut.vddv)", "v(xdut.xsc.det)",
                 "v(xdut.park)", "v(xdut.wake_ok)"]
              + [f"v(xdut.vrl_{row})" for row in range(ROWS + 1)] + [f"v(xdut.done_{row})" for row in range(ROWS + 1)])


def post(folder, **environment):
    return run_post("benches/post_macro.py", folder, VDD, **environment)


FIGURES = {"errors", "flags_checked", "t_search_ns", "flag_lead_ns", "ml_margin_mv", "ml_match_min_v",
           "ml_miss_max_v", "match_side_mv", "miss_side_mv", "vref_dip_mv", "vrl_dip_mv", "replica_skew_pct",
           "e_search_pj", "cpu_s_per_ns"}


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory, clean):
    folder = tmp_path_factory.mktemp("post_clean")
    time, column, _ = clean
    write_run(folder, DECK_ORDER, time, column, storage(MACRO.entries_at(MACRO.stop_ns)), branch="vsense#branch")
    return folder


def test_post_prints_every_figure(clean_run):
    code, figures, stderr = post(clean_run)
    assert code == 0, stderr
    assert set(figures) == FIGURES
    worst = min(margins())
    assert figures["errors"] == 0
    assert figures["flags_checked"] == COUNT * ROWS
    assert figures["t_search_ns"] == pytest.approx(2.3, abs=1e-4)
    assert figures["flag_lead_ns"] == pytest.approx(0.3, abs=1e-4)
    assert figures["ml_margin_mv"] == pytest.approx(worst[0] * 1e3, abs=1e-3)
    assert figures["ml_match_min_v"] == pytest.approx(worst[1], abs=1e-6)
    assert figures["ml_miss_max_v"] == pytest.approx(worst[2], abs=1e-6)
    assert figures["match_side_mv"] == pytest.approx((min(hit for _, hit, _, _ in margins()) - VREF) * 1e3, abs=1e-3)
    assert figures["miss_side_mv"] == pytest.approx((VREF - max(near for _, _, near, _ in margins())) * 1e3, abs=1e-3)
    assert figures["vref_dip_mv"] == pytest.approx(14, abs=1e-3)
    assert figures["vrl_dip_mv"] == pytest.approx(9, abs=1e-3)
    assert figures["replica_skew_pct"] == pytest.approx(0.04 / 0.82 * 100, abs=1e-3)
    assert figures["e_search_pj"] == pytest.approx(1.19 * 12.5, rel=1e-5)
    assert figures["cpu_s_per_ns"] == pytest.approx(300.0 / 160.0, rel=1e-6)


def test_post_counts_planted_faults(tmp_path):
    wrong = 0.0 if MACRO.expected()[4][5] else VDD
    time, column = build(flag_v={(4, 5): wrong}, lead_ns={(3, 9): -0.2})
    values = storage(MACRO.entries_at(MACRO.stop_ns))
    values["st_14_5_y"] = 1.19 if values["st_14_5_y"] < 0.6 else 0.01
    write_run(tmp_path, DECK_ORDER, time, column, values)
    code, figures, stderr = post(tmp_path)
    assert code == 0, stderr
    assert figures["errors"] == 1 + 2 + 1
    assert figures["flag_lead_ns"] == pytest.approx(-0.2, abs=1e-4)


def test_post_fails_on_a_missing_valid_edge_but_prints_errors(tmp_path):
    time, column = build(no_valid={5})
    write_run(tmp_path, DECK_ORDER, time, column, storage(MACRO.entries_at(MACRO.stop_ns)))
    code, figures, stderr = post(tmp_path)
    assert code != 0
    assert "valid never rises in search 5" in stderr
    assert figures["errors"] == ROWS and figures["flags_checked"] == (COUNT - 1) * ROWS
    assert "t_search_ns" not in figures and "flag_lead_ns" not in figures


@pytest.mark.parametrize("missing", ["waves.txt", "storage.txt", "run.log"])
def test_post_fails_on_a_missing_file(clean_run, tmp_path, missing):
    for name in ("waves.txt", "storage.txt", "run.log"):
        if name != missing:
            shutil.copy(clean_run / name, tmp_path)
    code, figures, stderr = post(tmp_path)
    assert code != 0 and not figures
    assert missing in stderr and "missing" in stderr


def test_post_fails_on_a_truncated_table(clean_run, tmp_path):
    for name in ("storage.txt", "run.log"):
        shutil.copy(clean_run / name, tmp_path)
    lines = (clean_run / "waves.txt").read_text().splitlines()
    lines[-1] = lines[-1][:40]
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    code, figures, stderr = post(tmp_path)
    assert code != 0 and not figures
    assert "cells" in stderr


def test_post_fails_on_a_missing_vector(clean_run, tmp_path):
    for name in ("storage.txt", "run.log"):
        shutil.copy(clean_run / name, tmp_path)
    (tmp_path / "waves.txt").write_text((clean_run / "waves.txt").read_text().replace("v(xdut.sclk)", "v(xdut.sclq)"))
    code, figures, stderr = post(tmp_path)
    assert code != 0 and not figures
    assert "v(xdut.sclk) is absent" in stderr


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "typ"}, "not a number"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
])
def test_post_fails_on_a_bad_setting(clean_run, environment, message):
    code, figures, stderr = post(clean_run, **environment)
    assert code != 0 and not figures
    assert message in stderr
