import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import macro_checks, patterns, post, wake_checks  # noqa: E402
from lm.macro_checks import NS  # noqa: E402
from lm.measure import MeasureError  # noqa: E402
from lm.patterns import ROWS, WAKE  # noqa: E402
from lm.waves import WaveFileError  # noqa: E402
from synthetic import Trace, deck_vectors, run_post, storage, time_grid, write_run  # noqa: E402

VDD = 1.2
VDDV = 1.18
VREF = 0.78 * VDD
IDLE = 1e-3                # awake supply current, A
SLEEP = 1.2e-6             # power-down supply current between clk edges, A
BUMP = 50e-6               # pin activity just outside the quiet window, A
FALL = WAKE.notes["sleep_fall_ns"]
SECOND = WAKE.searches[1].start_ns
FULL = [1, 4, 6, 8, 10, 12, 13]       # rows with no cared bit at 0, the pending key being 0xFFFF
DECK = ROOT / "benches" / "wake.sp"
FILES = ("waves.txt", "storage.txt", "run.log")


# SYNTHETIC BENCH
def default_settings():
    return {
        "sleep_start": 0.0,
        "sleep_edges": [(26.0, VDD), (FALL, 0.0)],
        "wake_ok_ns": 2.5,               # after the sleep fall, None for never
        "go_ns": 3.0,
        "valid_ns": 4.25,
        "no_valid": False,               # no valid rise in the pending search
        "ready_ns": 19.3,
        "flag_v": {},                    # (search, row): level held instead of the expected one
        "quiet_pulse": [],               # vectors pulsed high for 1 ns at pulse_ns
        "pulse_ns": 150.0,
        "at_go_v": {},                   # row: matchline level at go
        "at_sense_v": {},                # row: matchline level at the sense instant
        "sclk_glitch": False,            # sclk rises to 0.8 vddv on the ramp, before go
        "spike_a": 2e-6,                 # triangle of 1 ns at every clk rise while asleep
        "sign": 1.0,
        "clk_stop": None,                # (start, stop): clk held low
    }


def at_go(settings, row):
    return settings["at_go_v"].get(row, 1.10 - 0.003 * row if row in FULL else 0.80)


def at_sense(settings, row):
    return settings["at_sense_v"].get(row, 1.08 - 0.002 * row if row in FULL else 0.35)


