"""The drawn core against the top level: every net between a core tile and the rest of the macro is a core port."""
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TILES = {"row_decoder", "replica", "column", "output_bit"}


def subcircuit(text, name):
    """Ports and instances (nets, cell) of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, instances, inside = None, [], False
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports, inside = fields[2:], True
        elif inside and fields[0].lower() == ".ends":
            return ports, instances
        elif inside and fields[0].lower().startswith("x"):
            nets = [field for field in fields[1:-1] if "=" not in field]
            instances.append((nets, fields[-1]))
    raise ValueError(f"no complete subcircuit {name}")


def crossing_nets(text, name, tiles):
    """Nets that join a tile to another block or to a pin of the subcircuit."""
    ports, instances = subcircuit(text, name)
    inside = {net for nets, cell in instances if cell in tiles for net in nets}
    outside = set(ports) | {net for nets, cell in instances if cell not in tiles for net in nets}
    return inside & outside


def drawn_pins(path, cell):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path} has no cell {cell}")
    return {shape.text_string for index in layout.layer_indexes()
            for shape in top.shapes(index).each() if shape.is_text()}


def top_level():
    return (ROOT / "cells" / "linestore.spice").read_text()


def test_core_holds_the_tiles():
    _, instances = subcircuit((ROOT / "cells" / "core.spice").read_text(), "core")
    assert {cell for _, cell in instances} == TILES


def test_crossing_nets_known_answer():
    nets = crossing_nets(top_level(), "linestore", TILES)
    assert {"wl_en", "sae", "rtrip", "rwl", "pre_n", "clamp", "dout0", "dout15", "vddp", "vss"} <= nets
    assert not {"wl0", "q0", "bl", "pclk", "hdr_small_n"} & nets


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError):
        subcircuit(".subckt linestore a b\nx1 a b column\n", "linestore")
    with pytest.raises(ValueError):
        subcircuit(top_level(), "absent")


def test_every_crossing_net_is_a_core_port():
    ports, _ = subcircuit((ROOT / "cells" / "core.spice").read_text(), "core")
    missing = crossing_nets(top_level(), "linestore", TILES) - set(ports)
    assert not missing, f"nets of the top level with no core port: {sorted(missing)}"


def test_every_crossing_net_is_a_drawn_pin():
    gds = ROOT / "build" / "layout" / "core.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run make layout")
    missing = crossing_nets(top_level(), "linestore", TILES) - drawn_pins(gds, "core")
    assert not missing, f"nets of the top level with no pin on the drawn core: {sorted(missing)}"
