"""The sizing tool's bitcell area against the cell that layout/bitcell.tcl draws."""
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from sizing import area

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "bitcell.tcl"
TOLERANCE = 0.02


def sizes_in(script):
    found = dict(re.findall(r"^set (pd|pg|pu) \{([0-9.]+) [0-9.]+\}", script, re.MULTILINE))
    lengths = dict(re.findall(r"^set (pd|pg|pu) \{[0-9.]+ ([0-9.]+)\}", script, re.MULTILINE))
    return tuple(float(value) for name in ("pd", "pg", "pu")
                 for value in (found[name], lengths[name]))


def gds_size(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def draw(tmp_path, sizes):
    """The layout script run by Magic with other device sizes, in a folder of its own."""
    if shutil.which("magic") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("Magic and PDK_ROOT are needed to draw the cell")
    w_pd, l_pd, w_pg, l_pg, w_pu, l_pu = sizes
    text = SCRIPT.read_text()
    # Tcl divides integers as integers, so every size is written with decimals
    for name, (w, l) in {"pd": (w_pd, l_pd), "pg": (w_pg, l_pg), "pu": (w_pu, l_pu)}.items():
        text, count = re.subn(rf"^set {name} \{{[0-9.]+ [0-9.]+\}}", f"set {name} {{{w:.3f} {l:.3f}}}",
                              text, flags=re.MULTILINE)
        assert count == 1
    (tmp_path / "bitcell.tcl").write_text(text)
    rc = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "bitcell.tcl"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    gds = tmp_path / "bitcell.gds"
    assert gds.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    return gds_size(gds)


def test_model_matches_the_built_cell():
    gds = ROOT / "build" / "layout" / "bitcell.gds"
    assert gds.is_file(), "build/layout/bitcell.gds missing: run make layout"
    sizes = sizes_in(SCRIPT.read_text())
    width, height = area.cell_size(*sizes)
    drawn_width, drawn_height = gds_size(gds)
    assert width == pytest.approx(drawn_width, rel=TOLERANCE)
    assert height == pytest.approx(drawn_height, rel=TOLERANCE)


@pytest.mark.parametrize("sizes", [
    (0.45, 0.28, 0.42, 0.42, 0.45, 1.0),   # longer pull-up
    (0.45, 0.5, 0.42, 0.6, 0.45, 0.5),     # longer pull-down and access device
])
def test_model_follows_the_script(tmp_path, sizes):
    width, height = area.cell_size(*sizes)
    drawn_width, drawn_height = draw(tmp_path, sizes)
    assert width == pytest.approx(drawn_width, rel=TOLERANCE)
    assert height == pytest.approx(drawn_height, rel=TOLERANCE)