def build(**changes):
    """Time grid and every vector of the wake bench, as the deck names them."""
    settings = default_settings()
    settings.update(changes)
    expected = WAKE.expected()
    sleep = Trace(settings["sleep_start"])
    for at, level in settings["sleep_edges"]:
        sleep.step(at, level)

    # clk runs through power-down
    clk = Trace(0.0)
    rises = [float(rise) for rise in np.arange(patterns.FIRST_EDGE_NS, WAKE.stop_ns, patterns.CLOCK_NS)]
    if settings["clk_stop"]:
        rises = [rise for rise in rises if not settings["clk_stop"][0] <= rise < settings["clk_stop"][1]]
    for rise in rises:
        clk.step(rise, VDD)
        clk.step(rise + patterns.CLOCK_NS / 2, 0.0)

    # control and supply of the gated domain
    wake_ok, go, ready, vddv = Trace(VDD), Trace(0.0), Trace(0.0), Trace(VDDV)
    wake_ok.step(30.0, 0.0)
    if settings["wake_ok_ns"] is not None:
        wake_ok.step(FALL + settings["wake_ok_ns"], VDD)
    ready.step(4.0, VDD)
    ready.step(31.0, 0.0)
    if settings["ready_ns"] is not None:
        ready.step(FALL + settings["ready_ns"], VDD)
    vddv.to(30.5, VDDV)
    vddv.to(31.0, 0.0)
    vddv.to(FALL + 0.3, 0.0)
    vddv.to(FALL + 2.5, 0.97 * VDDV)
    vddv.to(FALL + 4.0, VDDV)

    # searches
    search, valid, sclk, vref = Trace(0.0), Trace(0.0), Trace(0.0), Trace(VREF)
    flags = [Trace(0.0) for _ in range(ROWS)]
    starts = [FALL + settings["go_ns"], SECOND + 0.6]
    settles = [FALL + settings["valid_ns"], SECOND + 2.0]
    for index, item in enumerate(WAKE.searches):
        search.step(item.start_ns, VDD)
        search.step(item.start_ns + item.high_ns, 0.0)
        go.step(starts[index], VDD)
        go.step(starts[index] + 2.5, 0.0)
        sense = starts[index] + 1.0
        if index == 0 and settings["sclk_glitch"]:
            sclk.to(FALL + 1.0, 0.0)
            sclk.to(FALL + 2.0, 0.8 * VDDV)
            sclk.to(FALL + 2.4, 0.0)
        sclk.step(sense, VDDV)
        sclk.step(sense + 1.0, 0.0)
        vref.to(sense - 0.5, VREF)
        vref.to(sense, VREF - 0.004)
        vref.to(sense + 0.3, VREF - 0.015)
        vref.to(sense + 1.0, VREF)
        if index:
            valid.step(item.start_ns + 0.5, 0.0)
        if index or not settings["no_valid"]:
            valid.step(settles[index], VDD)
        for row, flag in enumerate(flags):
            flag.step(settles[index] - 0.3, settings["flag_v"].get((index, row), VDD if expected[index][row] else 0.0))

    # matchlines follow vddv down and up, precharged through the ramp
    mls = [Trace(VDDV) for _ in range(ROWS)]
    for row, ml in enumerate(mls):
        ml.to(30.5, VDDV)
        ml.to(31.0, 0.0)
        ml.to(FALL + 0.3, 0.0)
        ml.to(FALL + 2.5, 0.97 * VDDV)
        ml.to(starts[0], at_go(settings, row))
        ml.to(starts[0] + 0.2, at_go(settings, row))
        ml.to(starts[0] + 1.0, at_sense(settings, row))
        ml.to(starts[0] + 2.0, at_sense(settings, row))
        ml.to(starts[0] + 3.0, VDDV)
    current = supply(settings, rises)

    # time grid
    traces = [sleep, clk, wake_ok, go, ready, vddv, search, valid, sclk, vref, current] + flags + mls
    grid = time_grid(traces, WAKE.stop_ns, 3001, 1500, seed=11)
    column = {"v(sleep)": sleep.sample(grid), "v(clk)": clk.sample(grid), "v(xdut.wake_ok)": wake_ok.sample(grid),
              "v(xdut.go)": go.sample(grid), "v(ready)": ready.sample(grid), "v(xdut.vddv)": vddv.sample(grid),
              "v(search)": search.sample(grid), "v(valid)": valid.sample(grid), "v(xdut.sclk)": sclk.sample(grid),
              "v(vref)": vref.sample(grid), "i(vsense)": settings["sign"] * current.sample(grid),
              "v(vdd)": np.full(grid.shape, VDD)}
    for row in range(ROWS):
        column[f"v(match_{row})"] = flags[row].sample(grid)
        column[f"v(xdut.ml_{row})"] = mls[row].sample(grid)
    for name in settings["quiet_pulse"]:
        pulse = (grid > settings["pulse_ns"]) & (grid < settings["pulse_ns"] + 1.0)
        column[name] = np.where(pulse, VDD, column[name])
    return grid * NS, column


def supply(settings, rises):
    """Awake current, the power-down floor with a spike at every clk rise, and bumps beside the quiet window."""
    events = [(35.0, IDLE), (36.0, SLEEP)]
    for rise in rises:
        if 36.0 < rise < FALL - 2.0:
            events += [(rise, SLEEP), (rise + 0.5, SLEEP + settings["spike_a"]), (rise + 1.0, SLEEP)]
    for start in (126.5, 231.0):
        events += [(start, SLEEP), (start + 1.0, SLEEP + BUMP), (start + 2.0, SLEEP)]
    events += [(FALL + 0.5, SLEEP), (FALL + 1.0, IDLE)]
    current = Trace(IDLE)
    for at, level in sorted(events):
        current.to(at, level)
    return current


