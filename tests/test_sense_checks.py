import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import macro_checks, patterns  # noqa: E402
from lm.macro_checks import NS  # noqa: E402
from lm.measure import MeasureError  # noqa: E402
from lm.patterns import SEARCH, Search, Sequence  # noqa: E402
from lm.post import DONES, MATCHES, MATCHLINES, REFERENCES  # noqa: E402
from synthetic import Trace, run_post, storage, time_grid, write_run  # noqa: E402

VDD = 1.2
VDDV = 1.18
SENSE_NS = 1.5

# three rows: a full match, a one-bit miss and an all-bit miss of key 0x0000
ENTRIES = ["0000000000000000", "000000000000000X".replace("X", "1"), "1111111111111111"]
SMALL = Sequence(initial=ENTRIES, writes=[], searches=[Search(10.0, 0x0000), Search(20.0, 0x0000)], stop_ns=26.0)


def small_run(ml_v, ref_v, decide_ns=None, dip_mv=None):
    """Traces of SMALL: ml_v[search][row] and ref_v[search][row] at the sense instant, rows
    deciding decide_ns[search][row] after it, each local reference dipping dip_mv[search][row]."""
    rows = len(ENTRIES)
    decide_ns = decide_ns or [[0.2, 0.3, 0.1]] * 2
    dip_mv = dip_mv or [[0, 0, 0]] * 2
    search, sclk = Trace(0.0), Trace(0.0)
    mls = [Trace(VDDV) for _ in range(rows)]
    refs = [Trace(0.93) for _ in range(rows)]
    dones = [Trace(0.0) for _ in range(rows)]
    for index, item in enumerate(SMALL.searches):
        start, sense = item.start_ns, item.start_ns + SENSE_NS
        search.step(start, VDD)
        search.step(start + 4.0, 0.0)
        sclk.step(sense, VDDV)
        sclk.step(sense + 1.5, 0.0)
        for row in range(rows):
            mls[row].to(start + 0.5, VDDV)
            mls[row].to(sense, ml_v[index][row])
            mls[row].to(sense + 2.0, VDDV)
            refs[row].to(start + 0.1, 0.93)
            refs[row].to(sense, ref_v[index][row])
            refs[row].to(sense + 0.3, ref_v[index][row] - dip_mv[index][row] * 1e-3)
            refs[row].to(sense + 0.9, 0.93)
            dones[row].step(sense + decide_ns[index][row], VDDV)
            dones[row].step(sense + 2.5, 0.0)
    traces = [search, sclk] + mls + refs + dones
    grid = time_grid(traces, SMALL.stop_ns, 801, 400, seed=3)
    time = grid * NS
    rises = macro_checks.search_rises(time, search.sample(grid), VDD, SMALL)
    return (time, rises, sclk.sample(grid), [trace.sample(grid) for trace in mls],
            [trace.sample(grid) for trace in refs], [trace.sample(grid) for trace in dones])


BASE_ML = [[1.10, 0.60, 0.20], [1.12, 0.58, 0.20]]
BASE_REF = [[0.94, 0.93, 0.93], [0.94, 0.93, 0.93]]


def sides(ml_v=BASE_ML, ref_v=BASE_REF):
    time, rises, sclk, mls, refs, _ = small_run(ml_v, ref_v)
    return macro_checks.sense_sides(time, mls, refs, sclk, np.full(time.shape, VDDV), SMALL, rises)


# SENSE SIDES
def test_entries_give_a_match_a_one_bit_miss_and_an_all_miss():
    assert [patterns.misses(entry, 0) for entry in ENTRIES] == [0, 1, 16]


def test_sides_known_answer():
    match_side, miss_side = sides()
    assert match_side == pytest.approx(1.10 - 0.94, abs=1e-9)
    assert miss_side == pytest.approx(0.93 - 0.60, abs=1e-9)


def test_each_row_is_compared_with_its_own_reference():
    match_side, miss_side = sides(ref_v=[[1.00, 0.70, 0.93], [0.94, 0.93, 0.93]])
    assert match_side == pytest.approx(1.10 - 1.00, abs=1e-9)
    assert miss_side == pytest.approx(0.70 - 0.60, abs=1e-9)


@pytest.mark.parametrize("worse", [0, 1])
def test_sides_take_the_worst_search_in_either_order(worse):
    ml_v = [list(row) for row in BASE_ML]
    ml_v[worse][0] = 1.00
    ml_v[1 - worse][1] = 0.80
    match_side, miss_side = sides(ml_v=ml_v)
    assert match_side == pytest.approx(1.00 - 0.94, abs=1e-9)
    assert miss_side == pytest.approx(0.93 - 0.80, abs=1e-9)


def test_a_miss_above_its_reference_is_negative():
    assert sides(ml_v=[[1.10, 0.98, 0.2], [1.12, 0.62, 0.2]])[1] == pytest.approx(-0.05, abs=1e-9)


