"""One kit run at tt that repeats the optimiser's own figures of the chosen
cell: same deck, same mismatch seed, so they must agree to print precision."""
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from sizing import corners, decks, figures, parse

ROOT = Path(__file__).resolve().parent.parent
CHOSEN = json.loads((ROOT / "sizing" / "chosen.json").read_text())


def test_chosen_cell_at_tt_repeats(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    corner = corners.corner_by_name("tt")
    sizes = tuple(CHOSEN["cell"]["sizes"][v] for v in decks.CELL_VARS)
    seed = CHOSEN["cell"]["settings"]["mismatch_seed"]
    (tmp_path / "cell.sp").write_text(decks.cell_deck(corner, [sizes], seed))
    run = subprocess.run(["ngspice", "-b", "cell.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0
    block = parse.candidates(run.stdout + run.stderr, 1)[0]
    measured = figures.cell_figures(block, decks.CELL_SAMPLES)
    recorded = CHOSEN["cell"]["corners"]["tt"]
    for name in ("snm_m3s_mv", "write_m3s_mv", "read_current_ua", "leakage_na"):
        assert measured[name] == pytest.approx(recorded[name], rel=1e-3, abs=1e-3), name
