import re
from pathlib import Path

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
