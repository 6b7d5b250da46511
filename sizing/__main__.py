import argparse
import json
import shlex
import sys
from pathlib import Path

from . import decks, figures, netlist, parse
from .corners import ALL_POINTS, KIT
from .runner import Runner

ROOT = Path(__file__).resolve().parent.parent
RUN_FOLDER = ROOT / "build" / "run_sizing"
CHOSEN = ROOT / "sizing" / "chosen.json"


def command_optimise(options):
    from . import area
    from .optimise import run_blocks

    settings = {
        "seed": options.seed,
        "mismatch_seed": options.mismatch_seed,
        "cell_popsize": options.cell_popsize,
        "cell_maxiter": options.cell_maxiter,
        "sense_popsize": options.sense_popsize,
        "sense_maxiter": options.sense_maxiter,
    }
    names = tuple(options.blocks.split(","))
    runner = Runner(RUN_FOLDER / options.folder, options.processes)
    try:
        result, run = run_blocks(runner, settings, names)
    finally:
        runner.close()
    command = "python3 -m sizing " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    out = Path(options.out)
    record = json.loads(out.read_text()) if out.exists() and len(names) < 2 else {}
    for name in names:
        record[name] = {"command": command, "seed": options.seed, "settings": settings,
                        "kit": KIT, "run": run, **result[name]}
    if "cell" in record and "sense_amp" in record:
        record["array_area_um2"] = round(area.array_area(
            record["cell"]["area_um2"], record["sense_amp"]["area_um2"]), 2)
    out.write_text(json.dumps(record, indent=2) + "\n")
    print(json.dumps(run))


def command_polish(options):
    """The optimiser's choice and a few neighbours of it, evaluated as the
    optimiser does; the least-cost feasible one replaces the record."""
    from .optimise import SenseBlock, summary

    chosen = json.loads(Path(options.chosen).read_text())
    record = chosen["sense_amp"]
    base = dict(record["sizes"])
    candidates = [base]
    for text in options.candidate:
        sizes = dict(base)
        for item in text.split(","):
            name, value = item.split("=")
            if name not in sizes:
                sys.exit(f"unknown size {name}")
            sizes[name] = float(value)
        candidates.append(sizes)
    runner = Runner(RUN_FOLDER / options.folder, options.processes)
    try:
        block = SenseBlock(runner, record["settings"]["mismatch_seed"] + 1)
        tuples = [tuple(sizes[v] for v in block.variables) for sizes in candidates]
        entries = block.evaluate(tuples)
    finally:
        runner.close()
    for sizes, entry in zip(tuples, entries):
        short = {name: round(check["violation"], 4) for name, check in entry["checks"].items()
                 if check["violation"]}
        print(f"{sizes}: cost {entry['cost']:.2f}, missed {short or 'nothing'}")
    feasible = [index for index, entry in enumerate(entries)
                if all(check["violation"] == 0 for check in entry["checks"].values())]
    if not feasible:
        sys.exit("no candidate meets every bound; the record is left as it is")
    best = min(feasible, key=lambda index: entries[index]["cost"])
    command = "python3 -m sizing " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    result = summary(block, tuples[best], entries[best])
    result.pop("best_cost_by_generation")
    chosen["sense_amp"] = {**record, **result, "polish": {
        "command": command, "optimised": {"sizes": record["sizes"], "feasible": record["feasible"]},
        "run": {"cpu_seconds": round(runner.cpu_seconds, 1), "ngspice_runs": runner.runs}}}
    Path(options.chosen).write_text(json.dumps(chosen, indent=2) + "\n")
    print(f"chosen: {tuples[best]}")


def command_replica(options):
    from . import replica

    chosen = json.loads(Path(options.chosen).read_text())
    offset = max(values["sa_offset_worst_mv"] for values in chosen["sense_amp"]["corners"].values())
    counts = [int(value) for value in options.counts.split(",")]
    widths = [float(value) for value in options.trip_widths.split(",")]
    runner = Runner(RUN_FOLDER / options.folder, options.processes)
    try:
        results = replica.sweep(runner, counts, widths)
    finally:
        runner.close()
    pick, within = replica.choose(results, offset)
    command = "python3 -m sizing " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    table = [{"count": count, "trip_p": trip_p, "corners": by_corner}
             for (count, trip_p), by_corner in sorted(results.items())]
    chosen["replica"] = {
        "command": command, "kit": KIT, "split_floor_mv": max(replica.SPLIT_FLOOR_MV, offset),
        "swing_limit_mv": replica.SWING_LIMIT_MV,
        "count": pick[0] if pick else None, "trip_p": pick[1] if pick else None,
        "feasible": within, "candidates": table,
        "run": {"cpu_seconds": round(runner.cpu_seconds, 1), "ngspice_runs": runner.runs},
    }
    Path(options.chosen).write_text(json.dumps(chosen, indent=2) + "\n")
    for entry in table:
        least = min(v["bitline_split_mv"] for v in entry["corners"].values())
        swing = max(v["bitline_swing_mv"] for v in entry["corners"].values())
        slowest = max(v["access_ns"] for v in entry["corners"].values())
        print(f"k {entry['count']:2d} trip_p {entry['trip_p']:4g}: least split {least:6.1f} mV, "
              f"largest swing {swing:6.1f} mV, slowest access {slowest:5.3f} ns")
    print(f"chosen: {pick}" + ("" if within else ", swing limit not met"))


