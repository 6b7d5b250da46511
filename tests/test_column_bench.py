"""Measurements of the column bench, run on a stub column with known answers."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 1.8
# sae follows wl_en in the stubs below, so it passes half the supply as wl_en does
SAE1_NS = 10.05
SAE2_NS = 20.05

# The read path and the loads as stubs: the replica trips while its precharge
# is off and wl_en is high, sense enable passes the trip on reads, and the
# kit's devices and the cells load nothing.
READ_PATH = """
.subckt predecoder al0 al1 al2 al3 wl_en cut pl0_n pl1_n pl2_n pl3_n ph0_n ph1_n ph2_n ph3_n vwl vddp vdd vss
.ends predecoder
.subckt decoder_row ph_n pl_n cut vwl clamp wl vddp vdd vss
rwl wl vss 1k
.ends decoder_row
.subckt replica wl_en pre_n clamp rtrip rwl vdd vddp vss
brtrip rtrip 0 v = (v(wl_en) > 0.9) && (v(pre_n) > 0.9) ? 1.8 : 0
.ends replica
.subckt sense_enable rtrip we_sn sae_a sae cut vddp vdd vss
bsae sae 0 v = (v(rtrip) > 0.9) && (v(we_sn) > 0.9) ? 1.8 : 0
bcut cut 0 v = v(sae)
.ends sense_enable
.subckt bitcell bl blb wl vdd vss
.ends bitcell
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 m=1
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 m=1
.ends sky130_fd_pr__pfet_01v8
"""


def stub_column(offset_mv, split1_mv, split0_mv):
    """bl and blb fall at 1 V/ns through the sae edge, by the given splits at
    its midpoint, and stay there while q is read; q is high while sae is high
    and bl - blb exceeds the offset."""
    def dip(centre, split_mv):
        depth = 2 * split_mv * 1e-3
        return [(centre - 0.3, VDD), (centre + 0.3, VDD - depth), (centre + 2.3, VDD - depth),
                (centre + 2.6, VDD)]
    bl = [(0.0, VDD)] + dip(SAE2_NS, split0_mv)
    blb = [(0.0, VDD)] + dip(SAE1_NS, split1_mv)
    points = lambda wave: " ".join(f"{t:g}n {v:g}" for t, v in wave)
    return "\n".join([
        ".subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 "
        "pre_n hold_n we_en d sae q vdd vddp vss",
        f"vbl blsrc 0 pwl({points(bl)})",
        "rbl blsrc bl 10k",
        "cbl bl 0 0.1f",
        f"vblb blbsrc 0 pwl({points(blb)})",
        "rblb blbsrc blb 10k",
        "cblb blb 0 0.1f",
        f"bq q 0 v = (v(sae) > 0.9) && (v(bl) - v(blb) > {offset_mv * 1e-3:g}) ? {VDD} : 0",
        ".ends column",
    ])


def run(tmp_path, column):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bench = (ROOT / "benches" / "column.sp").read_text().splitlines()
    body = [line for line in bench[1:] if not line.startswith(".include")]
    deck = ["* column bench on a stub column", f".param vdd={VDD}", READ_PATH, column] + body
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
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bench = (ROOT / "benches" / "column.sp").read_text().splitlines()
    body = [line for line in bench[1:] if not line.startswith(".include")]
    stuck = READ_PATH.replace("bsae sae 0 v = (v(rtrip) > 0.9) && (v(we_sn) > 0.9) ? 1.8 : 0",
                              "bsae sae 0 v = 0")
    assert stuck != READ_PATH
    deck = ["* column bench, sae held low", f".param vdd={VDD}", stuck,
            stub_column(0.0, 300.0, 200.0)] + body
    (tmp_path / "column.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "column.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    assert "Error" in output
    assert not re.search(r"^split_mv\s+=", output, re.MULTILINE), output
    assert not re.search(r"^margin_mv\s+=", output, re.MULTILINE), output
