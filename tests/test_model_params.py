import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import model_params, waves  # noqa: E402
from lm.measure import MeasureError  # noqa: E402
from lm.model_params import NS, BenchError  # noqa: E402
from synthetic import Trace  # noqa: E402

VDD = 1.2
VDDV = 1.18
GRID = np.linspace(0, 20, 40001)   # 0.5 ps


def ramp(events, start=0.0):
    trace = Trace(start)
    for at, level in events:
        trace.step(at, level)
    return trace.sample(GRID)


def pulse(start, stop, amps):
    """A current that is amps from start to stop, in ns, with 10 ps ramps."""
    return ramp([(start, amps), (stop, 0.0)]) if amps else np.zeros_like(GRID)


# SENSE DECK
SENSE = {"go": 2.0, "rsl": 2.1, "det": 2.4, "sclk": 2.55, "done_0": 2.9, "done_16": 2.8, "go_fall": 6.0}
STACK_UA = 120.0
TRIP = 0.45
C_FF = 40.0


def sense_columns(row_ua=STACK_UA, **changes):
    times = SENSE | changes
    column = {
        "v(go)": ramp([(times["go"], VDD), (times["go_fall"], 0.0)]),
        "v(vddv)": np.full_like(GRID, VDDV),
        "v(rsl)": ramp([(times["rsl"], VDDV)]),
        "v(xsc.det)": ramp([(times["det"], VDDV)]),
        "v(sclk)": ramp([(times["sclk"], VDDV)]),
        "v(done_0)": ramp([(times["done_0"], VDDV)]),
        "v(done_16)": ramp([(times["done_16"], VDDV)]),
    }

    # the replica line falls linearly from rsl to the trip at det, and rises again at a known rate
    rml = Trace(VDDV)
    rml.to(times["rsl"], VDDV)
    rml.to(times["det"], TRIP)
    rml.to(times["det"] + 1.0, 0.0)
    rml.to(times["go_fall"] + 0.1, 0.0)
    rml.to(times["go_fall"] + 1.1, VDDV)
    column["v(rml)"] = rml.sample(GRID)

    # precharge current that leaves the latch pin: C times the slope during the rise
    charge_rate = C_FF * 1e-15 * VDDV / (1.0 * NS)
    column["i(vq_pr)"] = -pulse(times["go_fall"] + 0.1, times["go_fall"] + 1.1, charge_rate)
    column["i(vq_st)"] = pulse(times["rsl"] - 0.1, times["det"] + 1.0, STACK_UA * 1e-6)
    column["i(vq_s0)"] = pulse(times["rsl"] - 0.1, times["det"] + 1.0, row_ua * 1e-6)
    column["i(vq_p0)"] = np.zeros_like(GRID)
    column["i(vq_sl)"] = pulse(3.0, 4.0, 17 * 50e-6)  # 50 fC on each of 17 lines
    column["i(vq_ms)"] = pulse(3.0, 4.0, 200e-6)     # 200 fC with the precharge
    column["i(vq_sc)"] = pulse(3.0, 4.0, 50e-6)      # 50 fC
    return GRID * NS, column


def test_sense_delays_and_levels():
    time, column = sense_columns()
    found = model_params.sense_figures(time, column, VDD)
    assert found["t_sl_ns"] == pytest.approx(0.1, abs=2e-3)
    assert found["t_ml_ns"] == pytest.approx(0.3, abs=2e-3)
    assert found["t_buf_ns"] == pytest.approx(0.15, abs=2e-3)
    assert found["t_latch_ns"] == pytest.approx(0.35, abs=2e-3)
    assert found["trip_frac"] == pytest.approx(TRIP / VDDV, rel=1e-2)
    assert found["i_stack_ua"] == pytest.approx(STACK_UA, rel=2e-2)
    assert found["c_band_ff"] == pytest.approx(C_FF, rel=2e-2)
    assert found["c_ml_ff"] == pytest.approx(STACK_UA * 0.3 / (VDDV - TRIP), rel=2e-2)


def test_sense_charges():
    time, column = sense_columns()
    found = model_params.sense_figures(time, column, VDD)
    precharge = C_FF * VDDV
    assert found["q_line_fc"] == pytest.approx(50.0, rel=1e-2)
    assert found["q_latch_fc"] == pytest.approx((200.0 - precharge) / 17, rel=2e-2)
    assert found["q_sclk_fc"] == pytest.approx(50.0, rel=1e-2)


@pytest.mark.parametrize("row, other", [("done_0", "done_16"), ("done_16", "done_0")])
def test_latch_takes_the_later_done_in_either_order(row, other):
    time, column = sense_columns(**{row: 3.0, other: 2.7})
    assert model_params.sense_figures(time, column, VDD)["t_latch_ns"] == pytest.approx(0.45, abs=2e-3)