def command_apply(options):
    from . import replica

    chosen = json.loads(Path(options.chosen).read_text())
    pairs = (
        (ROOT / "cells" / "bitcell.spice", netlist.BITCELL_DEVICES, chosen["cell"]["sizes"]),
        (ROOT / "cells" / "sense_amp.spice", netlist.SENSE_DEVICES, chosen["sense_amp"]["sizes"]),
    )
    for path, devices, sizes in pairs:
        path.write_text(netlist.resize(path.read_text(), devices, sizes))
        print(f"wrote {path.relative_to(ROOT)}")
    if chosen.get("replica", {}).get("count") is not None:
        path = ROOT / "cells" / "replica.spice"
        path.write_text(replica.replica_netlist(path.read_text(), chosen["replica"]["count"],
                                                chosen["replica"]["trip_p"]))
        print(f"wrote {path.relative_to(ROOT)}")


def command_bench(options):
    Path(options.out).write_text(decks.snm_bench())
    print(f"wrote {options.out}")


def command_rowcheck(options):
    chosen = json.loads(Path(options.chosen).read_text())
    sizes = tuple(chosen["cell"]["sizes"][v] for v in decks.CELL_VARS)
    runner = Runner(RUN_FOLDER / options.folder, options.processes)
    jobs = {}
    for corner in ALL_POINTS:
        deck = decks.cell_deck(corner, [sizes], options.mismatch_seed, options.samples)
        jobs[corner.name] = (corner, runner.submit(f"row_{corner.name}", deck))
    table = {}
    for name, (corner, job) in jobs.items():
        block = parse.candidates(job.result(), 1)[0]
        values = figures.cell_figures(block, options.samples, corner.write_only,
                                       len(corner.snm_supplies))
        table[name] = {k: v for k, v in values.items() if not isinstance(v, list)}
    runner.close()
    record = {"samples": options.samples, "mismatch_seed": options.mismatch_seed,
              "sizes": dict(zip(decks.CELL_VARS, sizes)), "corners": table,
              "cpu_seconds": round(runner.cpu_seconds, 1)}
    out = RUN_FOLDER / f"{options.folder}.json"
    out.write_text(json.dumps(record, indent=2) + "\n")
    print(f"{'corner':8} {'snm_min':>8} {'snm_m3s':>8} {'wt_min':>8} {'wt_m3s':>8} {'iread':>8} {'leak':>8}")
    for name, values in table.items():
        print(f"{name:8} {values.get('snm_min_mv', float('nan')):8.1f} "
              f"{values.get('snm_m3s_mv', float('nan')):8.1f} {values['write_min_mv']:8.1f} "
              f"{values['write_m3s_mv']:8.1f} {values.get('read_current_ua', float('nan')):8.2f} "
              f"{values.get('leakage_na', float('nan')):8.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    commands = parser.add_subparsers(dest="command", required=True)

    optimise = commands.add_parser("optimise", help="differential evolution over both blocks")
    optimise.add_argument("--seed", type=int, default=1)
    optimise.add_argument("--mismatch-seed", type=int, default=11)
    optimise.add_argument("--cell-popsize", type=int, default=4)
    optimise.add_argument("--cell-maxiter", type=int, default=10)
    optimise.add_argument("--sense-popsize", type=int, default=2)
    optimise.add_argument("--sense-maxiter", type=int, default=4)
    optimise.add_argument("--processes", type=int, default=4)
    optimise.add_argument("--blocks", default="cell,sense_amp",
                          help="comma-separated: cell, sense_amp; one block keeps the other's record")
    optimise.add_argument("--folder", default="optimise")
    optimise.add_argument("--out", default=str(CHOSEN))
    optimise.set_defaults(run=command_optimise)

    apply = commands.add_parser("apply", help="write the chosen sizes into the cell netlists")
    apply.add_argument("--chosen", default=str(CHOSEN))
    apply.set_defaults(run=command_apply)

    polish = commands.add_parser("polish", help="the sense amplifier's choice and given neighbours")
    polish.add_argument("--candidate", action="append", default=[],
                        help="sizes that differ from the choice, as name=value,name=value")
    polish.add_argument("--processes", type=int, default=4)
    polish.add_argument("--folder", default="polish")
    polish.add_argument("--chosen", default=str(CHOSEN))
    polish.set_defaults(run=command_polish)

    sweep = commands.add_parser("replica", help="replica length and trip point against the split")
    sweep.add_argument("--counts", default="4,8,16")
    sweep.add_argument("--trip-widths", default="1.26,2.52")
    sweep.add_argument("--processes", type=int, default=4)
    sweep.add_argument("--folder", default="replica")
    sweep.add_argument("--chosen", default=str(CHOSEN))
    sweep.set_defaults(run=command_replica)

    bench = commands.add_parser("bench", help="write the signoff SNM bench")
    bench.add_argument("--out", default=str(ROOT / "benches" / "snm.sp"))
    bench.set_defaults(run=command_bench)

    rowcheck = commands.add_parser("rowcheck", help="read SNM and write trip over many samples")
    rowcheck.add_argument("--chosen", default=str(CHOSEN))
    rowcheck.add_argument("--samples", type=int, default=40)
    rowcheck.add_argument("--mismatch-seed", type=int, default=101)
    rowcheck.add_argument("--processes", type=int, default=4)
    rowcheck.add_argument("--folder", default="rowcheck")
    rowcheck.set_defaults(run=command_rowcheck)

    options = parser.parse_args(argv)
    options.run(options)


if __name__ == "__main__":
    main()
