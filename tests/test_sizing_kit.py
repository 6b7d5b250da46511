from pathlib import Path

import pytest

from sizing import corners, decks, parse

CASES = Path(__file__).parent / "cases"


def test_unknown_kit_fails():
    with pytest.raises(FileNotFoundError):
        corners.model_library("nokit")
    with pytest.raises(FileNotFoundError):
        decks.cell_deck(corners.CORNERS[0], [(0.84, 0.15, 0.42, 0.15, 0.42, 0.5)], kit="nokit")


def test_unknown_kit_output_fails():
    text = (CASES / "nokit.log").read_text()
    with pytest.raises(parse.SimulationError):
        parse.candidates(text, 1)


def test_corners_as_specified():
    table = {c.name: (c.process, c.vdd, c.temp, c.write_only, c.snm_supplies)
             for c in corners.ALL_POINTS}
    assert table == {
        "tt": ("tt", 1.80, 27, False, (1.62,)),
        "ss_cold": ("ss", 1.62, -40, False, (1.62,)),
        "ff_hot": ("ff", 1.98, 125, False, (1.62, 1.98)),
        "sf_cold": ("sf", 1.62, -40, False, (1.62,)),
        "fs_hot": ("fs", 1.62, 125, False, (1.62,)),
        "fs_cold": ("fs", 1.62, -40, True, (1.62,)),
        "sf_hot": ("sf", 1.98, 125, False, (1.62, 1.98)),
    }


def test_deck_measures_snm_at_each_supply(tmp_path):
    root = tmp_path / "pdk"
    library = root / "fakekit" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("")
    sizes = [(0.84, 0.15, 0.42, 0.15, 0.42, 0.5)]
    hot = decks.cell_deck(corners.corner_by_name("sf_hot"), sizes, kit="fakekit", root=root)
    cold = decks.cell_deck(corners.corner_by_name("sf_cold"), sizes, kit="fakekit", root=root)
    assert hot.count("set vs = 1.62") == 1 and hot.count("set vs = 1.98") == 1
    assert cold.count("set vs = 1.62") == 1 and "set vs = 1.98" not in cold


def test_deck_uses_mismatch_section_and_one_thread(tmp_path):
    root = tmp_path / "pdk"
    library = root / "fakekit" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("")
    corner = corners.corner_by_name("sf_cold")
    deck = decks.cell_deck(corner, [(0.84, 0.15, 0.42, 0.15, 0.42, 0.5)], seed=5,
                           kit="fakekit", root=root)
    assert f".lib {library} sf_mm" in deck
    assert ".option seed=5" in deck and ".temp -40" in deck
    assert "set num_threads=1" in deck


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        corners.model_library()


def test_unset_flow_home_fails(monkeypatch):
    from flow import run
    monkeypatch.setenv("PDK_ROOT", "/nowhere")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit, match="FLOW_HOME is not set"):
        run.environment()


def test_flow_drops_a_parent_make_s_flags(monkeypatch):
    from flow import run
    monkeypatch.setenv("PDK_ROOT", "/nowhere")
    monkeypatch.setenv("FLOW_HOME", "/nowhere")
    monkeypatch.setenv("MAKEFLAGS", "-j8 -k -O")
    monkeypatch.setenv("MAKELEVEL", "1")
    env = run.environment()
    assert "MAKEFLAGS" not in env and "MAKELEVEL" not in env