@pytest.mark.parametrize("row_ua", [STACK_UA * 1.25, STACK_UA * 0.8])
def test_stack_mismatch_against_the_row(row_ua):
    time, column = sense_columns(row_ua=row_ua)
    expected = abs(STACK_UA - row_ua) / row_ua * 100
    assert model_params.sense_figures(time, column, VDD)["stack_mismatch_pct"] == pytest.approx(expected, rel=2e-2)
    time, column = sense_columns()
    assert model_params.sense_figures(time, column, VDD)["stack_mismatch_pct"] == pytest.approx(0.0, abs=0.1)


def test_stack_current_sign_is_checked():
    time, column = sense_columns()
    column["i(vq_st)"] = -column["i(vq_st)"]
    with pytest.raises(MeasureError, match="replica stack"):
        model_params.sense_figures(time, column, VDD)


def test_detector_that_never_trips_fails():
    time, column = sense_columns()
    column["v(xsc.det)"] = np.zeros_like(GRID)
    with pytest.raises(MeasureError, match="det never rises"):
        model_params.sense_figures(time, column, VDD)


def test_band_capacitance_of_a_known_ramp():
    time = GRID * NS
    node = Trace(0.0)
    node.to(4.0, 0.0)
    node.to(6.0, 1.0)
    node = node.sample(GRID)
    flow = pulse(3.9, 6.1, 30e-15 * 1.0 / (2.0 * NS))
    assert model_params.band_capacitance(time, node, flow, 0.0, 0.2, 0.8, "n") == pytest.approx(30e-15, rel=2e-2)
    with pytest.raises(MeasureError, match="empty"):
        model_params.band_capacitance(time, node, flow, 0.0, 0.8, 0.2, "n")
    with pytest.raises(MeasureError, match="flowed in"):
        model_params.band_capacitance(time, node, -flow, 0.0, 0.2, 0.8, "n")


# CONTROLLER DECK
def ctrl_columns(dones, valid=11.6, go=10.4):
    column = {
        "v(search)": ramp([(10.0, VDD), (14.0, 0.0)]),
        "v(go)": ramp([(go, VDDV), (11.8, 0.0)]),
        "v(vddv)": np.full_like(GRID, VDDV),
        "v(valid)": ramp([(valid, VDD)]),
        "i(vq_ct)": pulse(10.0, 11.0, 100e-6),
        "i(vq_go)": pulse(12.0, 12.5, 200e-6),
    }
    for row in range(17):
        column[f"v(done_{row})"] = ramp([(dones.get(row, 11.2), VDDV)])
    return GRID * NS, column


@pytest.mark.parametrize("late", [0, 16])
def test_ctrl_paths_take_the_last_done(late):
    time, column = ctrl_columns({late: 11.3})
    found = model_params.ctrl_figures(time, column, VDD)
    assert found["t_go_ns"] == pytest.approx(0.4, abs=2e-3)
    assert found["t_complete_ns"] == pytest.approx(0.3, abs=2e-3)
    assert found["q_ctrl_fc"] == pytest.approx(200.0, rel=1e-2)


def test_ctrl_valid_before_done_fails():
    time, column = ctrl_columns({}, valid=10.9)
    with pytest.raises(MeasureError, match="valid never rises"):
        model_params.ctrl_figures(time, column, VDD)


# EQUATIONS
PARAMS = {"t_go_ns": 0.4, "t_sl_ns": 0.1, "c_ml_ff": 40.0, "trip_frac": 0.5, "i_stack_ua": 120.0,
          "t_buf_ns": 0.15, "t_latch_ns": 0.35, "t_complete_ns": 0.3}


def test_search_time_adds_the_segments():
    # the replica falls 0.6 V on 40 fF at 120 uA: 0.2 ns
    assert model_params.search_time_ns(PARAMS, 1.2) == pytest.approx(1.5)
    assert model_params.search_time_ns(PARAMS | {"c_ml_ff": 80.0}, 1.2) == pytest.approx(1.7)
    assert model_params.search_time_ns(PARAMS | {"i_stack_ua": 240.0}, 1.2) == pytest.approx(1.4)


def test_error_is_absolute_in_both_directions():
    assert model_params.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_params.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model_params.error_pct(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(MeasureError, match="not positive"):
        model_params.error_pct(1.0, 0.0)


# TRANSISTOR SEARCH
def write_waves(folder, names, time, column):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack([time] + [column[name] for name in names])]
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")


def first_search_columns(valid_ns=11.7, amps=5e-3):
    grid = np.linspace(0, 14, 28001)
    search = Trace(0.0)
    search.step(10.0, VDD)
    valid = Trace(0.0)
    valid.step(valid_ns, VDD)
    return grid * NS, {"v(search)": search.sample(grid), "v(valid)": valid.sample(grid), "v(vdd)": np.full_like(grid, VDD),
                       "vsense#branch": np.full_like(grid, amps), "v(xdut.vddv)": np.full_like(grid, VDDV)}


def test_transistor_search_time_and_energy(tmp_path):
    time, column = first_search_columns()
    write_waves(tmp_path, list(column), time, column)
    seconds, joules = model_params.transistor_search(tmp_path, VDD)
    assert seconds / NS == pytest.approx(1.7, abs=1e-3)
    assert joules == pytest.approx(VDD * 5e-3 * 4 * NS, rel=1e-3)


