import json
from pathlib import Path

import pytest

from sizing import decks, netlist

ROOT = Path(__file__).resolve().parent.parent
CHOSEN = json.loads((ROOT / "sizing" / "chosen.json").read_text())


@pytest.mark.parametrize("cell, devices, block", [
    ("bitcell", netlist.BITCELL_DEVICES, "cell"),
    ("sense_amp", netlist.SENSE_DEVICES, "sense_amp"),
])
def test_netlist_carries_the_chosen_sizes(cell, devices, block):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = netlist.device_sizes(text)
    for device, sizes in netlist.expected_sizes(devices, CHOSEN[block]["sizes"]).items():
        assert found[device] == pytest.approx(sizes), device


def test_every_sized_device_has_a_reason():
    for cell, devices in (("bitcell", netlist.BITCELL_DEVICES), ("sense_amp", netlist.SENSE_DEVICES)):
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            if line.split() and line.split()[0] in devices:
                assert "$" in line and len(line.split("$")[1].strip()) > 10, line


def test_ports_and_devices_unchanged():
    bitcell = (ROOT / "cells" / "bitcell.spice").read_text()
    sense = (ROOT / "cells" / "sense_amp.spice").read_text()
    assert ".subckt bitcell bl blb wl vdd vss" in bitcell
    assert ".subckt sense_amp bl blb sae q vddp vdd vss" in sense
    assert set(netlist.device_sizes(bitcell)) == set(netlist.BITCELL_DEVICES)
    assert len(netlist.device_sizes(sense)) == 23


def test_deck_templates_match_netlist_topology():
    """The optimiser's own copies of both cells connect every device as the
    netlists do, so that what was sized is what is drawn."""
    for cell, template in (("bitcell", decks.bitcell_subckt()), ("sense_amp", decks.sense_amp_subckt())):
        drawn = {}
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            fields = line.split("$")[0].split()
            if fields and fields[0].startswith("x"):
                drawn[fields[0]] = fields[1:6]
        sized = {line.split()[0]: line.split()[1:6] for line in template.splitlines()
                 if line.startswith("x")}
        assert sized == drawn


def test_signoff_bench_is_generated():
    bench = (ROOT / "benches" / "snm.sp").read_text()
    assert bench == decks.snm_bench()
    assert bench.startswith("* ")
    assert ".lib" not in bench and "seed" not in bench and ".temp" not in bench
    assert "xcell bl_xcell blb_xcell wl vdd 0 bitcell" in bench


def test_chosen_record_names_its_command():
    for block in ("cell", "sense_amp"):
        assert CHOSEN[block]["command"].startswith("python3 -m sizing optimise")
        assert isinstance(CHOSEN[block]["seed"], int)
        assert CHOSEN[block]["feasible"]
