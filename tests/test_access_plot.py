import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("access_plot", ROOT / "doc" / "access_plot.py")
access_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(access_plot)


def run_folder(tmp_path, name, text):
    folder = tmp_path / name
    folder.mkdir()
    if text is not None:
        (folder / "command.log").write_text(text)
    return folder


def test_point_reads_supply_temperature_and_both_access_times(tmp_path):
    folder = run_folder(tmp_path, "tt_temp_-40_vdd_1.62_sample_2",
                        "access_error_pct = 4.5\naccess_model_ns = 2.1\naccess_extracted_ns = 2.2\n")
    assert access_plot.point(folder) == (1.62, -40.0, 2, 2.1, 2.2)


def test_point_fails_on_a_missing_or_garbled_log(tmp_path):
    with pytest.raises(access_plot.PlotError):
        access_plot.point(run_folder(tmp_path, "tt_temp_27_vdd_1.8_sample_1", None))
    with pytest.raises(access_plot.PlotError):
        access_plot.point(run_folder(tmp_path, "tt_temp_125_vdd_1.8_sample_1",
                                     "access_model_ns = nan?\naccess_extracted_ns = 2\n"))
    with pytest.raises(access_plot.PlotError):
        access_plot.point(run_folder(tmp_path, "tt_temp_125_vdd_1.98_sample_1",
                                     "access_model_ns = 1.2\n"))
    with pytest.raises(access_plot.PlotError):
        access_plot.point(run_folder(tmp_path, "tt_sample_1", "access_model_ns = 1.2\n"))


def test_points_needs_the_whole_grid(tmp_path):
    model = tmp_path / "spec" / "model"
    model.mkdir(parents=True)
    run_folder(model, "tt_temp_27_vdd_1.8_sample_1", "access_model_ns = 1.5\naccess_extracted_ns = 1.6\n")
    with pytest.raises(access_plot.PlotError):
        access_plot.points(tmp_path)
