import math

import pytest

from model import equations as eq
from model.__main__ import last_bit, main, replica_cells
from model.bench import compose, measured
from model.offset_deck import DECK, deck
from sizing.parse import SimulationError

VDD = 1.8
LEVELS = [VDD * level / 10 for level in range(11)]


def flat(current):
    return [current] * 11


def test_capacitance_known_answer():
    assert eq.capacitance(20e-6, 0.3e-9, 0.3) == pytest.approx(20e-15)
    with pytest.raises(ValueError):
        eq.capacitance(20e-6, -0.3e-9, 0.3)


def test_wordline_ramp_passes_its_points_and_clamps():
    assert eq.wordline(1e-9, 1e-9, 2e-9, VDD) == pytest.approx(0.1 * VDD)
    assert eq.wordline(2e-9, 1e-9, 2e-9, VDD) == pytest.approx(0.9 * VDD)
    assert eq.wordline(1.5e-9, 1e-9, 2e-9, VDD) == pytest.approx(0.5 * VDD)
    assert eq.wordline(0, 1e-9, 2e-9, VDD) == 0
    assert eq.wordline(5e-9, 1e-9, 2e-9, VDD) == VDD
    with pytest.raises(ValueError):
        eq.wordline(1e-9, 2e-9, 1e-9, VDD)


def test_read_charge_with_a_constant_current():
    # the ramp starts 1/8 of the 10-90% time before the 10% point
    charge = eq.read_charge(3e-9, 1e-9, 1.8e-9, VDD, LEVELS, flat(50e-6))
    assert charge == pytest.approx(50e-6 * (3e-9 - 0.9e-9), rel=1e-3)


def test_read_charge_follows_the_current_table():
    # no current below half the supply: charge only after the wordline passes 0.9 V
    currents = [0.0] * 5 + [40e-6] * 6
    charge = eq.read_charge(4e-9, 1e-9, 2e-9, VDD, LEVELS, currents)
    assert charge == pytest.approx(40e-6 * (4e-9 - 1.5e-9), rel=2e-2)


def test_replica_delay_reduces_to_the_step_formula():
    c_rbl, v_trip, k, current = 15e-15, 0.9, 16, 60e-6
    step = eq.replica_delay(c_rbl, VDD, v_trip, k, 1e-9, 1e-9 + 1e-15, LEVELS, flat(current))
    assert step == pytest.approx(c_rbl * (VDD - v_trip) / (k * current), rel=1e-3)


def test_replica_delay_grows_with_a_slow_wordline():
    currents = [0.0] * 4 + [10e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6, 68e-6]
    # counted from where each ramp leaves 0 V: 1/8 of its 10-90% time before 10%,
    # and 5/8 of it before the 50% point that the delay is counted from
    fast = eq.replica_delay(15e-15, VDD, 0.95, 16, 1e-9, 1.05e-9, LEVELS, currents)
    slow = eq.replica_delay(15e-15, VDD, 0.95, 16, 1e-9, 1.3e-9, LEVELS, currents)
    assert slow + 0.625 * 0.3e-9 > fast + 0.625 * 0.05e-9 > 0
    with pytest.raises(ValueError):
        eq.replica_delay(15e-15, VDD, 1.9, 16, 1e-9, 1.3e-9, LEVELS, currents)


def test_split_known_answer_and_leakage_sign():
    # constant 60 uA for 1 ns from the ramp's start into 30 fF: 2 V, less leakage
    low, high = 1e-9, 1.8e-9
    start = low - 0.1e-9
    clean = eq.split(30e-15, 0.0, start + 1e-9, low, high, VDD, LEVELS, flat(60e-6))
    assert clean == pytest.approx(2.0, rel=1e-3)
    leaky = eq.split(30e-15, 100e-9, start + 1e-9, low, high, VDD, LEVELS, flat(60e-6))
    assert leaky == pytest.approx(2.0 - 15 * 100e-9 * 1e-9 / 30e-15, rel=1e-3)
    assert leaky < clean


def test_bitline_slew_and_access_sum():
    assert eq.bitline_slew(60e-6, 100e-9, 30e-15) == pytest.approx((60e-6 - 1.5e-6) / 30e-15)
    assert eq.access_time(0.5e-9, 0.05e-9, 0.2e-9, 0.4e-9, 0.25e-9) == pytest.approx(1.4e-9)


