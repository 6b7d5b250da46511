from pathlib import Path

import pytest

from sizing import parse, replica

ROOT = Path(__file__).resolve().parent.parent
REPLICA = (ROOT / "cells" / "replica.spice").read_text()


def test_replica_length_and_trip_width():
    text = replica.replica_netlist(REPLICA, 5, 2.52)
    assert replica.active_cells(text) == 5
    assert replica.trip_width(text) == 2.52
    assert "w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62" in text
    # the other 11 cells still load rwl, holding a 1
    assert text.count("replica_cell") == 16
    for bad in (0, 17):
        with pytest.raises(ValueError):
            replica.replica_netlist(REPLICA, bad, 1.26)


def test_netlist_without_replica_cells_fails():
    with pytest.raises(ValueError):
        replica.replica_netlist("xtrip_p rtrip rbl vddp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 "
                                "ad=0.29 as=0.29 pd=2.58 ps=2.58\n", 4, 1.26)


def corners(splits, swing=300.0, access=2.0):
    return {name: {"bitline_split_mv": split, "bitline_swing_mv": swing, "access_ns": access}
            for name, split in zip(("tt", "ss_cold", "fs_hot"), splits)}


@pytest.mark.parametrize("order", [1, -1])
def test_choice_is_the_largest_split_within_the_swing_limit(order):
    results = {
        (16, 5.04): corners((200, 150, 95), swing=450),   # 95 mV is under the 100 mV offset
        (16, 2.52): corners((300, 250, 180), swing=550),
        (16, 1.26): corners((500, 450, 300), swing=700),  # past the 600 mV swing limit
    }
    items = list(results.items())[::order]
    assert replica.choose(dict(items), offset_worst_mv=100.0) == ((16, 2.52), True)
    assert replica.choose(dict(items), offset_worst_mv=40.0) == ((16, 2.52), True)
    assert replica.choose(dict(items), offset_worst_mv=40.0, swing_limit_mv=800.0) == ((16, 1.26), True)
    assert replica.choose(dict(items), offset_worst_mv=40.0, swing_limit_mv=500.0) == ((16, 5.04), True)


@pytest.mark.parametrize("order", [1, -1])
def test_closest_to_the_swing_limit_when_none_is_within(order):
    results = {
        (16, 10.08): corners((120, 150, 95), swing=640),  # under the floor
        (16, 5.04): corners((300, 250, 180), swing=660),
        (16, 2.52): corners((500, 450, 300), swing=700),
    }
    items = list(results.items())[::order]
    assert replica.choose(dict(items), offset_worst_mv=100.0) == ((16, 5.04), False)


def test_swing_limit_holds_at_every_corner():
    one_corner_over = corners((300, 300, 300), swing=500)
    one_corner_over["ss_cold"]["bitline_swing_mv"] = 650
    results = {(16, 2.52): one_corner_over, (16, 5.04): corners((200, 200, 200), swing=500)}
    assert replica.choose(results, 30.0) == ((16, 5.04), True)


def test_choice_breaks_a_split_tie_on_access():
    results = {(8, 1.26): corners((300, 300, 300), access=2.5),
               (8, 2.52): corners((300, 300, 300), access=2.1)}
    assert replica.choose(results, 30.0) == ((8, 2.52), True)


def test_no_candidate_clears_the_floor():
    assert replica.choose({(16, 1.26): corners((80, 200, 200))}, 30.0) == (None, False)


def test_read_figures_fail_on_missing_or_wrong_output():
    good = "access_ns = 2.1\nbitline_split_mv = 300\nbitline_swing_mv = 500\nbit_errors = 0\n"
    assert replica.read_figures(good)["bitline_split_mv"] == 300
    with pytest.raises(parse.SimulationError):
        replica.read_figures(good.replace("bitline_split_mv = 300\n", ""))
    with pytest.raises(parse.SimulationError):
        replica.read_figures(good.replace("bit_errors = 0", "bit_errors = 2"))
    with pytest.raises(parse.SimulationError):
        replica.read_figures(good + "Error: measure split7 out of interval\n")