@pytest.fixture(scope="module")
def clean():
    return build()


def events(time, column):
    rises = macro_checks.search_rises(time, column["v(search)"], VDD, WAKE)
    fall = wake_checks.sleep_fall(time, column["v(sleep)"], VDD, WAKE)
    return rises, fall


def matches_of(column):
    return [column[f"v(match_{row})"] for row in range(ROWS)]


def mls_of(column):
    return [column[f"v(xdut.ml_{row})"] for row in range(ROWS)]


def errors(time, column, stored=None):
    rises, fall = events(time, column)
    stored = storage(WAKE.entries_at(WAKE.stop_ns)) if stored is None else stored
    return wake_checks.errors(time, column["v(valid)"], column["v(ready)"], column["v(xdut.wake_ok)"],
                              matches_of(column), stored, VDD, WAKE, rises, fall)


def wake_time(time, column):
    rises, fall = events(time, column)
    return wake_checks.wake_time(time, column["v(valid)"], matches_of(column), VDD, WAKE, rises, fall) / NS


# SEQUENCE
def test_both_writes_are_dropped_and_would_show():
    assert [write.honoured for write in WAKE.writes] == [False, False]
    assert WAKE.entries_at(WAKE.stop_ns) == WAKE.initial
    for write in WAKE.writes:
        assert write.end_ns <= WAKE.searches[1].start_ns
        assert WAKE.initial[write.row] != write.entry


def test_full_match_rows_of_the_pending_key():
    assert wake_checks.full_match_rows(WAKE) == FULL
    assert WAKE.expected()[0] == [row in FULL for row in range(ROWS)]


def test_pending_key_without_a_full_match_fails():
    missing = replace(WAKE, initial=["0" * patterns.BITS] * ROWS)
    assert not any(missing.expected()[0])
    with pytest.raises(MeasureError, match="no row fully matches"):
        wake_checks.full_match_rows(missing)


# SLEEP PIN
def test_sleep_fall_is_found(clean):
    time, column = clean
    assert wake_checks.sleep_fall(time, column["v(sleep)"], VDD, WAKE) / NS == pytest.approx(FALL, abs=1e-9)


@pytest.mark.parametrize("start, edges", [
    (VDD, [(26.0, 0.0), (FALL, VDD)]),
    (0.0, [(26.0, VDD), (100.0, 0.0), (101.0, VDD), (FALL, 0.0)]),
    (0.0, [(26.0, VDD), (FALL + 2.0, 0.0)]),
    (0.0, [(26.0, VDD)]),
])
def test_wrong_sleep_pin_fails(start, edges):
    time, column = build(sleep_start=start, sleep_edges=edges)
    with pytest.raises(MeasureError, match="sleep (rises|falls) (at|nowhere)"):
        wake_checks.sleep_fall(time, column["v(sleep)"], VDD, WAKE)


# ERRORS
def test_clean_run_has_no_errors(clean):
    assert errors(*clean) == (0, len(WAKE.searches) * ROWS)


@pytest.mark.parametrize("index", [0, 1])
def test_wrong_flag_is_one_error(index):
    wrong = 0.0 if WAKE.expected()[index][8] else VDD
    assert errors(*build(flag_v={(index, 8): wrong})) == (1, len(WAKE.searches) * ROWS)


def test_missing_valid_of_the_pending_search():
    assert errors(*build(no_valid=True)) == (ROWS, ROWS)


def test_landed_write_counts_every_changed_node(clean):
    # 0000XXXX0000XXX0 written as all ones moves both nodes of 9 cared bits and x of 7 don't-cares
    landed = list(WAKE.initial)
    landed[WAKE.writes[0].row] = WAKE.writes[0].entry
    assert WAKE.initial[5] == "0000XXXX0000XXX0"
    assert errors(*clean, storage(landed))[0] == 2 * 9 + 7


