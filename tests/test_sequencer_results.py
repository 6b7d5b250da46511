import pytest

from verif import sequencer_run as run
from verif.sequencer_run import ResultError, parse_counts, parse_junit

CASES = ("edge_table", "reset_every_step")

LOG = """\
     0.00ns INFO     cocotb.regression                  running sequencer_bench.edge_table (1/2)
sequencer_result case=edge_table checks=474 failures=0
   662.12ns INFO     cocotb.regression                  sequencer_bench.edge_table passed
 21440.96ns ERROR    cocotb.sequencer                   cycle 12, step ISOLATE: iso 0 (want 1)
sequencer_result case=reset_every_step checks=9543 failures=3
"""

JUNIT = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="sequencer_bench" tests="3">
<testcase classname="sequencer_bench" name="edge_table" time="0.006" />
<testcase classname="sequencer_bench" name="entry_turns" time="0.016"><failure message="boom" /></testcase>
<testcase classname="sequencer_bench" name="wake_turns" time="0.010"><error message="crash" /></testcase>
</testsuite></testsuites>
"""


def test_counts_from_log():
    assert parse_counts(LOG, CASES) == {"edge_table": (474, 0), "reset_every_step": (9543, 3)}


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("case=edge_table checks", "case=edge_tables checks"),
    LOG.splitlines()[1],
], ids=["empty", "renamed", "one_case"])
def test_missing_case_fails(log):
    with pytest.raises(ResultError):
        parse_counts(log, CASES)


@pytest.mark.parametrize("line", [
    "sequencer_result case=edge_table checks=474 failures=",
    "sequencer_result case=edge_table checks=474 failures=-1",
    "sequencer_result case=edge_table checks=4x4 failures=0",
    "sequencer_result case=edge_table failures=0 checks=474",
    "sequencer_result case=edge_table checks=474 failures=0 sequencer_result case=",
])
def test_garbled_line_fails(line):
    with pytest.raises(ResultError):
        parse_counts(LOG.replace("sequencer_result case=edge_table checks=474 failures=0", line), CASES)


def test_twice_or_idle_fails():
    with pytest.raises(ResultError):
        parse_counts(LOG + LOG.splitlines()[1] + "\n", CASES)
    with pytest.raises(ResultError):
        parse_counts(LOG.replace("checks=474", "checks=0"), CASES)


def test_junit_counts_failures_and_errors():
    assert parse_junit(JUNIT) == (3, 2)
    assert parse_junit(JUNIT.replace('<failure message="boom" />', "")) == (3, 1)


@pytest.mark.parametrize("text", ["", "<testsuites>", "<testsuites><testsuite tests='0'/></testsuites>"])
def test_junit_unreadable_or_empty_fails(text):
    with pytest.raises(ResultError):
        parse_junit(text)


def test_counts_go_to_their_figures(monkeypatch, capsys):
    fake = {"rtl": 2, "gate": 1, "reset": 5}
    monkeypatch.setattr(run, "GATE_NETLIST", run.RTL)
    monkeypatch.setattr(run, "run_job", lambda job, work: {
        case: (10, fake.get(job.name, 0) if index == 0 else 0) for index, case in enumerate(job.cases)})
    monkeypatch.setattr("sys.argv", ["sequencer_run.py"])
    assert run.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "bench_failures = 3" in lines
    assert "reset_unknown_outputs = 5" in lines


def test_a_job_without_result_fails_the_run(monkeypatch, capsys):
    def broken(job, work):
        if job.name == "gate":
            raise ResultError("no results file")
        return {case: (10, 0) for case in job.cases}

    monkeypatch.setattr(run, "GATE_NETLIST", run.RTL)
    monkeypatch.setattr(run, "run_job", broken)
    monkeypatch.setattr("sys.argv", ["sequencer_run.py"])
    assert run.main() != 0
    assert "bench_failures" not in capsys.readouterr().out


def test_simulation_that_breaks_off_fails(tmp_path, monkeypatch):
    cases = ("edge_table",)
    with pytest.raises(ResultError, match="exited"):
        run.run_job(run.Job("rtl", "rtl/no_such_file.sv", "sequencer_bench", cases), tmp_path / "source")
    with pytest.raises(ResultError):
        run.run_job(run.Job("rtl", run.RTL, "no_such_bench", cases), tmp_path / "module")

    monkeypatch.setattr(run, "TIMEOUT_S", 0.01)
    with pytest.raises(ResultError, match="timed out"):
        run.run_job(run.JOBS[0], tmp_path / "timeout")
