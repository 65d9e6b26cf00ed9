"""Compiles and runs the controller bench and the reset test in Icarus, and prints their checks and failures."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_FILES = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
CONTROLLER = ["rtl/lm_ctrl.sv"]
MODEL = ["model/latchmatch.sv", "model/lm_core.sv"]
FIXTURE = ["tb/lm_ctrl_fixture.sv"]
TIMEOUT_S = 600

# (top module, its file, prefix of its figures)
BENCH = ("lm_ctrl_tb", "tb/lm_ctrl_tb.sv", "ctrl_bench")
RESET = ("lm_ctrl_reset_tb", "tb/lm_ctrl_reset_tb.sv", "ctrl_reset")

# Icarus prints this once for each conditional path of the kit's specify blocks, which it
# ignores. The benches run without cell delays, so the line is only counted.
IGNORED_NOTICE = re.compile(r": sorry: ifnone with an edge-sensitive path is not supported\.$")


class BenchError(Exception):
    pass


# LOG
def parse_figures(text, prefix):
    """(checks, failures) printed by a bench as 'PREFIX.checks = N' and 'PREFIX.failures = M'."""
    found = {}
    for line in text.splitlines():
        matched = re.match(rf"^{re.escape(prefix)}\.(checks|failures)\s*=\s*(.*)$", line.strip())
        if not matched:
            continue
        name, value = matched.groups()
        if name in found:
            raise BenchError(f"{prefix}.{name} is printed more than once")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{prefix}.{name} = {value.strip()!r} is not a count")
        found[name] = int(value)
    for name in ("checks", "failures"):
        if name not in found:
            raise BenchError(f"the log has no '{prefix}.{name} = N' line, so the bench did not finish")
    if found["checks"] == 0:
        raise BenchError(f"{prefix} made no comparison")
    return found["checks"], found["failures"]


def read_figures(path, prefix):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no simulation log at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"the simulation log {path} is empty")
    return parse_figures(text, prefix)


# SIMULATION
def kit_files():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)
    files = [folder / name for name in KIT_FILES]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"kit cell models missing: {', '.join(missing)}")
    return files


def run_tool(command, log, what):
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} did not end within {TIMEOUT_S} s") from None
    Path(log).write_text(done.stdout)
    if done.returncode != 0:
        lines = [line for line in done.stdout.splitlines() if not IGNORED_NOTICE.search(line)]
        tail = "; ".join(lines[-3:]) or "no output"
        raise BenchError(f"{what} failed with exit status {done.returncode}: {tail}")
    return done.stdout


def simulate(top, sources, out, prefix, defines=()):
    """(checks, failures) of one bench top, compiled from sources into out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"source file missing: {source}")
    image = out / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    command += [f"-D{name}" for name in defines] + [str(source) for source in sources]
    text = run_tool(command, out / f"{top}.compile.log", f"compiling {top}")
    for line in text.splitlines():
        if line.strip() and not IGNORED_NOTICE.search(line):
            print(f"ctrl_bench: iverilog: {line}", file=sys.stderr)
    log = out / f"{top}.log"
    run_tool(["vvp", "-n", str(image)], log, f"simulating {top}")
    return read_figures(log, prefix)


def bench_sources(dut):
    parts = MODEL if dut == "model" else FIXTURE
    return [ROOT / name for name in CONTROLLER + parts + [BENCH[1]]] + kit_files()


def reset_sources():
    return [ROOT / name for name in CONTROLLER + FIXTURE + [RESET[1]]] + kit_files()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dut", choices=["model", "fixture"], default="model",
                        help="what the bench drives: the macro's model or lm_ctrl with the test fixture")
    parser.add_argument("--out", type=Path, help="folder for the logs (default $SIGNOFF_DIR, else build/ctrl_bench)")
    arguments = parser.parse_args(argv)
    out = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_bench")

    try:
        defines = ["LM_FIXTURE"] if arguments.dut == "fixture" else []
        bench = simulate(BENCH[0], bench_sources(arguments.dut), out, BENCH[2], defines)
        reset = simulate(RESET[0], reset_sources(), out, RESET[2])
    except (BenchError, OSError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1

    print(f"ctrl_bench: bench around the {arguments.dut}: {bench[0]} checks, {bench[1]} failures")
    print(f"ctrl_bench: reset test: {reset[0]} checks, {reset[1]} failures")
    print(f"checks = {bench[0] + reset[0]}")
    print(f"failures = {bench[1] + reset[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
