import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import ctrl_checks  # noqa: E402
from lm.ctrl_checks import NS  # noqa: E402
from lm.measure import MeasureError  # noqa: E402
from lm.waves import WaveFileError  # noqa: E402
from synthetic import Trace, deck_vectors, run_post, time_grid, write_run  # noqa: E402

VDD = 1.2
STOP = 153.0
SLEEP_RISE, SLEEP_FALL = 21.0, 111.0
HELD = SLEEP_FALL + 1.0
DECK = ROOT / "benches" / "ctrl_power.sp"
FILES = ("waves.txt", "run.log")


# SYNTHETIC BENCH
# The default case as the transistor run shows it, with a search before entry and one during
# it, PARK at 75 ns, OFF at 85, ASLEEP at 95, the clock blocked at 100 ns and a held search.
def default_settings():
    return {
        "go": [(27.4, 30.0), (45.2, 47.8), (114.7, 117.3)],
        "go_set": None,            # as go when None
        "valid": [(29.8, 45.4), (47.6, 75.9), (117.0, None)],
        "ready": [(25.7, 45.7), (145.7, None)],
        "park": [(0.0, 3.5), (75.9, 114.2)],
        "hdr_on": [(0.0, 85.7), (111.1, None)],
        "wake_ok": [(2.5, 85.9), (113.5, None)],
        "matches": [(29.5, 76.1), (116.7, None)],
        "blocked": (100.0, 111.2),
        "state": {"awake": [(25.6, 45.6), (145.6, None)], "hold": [(45.6, 135.6)], "park_state": [(75.6, 135.6)],
                  "hdr_off": [(85.6, 135.6)], "asleep": [(95.6, 135.6)]},
        "sleep_sync": [(35.4, 125.4)],
        "wake_sync": [(15.4, 105.4), (125.4, None)],
        "count": {"0": [(55.6, 65.6)], "1": [(65.6, 75.6)]},
        "extra": {},               # (ns, V) corners laid over a clean vector, by name
    }


def pulses(spans, start=0.0):
    trace = Trace(VDD if spans and spans[0][0] == 0.0 else start)
    for rise, fall in spans:
        if rise > 0.0:
            trace.step(rise, VDD)
        if fall is not None:
            trace.step(fall, 0.0)
    return trace


def build(**changes):
    """Time grid in s and every vector that the post script reads, as the deck names them."""
    settings = default_settings()
    settings.update(changes)
    traces = {}

    # pins
    clk, gated = Trace(0.0), Trace(0.0)
    low, high = settings["blocked"]
    for rise in np.arange(5.0, STOP - 1.0, 10.0):
        clk.step(rise, VDD)
        clk.step(rise + 5.0, 0.0)
        if not low <= rise + 0.1 < high:
            gated.step(rise + 0.1, VDD)
            gated.step(rise + 5.1, 0.0)
    traces["v(clk)"], traces["v(xdut.clk_gated)"] = clk, gated
    traces["v(sleep)"] = pulses([(SLEEP_RISE, SLEEP_FALL)])
    traces["v(search)"] = pulses([(27.0, 31.0), (44.8, 48.8), (HELD, None)])
    traces["v(wen)"] = Trace(0.0)

    # controller outputs
    for name in ("go", "valid", "ready", "park", "hdr_on", "wake_ok"):
        traces[f"v({name})"] = pulses(settings[name])
    traces["v(go_set)"] = pulses(settings["go"] if settings["go_set"] is None else settings["go_set"])
    traces["v(xdut.isolate)"] = pulses(settings["park"])
    for row in range(ctrl_checks.ROWS):
        traces[f"v(match_{row})"] = pulses(settings["matches"] if row % 2 == 0 else [])
    vddv = Trace(VDD)
    vddv.to(85.8, VDD)
    vddv.to(88.8, 0.0)
    vddv.to(111.7, 0.0)
    vddv.to(112.5, VDD)
    traces["v(vddv)"] = vddv

    # state and synchronisers
    for name, spans in settings["state"].items():
        traces[f"v(xdut.{name})"] = pulses(spans)
    traces["v(xdut.sleep_sync)"] = pulses(settings["sleep_sync"])
    traces["v(xdut.wake_sync)"] = pulses(settings["wake_sync"])
    for bit, spans in settings["count"].items():
        traces[f"v(xdut.drain_count_{bit})"] = pulses(spans)

    # overlays
    for name, corners in settings["extra"].items():
        trace, base = Trace(0.0), traces[name]
        first, last = corners[0][0], corners[-1][0]
        trace.points = [point for point in base.points if point[0] < first - 1e-3]
        before = np.interp(first - 1e-3, *np.array(base.points).T)
        after = np.interp(last + 1e-3, *np.array(base.points).T)
        trace.points += [(first - 1e-3, before)] + list(corners) + [(last + 1e-3, after)]
        trace.points += [point for point in base.points if point[0] > last + 1e-3]
        traces[name] = trace

    grid = time_grid(list(traces.values()), STOP, 6001, 2000, seed=5)
    return grid * NS, {name: trace.sample(grid) for name, trace in traces.items()}


