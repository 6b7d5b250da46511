from pathlib import Path

import pytest

from sizing import figures, parse

CASES = Path(__file__).parent / "cases"
GOOD = (CASES / "cell_tt_two_samples.log").read_text()


def test_real_output_parses():
    block = parse.candidates(GOOD, 1)[0]
    assert block["snm_lobe_a_mv"] == [351.717, 328.93]
    assert block["snm_lobe_b_mv"] == [343.745, 356.839]
    assert block["write_trip_mv"] == [820, 795]
    assert block["leakage_na"] == [0.0115794]
    result = figures.cell_figures(block, 2)
    assert result["read_snm_mv"] == [343.745, 328.93]
    assert result["snm_min_mv"] == 328.93


def test_truncated_output_fails():
    cut = GOOD[: GOOD.index("write_start_flipped")]
    with pytest.raises(parse.SimulationError):
        parse.candidates(cut, 1)


def test_empty_output_fails():
    with pytest.raises(parse.SimulationError):
        parse.candidates("", 1)
    with pytest.raises(parse.SimulationError):
        parse.single("")


@pytest.mark.parametrize("garbage", ["nan", "inf", "1.2.3", "--", "0x10"])
def test_garbled_value_fails(garbage):
    text = GOOD.replace("snm_lobe_a_mv = 351.717", f"snm_lobe_a_mv = {garbage}")
    with pytest.raises(parse.SimulationError):
        parse.candidates(text, 1)


def test_error_line_fails():
    text = GOOD.replace("deck_done = 1", "Error: no such vector v(xc0.q)\ndeck_done = 1")
    with pytest.raises(parse.SimulationError):
        parse.candidates(text, 1)


def test_missing_figure_fails():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("leakage_na"))
    block = parse.candidates(text, 1)[0]
    with pytest.raises(parse.SimulationError):
        figures.cell_figures(block, 2)


def test_missing_sample_fails():
    text = GOOD.replace("write_trip_mv = 795\n", "", 1)
    block = parse.candidates(text, 1)[0]
    with pytest.raises(parse.SimulationError):
        figures.cell_figures(block, 2)


def test_candidate_count_and_order():
    with pytest.raises(parse.SimulationError):
        parse.candidates(GOOD, 2)
    swapped = GOOD.replace("candidate = 0", "candidate = 1")
    with pytest.raises(parse.SimulationError):
        parse.candidates(swapped, 1)


def test_bench_output_names_once():
    assert parse.single("read_snm_mv = 120.5\nwrite_trip_mv = 600\n") == {
        "read_snm_mv": 120.5, "write_trip_mv": 600}
    with pytest.raises(parse.SimulationError):
        parse.single("read_snm_mv = 120.5\nread_snm_mv = 90\n")


def test_error_inside_one_candidate_marks_only_that_one():
    second = GOOD[GOOD.index("candidate = 0"):GOOD.index("deck_done")].replace(
        "candidate = 0", "candidate = 1")
    broken = second.replace("write_start_flipped = 0", "doAnalyses: TRAN:  Timestep too small", 1)
    text = GOOD.replace("deck_done = 1", broken + "deck_done = 1")
    blocks = parse.candidates(text, 2, isolate=True)
    assert "failed" not in blocks[0] and "failed" in blocks[1]
    with pytest.raises(parse.SimulationError):
        parse.candidates(text, 2)
    with pytest.raises(parse.SimulationError):
        parse.candidates("Error: Could not find library file\n" + GOOD, 1, isolate=True)


def test_failed_candidate_is_never_chosen():
    from sizing import optimise

    checks = {"simulation": {"violation": 10.0}}
    assert optimise.penalised(1.0, checks, 30.0) > optimise.penalised(1.0, {"a": {"violation": 5.0}}, 30.0)
