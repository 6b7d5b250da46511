"""Measurements of the column bench, run on a stub column with known answers."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 1.8
T_SAE = 0.3
# sae passes half the supply t_sae after the wordline's edge starts, plus 50 ps
SAE1_NS = 8.0 + 0.05 + T_SAE
SAE2_NS = 11.0 + 0.05 + T_SAE


def stub_column(offset_mv, split1_mv, split0_mv, sae_seen=True):
    """bl and blb fall at 1 V/ns through the sae edge, by the given splits at
    its midpoint; q is high while sae is high and bl - blb exceeds the offset."""
    def dip(centre, split_mv):
        depth = 2 * split_mv * 1e-3
        return [(centre - 0.3, VDD), (centre + 0.3, VDD - depth), (centre + 1.0, VDD - depth),
                (centre + 1.5, VDD)]
    bl = [(0.0, VDD)] + dip(SAE2_NS, split0_mv)
    blb = [(0.0, VDD)] + dip(SAE1_NS, split1_mv)
    points = lambda wave: " ".join(f"{t:g}n {v:g}" for t, v in wave)
    gate = "v(sae) > 0.9" if sae_seen else "0"
    return "\n".join([
        ".subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 "
        "pre_n hold_n we_en d sae q vdd vddp vss",
        f"vbl blsrc 0 pwl({points(bl)})",
        "rbl blsrc bl 10k",
        "cbl bl 0 0.1f",
        f"vblb blbsrc 0 pwl({points(blb)})",
        "rblb blbsrc blb 10k",
        "cblb blb 0 0.1f",
        f"bq q 0 v = ({gate}) && (v(bl) - v(blb) > {offset_mv * 1e-3:g}) ? {VDD} : 0",
        ".ends column",
    ])


def run(tmp_path, column):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bench = (ROOT / "benches" / "column.sp").read_text().splitlines()
    body = [line for line in bench[1:] if not line.startswith(".include")]
    deck = ["* column bench on a stub column", f".param vdd={VDD} t_sae={T_SAE}", column] + body
    (tmp_path / "column.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "column.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+)\s+=\s+(\S+)\s*$", output, re.MULTILINE)}
    return output, figures


def test_offset_outside_the_ladder_leaves_no_margin(tmp_path):
    output, figures = run(tmp_path, stub_column(70.0, 300.0, 300.0))
    assert "offset_mv" not in figures and "margin_mv" not in figures, output


@pytest.mark.parametrize("offset_mv, margin_mv", [(20.0, 220.0), (-20.0, 180.0)])
def test_margin_is_the_least_split_less_the_offset(tmp_path, offset_mv, margin_mv):
    output, figures = run(tmp_path, stub_column(offset_mv, 300.0, 200.0))
    assert figures["bit_errors"] == 0, output
    assert figures["split_mv"] == pytest.approx(200.0, abs=3.0), output
    # the ladder steps 16 mV, so the offset is known to half a step
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=8.5), output
    assert figures["margin_mv"] == pytest.approx(margin_mv, abs=11.5), output


def test_split_is_the_least_of_both_values(tmp_path):
    output, figures = run(tmp_path, stub_column(0.0, 150.0, 400.0))
    assert figures["split_mv"] == pytest.approx(150.0, abs=3.0), output


def test_a_misread_counts(tmp_path):
    # an offset larger than the read 1 split reads it as 0
    output, figures = run(tmp_path, stub_column(30.0, 15.0, 300.0))
    assert figures["bit_errors"] == 1, output
    assert figures["margin_mv"] < 0, output


def test_figures_fail_when_sae_never_rises(tmp_path):
    bench = (ROOT / "benches" / "column.sp").read_text()
    column = stub_column(0.0, 300.0, 200.0)
    text = bench.replace("vsae sae_read 0 pwl(", "vsae sae_read 0 0\n* pwl(").replace("\n+ {t_sae2 - 0.025n}", "\n* {t_sae2 - 0.025n}")
    assert text != bench
    (tmp_path / "column.sp").write_text("")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = [line for line in text.splitlines()[1:] if not line.startswith(".include")]
    deck = ["* column bench, sae held low", f".param vdd={VDD} t_sae={T_SAE}", column] + lines
    (tmp_path / "column.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "column.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    assert "Error" in output
    assert not re.search(r"^split_mv\s+=", output, re.MULTILINE), output
    assert not re.search(r"^margin_mv\s+=", output, re.MULTILINE), output