@pytest.fixture(scope="module")
def clean():
    return build()


def findings(time, column):
    return ctrl_checks.findings(time, column, VDD)


def fall_of(time, column):
    return ctrl_checks.last_sleep_fall(time, column["v(sleep)"], VDD)


# CLEAN RUN
def test_clean_run_has_no_findings(clean):
    assert findings(*clean) == []


def test_clean_run_figures(clean, tmp_path):
    time, column = clean
    write_run(tmp_path, deck_vectors(DECK, "wrdata waves.txt"), time, column, {}, seconds=76.5)
    results, failures, found = ctrl_checks.figures(tmp_path, VDD)
    assert failures == [] and found == []
    values = dict(results)
    assert list(values) == ["errors", "go_pulses", "header_cycles", "ready_ns", "wake_ok_ns", "park_release_ns",
                            "go_ns", "valid_ns", "mid_level_ns", "cpu_s_per_ns"]
    assert values["errors"] == 0 and values["go_pulses"] == 3 and values["header_cycles"] == 1
    assert values["ready_ns"] == pytest.approx(34.7, abs=1e-6)
    assert values["wake_ok_ns"] == pytest.approx(2.5, abs=1e-6)
    assert values["park_release_ns"] == pytest.approx(3.2, abs=1e-6)
    assert values["go_ns"] == pytest.approx(3.7, abs=1e-6)
    assert values["valid_ns"] == pytest.approx(6.0, abs=1e-6)
    assert values["mid_level_ns"] == pytest.approx(0.08, abs=1e-6)
    assert values["cpu_s_per_ns"] == pytest.approx(0.5, rel=1e-9)


# EDGES AND WINDOWS
def test_windows_include_the_data_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    values = np.array([1.2, 1.2, 0.0, 1.2, 1.2])
    highs = [bound / NS for span in ctrl_checks.high_windows(time, values, VDD) for bound in span]
    lows = [bound / NS for span in ctrl_checks.low_windows(time, values, VDD) for bound in span]
    assert highs == pytest.approx([0.0, 1.5, 2.5, 4.0])
    assert lows == pytest.approx([1.5, 2.5])


@pytest.mark.parametrize("spans, level, delay", [
    ([(25.7, 45.7), (145.7, None)], 1, 34.7),          # the last rise after the fall
    ([(25.7, 112.0), (120.0, None)], 1, 9.0),          # a dip after the fall ends at the later rise
    ([(25.7, None)], 1, 0.0),                          # never left high
])
def test_settled_delay_takes_the_last_crossing(spans, level, delay):
    time, column = build(ready=spans)
    found = ctrl_checks.settled_delay(time, column["v(ready)"], VDD, fall_of(time, column), level)
    assert found / NS == pytest.approx(delay, abs=1e-6)


def test_settled_delay_needs_the_final_level(clean):
    time, column = clean
    with pytest.raises(MeasureError, match="not at logic 0"):
        ctrl_checks.settled_delay(time, column["v(ready)"], VDD, fall_of(time, column), 0)


# HEADER AND CLOCK
@pytest.mark.parametrize("hdr_on, count", [
    ([(0.0, 85.7), (111.4, None)], 0),                    # back within the grace
    ([(0.0, 85.7), (111.7, None)], 1),                    # late
    ([(0.0, 85.7), (111.1, 120.0), (121.0, None)], 1),    # dips while sleep is low
    ([(0.0, 15.0), (16.0, 85.7), (111.1, None)], 1),      # dips before sleep rises
    ([(0.0, 85.7)], 1),                                   # never back
])
def test_header_follows_sleep_low(hdr_on, count):
    time, column = build(hdr_on=hdr_on)
    assert len(ctrl_checks.header_while_awake(time, column, VDD)) == count


