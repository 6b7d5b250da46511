import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

VDD = 1.8


def step_inverters(trip_b, trip_a):
    """Ideal inverters: curve b switches at v(q) = trip_b, curve a at v(qb) = trip_a."""
    curve_a = ([VDD, VDD, 0.0, 0.0], [0.0, trip_a, trip_a, VDD])
    curve_b = ([0.0, trip_b, trip_b, VDD], [VDD, VDD, 0.0, 0.0])
    return curve_a, curve_b


def test_symmetric_step_inverters_give_half_the_supply():
    side, corner = plots.static_noise_margin(*step_inverters(VDD / 2, VDD / 2))
    assert side == pytest.approx(VDD / 2)
    assert corner is not None


def test_skewed_step_inverters_give_the_smaller_lobe():
    # the upper left lobe is 0.6 V wide and 0.9 V tall, the lower right 1.2 V by 0.9 V
    lobe_above, lobe_below = plots.largest_squares(*step_inverters(0.6, 0.9))
    sides = sorted([lobe_above[0], lobe_below[0]])
    assert sides == pytest.approx([0.6, 0.9])

    side, corner = plots.static_noise_margin(*step_inverters(0.6, 0.9))
    assert side == pytest.approx(0.6)
    x, y = corner
    assert 0 <= x and x + side <= 0.6 + 1e-12
    assert 0.9 - 1e-12 <= y and y + side <= VDD + 1e-12


def test_square_fits_between_smooth_curves():
    sweep = np.linspace(0, VDD, 901)
    output = VDD / (1 + np.exp((sweep - VDD / 2) / 0.05))
    curve_a, curve_b = (output, sweep), (sweep, output)
    side, (x, y) = plots.static_noise_margin(curve_a, curve_b)
    assert 0.5 < side < VDD / 2
    # every corner of the square lies in the lobe
    for corner_x, corner_y in [(x, y), (x + side, y), (x, y + side), (x + side, y + side)]:
        below_b = corner_y <= np.interp(corner_x, sweep, output) + 1e-3
        left_of_a = corner_x <= np.interp(corner_y, sweep, output) + 1e-3
        above_b = corner_y >= np.interp(corner_x, sweep, output) - 1e-3
        right_of_a = corner_x >= np.interp(corner_y, sweep, output) - 1e-3
        assert (below_b and right_of_a) or (above_b and left_of_a)


def test_garbled_curves_raise():
    with pytest.raises(ValueError):
        plots.static_noise_margin(([0, 1, np.nan], [1, 0, 0]), ([0, 1, 2], [2, 1, 0]))
    with pytest.raises(ValueError):
        plots.static_noise_margin(([0, 1], [1, 0, 0]), ([0, 1, 2], [2, 1, 0]))


def test_wrdata_is_read(tmp_path):
    data = tmp_path / "two.dat"
    rows = [f" {t:e} {t:e} {t:e} {2 * t:e}" for t in np.linspace(0, 1e-9, 20)]
    data.write_text("\n".join(rows) + "\n")
    scale, (first, second) = plots.read_wrdata(data, 2)
    assert scale[-1] == pytest.approx(1e-9)
    assert second == pytest.approx(2 * first)


@pytest.mark.parametrize("text", [
    "",
    "0 1 0 2\n1e-9 1 1e-9\n" * 10,
    "0 1 0 2\n1e-9 x 1e-9 3\n" * 10,
    "0 1 0 nan\n" * 20,
    "0 1 5e-9 2\n" * 20,
])
def test_garbled_wrdata_raises(tmp_path, text):
    data = tmp_path / "bad.dat"
    data.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(data, 2)


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(tmp_path / "absent.dat", 2)


def test_bench_deck_needs_its_anchors(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.control\nsave clk\ntran 1n 10n\n.endc\n.end\n")
    text = plots.bench_deck(deck, ["xdut.sae"], ["v(clk)", "v(xdut.sae)"], "wave.dat")
    assert text.split("\n")[3] == "save xdut.sae"
    assert text.split("\n")[5] == "wrdata wave.dat v(clk) v(xdut.sae)"

    deck.write_text("* bench\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(plots.PlotError):
        plots.bench_deck(deck, ["xdut.sae"], ["v(clk)"], "wave.dat")


def test_first_crossing_interpolates():
    time = np.linspace(0, 10e-9, 11)
    clock = np.where((time > 2.5e-9) & (time < 6.5e-9), 1.8, 0.0)
    assert plots.first_crossing(time, clock, 0.9, True) == pytest.approx(2.5e-9)
    assert plots.first_crossing(time, clock, 0.9, False) == pytest.approx(6.5e-9)
    with pytest.raises(plots.PlotError):
        plots.first_crossing(time, clock, 0.9, True, after=7e-9)
