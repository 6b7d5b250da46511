#!/usr/bin/env python3
"""Access time against supply and temperature at tt: the model beside the extracted column."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "doc" / "img" / "access_supply_temperature.png"
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 125)
FOLDER = re.compile(r"^tt_(?:(?:temp_(?P<temp>-?[0-9.]+)|vdd_(?P<vdd>[0-9.]+))_?)+_sample_(?P<sample>[0-9]+)$")
SAMPLES = 2
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    pass


def point(folder):
    """(vdd, temp, sample, model ns, extracted ns) from one run folder of the model bench."""
    match = FOLDER.match(folder.name)
    if match is None or match["temp"] is None or match["vdd"] is None:
        raise PlotError(f"{folder}: not a tt run at a supply and a temperature")
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    figures = {}
    for line in log.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise PlotError(f"{log}: {line.strip()!r} has no number") from None
    try:
        return (float(match["vdd"]), float(match["temp"]), int(match["sample"]),
                figures["access_model_ns"], figures["access_extracted_ns"])
    except KeyError as missing:
        raise PlotError(f"{log}: no {missing.args[0]}") from None


def points(output):
    found = sorted(point(folder) for folder in (output / "spec" / "model").iterdir() if folder.is_dir())
    grid = {(vdd, temp, sample) for vdd, temp, sample, _, _ in found}
    wanted = {(vdd, temp, sample) for vdd in SUPPLIES for temp in TEMPERATURES
              for sample in range(1, SAMPLES + 1)}
    if grid != wanted or len(found) != len(wanted):
        raise PlotError(f"runs cover {sorted(grid)}, not the {len(wanted)} asked for")
    return found


def simulate(output, jobs):
    command = ["signoff", "sim", "signoff/linestore.toml", "model", "--corner", "tt",
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES),
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in TEMPERATURES),
               "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(output.relative_to(ROOT))]
    log = output.parent / f"{output.name}.log"
    with open(log, "w") as stream:
        if subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode:
            raise PlotError(f"{' '.join(command)} failed, see {log}")


def draw(found, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for temp, colour in zip(TEMPERATURES, ("tab:blue", "tab:green", "tab:red")):
        first = [entry for entry in found if entry[1] == temp and entry[2] == 1]
        every = [entry for entry in found if entry[1] == temp]
        axes.plot([entry[0] for entry in first], [entry[3] for entry in first], "-", color=colour,
                  label=f"model, {temp:g} C")
        axes.plot([entry[0] for entry in every], [entry[4] for entry in every], "o", color=colour,
                  fillstyle="none", label=f"extracted column, {temp:g} C")
    axes.set_xlabel("vdd, V")
    axes.set_ylabel("clk to last dout bit, ns")
    axes.set_ylim(1.0, 2.2)
    axes.set_title("Read access at tt against supply and temperature (limit 5.0 ns)", fontsize=10)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8, ncol=2)
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE, dpi=100)
    plt.close(figure)
    print(f"wrote {IMAGE.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "plots" / "access_model",
                        help="signoff's output folder for the runs, inside the project")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--no-run", action="store_true", help="draw from the runs already in the folder")
    arguments = parser.parse_args()
    output = arguments.folder.resolve()
    if not output.is_relative_to(ROOT):
        sys.exit(f"access plot: {output} is outside {ROOT}")
    output.parent.mkdir(parents=True, exist_ok=True)
    try:
        if not arguments.no_run:
            simulate(output, arguments.jobs)
        found = points(output)
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip() or "unknown commit"
        for vdd, temp, sample, model, extracted in found:
            print(f"{vdd:g} V {temp:g} C sample {sample}: model {model:.3f} ns, "
                  f"extracted {extracted:.3f} ns, {abs(model - extracted) / extracted * 100:.1f}%")
        draw(found, f"signoff sim model tt, {SAMPLES} mismatch samples a point "
                    f"(model line: sample 1), {commit}")
    except PlotError as error:
        sys.exit(f"access plot: {error}")


if __name__ == "__main__":
    main()