@pytest.mark.parametrize("blocked, count", [
    ((100.0, 111.2), 0),
    ((120.0, 140.0), 2),      # 125 and 135 are lost after wake
    ((100.0, 130.0), 2),      # the block outlasts sleep by 115 and 125
    ((12.0, 22.0), 1),        # 15 is lost before sleep rises
])
def test_clock_runs_while_sleep_is_low(blocked, count):
    time, column = build(blocked=blocked)
    assert len(ctrl_checks.clock_while_awake(time, column, VDD)) == count


def test_clock_check_needs_a_clock(clean):
    time, column = clean
    stopped = column | {"v(clk)": np.zeros_like(time)}
    with pytest.raises(MeasureError, match="no clk rise"):
        ctrl_checks.clock_while_awake(time, stopped, VDD)


# POWER-DOWN ENTRY
def test_search_cut_by_park_is_three_errors():
    # go_set and go of the entry search stay high into park and its valid never rises
    time, column = build(go=[(27.4, 30.0), (45.2, 76.1), (114.7, 117.3)],
                         valid=[(29.8, 45.4), (117.0, None)])
    assert len(ctrl_checks.go_while_parked(time, column, VDD)) == 2
    assert len(ctrl_checks.searches_complete(time, column, VDD)) == 1
    assert len(findings(time, column)) == 3


def test_go_set_rising_in_power_down_is_an_error():
    # the gated go driver has no supply, so only go_set moves
    time, column = build(go_set=[(27.4, 30.0), (45.2, 47.8), (90.0, 90.5), (114.7, 117.3)])
    found = ctrl_checks.go_while_parked(time, column, VDD)
    assert [finding[:16] for finding in found] == ["v(go_set) reache"]
    assert "(75.900 to 114.200 ns)" in found[0]


@pytest.mark.parametrize("extra, count", [
    ({"v(valid)": [(79.0, 0.0), (79.1, VDD), (80.0, VDD), (80.1, 0.0)]}, 1),
    ({"v(match_5)": [(90.0, 0.0), (90.1, VDD), (91.0, VDD), (91.1, 0.0)]}, 1),
    ({"v(match_5)": [(90.0, 0.0), (90.1, VDD), (91.0, VDD), (91.1, 0.0)],
      "v(valid)": [(79.0, 0.0), (79.1, VDD), (80.0, VDD), (80.1, 0.0)]}, 2),
    ({"v(match_5)": [(90.0, 0.0), (90.1, 0.15 * VDD), (91.0, 0.15 * VDD), (91.1, 0.0)]}, 1),
    ({"v(match_5)": [(90.0, 0.0), (90.1, 0.05 * VDD), (91.0, 0.05 * VDD), (91.1, 0.0)]}, 0),
    ({"v(match_5)": [(76.0, 0.0), (76.05, VDD), (76.2, VDD), (76.3, 0.0)]}, 0),     # inside the settling time
])
def test_outputs_stay_low_while_parked(extra, count):
    time, column = build(extra=extra)
    assert len(ctrl_checks.outputs_while_parked(time, column, VDD)) == count


# SEARCHES
def test_held_search_without_valid_is_two_errors():
    time, column = build(valid=[(29.8, 45.4), (47.6, 75.9)])
    assert len(ctrl_checks.held_search_completes(time, column, VDD, fall_of(time, column))) == 1
    assert len(findings(time, column)) == 2


@pytest.mark.parametrize("valid, go, count", [
    ([(29.8, 45.4), (47.6, 75.9), (117.0, 118.0), (118.5, None)], None, 1),            # valid twice
    (None, [(27.4, 30.0), (45.2, 47.8), (114.7, 115.0), (115.5, 117.3)], 1),           # go twice
    ([(29.8, 45.4), (47.6, 75.9), (117.0, 140.0)], None, 1),                            # valid falls early
])
def test_held_search_launches_and_settles_once(valid, go, count):
    changes = {key: value for key, value in (("valid", valid), ("go", go)) if value is not None}
    time, column = build(**changes)
    assert len(ctrl_checks.held_search_completes(time, column, VDD, fall_of(time, column))) == count