@pytest.mark.parametrize("ready_ns, wake_ok_ns, count", [
    (19.3, 2.5, 0),
    (2.6, 2.5, 0),        # ready just after wake_ok
    (2.4, 2.5, 1),        # ready just before wake_ok
    (None, 2.5, 1),
    (19.3, None, 1),
])
def test_ready_follows_wake_ok(ready_ns, wake_ok_ns, count):
    assert errors(*build(ready_ns=ready_ns, wake_ok_ns=wake_ok_ns))[0] == count


@pytest.mark.parametrize("pins, at, count", [
    (["v(valid)"], 150.0, 1),
    (["v(ready)"], 150.0, 1),
    (["v(match_3)"], 150.0, 1),
    (["v(match_3)", "v(valid)"], 150.0, 1),
    (["v(match_3)"], 128.5, 0),     # before the quiet window
    (["v(match_3)"], 230.5, 0),     # after it, before the pending search
])
def test_outputs_stay_low_in_the_quiet_window(pins, at, count):
    assert errors(*build(quiet_pulse=pins, pulse_ns=at))[0] == count


def test_half_level_in_the_quiet_window_is_an_error(clean):
    time = clean[0]
    assert wake_checks.isolation_errors(time, [np.full(time.shape, 0.05 * VDD)], VDD, WAKE) == 0
    assert wake_checks.isolation_errors(time, [np.full(time.shape, 0.2 * VDD)], VDD, WAKE) == 1


# WAKE TIME
@pytest.mark.parametrize("delay", [4.25, 6.5])
def test_wake_time_counts_from_the_sleep_fall(delay):
    assert wake_time(*build(valid_ns=delay)) == pytest.approx(delay, abs=1e-9)


def test_wake_time_needs_right_flags_in_the_pending_search():
    wrong = 0.0 if WAKE.expected()[0][12] else VDD
    with pytest.raises(MeasureError, match="pending search has 1 flag errors"):
        wake_time(*build(flag_v={(0, 12): wrong}))
    wrong = 0.0 if WAKE.expected()[1][12] else VDD
    assert wake_time(*build(flag_v={(1, 12): wrong})) == pytest.approx(4.25, abs=1e-9)


def test_wake_time_needs_a_valid_after_the_sleep_fall():
    with pytest.raises(MeasureError, match="before sleep falls"):
        wake_time(*build(valid_ns=-1.0))
    with pytest.raises(MeasureError, match="flag errors"):
        wake_time(*build(no_valid=True))


# SLEEP CURRENT
def sleep_current(time, column, sequence=WAKE):
    return wake_checks.sleep_current(time, column["i(vsense)"], column["v(clk)"], VDD, sequence) * 1e6


@pytest.mark.parametrize("spike, mean", [(2e-6, 1.3), (6e-6, 1.5)])
def test_sleep_current_is_the_window_mean(spike, mean):
    assert sleep_current(*build(spike_a=spike)) == pytest.approx(mean, rel=1e-9)


def test_sleep_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="averages -1.3 uA"):
        sleep_current(*build(sign=-1.0))


def test_quiet_window_shorter_than_ten_periods_fails(clean):
    short = replace(WAKE, notes=WAKE.notes | {"quiet_ns": (130.0, 220.0)})
    with pytest.raises(MeasureError, match="shorter than 10 clk periods"):
        sleep_current(*clean, short)


def test_stopped_clock_in_the_quiet_window_fails():
    with pytest.raises(MeasureError, match="clk rises 8 times"):
        sleep_current(*build(clk_stop=(180.0, 200.0)))


def test_quiet_window_past_the_data_fails(clean):
    late = replace(WAKE, notes=WAKE.notes | {"quiet_ns": (250.0, 350.0)})
    with pytest.raises(MeasureError, match="runs past"):
        sleep_current(*clean, late)


# MATCHLINES AFTER WAKE
def go_and_stop(time, column):
    rises, fall = events(time, column)
    stop = wake_checks.pending_window(time, WAKE, rises)[1]
    return wake_checks.first_rise(time, column["v(xdut.go)"], VDD, fall, stop, "go"), stop


