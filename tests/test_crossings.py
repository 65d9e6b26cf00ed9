import hashlib
import stat
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402
from crossings import Failure, Run  # noqa: E402

SENSECLK = crossings.BENCHES["senseclk"][0]

# a senseclk log as ngspice writes it, cut short
SENSECLK_LOG = textwrap.dedent("""\
    Circuit: * run at ss, 1.08 v, -40 c, res wcs, cap wcs
    Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
    No. of Data Rows : 4077
    t_rsl               =  2.308100e-09
    t_det               =  3.178400e-09
    trip_v = 3.7050000000e-01
    trip_frac = 3.4328000000e-01
    t_fall_ns = 8.7031000000e-01
    t_buffer_ns = 2.0597000000e-01
    t_decide_ns = 4.4203000000e-01
    Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
    trip_static_v       =  5.800000e-01
    trip_static_frac = 5.3711000000e-01
    Note: Simulation executed from .control section
    """)


# PARSING
def test_known_log_gives_its_figures():
    figures = crossings.parse_figures(SENSECLK_LOG, SENSECLK)
    assert figures == {"trip_frac": 0.34328, "trip_static_frac": 0.53711, "t_fall_ns": 0.87031,
                       "t_buffer_ns": 0.20597, "t_decide_ns": 0.44203}


def test_meas_lines_with_padded_names_are_read():
    figures = crossings.parse_figures(SENSECLK_LOG, ["t_rsl", "trip_static_v"])
    assert figures == {"t_rsl": pytest.approx(2.3081e-9, rel=1e-9), "trip_static_v": 0.58}


def test_figures_after_a_second_analysis_carry_the_plot_name():
    log = "const.c_ml_ff = 4.0503090174e+01\ntran2.t_ramp_ns = 1.8617960000e+00\nxdut.tail    0.967801\n"
    assert crossings.parse_figures(log, ["c_ml_ff", "t_ramp_ns"]) == {"c_ml_ff": 40.503090174, "t_ramp_ns": 1.861796}
    assert isinstance(crossings.parse_figures("tran2.t_ramp_ns = 1.8 ns\n", ["t_ramp_ns"])["t_ramp_ns"], Failure)


def test_missing_figure_fails_and_the_rest_stand():
    log = SENSECLK_LOG.replace("t_buffer_ns = 2.0597000000e-01\n", "")
    figures = crossings.parse_figures(log, SENSECLK)
    assert isinstance(figures["t_buffer_ns"], Failure)
    assert "not printed" in figures["t_buffer_ns"].reason
    assert figures["t_decide_ns"] == 0.44203


@pytest.mark.parametrize("garbled", ["t_fall_ns = 8.70.31e-01", "t_fall_ns = 0.87 ns", "t_fall_ns =",
                                     "t_fall_ns = nan", "t_fall_ns = failed"])
def test_garbled_figure_fails_with_its_line(garbled):
    log = SENSECLK_LOG.replace("t_fall_ns = 8.7031000000e-01", garbled)
    figures = crossings.parse_figures(log, SENSECLK)
    assert isinstance(figures["t_fall_ns"], Failure)
    assert garbled in figures["t_fall_ns"].reason
    assert figures["trip_frac"] == 0.34328


def test_garbled_line_is_not_mended_by_a_later_good_one():
    log = SENSECLK_LOG + "t_fall_ns = what\nt_fall_ns = 8.7031000000e-01\n"
    assert isinstance(crossings.parse_figures(log, SENSECLK)["t_fall_ns"], Failure)


def test_figure_printed_twice_with_different_values_fails_in_both_orders():
    for first, second in [("1.0", "2.0"), ("2.0", "1.0")]:
        log = f"offset_mv = {first}\noffset_mv = {second}\n"
        figure = crossings.parse_figures(log, ["offset_mv"])["offset_mv"]
        assert isinstance(figure, Failure) and "twice" in figure.reason
    assert crossings.parse_figures("offset_mv = 2.0\noffset_mv = 2.0\n", ["offset_mv"]) == {"offset_mv": 2.0}


def test_empty_log_fails_every_figure():
    figures = crossings.parse_figures("", SENSECLK)
    assert all(isinstance(value, Failure) for value in figures.values())


def test_log_reason_skips_simulator_chatter():
    log = "No. of Data Rows : 2321\nbisection step 0 did not decide\nngspice-45 done\n\n"
    assert crossings.log_reason(log) == "bisection step 0 did not decide"
    assert crossings.log_reason("") == "empty log"


# ONE SIGNOFF CALL
def test_passed_run_keeps_its_figures():
    run = Run("senseclk", "slow_cold")
    result = crossings.collect(run, 0, "senseclk slow_cold: trip_frac=0.34328\n", {"": SENSECLK_LOG}, SENSECLK)
    assert result.figures[("t_fall_ns", "")] == 0.87031
    assert len(result.figures) == len(SENSECLK)


