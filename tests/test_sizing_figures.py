import math

import pytest

from sizing import figures, optimise
from sizing.parse import SimulationError


def test_sigma_and_less_3sigma():
    values = [10.0, 12.0, 14.0, 16.0]
    assert figures.sigma(values) == pytest.approx(math.sqrt(20 / 3))
    assert figures.less_3sigma(values) == pytest.approx(13 - 3 * math.sqrt(20 / 3))
    with pytest.raises(ValueError):
        figures.sigma([1.0])


def test_worst_lobe_either_side():
    assert figures.worst_lobes([300, 120], [150, 400]) == [150, 120]
    assert figures.worst_lobes([150, 400], [300, 120]) == [150, 120]


def block(lobe_a, lobe_b, trips, flipped=None, held=None):
    count = len(trips)
    return {
        "snm_lobe_a_mv": lobe_a, "snm_lobe_b_mv": lobe_b,
        "read_state_ok": held or [1] * count, "hold_state_ok": [1] * count,
        "read_current_ua": [40.0] * count, "leakage_na": [0.5],
        "write_start_flipped": flipped or [0] * count, "write_trip_mv": trips,
    }


def test_worst_sample_either_order():
    first = figures.cell_figures(block([90, 300], [200, 310], [600, 400]), 2)
    second = figures.cell_figures(block([300, 90], [310, 200], [400, 600]), 2)
    for result in (first, second):
        assert result["snm_min_mv"] == 90
        assert result["write_min_mv"] == 400


def test_snm_at_two_supplies_takes_each_samples_least():
    # samples 0 and 1 at the first supply, then at the second
    low_second = block([300, 250, 120, 280], [310, 260, 130, 270], [500, 500])
    low_first = block([120, 280, 300, 250], [130, 270, 310, 260], [500, 500])
    for lobes in (low_second, low_first):
        result = figures.cell_figures(lobes, 2, supplies=2)
        assert result["read_snm_mv"] == [120, 250]
        assert result["snm_min_mv"] == 120
    with pytest.raises(SimulationError):
        figures.cell_figures(block([300, 250], [310, 260], [500, 500]), 2, supplies=2)


def test_flipped_start_or_lost_state_counts_as_upset():
    flipped = figures.cell_figures(block([200, 200], [200, 200], [500, 500], flipped=[0, 1]), 2)
    lost = figures.cell_figures(block([200, 200], [200, 200], [500, 500], held=[1, 0]), 2)
    clean = figures.cell_figures(block([200, 200], [200, 200], [500, 500]), 2)
    assert (flipped["upsets"], lost["upsets"], clean["upsets"]) == (1, 1, 0)
    by_corner = {"tt": {"snm_m3s_mv": 200.0, "write_m3s_mv": 400.0, "leakage_na": 0.1,
                        "read_current_ua": 60.0, "upsets": 1}}
    assert optimise.violations(by_corner, optimise.CELL_LIMITS)["upsets"]["violation"] == 1


def test_unwritable_sample_sinks_the_statistic():
    result = figures.cell_figures(block([200] * 3, [200] * 3, [500, 500, -9000]), 3)
    assert result["write_m3s_mv"] < -9000


def test_worst_corner_either_order():
    low_first = {"tt": {"snm_m3s_mv": 150.0}, "ss_cold": {"snm_m3s_mv": 130.0}}
    low_last = {"ss_cold": {"snm_m3s_mv": 130.0}, "tt": {"snm_m3s_mv": 150.0}}
    for by_corner in (low_first, low_last):
        assert figures.worst(by_corner, "snm_m3s_mv", "min") == ("ss_cold", 130.0)
        assert figures.worst(by_corner, "snm_m3s_mv", "max") == ("tt", 150.0)
    with pytest.raises(SimulationError):
        figures.worst(low_first, "leakage_na", "max")


def test_write_only_point_is_judged_for_write_trip():
    by_corner = {
        "tt": {"snm_m3s_mv": 200.0, "write_m3s_mv": 400.0, "leakage_na": 0.1, "read_current_ua": 60.0,
               "upsets": 0},
        "fs_cold": {"write_m3s_mv": 100.0, "upsets": 0},
    }
    checks = optimise.violations(by_corner, optimise.CELL_LIMITS)
    assert checks["write_trip"]["corner"] == "fs_cold"
    assert checks["write_trip"]["violation"] == pytest.approx(50 / 150)
    assert checks["read_snm"]["violation"] == 0


def test_sense_figures():
    result = figures.sense_figures({"sa_offset_mv": [-3.0, 3.0, -6.0, 6.0],
                                    "sa_decision_ps": [90.0, 300.0, 120.0, 80.0],
                                    "sae_energy_fj": [50.0], "input_energy_fj": [25.0],
                                    "read_energy_fj": [100.0]}, 4)
    assert result["sa_offset_sigma_mv"] == pytest.approx(math.sqrt(90 / 3))
    assert result["sa_offset_mean_mv"] == 0
    shifted = figures.sense_figures({"sa_offset_mv": [-13.0, -7.0, -16.0, -4.0],
                                     "sa_decision_ps": [90.0] * 4, "sae_energy_fj": [50.0], "input_energy_fj": [25.0],
                                    "read_energy_fj": [100.0]}, 4)
    assert shifted["sa_offset_worst_mv"] == pytest.approx(10 + 3 * math.sqrt(90 / 3))
    assert shifted["sa_offset_abs_mean_mv"] == 10
    # 16 amplifiers, 50 fJ each, 25 million reads a second
    assert result["sae_power_uw"] == pytest.approx(20.0)
    # with 100 fJ of reset a read, and 25 fJ an input, 25 million writes a second
    assert result["sense_power_uw"] == pytest.approx(20.0 + 40.0 + 10.0)
    with pytest.raises(SimulationError):
        figures.sense_figures({"sa_offset_mv": [1.0, 2.0], "sa_decision_ps": [90.0, 90.0]}, 2)
    assert result["sa_decision_ps"] == 300