def test_sides_need_a_one_bit_miss():
    time, rises, sclk, mls, refs, _ = small_run(BASE_ML, BASE_REF)
    rows = Sequence(initial=[ENTRIES[0], ENTRIES[2], ENTRIES[2]], writes=[], searches=SMALL.searches, stop_ns=26.0)
    with pytest.raises(MeasureError, match="one-bit miss"):
        macro_checks.sense_sides(time, mls, refs, sclk, np.full(time.shape, VDDV), rows, rises)


def test_sides_need_a_reference_for_every_row():
    time, rises, sclk, mls, refs, _ = small_run(BASE_ML, BASE_REF)
    with pytest.raises(MeasureError, match="3 matchlines and 2 references"):
        macro_checks.sense_sides(time, mls, refs[:2], sclk, np.full(time.shape, VDDV), SMALL, rises)


def test_sides_need_the_sense_clock():
    time, rises, sclk, mls, refs, _ = small_run(BASE_ML, BASE_REF)
    with pytest.raises(MeasureError, match="sclk never rises"):
        macro_checks.sense_sides(time, mls, refs, np.zeros_like(time), np.full(time.shape, VDDV), SMALL, rises)


# LOCAL REFERENCE DIP
def local_dip(decide_ns, dip_mv):
    time, rises, sclk, _, refs, dones = small_run(BASE_ML, [[0.93] * 3] * 2, decide_ns, dip_mv)
    return macro_checks.local_ref_dip(time, refs, dones, sclk, np.full(time.shape, VDDV), rises)


def test_dip_is_read_on_the_row_that_decides_last():
    # row 0 dips most but row 1 decides last in both searches
    found = local_dip([[0.2, 0.3, 0.1], [0.2, 0.3, 0.1]], [[30, 8, 20], [30, 6, 20]])
    assert found * 1e3 == pytest.approx(8, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_dip_is_the_largest_over_searches_in_either_order(order):
    dips = [[0, 8, 0], [0, 12, 0]] if order == 0 else [[0, 12, 0], [0, 8, 0]]
    assert local_dip([[0.2, 0.3, 0.1]] * 2, dips) * 1e3 == pytest.approx(12, abs=1e-6)


def test_dip_follows_the_last_row_from_search_to_search():
    found = local_dip([[0.4, 0.3, 0.1], [0.2, 0.3, 0.1]], [[5, 40, 0], [5, 3, 0]])
    assert found * 1e3 == pytest.approx(5, abs=1e-6)


def test_dip_needs_every_row_to_decide():
    time, rises, sclk, _, refs, dones = small_run(BASE_ML, BASE_REF)
    dones[2] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="row 2 never decides in search 0"):
        macro_checks.local_ref_dip(time, refs, dones, sclk, np.full(time.shape, VDDV), rises)


# PATH SEGMENTS
def stages_at(times_ns, edge_of_third="fall"):
    traces, stages = [], []
    for index, at in enumerate(times_ns):
        falling = index == 2 and edge_of_third == "fall"
        trace = Trace(VDDV if falling else 0.0)
        for item in SMALL.searches:
            trace.step(item.start_ns + at, 0.0 if falling else VDDV)
            trace.step(item.start_ns + 5.0, VDDV if falling else 0.0)
        traces.append(trace)
    grid = time_grid(traces, SMALL.stop_ns, 2001, 0, seed=1)
    for index, trace in enumerate(traces):
        stages.append((f"s{index}", trace.sample(grid), VDDV / 2, "fall" if index == 2 and edge_of_third == "fall" else "rise"))
    return grid * NS, stages


def test_segments_known_answer():
    time, stages = stages_at([0.1, 0.55, 1.25, 1.5, 2.7])
    rises = [10.0 * NS, 20.0 * NS]
    found = macro_checks.path_segments(time, stages, rises, 1)
    assert [name for name, _ in found] == ["s1", "s2", "s3", "s4"]
    assert [delay / NS for _, delay in found] == pytest.approx([0.45, 0.7, 0.25, 1.2], abs=1e-6)


def test_segment_that_never_crosses_fails():
    time, stages = stages_at([0.1, 0.55, 1.25, 1.5])
    stages[2] = stages[2][:2] + (2.0,) + stages[2][3:]
    with pytest.raises(MeasureError, match="s2 never crosses"):
        macro_checks.path_segments(time, stages, [10.0 * NS, 20.0 * NS], 0)