def test_go_and_wake_ok_rise_after_the_sleep_fall(clean):
    time, column = clean
    go, stop = go_and_stop(time, column)
    assert stop / NS == pytest.approx(SECOND, abs=1e-9)
    assert go / NS - FALL == pytest.approx(3.0, abs=1e-9)
    awake = wake_checks.first_rise(time, column["v(xdut.wake_ok)"], VDD, FALL * NS, time[-1], "wake_ok")
    assert awake / NS - FALL == pytest.approx(2.5, abs=1e-9)


def test_missing_go_fails():
    time, column = build()
    column["v(xdut.go)"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="go never rises"):
        go_and_stop(time, column)


def ml_at_go(time, column):
    return wake_checks.ml_at(time, mls_of(column), FULL, go_and_stop(time, column)[0])


def test_ml_at_go_is_the_lowest_full_match(clean):
    assert ml_at_go(*clean) == pytest.approx(1.10 - 0.003 * 13, abs=1e-9)


@pytest.mark.parametrize("levels, lowest", [({4: 0.90, 10: 0.93}, 0.90), ({4: 0.93, 10: 0.91}, 0.91)])
def test_ml_at_go_lowest_in_either_order(levels, lowest):
    assert ml_at_go(*build(at_go_v=levels | {0: 0.2})) == pytest.approx(lowest, abs=1e-9)


def ml_vref(time, column):
    go, stop = go_and_stop(time, column)
    return wake_checks.ml_over_vref(time, mls_of(column), FULL, column["v(vref)"], column["v(xdut.sclk)"],
                                    column["v(xdut.vddv)"], go, stop) * 1e3


def test_ml_minus_vref_at_the_sense_instant(clean):
    assert ml_vref(*clean) == pytest.approx((1.08 - 0.002 * 13 - (VREF - 0.004)) * 1e3, abs=1e-6)


@pytest.mark.parametrize("levels, lowest", [({1: 1.00, 12: 1.02}, 1.00), ({1: 1.02, 12: 1.01}, 1.01)])
def test_ml_minus_vref_lowest_in_either_order(levels, lowest):
    found = ml_vref(*build(at_sense_v=levels | {5: 0.5}))
    assert found == pytest.approx((lowest - (VREF - 0.004)) * 1e3, abs=1e-6)


def test_sclk_glitch_before_go_is_not_the_sense_instant(clean):
    time, column = build(sclk_glitch=True)
    go = go_and_stop(time, column)[0]
    early = macro_checks.sense_instant(time, column["v(xdut.sclk)"], column["v(xdut.vddv)"], FALL * NS, go)
    assert early < go
    assert ml_vref(time, column) == pytest.approx(ml_vref(*clean), abs=1e-9)


def test_missing_sense_clock_fails():
    time, column = build()
    column["v(xdut.sclk)"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="sclk never rises"):
        ml_vref(time, column)


def test_too_few_matchlines_fail(clean):
    time, column = clean
    with pytest.raises(MeasureError, match="not all among 10 matchlines"):
        wake_checks.ml_at(time, mls_of(column)[:10], FULL, 240 * NS)
    with pytest.raises(MeasureError, match="not all among"):
        wake_checks.ml_at(time, mls_of(column), [], 240 * NS)


# RUN FOLDER
@pytest.mark.parametrize("name, text, message", [
    ("waves.txt", None, "missing"),
    ("storage.txt", None, "missing"),
    ("run.log", None, "missing"),
    ("waves.txt", " time v(clk)\n 0.0 0.0\n 1e-9 oops\n", "not a finite number"),
    ("storage.txt", "st_0_0_x = 1.2\nst_0_0_y\n", "not 'name = number'"),
    ("run.log", "No. of Data Rows : 3\n", "Transient analysis time"),
])
def test_read_run_fails_on_a_bad_file(tmp_path, name, text, message):
    (tmp_path / "waves.txt").write_text(" time v(clk)\n 0.0 0.0\n 1e-9 1.2\n")
    (tmp_path / "storage.txt").write_text("st_0_0_x = 1.2\n")
    (tmp_path / "run.log").write_text("Transient analysis time = 2.5\n")
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    with pytest.raises(WaveFileError, match=message):
        post.read_run(tmp_path, ["v(clk)"])