def test_failed_run_voids_figures_it_printed():
    run = Run("senseclk", "slow_cold")
    console = "senseclk slow_cold: ngspice: exit code 1; see build/x/run.log\n"
    log = SENSECLK_LOG + "measurement t_done failed\nngspice-45 done\n"
    result = crossings.collect(run, 1, console, {"": log}, SENSECLK)
    assert all(isinstance(value, Failure) for value in result.figures.values())
    reason = result.figures[("trip_frac", "")].reason
    assert "exit code 1" in reason and "measurement t_done failed" in reason


def test_run_without_log_fails():
    run = Run("senseclk", "slow_cold")
    result = crossings.collect(run, 2, "SIGNOFF ERROR: no corner slow_cold\n", {"": None}, SENSECLK)
    assert all(isinstance(value, Failure) for value in result.figures.values())
    assert "SIGNOFF ERROR" in result.figures[("t_fall_ns", "")].reason
    result = crossings.collect(run, 0, "", {"": None}, SENSECLK)
    assert result.figures[("t_fall_ns", "")].reason == "no run log"


def sample_logs(silent):
    return {f"seed {seed}": ("bisection step 4 did not decide\n" if seed in silent else f"offset_mv = {seed}.5\n")
            for seed in range(1, 4)}


def test_failed_samples_fail_alone_when_signoff_counts_them():
    run = Run("offset", "slow_cold", 3)
    console = "offset slow_cold mismatch: 1 of 3 runs failed: ngspice: exit code 1; see x\n"
    result = crossings.collect(run, 1, console, sample_logs({2}), ["offset_mv"])
    assert result.figures[("offset_mv", "seed 1")] == 1.5
    assert result.figures[("offset_mv", "seed 3")] == 3.5
    assert "did not decide" in result.figures[("offset_mv", "seed 2")].reason


def test_samples_all_fail_when_signoff_counts_differently():
    run = Run("offset", "slow_cold", 3)
    console = "offset slow_cold mismatch: 2 of 3 runs failed: ngspice: exit code 1; see x\n"
    result = crossings.collect(run, 1, console, sample_logs({2}), ["offset_mv"])
    assert all(isinstance(value, Failure) for value in result.figures.values())


# PLAN
CONFIG = {"corner": [{"name": name, "process": "ss", "vdd": 1.08, "temp": -40}
                     for name in crossings.CROSSINGS + crossings.MEMORY_CORNERS],
          "bench": [{"name": name} for name in crossings.BENCHES]}


def test_plan_runs_cell_at_memory_corners_and_offset_twice():
    runs, _ = crossings.plan(CONFIG)
    assert {run.corner for run in runs if run.bench == "cell"} == set(crossings.CROSSINGS + crossings.MEMORY_CORNERS)
    assert {run.corner for run in runs if run.bench == "header"} == set(crossings.CROSSINGS)
    offset = [run for run in runs if run.bench == "offset" and run.corner == "slow_cold"]
    assert sorted(run.samples for run in offset) == [0, crossings.SAMPLES]


def test_plan_refuses_a_missing_corner_or_bench():
    broken = dict(CONFIG, corner=CONFIG["corner"][1:])
    with pytest.raises(crossings.CrossingsError, match="slow_cold"):
        crossings.plan(broken)
    with pytest.raises(crossings.CrossingsError, match="header"):
        crossings.plan(dict(CONFIG, bench=[bench for bench in CONFIG["bench"] if bench["name"] != "header"]))


def test_command_keeps_two_jobs_and_its_own_folder():
    line = Run("offset", "fast_wcs", 5).command("signoff", "benches/crossings.toml", Path("build/crossings"))
    assert line[:4] == ["signoff", "sim", "benches/crossings.toml", "offset"]
    assert line[line.index("--corner") + 1] == "fast_wcs"
    assert line[line.index("-j") + 1] == "2"
    assert line[line.index("--out") + 1] == "build/crossings/offset_fast_wcs_samples"
    assert line[line.index("--samples") + 1] == "5"
    assert "--samples" not in Run("offset", "fast_wcs").command("signoff", "c", Path("o"))


# TABLES
def test_failure_is_never_a_blank_cell():
    results = [crossings.collect(Run("senseclk", "slow_cold"), 0, "", {"": SENSECLK_LOG}, SENSECLK),
               crossings.collect(Run("senseclk", "fast_hot_low"), 1, "senseclk fast_hot_low: ngspice: exit code 1",
                                 {"": "timestep too small\n"}, SENSECLK)]
    notes = []
    rows = crossings.bench_rows("senseclk", results, ["slow_cold", "fast_hot_low", "fast_cold_high"], notes)
    figures, netlist = rows[:-1], rows[-1]
    assert [row[1] for row in figures] == ["0.3433", "0.5371", "0.8703", "0.206", "0.442"]
    assert all(row[2].startswith("FAIL [") for row in figures)
    assert all(row[3].startswith("FAIL [") and notes[int(row[3][6:-1]) - 1].endswith("no run") for row in figures)
    assert "timestep too small" in notes[0]
    assert netlist == ["netlist", "none", "none", "no run"]