# POST SCRIPT OF THE SEARCH DECK
def search_run(folder, late_row=None):
    """A synthetic run of the search deck with known figures."""
    expected = SEARCH.expected()
    path = {"v(xdut.go_set)": 0.3, "v(xdut.go)": 0.45, "v(xdut.rsl)": 0.7, "v(xdut.rml)": 1.3,
            "v(xdut.xsc.det)": 1.5, "v(xdut.sclk)": 1.7, "v(valid)": [2.4, 2.6]}
    column_traces = {name: Trace(VDDV if name == "v(xdut.rml)" else 0.0) for name in path}
    search = Trace(0.0)
    flags = [Trace(0.0) for _ in range(16)]
    mls = [Trace(VDDV) for _ in range(16)]
    refs = [Trace(0.93) for _ in range(17)]
    dones = [Trace(0.0) for _ in range(17)]
    for index, item in enumerate(SEARCH.searches):
        start = item.start_ns
        search.step(start, VDD)
        search.step(start + 4.0, 0.0)
        for name, delay in path.items():
            at = start + (delay[index] if isinstance(delay, list) else delay)
            trace = column_traces[name]
            if name == "v(xdut.rml)":
                trace.step(at, 0.0)
                trace.step(start + 3.5, VDDV)
            elif name == "v(valid)":
                trace.step(start + 0.2, 0.0)
                trace.step(at, VDD)
            else:
                trace.step(at, VDD if name == "v(xdut.go_set)" else VDDV)
                trace.step(start + 3.0 + 0.01 * len(name), 0.0)
        valid_at = start + path["v(valid)"][index]
        for row in range(16):
            flags[row].step(valid_at - (0.25 if row == late_row else 0.4), VDD if expected[index][row] else 0.0)
        sense = start + 1.7
        entries = SEARCH.entries_at(start)
        for row in range(17):
            refs[row].to(sense, 0.93)
            refs[row].to(sense + 0.3, 0.93 - (0.011 if row == 16 else 0.004))
            refs[row].to(sense + 0.9, 0.93)
            dones[row].step(sense + (0.5 if row == 16 else 0.3), VDDV)
            dones[row].step(start + 3.2, 0.0)
        for row in range(16):
            misses = patterns.misses(entries[row], item.key)
            level = 1.13 if misses == 0 else 0.55 if misses == 1 else 0.2
            mls[row].to(start + 0.6, VDDV)
            mls[row].to(sense, level)
            mls[row].to(start + 3.6, VDDV)
    traces = [search] + list(column_traces.values()) + flags + mls + refs + dones
    grid = time_grid(traces, SEARCH.stop_ns, 2001, 500, seed=11)
    column = {"v(search)": search.sample(grid), "v(xdut.vddv)": np.full(grid.shape, VDDV),
              "v(vdd)": np.full(grid.shape, 1.19), "i(vsense)": np.full(grid.shape, 1e-3)}
    column.update({name: trace.sample(grid) for name, trace in column_traces.items()})
    for names, traces in ((MATCHES, flags), (MATCHLINES, mls), (REFERENCES, refs), (DONES, dones)):
        column.update({name: trace.sample(grid) for name, trace in zip(names, traces)})
    order = list(column)
    write_run(folder, order, grid * NS, column, storage(SEARCH.entries_at(SEARCH.stop_ns)), seconds=52.0)


def test_search_post_prints_its_figures(tmp_path):
    search_run(tmp_path)
    code, figures, stderr = run_post("benches/post_search.py", tmp_path, VDD)
    assert code == 0, stderr
    assert figures["errors"] == 0 and figures["flags_checked"] == 32
    assert figures["t_search_ns"] == pytest.approx(2.6, abs=1e-4)
    assert figures["flag_lead_ns"] == pytest.approx(0.4, abs=1e-4)
    assert figures["match_side_mv"] == pytest.approx(200, abs=0.01)
    assert figures["miss_side_mv"] == pytest.approx(380, abs=0.01)
    assert figures["vrl_dip_mv"] == pytest.approx(11, abs=0.01)
    assert figures["slowest_search"] == 1
    segments = [figures[f"seg_{name}_ns"] for name in ("go_set", "go", "sl", "ml", "trip", "sclk", "valid")]
    assert segments == pytest.approx([0.3, 0.15, 0.25, 0.6, 0.2, 0.2, 0.9], abs=1e-4)
    assert sum(segments) == pytest.approx(figures["t_search_ns"], abs=1e-4)
    assert figures["cpu_s_per_ns"] == pytest.approx(2.0, rel=1e-6)


def test_search_post_sees_a_late_flag(tmp_path):
    expected = SEARCH.expected()
    moving = next(row for row in range(16) if expected[0][row] != expected[1][row])
    search_run(tmp_path, late_row=moving)
    code, figures, stderr = run_post("benches/post_search.py", tmp_path, VDD)
    assert code == 0, stderr
    assert figures["flag_lead_ns"] == pytest.approx(0.25, abs=1e-4)


def test_search_post_fails_on_a_missing_reference(tmp_path):
    search_run(tmp_path)
    waves = tmp_path / "waves.txt"
    waves.write_text(waves.read_text().replace("v(xdut.vrl_16)", "v(xdut.vrl_99)"))
    code, figures, stderr = run_post("benches/post_search.py", tmp_path, VDD)
    assert code != 0 and not figures
    assert "v(xdut.vrl_16) is absent" in stderr
