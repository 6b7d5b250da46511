import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZE = re.compile(r"\bw=([\d.]+) l=([\d.]+)")


def sizes(path, pattern):
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(pattern, fields[0]):
            found[fields[0]] = tuple(float(value) for value in SIZE.search(line).groups())
    return found


def test_replica_cells_follow_the_bitcell():
    cell = sizes("cells/bitcell.spice", r"x(pg|pd|pu)_q")
    replica = sizes("cells/replica_cell.spice", r"x(pg|pgb|pd|pu)")
    assert len(replica) == 4
    for name, size in replica.items():
        assert size == cell[f"{name.rstrip('b')}_q"], name
    instances = [line for line in (ROOT / "cells" / "replica.spice").read_text().splitlines()
                 if line.endswith(" replica_cell")]
    assert len(instances) == 16


def test_no_multiplier_on_our_own_subcircuits():
    own = {path.stem for path in (ROOT / "cells").glob("*.spice")}
    for path in (ROOT / "cells").glob("*.spice"):
        for line in path.read_text().splitlines():
            fields = line.split("$")[0].split()
            if fields and fields[0].lower().startswith("x") and set(fields) & own:
                assert not any(field.lower().startswith("m=") for field in fields), line


def test_every_device_has_junctions_and_a_reason():
    for path in (ROOT / "cells").glob("*.spice"):
        for line in path.read_text().splitlines():
            if "sky130_fd_pr__" in line:
                for key in ("ad=", "as=", "pd=", "ps="):
                    assert key in line, line
                assert "$" in line, line


def instances(cell, leaf):
    found = []
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].startswith("x") and fields[-1] == leaf:
            found.append(fields[1:-1])
    return found


def devices(cell):
    found = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        if "sky130_fd_pr__" not in line:
            continue
        body, reason = line.split("$", 1)
        fields = body.split()
        values = dict(field.split("=") for field in fields if "=" in field)
        found[fields[0]] = {"nets": fields[1:5], "reason": reason.strip(),
                            **{key: float(value) for key, value in values.items()}}
    return found


def test_control_instances_one_latch_per_input():
    inputs = ["ce", "we"] + [f"a{i}" for i in range(4)] + [f"din{i}" for i in range(16)]
    latches = instances("control", "input_latch")
    assert len(latches) == 22
    assert latches == [[name, "ck", "ck_n", f"{name}_sn", "vddp", "vdd", "vss"] for name in inputs]
    buffers = instances("control", "data_buffer")
    assert buffers == [[f"din{i}_sn", f"d{i}", "vddp", "vdd", "vss"] for i in range(16)]


def test_decoder_instances_one_row_per_word():
    rows = instances("row_decoder", "decoder_row")
    assert rows == [[f"ph{word // 4}_n", f"pl{word % 4}_n", "cut", "vwl", "clamp", f"wl{word}",
                     "vddp", "vdd", "vss"] for word in range(16)]


def test_output_instances_one_slice_per_bit():
    bits = instances("linestore", "output_bit")
    assert bits == [[f"q{bit}", "ld", "ld_n", "periph_rst", "iso", f"dout{bit}", "vddp", "vdd", "vss"]
                    for bit in range(16)]


def test_leaf_sizes_match_their_reasons():
    for cell in ("input_latch", "data_buffer", "decoder_row", "output_bit"):
        found = devices(cell)
        assert found, cell
        for name, device in found.items():
            w = device["w"]
            assert device["ad"] == device["as"] == pytest.approx(0.29 * w), name
            assert device["pd"] == device["ps"] == pytest.approx(2 * w + 0.58), name
            if "minimum" in device["reason"]:
                assert (w, device["l"]) == (0.42, 0.15), name
            if re.search(r"^long\b|\bso long$", device["reason"]):
                assert device["l"] == 0.5, name
            if "twice the NMOS" in device["reason"]:
                partner = found[name[:-1] + "n"]
                assert partner["nets"][:2] == device["nets"][:2] and w == 2 * partner["w"], name


def test_hold_delay_and_dout_pull_up():
    latch = devices("input_latch")
    for name in ("xd1_n", "xd1_p", "xd2_n", "xd2_p"):
        assert (latch[name]["w"], latch[name]["l"]) == (0.42, 0.5), name
    bit = devices("output_bit")
    assert bit["xpu"]["w"] == bit["xiso"]["w"] / 2


def test_replica_row_is_a_decoder_row():
    rows = [line.split() for line in (ROOT / "cells" / "replica.spice").read_text().splitlines()
            if line.split()[-1:] == ["decoder_row"]]
    # never cut, and on vddp directly rather than the rows' shared header
    assert rows == [["xrow", "vss", "rp_n", "vss", "vddp", "clamp", "rwl", "vddp", "vdd", "vss",
                     "decoder_row"]]