def test_netlist_row_shows_each_hash_a_corner_saw():
    results = [crossings.Result("offset", "slow_cold", netlist="aaaa1111"),
               crossings.Result("offset", "slow_cold", netlist="bbbb2222"),
               crossings.Result("offset", "fast_wcs", netlist="aaaa1111")]
    rows = crossings.bench_rows("offset", results, ["slow_cold", "fast_wcs"], [])
    assert rows[-1] == ["netlist", "aaaa1111/bbbb2222", "aaaa1111"]


# WHOLE RUN
FAKE_SIGNOFF = """\
#!/usr/bin/env python3
import sys
from pathlib import Path
bench, corner = sys.argv[3], sys.argv[sys.argv.index("--corner") + 1]
out = Path(sys.argv[sys.argv.index("--out") + 1])
if bench == "wakedet" and corner == "fast_wcs":
    print("wakedet fast_wcs: ngspice: exit code 1; see run.log")
    sys.exit(1)
names = {names}
labels = [corner] if "--samples" not in sys.argv else [f"{{corner}}_sample_{{seed}}" for seed in range(1, 6)]
for label in labels:
    folder = out / "spec" / bench / label
    folder.mkdir(parents=True)
    printed = [name for name in names[bench] if not (bench == "header" and name == "i_rush_ma")]
    (folder / "run.log").write_text("".join(f"{{name}} = 1.25\\n" for name in printed))
    (folder / "cells.spice").write_text("* cells\\n")
print(f"{{bench}} {{corner}}: done")
"""


def test_whole_run_tables_every_bench_and_flags_failures(tmp_path, monkeypatch):
    fake = tmp_path / "signoff"
    names = {bench: figures for bench, (figures, _) in crossings.BENCHES.items()}
    fake.write_text(FAKE_SIGNOFF.format(names=repr(names)))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    out = tmp_path / "crossings"
    code = crossings.main(["--out", str(out), "--signoff", str(fake)])
    assert code == 1
    table = (out / "table.rst").read_text()
    assert table.startswith(".. generated by tools/crossings.py")
    assert (out / "table.txt").read_text().startswith("generated by tools/crossings.py")
    assert "offset_mv (seed 5)" in table
    failed = [line for line in table.splitlines() if "FAIL [" in line]
    assert len(failed) == len(names["wakedet"]) + 1
    assert any(line.startswith("i_rush_ma") for line in failed)
    assert "wakedet at fast_wcs" in table and "exit code 1" in table
    assert (out / "logs" / "cell_fs_hold.txt").read_text().startswith(str(fake) + " sim")
    assert "changed while" not in table
    netlist = next(line for line in table.splitlines() if line.startswith("netlist") and "fs_hold" not in line)
    assert netlist.split()[1:] == [hashlib.sha256(b"* cells\n").hexdigest()[:8]] * len(crossings.CROSSINGS)


CHANGING_SIGNOFF = """\
#!/usr/bin/env python3
import sys
from pathlib import Path
corner = sys.argv[sys.argv.index("--corner") + 1]
folder = Path(sys.argv[sys.argv.index("--out") + 1]) / "spec" / "header" / corner
folder.mkdir(parents=True)
(folder / "run.log").write_text("t_ramp_ns = 1.5\\n")
(folder / "cells.spice").write_text(Path("cells/lm_header.spice").read_text())
if corner == "slow_cold":
    Path("cells/lm_header.spice").write_text("* edited while the runs went on\\n")
"""


def test_cells_edited_during_the_runs_are_named(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "lm_header.spice").write_text("* header\n")
    corners = "".join(f'[[corner]]\nname = "{name}"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\n'
                      for name in crossings.CROSSINGS)
    cells = '[[cell]]\nname = "lm_header"\nschematic = "cells/lm_header.spice"\n'
    (tmp_path / "crossings.toml").write_text(corners + cells + '[[bench]]\nname = "header"\ndeck = "header.sp"\n')
    fake = tmp_path / "signoff"
    fake.write_text(CHANGING_SIGNOFF)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    code = crossings.main(["--config", "crossings.toml", "--out", "out", "--signoff", str(fake), "--bench", "header"])
    assert code == 1
    table = (tmp_path / "out" / "table.rst").read_text()
    assert "cells/lm_header.spice changed while the runs went on" in table
    netlist = next(line for line in table.splitlines() if line.startswith("netlist")).split()[1:]
    assert netlist[0] != netlist[1] and len(set(netlist[1:])) == 1


def test_missing_signoff_fails_every_run(tmp_path):
    out = tmp_path / "crossings"
    code = crossings.main(["--out", str(out), "--signoff", str(tmp_path / "nothing"), "--bench", "header"])
    assert code == 1
    table = (out / "table.rst").read_text()
    assert table.count("could not start") == len(crossings.CROSSINGS) * len(crossings.BENCHES["header"][0])
