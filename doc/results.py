"""Results table from the reports of a signoff run.

Reads report.json of each configuration under a signoff folder (default
build/signoff) and prints the rows of the specification and the project with
their worst figure, corner and view, as a Markdown table for the README and as
rows of the datasheet's list-table (--rst). With --crossings it prints the
datasheet's table of the crossing runs from the outputs that ``make crossings``
leaves in build/crossings. The README's and the datasheet's tables are typed
out by this script from the runs they name.

    python3 doc/results.py [--folder build/signoff] [--rst]
    python3 doc/results.py --crossings build/crossings
"""
import argparse
import json
import pathlib
import re
import sys

CONFIGS = ["linestore", "bitcell", "column", "decoder", "replica", "output_bit", "core"]

# The view each row is simulated on. Every drawn tile is simulated as its
# extraction; control, sense enable, the clamps, header and sequencer are
# schematics until they are drawn.
MACRO = "extracted core tiles, control and power-down blocks schematic"
READ_PATH = "extracted decoder, replica, critical column and output bits, 15 columns as loads, control schematic"
VIEWS = {
    "store_return_typical": MACRO,
    "store_return": MACRO,
    "read_access": READ_PATH,
    "read_access_stretch": READ_PATH,
    "sensing_signal": READ_PATH,
    "read_swing": READ_PATH,
    "write_readback": READ_PATH,
    "write_flip_margin": READ_PATH,
    "read_snm": "extracted cell",
    "read_snm_sf_hot": "extracted cell",
    "read_snm_sf_hot_1v98": "extracted cell",
    "write_margin": "extracted cell",
    "write_margin_fs_cold": "extracted cell",
    "retention_current": MACRO,
    "retention_current_stretch": MACRO,
    "retention_readback": MACRO,
    "wake_up": MACRO,
    "wake_inrush": MACRO,
    "power": MACRO,
    "power_budget": MACRO,
    "column_area": "layout",
    "column_read": "extracted column, predecoder, decoder rows and replica, sense enable schematic",
    "column_margin": "extracted column, predecoder, decoder rows and replica, sense enable schematic",
    "decoder_wordline": "extracted row decoder, extracted cells as loads",
    "decoder_wrong_row": "extracted row decoder, extracted cells as loads",
    "replica_trip": "extracted replica",
    "output_dout": "extracted output bit",
    "core_trip": "extracted core",
    "core_area": "layout",
    "model_agreement": "model against the extracted critical column",
    "sense_offset_sigma": "extracted sense amplifier",
    "sense_offset_mean": "extracted sense amplifier",
    "sequencer_bench": "RTL and synthesised netlist, Icarus",
    "sequencer_reset": "synthesised netlist, Icarus",
    "sequencer_setup_slack": "routed netlist, OpenSTA",
    "sequencer_hold_slack": "routed netlist, OpenSTA",
    "sequencer_route": "routed layout, OpenROAD",
}

STRETCH = re.compile(r"^stretch row (\w+), ([a-z]+)[^:]*: (-?[0-9.]+(?:e-?[0-9]+)?) (\S+) "
                     r"\(([^)]*)\)(?: at (?!the )(\w+))?")
VALUE = re.compile(r"^(-?[0-9.]+(?:e-?[0-9]+)?) (\S+) \(([^)]*)\)(?: at (\w+))?")


def rows(folder, configs=CONFIGS):
    """(config, name, status, value, unit, limit, corner) for every spec item."""
    found = []
    for config in configs:
        path = pathlib.Path(folder, config, "report.json")
        if not path.exists():
            raise SystemExit(f"results: no report at {path}")
        report = json.loads(path.read_text())
        spec = report["checks"].get("spec")
        if spec is None:
            raise SystemExit(f"results: {path} has no spec check")
        items = spec["items"]
        # A row whose blocks are not all drawn is judged as NAME/schematic,
        # and NAME itself carries no figure; the two are shown as one row.
        on_schematic = {item["name"].split("/")[0] for item in items
                        if item["name"].endswith("/schematic")}
        for item in items:
            name = item["name"]
            if name == "corners" or name in on_schematic:
                continue
            pending = item.get("pending") or "[open:" in item["text"]
            status = "open (pending)" if pending else item["status"]
            if name.endswith("/schematic"):
                name = name.split("/")[0]
                parent = next(other for other in items if other["name"] == name)
                open_ = parent.get("pending") or "[open:" in parent["text"]
                status = f"{item['status']} on the schematic" + (", open (pending)" if open_ else "")
            match = VALUE.match(item["text"])
            if match is None:
                found.append((config, name, "not built yet (pending)"
                              if status.startswith("open") else status, None, "", "", ""))
                continue
            value, unit, limit, corner = match.groups()
            found.append((config, name, status, float(value), unit, limit, corner or ""))
        # stretch rows are reported as notes of the spec check
        for note in spec.get("notes", []):
            match = STRETCH.match(note)
            if match is None:
                continue
            name, status, value, unit, limit, corner = match.groups()
            found.append((config, name, f"stretch, {status}", float(value), unit, limit,
                          corner or ""))
    return found