def test_held_search_must_follow_the_sleep_fall(clean):
    time, column = clean
    with pytest.raises(MeasureError, match="before sleep falls"):
        ctrl_checks.held_search(time, column["v(search)"], VDD, 120.0 * NS)
    ended = column | {"v(search)": np.zeros_like(time)}
    with pytest.raises(MeasureError, match="does not end high"):
        ctrl_checks.held_search(time, ended["v(search)"], VDD, fall_of(time, column))


# WAKE ORDER
@pytest.mark.parametrize("changes, count", [
    ({"ready": [(25.7, 45.7), (145.7, 147.0), (148.0, None)]}, 1),         # ready glitches
    ({"ready": [(25.7, None)]}, 0),                                          # pulse never seen
    ({"ready": [(25.7, 115.0), (140.0, None)]}, 0),                          # seen after the fall
    ({"ready": [(25.7, 45.7)]}, 1),                                          # never back
    ({"park": [(0.0, 3.5), (75.9, 114.2), (120.0, 121.0)]}, 2),              # park and isolation again
    ({"state": default_settings()["state"] | {"asleep": [(95.6, None)]}}, 1),
])
def test_wake_order(changes, count):
    time, column = build(**changes)
    assert len(ctrl_checks.wake_order(time, column, VDD, fall_of(time, column))) == count


def test_state_bit_at_a_mid_level_is_not_awake(clean):
    time, column = clean
    hold = column["v(xdut.hold)"].copy()
    hold[-3:] = 0.5 * VDD
    found = ctrl_checks.wake_order(time, column | {"v(xdut.hold)": hold}, VDD, fall_of(time, column))
    assert found == ["the power state ends as awake=1 hold=x park_state=0 hdr_off=0 asleep=0, not AWAKE"]


# MID LEVELS
def plateau(start, width, level=0.5 * VDD):
    return [(start, 0.0), (start + 0.001, level), (start + width - 0.001, level), (start + width, 0.0)]


@pytest.mark.parametrize("first, second", [(0.6, 0.3), (0.3, 0.6)])
def test_worst_mid_level_in_either_order(first, second):
    time, column = build(extra={"v(xdut.sleep_sync)": plateau(130.0, first), "v(match_3)": plateau(132.0, second)})
    fall = fall_of(time, column)
    dwell, name = ctrl_checks.worst_mid_level(time, column, VDD, ctrl_checks.restart(time, column, VDD, fall),
                                              ctrl_checks.OUTPUTS + ctrl_checks.SYNCHRONISED)
    assert dwell / NS == pytest.approx(0.6, abs=0.002)
    assert name == ("v(xdut.sleep_sync)" if first > second else "v(match_3)")
    assert ctrl_checks.mid_levels(time, column, VDD, fall) == []


def test_long_mid_level_after_restart_is_an_error():
    time, column = build(extra={"v(xdut.drain_count_0)": plateau(130.0, 2.0)})
    found = ctrl_checks.mid_levels(time, column, VDD, fall_of(time, column))
    assert found == ["v(xdut.drain_count_0) stays at a mid level for 2.000 ns after the clock restarts"]


def test_mid_level_before_the_restart_is_not_judged():
    time, column = build(extra={"v(valid)": plateau(112.0, 2.0)})
    assert ctrl_checks.restart(time, column, VDD, fall_of(time, column)) / NS == pytest.approx(115.1, abs=1e-6)
    assert ctrl_checks.mid_levels(time, column, VDD, fall_of(time, column)) == []


def test_clock_that_never_restarts_is_found():
    time, column = build(blocked=(100.0, STOP))
    found = findings(time, column)
    assert "the gated clock never restarts after sleep falls" in found[-1]
    assert len([finding for finding in found if finding.startswith("clk rises")]) == 4


