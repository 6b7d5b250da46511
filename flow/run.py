"""Sequencer through the stock OpenROAD flow, then timed at the slow and fast corners."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from flow import reports

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/sequencer_flow")
RESULTS = WORK / "results/sky130hd/sequencer/base"
ROUTE_LOG = WORK / "logs/sky130hd/sequencer/base/5_2_route.log"
DRC_REPORT = WORK / "reports/sky130hd/sequencer/base/5_route_drc.rpt"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}


def fail(message, log=None):
    if log is not None and log.is_file():
        sys.stderr.writelines(log.read_text().splitlines(keepends=True)[-40:])
    sys.exit(f"sequencer flow: {message}")


def environment():
    env = dict(os.environ)
    if not env.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    if not env.get("FLOW_HOME"):
        fail("FLOW_HOME is not set: point it at OpenROAD-flow-scripts' flow folder")
    env["TMPDIR"] = "/tmp"
    # A parent make's -j and -k reach the flow through MAKEFLAGS, and the flow's
    # Makefile is not safe in parallel: it lost its floorplan SDC target that way.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    # The placer's idle threads spin on a busy machine: 22 s instead of 0.3 s for this block.
    env["OMP_WAIT_POLICY"] = "PASSIVE"
    return env


def run_flow(env):
    log = WORK / "flow.log"
    command = [
        "make", "-f", f"{env['FLOW_HOME']}/Makefile",
        "DESIGN_CONFIG=flow/config.mk",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={len(os.sched_getaffinity(0))}",
    ]
    with log.open("w") as out:
        done = subprocess.run(command, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        fail(f"the flow stopped (exit {done.returncode}), see {log}", log)


def run_timing(env):
    paths = []
    for corner, liberty in CORNERS.items():
        report = WORK / f"timing_{corner}.rpt"
        corner_env = dict(
            env,
            SEQUENCER_CORNER=corner,
            SEQUENCER_LIBERTY=f"{env['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{liberty}",
            SEQUENCER_RESULTS=str(RESULTS),
            SEQUENCER_SDC="flow/sequencer.sdc",
            SEQUENCER_RTL="rtl/sequencer.sv",
            SEQUENCER_KIT_CELLS="flow/kit_cells.tcl",
        )
        with report.open("w") as out:
            done = subprocess.run(
                ["sta", "-no_init", "-no_splash", "-exit", "flow/timing.tcl"],
                env=corner_env, stdout=out, stderr=subprocess.STDOUT,
            )
        if done.returncode:
            fail(f"timing at the {corner} corner failed (exit {done.returncode}), see {report}", report)
        paths.append(report)
    return paths


def main():
    os.chdir(ROOT)
    env = environment()

    # Stale results must never be read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    run_flow(env)
    timing = run_timing(env)

    try:
        setup, hold = reports.worst_slacks(timing)
        violations = reports.route_violations(
            reports.read(ROUTE_LOG), reports.read(DRC_REPORT), str(ROUTE_LOG)
        )
    except reports.ReportError as error:
        fail(str(error))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
