"""The results tables typed out from signoff reports and crossing runs."""
import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402


def report(folder, name, items, notes=None):
    path = folder / name
    path.mkdir(parents=True)
    spec = {"status": "pass", "items": [{"name": n, "status": s, "text": x} for n, s, x in items],
            "notes": notes or []}
    (path / "report.json").write_text(json.dumps({"checks": {"spec": spec}}))


def three_reports(folder):
    report(folder, "linestore", [
        ("read_access", "pass", "2.365 ns (at most 5) at ss_cold; 5 values from 1.4 to 2.365"),
        ("power", "pass", "292.19 uW (at most 400) at tt"),
        ("corners", "pass", "tt, ss_cold"),
        ("model_agreement", "fail", "there is no [[bench]] named model yet [open: not written]")], [
        "stretch row read_access_stretch, met on the schematic: 2.36502 ns (at most 3.5) at ss_cold; 5 values",
        "stretch row column_area, measured: 471.24 um2 (no limit) at the bounding box of column",
        "power: the specification sets power at typical"])
    report(folder, "bitcell", [("read_snm", "pass", "193.271 mV (at least 100) at ff_hot vdd=1.62 sample 18")])
    report(folder, "column", [("column_area", "pass", "471.24 um2 (reported)")])


THREE = ["linestore", "bitcell", "column"]


def test_rows_take_value_limit_and_corner(tmp_path):
    three_reports(tmp_path)
    found = results.rows(tmp_path, THREE)
    assert ("linestore", "read_access", "pass", 2.365, "ns", "at most 5", "ss_cold") in found
    assert ("bitcell", "read_snm", "pass", 193.271, "mV", "at least 100", "ff_hot") in found
    assert not any(row[1] == "corners" for row in found)
    assert ("linestore", "read_access_stretch", "stretch, met", 2.36502, "ns", "at most 3.5",
            "ss_cold") in found
    assert ("linestore", "column_area", "stretch, measured", 471.24, "um2", "no limit", "") in found
    assert ("linestore", "model_agreement", "not built yet (pending)", None, "", "", "") in found
    table = results.markdown(found)
    assert "| power | linestore | at most 400 | 292.19 uW | tt |" in table


def test_rows_judged_on_a_schematic_and_pending_rows(tmp_path):
    report(tmp_path, "linestore", [("power_budget", "fail", "310 uW (at most 250) at tt")])
    spec = tmp_path / "linestore" / "report.json"
    data = json.loads(spec.read_text())
    data["checks"]["spec"]["items"][0]["pending"] = "best 310 uW"
    spec.write_text(json.dumps(data))
    report(tmp_path, "bitcell", [])
    report(tmp_path, "column", [
        ("column_read", "fail", "sense_enable has no layout yet; met on the schematic"),
        ("column_read/schematic", "pass", "0 bits (at most 0) at tt sample 1; 200 values from 0 to 0")])
    spec = tmp_path / "column" / "report.json"
    data = json.loads(spec.read_text())
    data["checks"]["spec"]["items"][0]["pending"] = "sense enable not drawn"
    spec.write_text(json.dumps(data))
    found = results.rows(tmp_path, THREE)
    assert ("linestore", "power_budget", "open (pending)", 310.0, "uW", "at most 250", "tt") in found
    assert ("column", "column_read", "pass on the schematic, open (pending)", 0.0, "bits", "at most 0",
            "tt") in found
    assert [row[1] for row in found].count("column_read") == 1


def test_missing_report_fails(tmp_path):
    report(tmp_path, "linestore", [])
    with pytest.raises(SystemExit):
        results.rows(tmp_path, THREE)
    three_reports(tmp_path / "all")
    with pytest.raises(SystemExit):
        results.rows(tmp_path / "all")


def test_crossing_without_its_mismatch_line_fails(tmp_path):
    (tmp_path / "snm_tt_-40_1.62.txt").write_text("row read_snm, met: 1 mV (at least 100)\n")
    with pytest.raises(SystemExit):
        results.crossings(tmp_path)


def test_crossings_table(tmp_path):
    (tmp_path / "snm_sf_125_1.98.txt").write_text(
        "snm sf_cold temp=125.0 vdd=1.98 mismatch: read_snm_mv=157.28..223.71(sigma 13.8), "
        "write_trip_mv=911.98..1025(sigma 21.6)\n")
    for stem in ("access_ss_125_1.62", "macro_ff_-40_1.98", "wakeup_ff_-40_1.98"):
        (tmp_path / f"{stem}.txt").write_text(
            "row wake_up, met on the schematic: 80.8187 ns (at most 120) at ff_hot temp=-40.0\n")
    text = results.crossings(tmp_path)
    assert "     - 157.3\n     - 912.0" in text
    assert "     - 80.8187 ns\n     - at most 120" in text


def model_run(folder, name, error, sigma=12.0):
    path = folder / name
    path.mkdir(parents=True)
    figures = {"access_model_ns": 1.5, "access_extracted_ns": 1.6, "access_error_pct": error,
               "split_model_mv": 360.0, "split_extracted_mv": 350.0, "offset_sigma_mv": sigma,
               "read_error_log10": -150.0}
    (path / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def test_model_table_has_a_row_for_each_corner_and_sample(tmp_path):
    for corner in results.MODEL_CORNERS:
        model_run(tmp_path, f"{corner}_sample_1", 3.0, sigma=11.0)
        model_run(tmp_path, f"{corner}_sample_2", 6.0, sigma=13.0)
    model_run(tmp_path, "zz_sample_1", 99.0)
    table = results.model(tmp_path)
    assert "   * - fs_hot, 2\n     - 1.5\n     - 1.6\n     - 6\n     - 360\n     - 350\n     - 13\n     - -150" in table
    assert "   * - tt, 1\n     - 1.5\n     - 1.6\n     - 3\n" in table
    assert table.count("   * - ") == 1 + 2 * len(results.MODEL_CORNERS)
    assert "99" not in table


def test_model_table_fails_on_a_missing_figure_or_sample(tmp_path):
    for corner in results.MODEL_CORNERS:
        model_run(tmp_path, f"{corner}_sample_1", 3.0)
    with pytest.raises(SystemExit):
        results.model(tmp_path)
    for corner in results.MODEL_CORNERS:
        model_run(tmp_path, f"{corner}_sample_2", 3.0)
    (tmp_path / "fs_hot_sample_2" / "command.log").write_text("access_model_ns = 1.5\n")
    with pytest.raises(SystemExit):
        results.model(tmp_path)
