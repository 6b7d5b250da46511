"""Replica length and trip point against the bitline split at sae.

Each candidate is the macro's read path (the access bench's deck) with k of
the 16 replica cells pulling rbl and a given trip-inverter PMOS width, run at
every corner. The drawn blocks are simulated as `signoff extract` leaves
them in build/extracted, the others as schematics. The split at sae must clear the larger of the
specification's 90 mV and the sense amplifier's worst offset at every corner,
and the read's bitline swing must stay within the project's 600 mV at every
corner; among the candidates that do, the one with the largest least split is
chosen, and the shorter access breaks a tie. Where no candidate keeps the
swing within the limit, the one that comes closest is chosen and the record
says that the limit is not met.
"""
import re
from pathlib import Path

from . import parse
from .corners import CORNERS, KIT, lib_line

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ("bitcell", "precharge", "bitline_hold", "write_driver", "sense_amp", "column")
SCHEMATIC = ("row_decoder", "predecoder", "decoder_row", "control", "sense_enable", "input_latch",
             "data_buffer", "replica_cell", "output_bit", "clamps", "header")
EXTRACTED = ROOT / "build" / "extracted"
KIT_CELLS = ROOT / "build" / "sequencer" / "sky130_fd_sc_hd_cells.spice"
SPLIT_FLOOR_MV = 90.0
SWING_LIMIT_MV = 600.0
REPLICA_CELLS = 16

TRIP_P = re.compile(r"^(xtrip_p .*?)\bw=[0-9.]+ (l=[0-9.]+) ad=[0-9.]+ as=[0-9.]+ pd=[0-9.]+ ps=[0-9.]+")
REPLICA_CELL = re.compile(r"^xrc(\d+) rbl rwl (\S+) vdd vss replica_cell$")


def replica_netlist(text, count, trip_p):
    """The replica with its first count cells pulling rbl and the trip
    inverter's PMOS trip_p um wide."""
    if not 1 <= count <= REPLICA_CELLS:
        raise ValueError(f"replica length {count} out of 1..{REPLICA_CELLS}")
    lines, seen, tripped = [], 0, False
    for line in text.splitlines():
        match = REPLICA_CELL.match(line)
        if match:
            index = int(match.group(1))
            line = f"xrc{index} rbl rwl {'vdd' if index < count else 'vss'} vdd vss replica_cell"
            seen += 1
        elif TRIP_P.match(line):
            area, perimeter = round(trip_p * 0.29, 4), round(2 * trip_p + 0.58, 4)
            line = TRIP_P.sub(rf"\1w={trip_p:g} \2 ad={area:g} as={area:g} pd={perimeter:g} "
                              rf"ps={perimeter:g}", line)
            tripped = True
        lines.append(line)
    if seen != REPLICA_CELLS or not tripped:
        raise ValueError("replica netlist has no 16 replica cells or no trip inverter")
    return "\n".join(lines) + "\n"


def active_cells(text):
    return sum(1 for line in text.splitlines()
               if (match := REPLICA_CELL.match(line)) and match.group(2) == "vdd")


def trip_width(text):
    for line in text.splitlines():
        if line.startswith("xtrip_p "):
            return float(re.search(r"\bw=([0-9.]+)", line).group(1))
    raise ValueError("no trip inverter PMOS")


def read_path_deck(corner, replica_text, kit=KIT, root=None):
    """The access bench at one corner, self-contained for a plain ngspice run."""
    bench = (ROOT / "benches" / "access.sp").read_text().splitlines()
    body = [line for line in bench[1:] if not line.lower().startswith(".include")]
    lines = [f"* read path, {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
             lib_line(corner, kit, root, mismatch=False),
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             f".include {KIT_CELLS}"]
    for cell in DRAWN:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} missing: run signoff extract signoff/column.toml")
        lines.append(f".include {path}")
    lines += [f".include {ROOT / 'cells' / f'{cell}.spice'}" for cell in SCHEMATIC]
    lines += [replica_text] + body
    return "\n".join(lines) + "\n"


def read_figures(text):
    values = dict(parse.figures(text))
    for name in ("access_ns", "bitline_split_mv", "bitline_swing_mv", "bit_errors"):
        if name not in values:
            raise parse.SimulationError(f"{name} missing")
    if values["bit_errors"] != 0:
        raise parse.SimulationError(f"{values['bit_errors']:g} bit errors")
    return {name: values[name] for name in ("access_ns", "bitline_split_mv", "bitline_swing_mv")}


def choose(results, offset_worst_mv, swing_limit_mv=SWING_LIMIT_MV):
    """results: {(count, trip_p): {corner: figures}}. Among the candidates whose
    least split clears the floor and whose largest swing is within the limit,
    the one with the largest least split, and True. When the floor holds but no
    swing is within the limit, the one with the least largest swing, and False.
    (None, False) when no candidate clears the floor."""
    floor = max(SPLIT_FLOOR_MV, offset_worst_mv)
    within, over = [], []
    for candidate, by_corner in results.items():
        least = min(values["bitline_split_mv"] for values in by_corner.values())
        swing = max(values["bitline_swing_mv"] for values in by_corner.values())
        slowest = max(values["access_ns"] for values in by_corner.values())
        if least < floor:
            continue
        if swing <= swing_limit_mv:
            within.append((-least, slowest, candidate))
        else:
            over.append((swing, slowest, candidate))
    if within:
        return min(within)[2], True
    if over:
        return min(over)[2], False
    return None, False


def sweep(runner, counts, trip_widths, corners=CORNERS):
    text = (ROOT / "cells" / "replica.spice").read_text()
    jobs = {}
    for count in counts:
        for trip_p in trip_widths:
            replica = replica_netlist(text, count, trip_p)
            for corner in corners:
                label = f"replica_k{count}_p{trip_p:g}_{corner.name}"
                jobs[(count, trip_p, corner.name)] = runner.submit(label, read_path_deck(corner, replica))
    results = {}
    for (count, trip_p, corner), job in jobs.items():
        results.setdefault((count, trip_p), {})[corner] = read_figures(job.result())
    return results
