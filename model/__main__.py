"""The model's command bench: block benches at signoff's corner, the model's access
time and read-error probability, and its error against the extracted column."""
import os
import sys
from pathlib import Path

from sizing.parse import SimulationError

from . import equations as eq
from .bench import ROOT, Benches

DRAW_CURRENT = 20e-6
DRAW_TOP = 0.1
DRAW_BOTTOM = 0.4
ACCESS_DECK = ROOT / "benches" / "access.sp"
BITS = 16


def replica_cells(netlist):
    """k: replica cells whose storage node pulls rbl down, from the replica
    subcircuit. A schematic names its replica_cell instances; a drawn replica
    is flat, where a pulling cell is a node that an NMOS on vdd holds at vss
    and an NMOS on rwl joins to rbl."""
    count, inside = 0, False
    held, accessed = set(), set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "replica"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[-1] == "replica_cell":
            count += fields[3] == "vdd"
        elif inside and len(fields) > 5 and fields[5] == "sky130_fd_pr__nfet_01v8":
            drain, gate, source = fields[1:4]
            ends = {drain, source}
            if gate == "vdd" and "vss" in ends:
                held |= ends - {"vss"}
            if gate == "rwl" and "rbl" in ends:
                accessed |= ends - {"rbl"}
    count += len(held & accessed)
    if count == 0:
        raise SimulationError("no replica cell on rbl in the netlist")
    return count


def last_bit(path):
    """The bit whose dout settles last."""
    return max(range(BITS), key=lambda index: path[f"dout{index}_edge"])


def run(environment):
    vdd = float(environment["SIGNOFF_VDD"])
    netlist = environment["SIGNOFF_NETLIST"]
    benches = Benches(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], netlist)
    try:
        # cell current against wordline level, leakage, bitline and replica bitline
        swing = DRAW_BOTTOM - DRAW_TOP
        tenths = [f"i_cell{level}" for level in range(11)]
        array = benches.run("array", tenths + ["i_leak", "v_trip", "bl_top", "bl_bottom",
                                               "blb_top", "blb_bottom", "rbl_top", "rbl_bottom"],
                            {"draw_current": f"{DRAW_CURRENT:g}", "draw_top": DRAW_TOP,
                             "draw_bottom": DRAW_BOTTOM})
        levels = [vdd * level / 10 for level in range(11)]
        currents = [array[name] for name in tenths]
        fall = (array["bl_bottom"] - array["bl_top"] + array["blb_bottom"] - array["blb_top"]) / 2
        c_bl = eq.capacitance(DRAW_CURRENT, fall, swing)
        c_rbl = eq.capacitance(DRAW_CURRENT, array["rbl_bottom"] - array["rbl_top"], swing)
        i_cell, i_leak, v_trip = currents[-1], array["i_leak"], array["v_trip"]
        k = replica_cells(netlist)
        slew = eq.bitline_slew(i_cell, i_leak, c_bl)

        # periphery read: clock to wordline, trip to sae, sense and output, with the
        # bitlines falling at the full-wordline slew
        bits = [f"{kind}{index}_edge" for index in range(BITS) for kind in ("q", "dout")]
        path = benches.run("path", ["clk_edge", "wordline_low", "wordline_high", "replica_low",
                                    "replica_wordline", "replica_high", "trip", "sae_half"] + bits,
                           {"v_trip": f"{v_trip:.4f}", "slew": f"{slew * 1e-9:.4f}"})
        t_wordline = path["replica_wordline"] - path["clk_edge"]
        t_replica = eq.replica_delay(c_rbl, vdd, v_trip, k, path["replica_low"],
                                     path["replica_high"], levels, currents)
        t_sae = path["sae_half"] - path["trip"]
        last = last_bit(path)
        t_sense = path[f"q{last}_edge"] - path["sae_half"]
        t_output = path[f"dout{last}_edge"] - path[f"q{last}_edge"]
        if min(t_wordline, t_sae, t_sense, t_output) <= 0:
            raise SimulationError("path bench timing out of order")
        access = eq.access_time(t_wordline, t_replica, t_sae, t_sense, t_output)
        sae_time = path["replica_wordline"] + t_replica + t_sae
        split = eq.split(c_bl, i_leak, sae_time, path["wordline_low"], path["wordline_high"],
                         vdd, levels, currents)

        # mean and sigma of the offsets of 32 amplifiers, each its own mismatch draw
        offsets = benches.run("offset", ["offset_mean_mv", "offset_sigma_mv"])
        offset_mean, offset_sigma = offsets["offset_mean_mv"] / 1e3, offsets["offset_sigma_mv"] / 1e3

        # the extracted column's own read
        extracted = benches.run("access", ["access_ns", "bitline_split_mv"], deck=ACCESS_DECK)
    finally:
        benches.close()

    figures = {
        "access_error_pct": eq.error_pct(access * 1e9, extracted["access_ns"]),
        "access_model_ns": access * 1e9,
        "access_extracted_ns": extracted["access_ns"],
        "split_model_mv": split * 1e3,
        "split_extracted_mv": extracted["bitline_split_mv"],
        "wordline_ns": t_wordline * 1e9,
        "replica_ns": t_replica * 1e9,
        "replica_bench_ns": (path["trip"] - path["replica_wordline"]) * 1e9,
        "sae_ns": t_sae * 1e9,
        "sense_ns": t_sense * 1e9,
        "output_ns": t_output * 1e9,
        "cell_current_ua": i_cell * 1e6,
        "cell_leakage_na": i_leak * 1e9,
        "bitline_ff": c_bl * 1e15,
        "replica_bitline_ff": c_rbl * 1e15,
        "replica_cells": k,
        "trip_v": v_trip,
        "bitline_slew_v_per_ns": slew * 1e-9,
        "offset_mean_mv": offset_mean * 1e3,
        "offset_sigma_mv": offset_sigma * 1e3,
        "read_error_log10": eq.log10_bit_error_probability(split, offset_mean, offset_sigma),
    }
    return figures


def main():
    try:
        figures = run(os.environ)
    except (SimulationError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
