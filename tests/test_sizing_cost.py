import pytest

from sizing import area, optimise


def test_chosen_cell_is_6p00_by_3p05():
    assert area.cell_size(0.45, 0.28, 0.42, 0.42, 0.45, 0.72) == pytest.approx((6.0, 3.05))


def test_area_follows_each_size():
    base = (0.45, 0.28, 0.42, 0.42, 0.45, 0.72)
    assert area.cell_area(*base) == pytest.approx(18.3)
    # a wider pull-down reaches the substrate tap, and the pitch grows on both halves
    wider = (1.5, 0.28, 0.42, 0.42, 0.45, 0.72)
    assert area.cell_size(*wider) == pytest.approx((7.59, 3.05))
    # a longer pull-up deepens the inverter row
    longer = (0.45, 0.28, 0.42, 0.42, 0.45, 1.0)
    assert area.cell_size(*longer) == pytest.approx((6.0, 3.325))
    # a longer access device deepens its own row
    access = (0.45, 0.28, 0.42, 0.6, 0.45, 0.72)
    assert area.cell_size(*access)[1] == pytest.approx(3.23)
    sense = (2.0, 0.3, 1.0, 1.0, 0.15, 2.0, 0.42, 0.15)
    bigger = (4.0, 0.3, 1.0, 1.0, 0.15, 2.0, 0.42, 0.15)
    assert area.sense_area(*bigger) - area.sense_area(*sense) == pytest.approx(2 * 2 * 2.0 * 1.2)


def test_every_feasible_point_beats_every_infeasible_one():
    met = {"a": {"violation": 0.0}}
    missed = {"a": {"violation": 0.01}}
    ceiling = 30.0
    assert optimise.penalised(29.0, met, ceiling) == 29.0
    assert optimise.penalised(5.0, missed, ceiling) > ceiling
    worse = {"a": {"violation": 0.2}}
    assert optimise.penalised(5.0, worse, ceiling) > optimise.penalised(5.0, missed, ceiling)


def test_violation_sign():
    by_corner = {"tt": {"sa_offset_sigma_mv": 18.0, "sa_offset_worst_mv": 50.0, "sa_decision_ps": 100.0,
                        "sa_offset_abs_mean_mv": 2.0, "sense_power_uw": 50.0},
                 "ss_cold": {"sa_offset_sigma_mv": 9.0, "sa_offset_worst_mv": 70.0, "sa_decision_ps": 720.0,
                             "sa_offset_abs_mean_mv": 6.0, "sense_power_uw": 80.0}}
    checks = optimise.violations(by_corner, optimise.SENSE_LIMITS)
    assert checks["offset_mean"]["corner"] == "ss_cold"
    assert checks["offset_mean"]["violation"] == pytest.approx(1 / 5)
    # power is judged at tt alone, where the specification sets it
    assert checks["sense_power"]["corner"] == "tt"
    assert checks["sense_power"]["violation"] == pytest.approx(10 / 40)
    assert "offset_sigma" not in checks
    assert checks["offset_worst"]["corner"] == "ss_cold"
    assert checks["offset_worst"]["violation"] == pytest.approx(10 / 60)
    assert checks["decision_time"]["corner"] == "ss_cold"
    assert checks["decision_time"]["violation"] == pytest.approx(120 / 600)


def test_snap_to_grid():
    assert optimise.snap([0.4249, 0.151, 1.005]) == (0.42, 0.15, 1.0)