def test_bit_error_probability_known_answers():
    assert eq.bit_error_probability(0.01, 0.01, 0.005) == pytest.approx(0.5)
    assert eq.bit_error_probability(0.015, 0.01, 0.005) == pytest.approx(0.158655, rel=1e-4)
    # the offset's sign does not matter, only its size
    assert eq.bit_error_probability(0.015, -0.01, 0.005) == pytest.approx(0.158655, rel=1e-4)
    assert eq.bit_error_probability(0.005, 0.01, 0.005) == pytest.approx(0.841345, rel=1e-4)
    with pytest.raises(ValueError):
        eq.bit_error_probability(0.3, 0.0, 0.0)


def test_log10_probability_matches_and_stays_finite():
    value = eq.log10_bit_error_probability(0.03, 0.0, 0.01)
    assert value == pytest.approx(math.log10(eq.bit_error_probability(0.03, 0.0, 0.01)))
    assert eq.log10_bit_error_probability(0.4, 0.0, 0.01) == pytest.approx(-349.4, abs=0.5)


def test_error_pct_in_both_orders():
    assert eq.error_pct(1.1, 1.0) == pytest.approx(10)
    assert eq.error_pct(0.9, 1.0) == pytest.approx(10)
    assert eq.error_pct(1.0, 0.8) == pytest.approx(25)
    with pytest.raises(ValueError):
        eq.error_pct(1.0, 0.0)


def test_last_bit_in_both_orders():
    early = {f"dout{index}_edge": 1e-9 for index in range(16)}
    early["dout3_edge"] = 2e-9
    assert last_bit(early) == 3
    early["dout3_edge"], early["dout12_edge"] = 0.5e-9, 3e-9
    assert last_bit(early) == 12


def test_replica_cells_counts_pull_down_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    lines = [".subckt replica wl_en pre_n rtrip rwl vdd vddp vss"]
    lines += [f"xrc{index} rbl rwl vdd vdd vss replica_cell" for index in range(5)]
    lines += [f"xrh{index} rbl rwl vss vdd vss replica_cell" for index in range(11)]
    lines += [".ends replica", "xother rbl rwl vdd vdd vss replica_cell"]
    netlist.write_text("\n".join(lines) + "\n")
    assert replica_cells(netlist) == 5
    netlist.write_text(".subckt replica a b\n.ends replica\n")
    with pytest.raises(SimulationError):
        replica_cells(netlist)


def test_replica_cells_counts_a_drawn_replica(tmp_path):
    """Flat devices: three cells pull rbl, one is held high, and one pull-down
    is not on an access device."""
    netlist = tmp_path / "cells.spice"
    nfet = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.42"
    lines = [".subckt replica wl_en pre_n clamp rtrip rwl vdd vddp vss"]
    for index in range(3):
        lines += [f"X{2 * index} rbl rwl n{index} vss {nfet}", f"X{2 * index + 1} n{index} vdd vss vss {nfet}"]
    lines += [f"X10 rbl rwl high vss {nfet}", f"X11 high vss vss vss {nfet}",
              f"X12 lone vdd vss vss {nfet}", f"X13 vdd rwl vdd vss {nfet}", ".ends replica"]
    netlist.write_text("\n".join(lines) + "\n")
    assert replica_cells(netlist) == 3


def test_compose_puts_the_corner_first_and_sets_params():
    deck = "* title\n.include cells/column.spice\n.include build/x.spice\n.param a = 1 b = 2\nr1 1 0 {a}\n"
    text = compose(deck, "/h.spice", "/n.spice", {"b": "5"}).splitlines()
    assert text[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert not any("cells/column.spice" in line for line in text)
    assert any(line.endswith("/build/x.spice") and line.startswith(".include /") for line in text)
    assert ".param a = 1 b = 5" in text
    with pytest.raises(ValueError):
        compose(deck, "/h.spice", "/n.spice", {"c": "1"})


def test_measured_fails_on_missing_or_garbled_output():
    assert measured("x = 1.5\ny = 2\n", ["x"]) == {"x": 1.5}
    assert measured("x = 1.5\nx              =  1.5\n", ["x"]) == {"x": 1.5}
    with pytest.raises(SimulationError):
        measured("x = 1.5\n", ["x", "y"])
    with pytest.raises(SimulationError):
        measured("x = failed\n", ["x"])
    with pytest.raises(SimulationError):
        measured("x = 1\nx = 2\n", ["x"])
    with pytest.raises(SimulationError):
        measured("Error: measure  x  when(WHEN) : out of interval\nx = 1\n", ["x"])


def test_command_fails_without_a_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main() != 0
    assert "=" not in capsys.readouterr().out


def test_offset_deck_matches_its_generator():
    assert DECK.read_text() == deck()