# POST SCRIPT
FIGURES = {"errors", "flags_checked", "t_wake_ns", "i_sleep_ua", "ml_at_go_v", "ml_vref_mv", "wake_ok_ns", "go_ns",
           "cpu_s_per_ns"}


def run(folder, **environment):
    return run_post("benches/post_wake.py", folder, VDD, **environment)


def test_deck_saves_what_it_writes():
    saved = [name for line in DECK.read_text().splitlines() if line.startswith(".save") for name in line.split()[1:]]
    written = deck_vectors(DECK, "wrdata waves.txt")
    assert set(written) <= set(saved)
    assert {"v(sleep)", "v(xdut.go)", "v(xdut.wake_ok)", "v(clk)", "v(ready)", "i(vsense)"} <= set(written)


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory, clean):
    folder = tmp_path_factory.mktemp("wake_clean")
    time, column = clean
    write_run(folder, deck_vectors(DECK, "wrdata waves.txt"), time, column, storage(WAKE.initial),
              branch="vsense#branch", seconds=600.0)
    return folder


def test_post_prints_every_figure(clean_run):
    code, figures, stderr = run(clean_run)
    assert code == 0, stderr
    assert set(figures) == FIGURES
    assert figures["errors"] == 0
    assert figures["flags_checked"] == len(WAKE.searches) * ROWS
    assert figures["t_wake_ns"] == pytest.approx(4.25, abs=1e-4)
    assert figures["i_sleep_ua"] == pytest.approx(1.3, rel=1e-5)
    assert figures["ml_at_go_v"] == pytest.approx(1.10 - 0.003 * 13, abs=1e-6)
    assert figures["ml_vref_mv"] == pytest.approx((1.054 - (VREF - 0.004)) * 1e3, abs=1e-3)
    assert figures["wake_ok_ns"] == pytest.approx(2.5, abs=1e-4)
    assert figures["go_ns"] == pytest.approx(3.0, abs=1e-4)
    assert figures["cpu_s_per_ns"] == pytest.approx(2.0, rel=1e-6)


def test_post_withholds_the_wake_time_of_wrong_flags(tmp_path):
    wrong = 0.0 if WAKE.expected()[0][8] else VDD
    time, column = build(flag_v={(0, 8): wrong})
    write_run(tmp_path, deck_vectors(DECK, "wrdata waves.txt"), time, column, storage(WAKE.initial))
    code, figures, stderr = run(tmp_path)
    assert code != 0
    assert figures["errors"] == 1 and "t_wake_ns" not in figures
    assert "pending search has 1 flag errors" in stderr
    assert figures["i_sleep_ua"] == pytest.approx(1.3, rel=1e-5)


@pytest.mark.parametrize("name, change, message", [
    ("waves.txt", None, "waves.txt: file is missing"),
    ("storage.txt", None, "storage.txt: file is missing"),
    ("run.log", None, "run.log: file is missing"),
    ("waves.txt", lambda text: text.replace("v(xdut.go)", "v(xdut.og)"), "v(xdut.go) is absent"),
    ("waves.txt", lambda text: text[:-40] + "\n", "cells"),
    ("storage.txt", lambda text: text.replace("st_8_3_x = ", "st_8_3_x : "), "not 'name = number'"),
    ("run.log", lambda text: text.replace("Transient analysis time", "Transient time"), "Transient analysis time"),
])
def test_post_fails_on_a_bad_file(clean_run, tmp_path, name, change, message):
    for other in FILES:
        shutil.copy(clean_run / other, tmp_path)
    if change is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(change((clean_run / name).read_text()))
    code, figures, stderr = run(tmp_path)
    assert code != 0 and not figures
    assert message in stderr


def test_post_fails_on_a_bad_supply(clean_run):
    code, figures, stderr = run(clean_run, SIGNOFF_VDD="-1.2")
    assert code != 0 and not figures
    assert "not positive" in stderr
