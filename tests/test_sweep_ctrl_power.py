import csv
import shutil
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import sweep_ctrl_power as sweep  # noqa: E402
from synthetic import deck_vectors, write_run  # noqa: E402
from test_ctrl_checks import DECK, build  # noqa: E402


# POINTS
def by_case(case):
    return [point for point in sweep.points() if point[1] == case]


def test_entry_points_span_ready_fall_to_the_clock_block():
    entries = [point[4]["t_entry"] for point in by_case("a")]
    assert entries == sorted(set(entries))
    assert entries[0] < 45.0 and entries[-1] > 100.0
    assert sweep.deck_parameters()["t_entry"] in entries
    for edge in [45.0] + sweep.ENTRY_EDGES_NS:
        assert any(edge - 0.25 < entry < edge and any(edge < other < edge + 0.25 for other in entries)
                   for entry in entries)


def test_entry_points_are_fine_where_accept_closes():
    entries = [point[4]["t_entry"] for point in by_case("a")]
    closing = [entry for entry in entries if 45.4 <= entry <= 45.6]
    assert closing == pytest.approx([45.4 + 0.025 * step for step in range(9)])


def test_unblock_points_step_around_both_clk_edges():
    wakes = sorted(point[4]["t_wake"] for point in by_case("b"))
    assert len(wakes) == 26
    assert wakes[:13] == pytest.approx([84.7 + 0.05 * step for step in range(13)])
    assert wakes[13:] == pytest.approx([89.7 + 0.05 * step for step in range(13)])


def test_pulse_points_cover_5_to_80_ns_at_two_phases():
    found = {(point[4]["t_sleep"], point[3]) for point in by_case("c")}
    coarse = {(t_sleep, float(width)) for t_sleep in (44.8, 46.0) for width in range(5, 81, 5)}
    fine = {(46.0, round(68.6 + 0.2 * step, 1)) for step in range(13)}
    finest = {(46.0, round(69.6 + 0.04 * step, 2)) for step in range(11)}
    assert found == coarse | fine | finest
    assert len(by_case("c")) == len(found)


def test_fine_pulses_end_around_the_off_edge():
    wakes = sorted(point[4]["t_wake"] for point in by_case("c")
                   if point[4]["t_sleep"] == 46.0 and 114.0 < point[4]["t_wake"] < 118.0)
    expected = sorted({round(114.6 + 0.2 * step, 2) for step in range(13)}
                      | {round(115.6 + 0.04 * step, 2) for step in range(11)})
    assert wakes == pytest.approx(expected)


@pytest.mark.parametrize("point", sweep.points(), ids=lambda point: point[0])
def test_every_point_keeps_the_search_pin_in_order(point):
    settings = sweep.deck_parameters() | point[4]
    held = settings["t_wake"] + 0.2
    assert 31.05 < settings["t_entry"] - 0.05 and settings["t_entry"] + 4.05 < held - 0.05
    assert 0.05 < settings["t_sleep"] < settings["t_wake"] - 0.1


# CORNERS
def test_typical_header():
    header, vdd = sweep.corner("typ")
    assert vdd == 1.2
    assert [line.split()[-1] for line in header[:6]] == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    assert ".temp 25" in header and ".param vdd=1.2" in header and ".option seed=1" in header