def markdown(found):
    lines = ["| Row | Configuration | Limit | Worst | Corner | View | Status |",
             "|---|---|---|---|---|---|---|"]
    for config, name, status, value, unit, limit, corner in found:
        shown = f"{value:g} {unit}" if value is not None else ""
        lines.append(f"| {name} | {config} | {limit} | {shown} | {corner} | "
                     f"{VIEWS.get(name, '')} | {status} |")
    return "\n".join(lines)


def rst(found):
    lines = []
    for config, name, status, value, unit, limit, corner in found:
        shown = f"{value:g} {unit}" if value is not None else status
        lines += [f"   * - {name}", f"     - {limit}", f"     - {shown}",
                  f"     - {corner}", f"     - {VIEWS.get(name, '')}"]
    return "\n".join(lines)


SNM_LINE = re.compile(r"mismatch: read_snm_mv=([-0-9.]+)\.\.[-0-9.]+\(.*write_trip_mv=([-0-9.]+)\.\.")
ROW_LINE = re.compile(r"^row (\w+), [^:]*: (\S+) (\S+) \(([^)]*)\)")


def crossings(folder):
    """RST list-tables of the crossing runs: the cell at every section, both
    temperatures and both supplies, then the block benches."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Process", "     - Temperature, C", "     - Supply, V",
             "     - Read SNM, least of 40, mV", "     - Write trip, least of 40, mV"]
    files = sorted(pathlib.Path(folder).glob("snm_*.txt"))
    if not files:
        raise SystemExit(f"results: no crossing runs in {folder}")
    for path in files:
        _, section, temp, vdd = path.stem.split("_")
        match = SNM_LINE.search(path.read_text())
        if match is None:
            raise SystemExit(f"results: no mismatch line in {path}")
        snm, trip = match.groups()
        lines += [f"   * - {section}", f"     - {temp}", f"     - {vdd}",
                  f"     - {float(snm):.1f}", f"     - {float(trip):.1f}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Bench and crossing", "     - Row", "     - Figure", "     - Limit"]
    for stem, label in (("access_ss_125_1.62", "access, ss, 1.62 V, 125 C"),
                        ("macro_ff_-40_1.98", "macro, ff, 1.98 V, -40 C"),
                        ("wakeup_ff_-40_1.98", "wakeup, ff, 1.98 V, -40 C")):
        path = pathlib.Path(folder, stem + ".txt")
        if not path.exists():
            raise SystemExit(f"results: no crossing run {path}")
        found = [ROW_LINE.match(line) for line in path.read_text().splitlines()]
        found = [match for match in found if match]
        if not found:
            raise SystemExit(f"results: no row in {path}")
        for match in found:
            name, value, unit, limit = match.groups()
            lines += [f"   * - {label}", f"     - {name}", f"     - {float(value):g} {unit}",
                      f"     - {limit}"]
    return "\n".join(lines)


MODEL_CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
MODEL_FIGURES = ["access_model_ns", "access_extracted_ns", "access_error_pct", "split_model_mv",
                 "split_extracted_mv", "offset_sigma_mv", "read_error_log10"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def model_figures(log):
    values = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            values[match[1]] = float(match[2])
    missing = [name for name in MODEL_FIGURES if name not in values]
    if missing:
        raise SystemExit(f"results: {log} has no {', '.join(missing)}")
    return values


def model(folder):
    """RST list-table of the model bench, a row for each corner and sample."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner, sample", "     - Model, ns", "     - Extracted column, ns", "     - Error, %",
             "     - Split, model, mV", "     - Split, extracted, mV", "     - Offset sigma, mV",
             "     - log10 of bit-error probability"]
    for corner in MODEL_CORNERS:
        logs = sorted(pathlib.Path(folder).glob(f"{corner}_sample_*/command.log"))
        if len(logs) < 2:
            raise SystemExit(f"results: fewer than two samples of the model at {corner} in {folder}")
        for log in logs:
            values = model_figures(log)
            sample = log.parent.name.rsplit("_", 1)[1]
            lines += [f"   * - {corner}, {sample}"] + [
                f"     - {values[name]:.3g}" if name != "read_error_log10" else f"     - {values[name]:.0f}"
                for name in MODEL_FIGURES]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/signoff")
    parser.add_argument("--rst", action="store_true")
    parser.add_argument("--crossings", metavar="FOLDER")
    parser.add_argument("--model", metavar="FOLDER", help="the model bench's run folders")
    args = parser.parse_args(argv)
    if args.model:
        print(model(args.model))
        return
    if args.crossings:
        print(crossings(args.crossings))
        return
    found = rows(args.folder)
    print(rst(found) if args.rst else markdown(found))


if __name__ == "__main__":
    sys.exit(main())
