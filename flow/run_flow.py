#!/usr/bin/env python3
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import flow_report  # noqa: E402

# each signoff run gets a folder of its own, since it may start the command for several corners at once
WORK = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else Path("build/flow")
RESULTS = WORK / "results/ihp-sg13g2/lm_ctrl/base"
LOGS = WORK / "logs/ihp-sg13g2/lm_ctrl/base"
TIMING = WORK / "timing"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C", "fast": "sg13g2_stdcell_fast_1p32V_m40C"}
FLOW_MINUTES = 20
TIMING_MINUTES = 5


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def start(command, log_path, environment):
    """A process in its own group, so that a time-out ends the tools that it started too."""
    with open(log_path, "w") as log:
        return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                start_new_session=True)


def finish(process, minutes, what, others=()):
    try:
        code = process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        code = None
    if code != 0:
        for running in (process, *others):
            if running.poll() is None:
                os.killpg(running.pid, signal.SIGKILL)
                running.wait()
        if code is None:
            fail(f"{what} ran past {minutes} minutes")
        fail(f"{what} stopped with exit code {code}")


def main():
    os.chdir(ROOT)
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    platform = flow_home / "platforms/ihp-sg13g2"
    if not (flow_home / "Makefile").is_file() or not platform.is_dir():
        fail(f"no OpenROAD-flow-scripts with ihp-sg13g2 at FLOW_HOME='{flow_home}'")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    # STOCK FLOW
    # Every run starts clean, so the flow reads the RTL as it is now.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), "DESIGN_CONFIG=flow/config.mk",
               f"WORK_HOME={WORK}", "route"]
    finish(start(command, WORK / "make.log", environment), FLOW_MINUTES, f"the flow (see {WORK / 'make.log'})")

    # SIGN-OFF TIMING
    # One session for each corner with only its own Liberty loaded.
    TIMING.mkdir()
    sessions = {}
    for corner, library in CORNERS.items():
        session_environment = dict(
            environment,
            LM_CORNER_LIB=str(platform / f"lib/{library}.lib"),
            LM_ROUTED_ODB=str(RESULTS / "5_route.odb"),
            LM_SDC="flow/lm_ctrl.sdc",
            LM_RCX_RULES=str(platform / "rcx_patterns.rules"),
            LM_SPEF=str(TIMING / f"{corner}.spef"),
            LM_REPORT=str(TIMING / f"{corner}.rpt"))
        if corner == "slow":
            session_environment["LM_CELLS"] = str(TIMING / "instances.txt")
            session_environment["LM_EDGES"] = str(TIMING / "disabled_edges.txt")
        sessions[corner] = start(["openroad", "-no_splash", "-exit", "flow/timing.tcl"],
                                 TIMING / f"{corner}.log", session_environment)
    for corner, session in sessions.items():
        finish(session, TIMING_MINUTES, f"the {corner} timing session (see {TIMING / (corner + '.log')})",
               sessions.values())
        text = (TIMING / f"{corner}.log").read_text(errors="replace")
        unmatched = [line for line in text.splitlines() if "not found" in line or "[ERROR" in line]
        if unmatched:
            fail(f"the {corner} timing session did not read the constraints cleanly: {unmatched[0].strip()}")

    # FIGURES
    return flow_report.main(["--route-log", str(LOGS / "5_2_route.log"), "--rtl", "rtl/lm_ctrl.sv",
                             "--cells", str(TIMING / "instances.txt"),
                             "--edges", str(TIMING / "disabled_edges.txt")]
                            + [str(TIMING / f"{corner}.rpt") for corner in CORNERS])


if __name__ == "__main__":
    sys.exit(main())