@pytest.mark.parametrize("name, sections, temp", [
    ("slow_hot", ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"], 105),
    ("sf_cold", ["mos_sf", "mos_sf", "res_typ", "cap_typ", "hbt_typ", "dio_tt"], -40),
])
def test_other_corner_headers(name, sections, temp):
    header, vdd = sweep.corner(name)
    assert [line.split()[-1] for line in header[:6]] == sections
    assert f".temp {temp}" in header and vdd == 1.08


def test_unknown_corner_fails():
    with pytest.raises(sweep.SweepError, match="'tt' is not one of typ"):
        sweep.corner("tt")


# RUN DECKS
@pytest.fixture
def netlists(tmp_path):
    return sweep.snapshot(tmp_path / "netlists")


def test_run_deck_sets_the_point_and_reads_the_copies(netlists):
    copies, cells = netlists
    header, _ = sweep.corner("typ")
    text = sweep.run_deck(header, copies, cells, {"t_wake": 89.95, "t_sleep": 1.0})
    lines = text.splitlines()
    assert lines[0] == DECK.read_text().splitlines()[0]
    assert ".param t_wake=89.95" in lines and ".param t_sleep=1" in lines and ".param t_entry=44.8" in lines
    assert ".param t_wake=111" not in lines
    included = [line.split()[1] for line in lines if line.startswith(".include")]
    assert any(path.endswith("netlists/lm_ctrl.spice") for path in included)
    assert any(path.endswith("netlists/lm_header.spice") for path in included)
    assert not any(".." in path for path in included)


@pytest.mark.parametrize("name, vdd", [("fast_hot", "1.32"), ("slow_cold", "1.08"), ("typ", "1.2")])
def test_run_deck_keeps_the_corner_supply(netlists, name, vdd):
    header, _ = sweep.corner(name)
    lines = sweep.run_deck(header, *netlists, {}).splitlines()
    assert [line for line in lines if line.startswith(".param vdd=")] == [f".param vdd={vdd}"]


def test_run_deck_reads_the_snapshot_of_the_deck(tmp_path):
    copies, cells = sweep.snapshot(tmp_path / "netlists")
    copy = tmp_path / "netlists" / sweep.DECK.name
    copy.write_text(copy.read_text().replace(".param t_wake=111", ".param t_wake=113"))
    lines = sweep.run_deck([], copies, cells, {}).splitlines()
    assert ".param t_wake=113" in lines and ".param t_wake=111" not in lines
    assert sweep.deck_parameters(copy)["t_wake"] == 113


def test_snapshot_drops_files_of_an_earlier_one(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "lm_old.spice").write_text("* stale\n")
    sweep.snapshot(folder)
    assert not (folder / "lm_old.spice").exists() and (folder / sweep.DECK.name).is_file()


def test_fingerprints_follow_the_deck_and_every_netlist(tmp_path):
    _, cells = sweep.snapshot(tmp_path / "netlists")
    folder = tmp_path / "netlists"
    deck, netlists = sweep.fingerprints(folder)
    assert len(deck) == len(netlists) == 16 and deck != netlists
    cells[-1].write_text(cells[-1].read_text() + "* edited\n")
    assert sweep.fingerprints(folder) == (deck, sweep.fingerprints(folder)[1])
    assert sweep.fingerprints(folder)[1] != netlists
    (folder / sweep.DECK.name).write_text((folder / sweep.DECK.name).read_text() + "* edited\n")
    assert sweep.fingerprints(folder)[0] != deck


def test_fingerprints_without_the_deck_fail(tmp_path):
    sweep.snapshot(tmp_path / "netlists")
    (tmp_path / "netlists" / sweep.DECK.name).unlink()
    with pytest.raises(sweep.SweepError, match="holds no copy of ctrl_power.sp"):
        sweep.fingerprints(tmp_path / "netlists")


def test_unknown_parameter_fails(netlists):
    with pytest.raises(sweep.SweepError, match="0 '.param t_phase=' lines"):
        sweep.run_deck([], *netlists, {"t_phase": 0.1})


def test_log_errors():
    text = "Note: Starting dynamic gmin stepping\nTransient analysis time = 3.2\nError: no such vector x\n" \
           "doAnalyses: TRAN:  Timestep too small; time = 1e-08\nerror = 0.1\n"
    assert [line[:12] for line in sweep.log_errors(text)] == ["Error: no su", "doAnalyses: "]


# RUNS WITH A STAND-IN SIMULATOR
FAKE = {
    "fails": "echo 'Error: unknown subckt: xdut'\n",
    "silent": "true\n",
    "writes": 'cp "$FAKE_RUN"/waves.txt "$FAKE_RUN"/run.log .\ncat run.log\n',
}


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    def install(kind):
        folder = tmp_path / f"bin_{kind}"
        folder.mkdir()
        program = folder / "ngspice"
        program.write_text("#!/bin/sh\n" + FAKE[kind])
        program.chmod(program.stat().st_mode | stat.S_IXUSR)
        monkeypatch.setenv("PATH", f"{folder}:{Path(shutil.which('sh')).parent}")
        return folder
    return install


@pytest.fixture(scope="module")
def clean_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fake_run")
    write_run(folder, deck_vectors(DECK, "wrdata waves.txt"), *build(), {}, seconds=76.5)
    return folder


def run_one(tmp_path, netlists):
    header, vdd = sweep.corner("typ")
    point = ("a_entry_44.8", "a", "t_entry", 44.8, {"t_entry": 44.8})
    return sweep.run_point(point, header, *netlists, vdd, tmp_path / "sweep")


def test_point_that_ran(tmp_path, netlists, simulator, clean_folder, monkeypatch):
    simulator("writes")
    monkeypatch.setenv("FAKE_RUN", str(clean_folder))
    row = run_one(tmp_path, netlists)
    assert row["status"] == "ran" and row["errors"] == "0" and row["findings"] == ""
    assert (row["deck_sha256"], row["netlists_sha256"]) == sweep.fingerprints(netlists[1][0].parent)
    assert float(row["ready_ns"]) == pytest.approx(34.7, abs=1e-4)
    assert (tmp_path / "sweep" / "a_entry_44.8" / ".spiceinit").read_text().startswith("set num_threads=1")


@pytest.mark.parametrize("kind, status", [
    ("fails", "ngspice failed: Error: unknown subckt"),
    ("silent", "could not run: "),
])
def test_point_that_could_not_run(tmp_path, netlists, simulator, kind, status):
    simulator(kind)
    row = run_one(tmp_path, netlists)
    assert row["status"].startswith(status) and "errors" not in row
    assert len(row["deck_sha256"]) == len(row["netlists_sha256"]) == 16


def test_sweep_exits_non_zero_when_a_point_cannot_run(tmp_path, simulator):
    simulator("fails")
    assert sweep.main(["typ", "--cases", "c", "--out", str(tmp_path)]) == 1
    with open(tmp_path / "ctrl_power_typ.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == len(by_case("c")) and all(row["status"].startswith("ngspice failed") for row in rows)


def test_sweep_of_chosen_points(tmp_path, simulator):
    simulator("fails")
    assert sweep.main(["typ", "--only", "b_rise_*", "b_fall_+300ps", "--out", str(tmp_path)]) == 1
    with open(tmp_path / "ctrl_power_typ.csv") as stream:
        names = [row["point"] for row in csv.DictReader(stream)]
    assert names == [f"b_rise_{phase:+d}ps" for phase in range(-300, 301, 50)] + ["b_fall_+300ps"]
    assert sweep.main(["typ", "--only", "d_*", "--out", str(tmp_path)]) == 1


def test_sweep_of_clean_points_exits_zero(tmp_path, simulator, clean_folder, monkeypatch):
    simulator("writes")
    monkeypatch.setenv("FAKE_RUN", str(clean_folder))
    assert sweep.main(["typ", "--cases", "c", "--out", str(tmp_path), "-j", "3"]) == 0
    with open(tmp_path / "ctrl_power_typ.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["point"] for row in rows] == [point[0] for point in by_case("c")]
    assert {row["errors"] for row in rows} == {"0"}
    assert list(rows[0]) == sweep.COLUMNS
    hashes = sweep.fingerprints(tmp_path / "ctrl_power_typ" / "netlists")
    assert {(row["deck_sha256"], row["netlists_sha256"]) for row in rows} == {hashes}
