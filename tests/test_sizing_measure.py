"""The deck's own measurements on behavioural cells with known answers.

These run ngspice without any kit (well under a second): each cell is two
tanh inverters of gain 400 with switching points t1 (input qb) and t2
(input q), so the butterfly is close to two steps and its lobes are
min(t2, vdd - t1) for q low and min(vdd - t2, t1) for q high. Only q has
an access path, a 1 kOhm conductance to bl that is on once bl is below the
supply, so q = (vdd + bl) / 2 while the cell holds q high and the cell
flips at bl = 2 t2 - vdd.
"""
import shutil
import subprocess

import pytest

from sizing import decks, parse

VDD = 1.62
CELLS = {
    # name: (t1, t2, lobe q low, lobe q high, write trip mV)
    "xc0": (0.70, 0.90, 900.0, 700.0, 180.0),
    "xc1": (0.90, 0.70, 700.0, 900.0, -220.0),
    "xc2": (0.81, 0.50, 500.0, 810.0, -9000.0),
}

BEHAVIOURAL_CELL = """\
.subckt bitcell bl blb wl vdd vss t1=0.81 t2=0.81
bq nq vss v = v(vdd) / 2 * (1 - tanh(400 * (v(qb) - t1)))
rq nq q 1k
bqb nqb vss v = v(vdd) / 2 * (1 - tanh(400 * (v(q) - t2)))
rqb nqb qb 1k
bacc bl q i = (v(bl) - v(q)) / 1k * u(v(vdd) - v(bl) - 1m)
.ends bitcell
"""


def deck():
    names = list(CELLS)
    lines = ["* behavioural butterfly", BEHAVIOURAL_CELL]
    for line in decks.cell_circuit(names, f"{VDD}"):
        fields = line.split()
        if fields and fields[0] in CELLS:
            t1, t2 = CELLS[fields[0]][:2]
            line += f" t1={t1} t2={t2}"
        lines.append(line)
    lines += [".control", f"set vs = {VDD}", f"set vc = {VDD}", 'echo "candidate = 0"']
    lines += decks.snm_control(names)
    lines += decks.write_control(names)
    lines += ['echo "candidate = 1"']
    lines += decks.snm_control(names, report_min=True)
    lines += ['echo "deck_done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("measure")
    (folder / "cells.sp").write_text(deck())
    run = subprocess.run(["ngspice", "-b", "cells.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return parse.candidates(run.stdout + run.stderr, 2)


def test_lobes_match_the_switching_points(measured):
    block = measured[0]
    expected_a = [cell[2] for cell in CELLS.values()]
    expected_b = [cell[3] for cell in CELLS.values()]
    assert block["snm_lobe_a_mv"] == pytest.approx(expected_a, abs=15)
    assert block["snm_lobe_b_mv"] == pytest.approx(expected_b, abs=15)


def test_bench_reports_the_smaller_lobe(measured):
    least = [min(cell[2], cell[3]) for cell in CELLS.values()]
    assert measured[1]["read_snm_mv"] == pytest.approx(least, abs=15)


def test_write_trip_sign_and_unwritable_cell(measured):
    block = measured[0]
    assert block["write_start_flipped"] == [0, 0, 0]
    trips = block["write_trip_mv"]
    assert trips[0] == pytest.approx(180, abs=15)
    assert trips[1] == pytest.approx(-220, abs=15)
    assert trips[2] == -9000