def test_mid_level_dwell_of_a_slow_ramp():
    time = np.array([0.0, 1.0, 11.0, 12.0]) * NS
    ramp = np.array([0.0, 0.0, VDD, VDD])        # 10 % at 2 ns, 90 % at 10 ns
    assert ctrl_checks.mid_level_dwell(time, ramp, VDD, 0.0, 12.0 * NS) / NS == pytest.approx(8.0)
    assert ctrl_checks.mid_level_dwell(time, ramp, VDD, 5.0 * NS, 12.0 * NS) / NS == pytest.approx(5.0)
    assert ctrl_checks.mid_level_dwell(time, ramp, VDD, 0.0, 6.0 * NS) / NS == pytest.approx(4.0)


# INPUTS
def test_sleep_that_never_falls_fails(clean):
    time, column = clean
    stuck = column | {"v(sleep)": np.where(time > SLEEP_RISE * NS, VDD, 0.0)}
    with pytest.raises(MeasureError, match="sleep never falls"):
        ctrl_checks.findings(time, stuck, VDD)


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory, clean):
    folder = tmp_path_factory.mktemp("ctrl_clean")
    write_run(folder, deck_vectors(DECK, "wrdata waves.txt"), *clean, {}, seconds=76.5)
    return folder


def test_deck_writes_every_vector_it_saves_and_the_checks_read():
    saved = [name for line in DECK.read_text().splitlines() if line.startswith(".save") for name in line.split()[1:]]
    written = deck_vectors(DECK, "wrdata waves.txt")
    assert set(written) <= set(saved)
    assert set(ctrl_checks.VECTORS) <= set(written)


@pytest.mark.parametrize("name, change, message", [
    ("waves.txt", None, "waves.txt: file is missing"),
    ("run.log", None, "run.log: file is missing"),
    ("waves.txt", lambda text: text.replace("v(xdut.awake)", "v(xdut.awoke)"), "v(xdut.awake) is absent"),
    ("waves.txt", lambda text: text.replace("e-", "x-", 1), "not a finite number"),
    ("waves.txt", lambda text: text[:-40] + "\n", "cells"),
    ("run.log", lambda text: text.replace("Transient analysis time", "Transient time"), "Transient analysis time"),
])
def test_bad_run_folder_fails(clean_run, tmp_path, name, change, message):
    for other in FILES:
        shutil.copy(clean_run / other, tmp_path)
    if change is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(change((clean_run / name).read_text()))
    with pytest.raises(WaveFileError, match=re.escape(message)):
        ctrl_checks.figures(tmp_path, VDD)


# POST SCRIPT
def run(folder, **environment):
    return run_post("benches/post_ctrl_power.py", folder, VDD, **environment)


def test_post_prints_every_figure(clean_run):
    code, figures, stderr = run(clean_run)
    assert code == 0, stderr
    assert figures["errors"] == 0
    assert figures["ready_ns"] == pytest.approx(34.7, abs=1e-4)
    assert figures["valid_ns"] == pytest.approx(6.0, abs=1e-4)
    assert figures["cpu_s_per_ns"] == pytest.approx(0.5, rel=1e-5)
    assert len(figures) == 10


def test_post_reports_findings_as_errors(tmp_path):
    time, column = build(hdr_on=[(0.0, 85.7), (111.1, 120.0), (121.0, None)])
    write_run(tmp_path, deck_vectors(DECK, "wrdata waves.txt"), time, column, {})
    code, figures, stderr = run(tmp_path)
    assert code == 0, stderr
    assert figures["errors"] == 1
    assert "hdr_on falls to 0 V while sleep is low" in stderr


def test_post_fails_without_a_figure(tmp_path):
    time, column = build(ready=[(25.7, 45.7)])
    write_run(tmp_path, deck_vectors(DECK, "wrdata waves.txt"), time, column, {})
    code, figures, stderr = run(tmp_path)
    assert code != 0
    assert figures["errors"] == 1 and "ready_ns" not in figures
    assert "ends at 0 V, not at logic 1" in stderr


@pytest.mark.parametrize("name", FILES)
def test_post_fails_on_a_missing_file(clean_run, tmp_path, name):
    for other in FILES:
        if other != name:
            shutil.copy(clean_run / other, tmp_path)
    code, figures, stderr = run(tmp_path)
    assert code != 0 and not figures
    assert f"{name}: file is missing" in stderr


def test_post_fails_on_a_bad_supply(clean_run):
    code, figures, stderr = run(clean_run, SIGNOFF_VDD="zero")
    assert code != 0 and not figures
    assert "not a number" in stderr
