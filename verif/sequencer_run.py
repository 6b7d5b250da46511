#!/usr/bin/env python3
"""Runs the sequencer's cocotb bench and reset test in Icarus and prints their counts."""

import argparse
import dataclasses
import json
import os
import re
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL = "rtl/sequencer.sv"
GATE_NETLIST = "build/sequencer/sequencer.v"

RESULT_MARK = "sequencer_result"
RESULT_LINE = re.compile(rf"{RESULT_MARK} case=(?P<case>\w+) checks=(?P<checks>\d+) failures=(?P<failures>\d+)")

BENCH_CASES = ("edge_table", "entry_turns", "wake_turns", "sleep_pulses", "reset_every_step",
               "accesses_while_not_ready", "random_walk")
TIMEOUT_S = 600


@dataclass
class Job:
    name: str
    source: str
    module: str
    cases: tuple
    dwells: dict = field(default_factory=dict)


JOBS = [
    Job("rtl", RTL, "sequencer_bench", BENCH_CASES),
    Job("rtl_dwell_3_2", RTL, "sequencer_bench", BENCH_CASES,
        {"SMALL_HEADER_CYCLES": 3, "LARGE_HEADER_CYCLES": 2}),
    Job("rtl_dwell_2_5", RTL, "sequencer_bench", BENCH_CASES,
        {"SMALL_HEADER_CYCLES": 2, "LARGE_HEADER_CYCLES": 5}),
    Job("gate", GATE_NETLIST, "sequencer_bench", BENCH_CASES),
    Job("reset", GATE_NETLIST, "sequencer_reset", ("reset",)),
]


class ResultError(Exception):
    """A simulation that left no usable result."""


# Reading the results
def parse_counts(text, cases):
    """Return {case: (checks, failures)} from a simulation log, one line for each case."""
    counts = {}
    for line in text.splitlines():
        if RESULT_MARK not in line:
            continue
        match = RESULT_LINE.fullmatch(line.strip())
        if not match:
            raise ResultError(f"garbled result line: {line.strip()!r}")
        case = match["case"]
        if case not in cases:
            raise ResultError(f"result of an unknown case {case}")
        if case in counts:
            raise ResultError(f"two results for case {case}")
        counts[case] = (int(match["checks"]), int(match["failures"]))

    missing = [case for case in cases if case not in counts]
    if missing:
        raise ResultError(f"no result for {', '.join(missing)}")
    idle = [case for case, (checks, _) in counts.items() if checks == 0]
    if idle:
        raise ResultError(f"no check made in {', '.join(idle)}")
    return counts


def parse_junit(text):
    """Return (tests, tests that failed or errored) from cocotb's results file."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ResultError(f"unreadable results file: {error}") from None
    tests = root.findall(".//testcase")
    if not tests:
        raise ResultError("results file lists no test")
    failed = [test for test in tests if test.find("failure") is not None or test.find("error") is not None]
    return len(tests), len(failed)


# Running one simulation
def simulate(job, work):
    """Build and run one job in this process, as the child of run_job."""
    sys.path[:0] = [str(ROOT), str(ROOT / "verif")]
    from cocotb_tools.runner import get_runner

    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    runner = get_runner("icarus")
    runner.build(
        sources=[models / "primitives.v", models / "sky130_fd_sc_hd.v", ROOT / job.source],
        hdl_toplevel="sequencer",
        parameters=job.dwells,
        defines={"FUNCTIONAL": 1, "UNIT_DELAY": "#1"},
        timescale=("1ns", "1ps"),
        build_dir=work,
        always=True,
    )
    environment = {f"SEQUENCER_{name}": str(value) for name, value in job.dwells.items()}
    runner.test(
        test_module=job.module,
        hdl_toplevel="sequencer",
        build_dir=work,
        test_dir=work,
        results_xml=work / "results.xml",
        seed=1,
        extra_env=environment,
    )


def run_job(job, work):
    """Run one job in a child process and return {case: (checks, failures)}."""
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    log = work / "sim.log"
    command = [sys.executable, str(Path(__file__).resolve()), "--job", json.dumps(dataclasses.asdict(job)),
               "--work", str(work)]
    with open(log, "w") as out:
        # The child leads its own process group, so a time-out ends vvp with it
        child = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                 start_new_session=True)
        try:
            returncode = child.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(child.pid, signal.SIGKILL)
            child.wait()
            raise ResultError(f"timed out after {TIMEOUT_S} s, log in {log}") from None
    if returncode != 0:
        raise ResultError(f"simulation exited with {returncode}, log in {log}")
    if not results.exists():
        raise ResultError(f"no results file, log in {log}")

    tests, failed = parse_junit(results.read_text())
    if tests != len(job.cases) or failed:
        raise ResultError(f"{failed} of {tests} tests broke off (want {len(job.cases)}), log in {log}")
    return parse_counts(log.read_text(), job.cases)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="folder for the builds and logs")
    parser.add_argument("--job", help=argparse.SUPPRESS)
    parser.add_argument("--strict", action="store_true", help="exit non-zero on any failure or unknown")
    args = parser.parse_args()

    if args.job:
        simulate(Job(**json.loads(args.job)), args.work.resolve())
        return 0

    work = args.work
    if work is None:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        work = Path(signoff_dir) / "sequencer_sim" if signoff_dir else ROOT / "build/sequencer/bench"
    work = work.resolve()
    if not (ROOT / GATE_NETLIST).exists():
        print(f"{GATE_NETLIST} is missing, run make sequencer first", file=sys.stderr)
        return 1

    bench_failures = 0
    unknown_outputs = 0
    for job in JOBS:
        try:
            counts = run_job(job, work / job.name)
        except ResultError as error:
            print(f"sequencer {job.name}: {error}", file=sys.stderr)
            return 1
        checks = sum(checks for checks, _ in counts.values())
        failures = sum(failures for _, failures in counts.values())
        print(f"{job.name}: {len(counts)} cases, {checks} checks, {failures} failed")
        if job.module == "sequencer_reset":
            unknown_outputs += failures
        else:
            bench_failures += failures

    print(f"bench_failures = {bench_failures}")
    print(f"reset_unknown_outputs = {unknown_outputs}")
    if args.strict and (bench_failures or unknown_outputs):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