def test_transistor_search_without_valid_fails(tmp_path):
    time, column = first_search_columns(valid_ns=20.0)
    write_waves(tmp_path, list(column), time, column)
    with pytest.raises(MeasureError, match="valid never rises"):
        model_params.transistor_search(tmp_path, VDD)


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(waves.WaveFileError, match="missing"):
        model_params.transistor_search(tmp_path, VDD)
    (tmp_path / "waves.txt").write_text("time v(search)\n0 0\n1e-9 oops\n")
    with pytest.raises(waves.WaveFileError):
        model_params.transistor_search(tmp_path, VDD)


# MODEL OUTPUT
def test_model_figures_are_read():
    assert model_params.model_figures("x\nt_search_ns = 1.5\ne_search_pj = 4.25\n") == (1.5, 4.25)


@pytest.mark.parametrize("text, message", [
    ("t_search_ns = 1.5\n", "no e_search_pj"),
    ("", "no t_search_ns or e_search_pj"),
    ("t_search_ns = nan\ne_search_pj = 4\n", "not a positive number"),
    ("t_search_ns = 1.5x\ne_search_pj = 4\n", "not a number"),
])
def test_model_output_that_cannot_be_read_fails(text, message):
    with pytest.raises(BenchError, match=message):
        model_params.model_figures(text)


# BENCH SETTINGS
def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_params.main([]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def test_garbled_supply_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(BenchError, match="not a number"):
        model_params.supply()


def test_deck_without_title_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "BENCH", tmp_path)
    (tmp_path / "bad.sp").write_text(".include x.spice\n")
    with pytest.raises(BenchError, match="title line"):
        model_params.deck_text("bad", "h", "n", "s")
    with pytest.raises(BenchError, match="missing"):
        model_params.deck_text("absent", "h", "n", "s")


def test_deck_includes_are_resolved(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "BENCH", tmp_path)
    (tmp_path / "near.inc").write_text("* near\n")
    (tmp_path / "good.sp").write_text("Title\n.include near.inc\n.include beside.inc\n.end\n")
    lines = model_params.deck_text("good", "/h.spice", "/n.spice", "/s.spice").splitlines()
    assert lines[:4] == ["Title", ".include /h.spice", ".include /n.spice", ".include /s.spice"]
    assert lines[4] == f".include {tmp_path / 'near.inc'}"
    assert lines[5] == ".include beside.inc"


def test_first_search_stimulus():
    text = model_params.first_search_stimulus()
    search = next(line for line in text.splitlines() if line.startswith("v_search "))
    assert "9.9500n 0 10.0500n {vdd}" in search and search.count("10.0500n") == 1
    key_0 = next(line for line in text.splitlines() if line.startswith("v_key_0 "))
    key_1 = next(line for line in text.splitlines() if line.startswith("v_key_1 "))
    assert "{vdd}" in key_0 and "{vdd}" not in key_1
    assert sum(line.startswith(".ic ") for line in text.splitlines()) == 256
    assert ".save" not in text


def test_missing_tool_fails():
    with pytest.raises(BenchError, match="cannot start nosuchtool"):
        model_params.tool(["nosuchtool", "-b"])


# MODEL IN ICARUS
MODEL_PARAMS = PARAMS | {"q_ctrl_fc": 900.0, "q_line_fc": 80.0, "q_latch_fc": 100.0, "q_sclk_fc": 250.0}


def test_model_search_time_follows_its_equation(tmp_path):
    seconds, picojoules = model_params.run_model(tmp_path / "base", MODEL_PARAMS, 1.2)
    assert seconds == pytest.approx(model_params.search_time_ns(MODEL_PARAMS, 1.2), abs=3e-3)
    slower = MODEL_PARAMS | {"c_ml_ff": 80.0}
    assert model_params.run_model(tmp_path / "slow", slower, 1.2)[0] == pytest.approx(seconds + 0.2, abs=3e-3)

    # controller, 17 lines, 17 latches and the sense clock, and 17 matchlines that the one-bit
    # misses take all the way down (120 uA for 0.7 ns on 40 fF) before go clears
    charge_fc = 900.0 + 17 * 80.0 + 17 * 100.0 + 250.0 + 17 * 40.0 * 1.2
    assert picojoules == pytest.approx(charge_fc * 1.2e-3, rel=1e-3)


def test_model_run_with_wrong_flags_fails(tmp_path, monkeypatch):
    first = model_params.FIRST_SEARCH
    wrong = model_params.patterns.Sequence(initial=["XXXXXXXXXXXXXXXX"] + first.initial[1:], writes=[],
                                           searches=first.searches, stop_ns=first.stop_ns)
    monkeypatch.setattr(model_params.patterns, "flags", lambda entries, key: [False] * 16)
    with pytest.raises(BenchError, match="model run failed"):
        model_params.run_model(tmp_path, MODEL_PARAMS, 1.2, wrong)
