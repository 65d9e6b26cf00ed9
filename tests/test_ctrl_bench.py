import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import ctrl_bench  # noqa: E402
from lm.ctrl_bench import BenchError  # noqa: E402

PASSING = """note: 28 writes taken, 16 refused, 0 stretches with an unknown output
ctrl_bench.checks = 1257
ctrl_bench.failures = 0
/work/main/tb/lm_ctrl_tb.sv:389: $finish called at 18075000 (1ps)
"""

FAILING = """FAIL at 6505.000 ns: sleep pulse of 15.0 ns at 6.0 ns after clk: ready stays high
FAIL at 6575.000 ns: sleep pulse of 20.0 ns at 6.0 ns after clk: ready stays high
ctrl_bench.checks = 1257
ctrl_bench.failures = 2
"""


# PARSER
def test_passing_log_gives_its_counts():
    assert ctrl_bench.parse_figures(PASSING, "ctrl_bench") == (1257, 0)


def test_failing_log_gives_its_failures():
    assert ctrl_bench.parse_figures(FAILING, "ctrl_bench") == (1257, 2)


def test_other_prefix_is_not_read():
    with pytest.raises(BenchError, match="ctrl_reset.checks"):
        ctrl_bench.parse_figures(PASSING, "ctrl_reset")


def test_missing_failures_line_fails():
    with pytest.raises(BenchError, match="did not finish"):
        ctrl_bench.parse_figures("ctrl_bench.checks = 12\n", "ctrl_bench")


@pytest.mark.parametrize("value", ["x", "-1", "3.5", ""])
def test_garbled_count_fails(value):
    with pytest.raises(BenchError, match="not a count"):
        ctrl_bench.parse_figures(f"ctrl_bench.checks = 40\nctrl_bench.failures = {value}\n", "ctrl_bench")


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="more than once"):
        ctrl_bench.parse_figures(PASSING + "ctrl_bench.failures = 0\n", "ctrl_bench")


def test_no_comparison_fails():
    with pytest.raises(BenchError, match="no comparison"):
        ctrl_bench.parse_figures("ctrl_bench.checks = 0\nctrl_bench.failures = 0\n", "ctrl_bench")


def test_missing_and_empty_logs_fail(tmp_path):
    with pytest.raises(BenchError, match="no simulation log"):
        ctrl_bench.read_figures(tmp_path / "absent.log", "ctrl_bench")
    (tmp_path / "empty.log").write_text("\n")
    with pytest.raises(BenchError, match="empty"):
        ctrl_bench.read_figures(tmp_path / "empty.log", "ctrl_bench")


# SIMULATION
def test_syntax_error_fails_the_compile(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial begin\nendmodule\n")
    with pytest.raises(BenchError, match="compiling broken failed"):
        ctrl_bench.simulate("broken", [source], tmp_path, "ctrl_bench")


def test_fatal_stop_fails_the_run(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text("module stops;\n  initial begin\n    $display(\"ctrl_bench.checks = 3\");\n"
                      "    $fatal(1, \"stopped\");\n  end\nendmodule\n")
    with pytest.raises(BenchError, match="simulating stops failed"):
        ctrl_bench.simulate("stops", [source], tmp_path, "ctrl_bench")


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="source file missing"):
        ctrl_bench.simulate("absent", [tmp_path / "absent.sv"], tmp_path, "ctrl_bench")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(BenchError, match="kit cell models missing"):
        ctrl_bench.kit_files()


def test_fixture_run_passes_with_its_counts(tmp_path, capsys):
    assert ctrl_bench.main(["--dut", "fixture", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    checks = int(printed.split("checks = ")[-1].split()[0])
    assert checks >= 20
    assert "failures = 0\n" in printed
