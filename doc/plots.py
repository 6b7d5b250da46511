#!/usr/bin/env python3
"""Datasheet plots of achroma-linestore, drawn from fresh simulations."""

import argparse
import datetime
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
IMAGES = ROOT / "doc" / "img"
MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# corner: (model section, temperature in C)
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ff_hot": ("ff", 125),
    "sf_cold": ("sf", -40),
    "fs_hot": ("fs", 125),
}
BUTTERFLY_VDD = 1.62
BUTTERFLY_STEP = 0.002

# clk rises at 10 ns + 20 ns * edge; the access bench reads word 1 at edge 5
READ_EDGE = 5
READ_WINDOW_NS = (10 + 20 * READ_EDGE - 1, 10 + 20 * READ_EDGE + 5)
HALF_SUPPLY = 0.9

# (vector, legend, panel)
READ_SIGNALS = [
    ("v(clk)", "clk", 0),
    ("v(xdut.wl1)", "wl1", 0),
    ("v(xdut.xreplica.rbl)", "replica bitline", 1),
    ("v(xdut.sae)", "sae", 1),
    ("v(xdut.xcol15.bl)", "bl, column 15", 2),
    ("v(xdut.xcol15.blb)", "blb, column 15", 2),
    ("v(dout15)", "dout15", 3),
]
WAKE_SIGNALS = [
    ("v(clk)", "clk", 0),
    ("v(sleep)", "sleep", 0),
    ("v(xdut.hdr_small_n)", "hdr_small_n", 1),
    ("v(xdut.hdr_large_n)", "hdr_large_n", 1),
    ("v(xdut.vddp)", "vddp", 2),
    ("v(ready)", "ready", 3),
    ("v(dout0)", "dout0", 3),
]
SAVED_BY_BENCHES = ("clk", "sleep", "dout0", "dout15")
BENCHES = {
    "readwave": ("benches/access.sp", READ_SIGNALS),
    "wakewave": ("benches/wakeup.sp", WAKE_SIGNALS),
}


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlotError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    return Path(root) / MODEL_LIBRARY


class PlotError(Exception):
    pass


# data files

def read_wrdata(path, count, min_rows=10):
    """Return (scale, values[count, rows]) from a wrdata file of count vectors.

    Without wr_singlescale every vector comes with its own copy of the scale,
    so the file has 2 * count columns and the scale columns must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: data file missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise PlotError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < min_rows:
        raise PlotError(f"{path}: {len(rows)} rows, expected at least {min_rows}")

    table = np.array(rows).T
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: values that are not finite")
    scale = table[0]
    if not np.allclose(table[0::2], scale, rtol=0, atol=1e-15 + 1e-9 * np.max(np.abs(scale))):
        raise PlotError(f"{path}: scale columns disagree")
    if np.any(np.diff(scale) < 0):
        raise PlotError(f"{path}: scale is not monotonic")
    return scale, table[1::2]


# butterfly reduction

def largest_squares(curve_a, curve_b):
    """Largest squares in the two lobes between two butterfly curves.

    Each curve is (x, y) with x = v(q) and y = v(qb). Curve a is the half-cell
    driven from qb and curve b the one driven from q, so x - y runs down curve a
    and up curve b. Along every line x - y = d, half the gap in x + y between
    the curves is the side of the square whose diagonal lies on that line.
    Returns ((side, corner), (side, corner)) for the lobe where curve a lies
    above curve b and for the other one, corner being the square's lower left
    corner (None for a lobe that does not exist).
    """
    xa, ya = (np.asarray(values, dtype=float) for values in curve_a)
    xb, yb = (np.asarray(values, dtype=float) for values in curve_b)
    for name, x, y in (("a", xa, ya), ("b", xb, yb)):
        if x.ndim != 1 or x.shape != y.shape or x.size < 2:
            raise ValueError(f"curve {name}: x and y must be equal 1-D arrays of two or more points")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError(f"curve {name}: values that are not finite")

    diagonal_a, sum_a = xa - ya, xa + ya
    diagonal_b, sum_b = xb - yb, xb + yb
    order_a = np.argsort(diagonal_a)
    order_b = np.argsort(diagonal_b)
    if np.any(np.diff(diagonal_a[order_a]) <= 0) or np.any(np.diff(diagonal_b[order_b]) <= 0):
        raise ValueError("x - y repeats along a curve, so it is not a butterfly half")

    low = max(diagonal_a.min(), diagonal_b.min())
    high = min(diagonal_a.max(), diagonal_b.max())
    if high <= low:
        raise ValueError("the curves do not overlap")
    grid = np.union1d(diagonal_a, diagonal_b)
    grid = grid[(grid >= low) & (grid <= high)]
    on_a = np.interp(grid, diagonal_a[order_a], sum_a[order_a])
    on_b = np.interp(grid, diagonal_b[order_b], sum_b[order_b])

    lobes = []
    for gap, lower in ((on_a - on_b, on_b), (on_b - on_a, on_a)):
        index = int(np.argmax(gap))
        side = gap[index] / 2
        if side <= 0:
            lobes.append((0.0, None))
            continue
        corner = ((grid[index] + lower[index]) / 2, (lower[index] - grid[index]) / 2)
        lobes.append((float(side), corner))
    return tuple(lobes)


def static_noise_margin(curve_a, curve_b):
    """Smaller lobe's square: (side, corner)."""
    return min(largest_squares(curve_a, curve_b), key=lambda lobe: lobe[0])


# simulation

def run(command, log, cwd=ROOT):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")


def butterfly_deck(corner, data):
    section, temp = CORNERS[corner]
    vdd = BUTTERFLY_VDD
    return f"""* read butterfly of the bitcell at {corner}, {vdd} V
.lib {model_library()} {section}
.include {ROOT / 'cells' / 'bitcell.spice'}
.temp {temp}

vsup vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* half-cell a: qb driven, q read
xa bl blb wl vdd 0 bitcell
vin xa.qb 0 0

* half-cell b: q driven from the same sweep, qb read
xb bl blb wl vdd 0 bitcell
vtie xb.q xa.qb 0

.control
set num_threads=1
dc vin 0 {vdd} {BUTTERFLY_STEP}
wrdata {data} v(xa.q) v(xb.qb)
.endc
.end
"""


def simulate_butterflies(folder):
    curves = {}
    for corner in CORNERS:
        deck = folder / f"butterfly_{corner}.sp"
        data = folder / f"butterfly_{corner}.dat"
        data.unlink(missing_ok=True)
        deck.write_text(butterfly_deck(corner, data.name))
        print(f"butterfly {corner}", flush=True)
        run(["ngspice", "-b", deck.name], folder / f"butterfly_{corner}.log", cwd=folder)

        sweep, (q, qb) = read_wrdata(data, 2, min_rows=int(BUTTERFLY_VDD / BUTTERFLY_STEP))
        if abs(sweep[0]) > 1e-9 or abs(sweep[-1] - BUTTERFLY_VDD) > 1e-6:
            raise PlotError(f"{data}: sweep runs {sweep[0]} to {sweep[-1]} V")
        curves[corner] = ((q, sweep), (sweep, qb))
    return curves


def bench_deck(source, saves, vectors, data):
    """Committed deck with one more save line and a wrdata line after its tran."""
    lines = source.read_text().split("\n")
    save_lines = [index for index, line in enumerate(lines) if line.startswith("save ")]
    tran_lines = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(save_lines) != 1 or len(tran_lines) != 1 or tran_lines[0] < save_lines[0]:
        raise PlotError(f"{source}: expected one save line followed by one tran line")
    lines.insert(tran_lines[0] + 1, f"wrdata {data} " + " ".join(vectors))
    lines.insert(save_lines[0] + 1, "save " + " ".join(saves))
    return "\n".join(lines)


def signoff_config(folder):
    """The project's configuration, drawn blocks included, with the plot benches."""
    text = f"""include = "signoff/linestore.toml"
name = "runplots"
"""
    for bench in BENCHES:
        deck = (folder / f"{bench}.sp").relative_to(ROOT)
        text += f"""[[bench]]
name = "{bench}"
deck = "{deck}"
"""
    return text


def prepare_benches(folder):
    for bench, (source, signals) in BENCHES.items():
        vectors = [vector for vector, _, _ in signals]
        saves = [vector[2:-1] for vector in vectors if vector[2:-1] not in SAVED_BY_BENCHES]
        (folder / f"{bench}.sp").write_text(bench_deck(ROOT / source, saves, vectors, f"{bench}.dat"))
    config = folder / "plots.toml"
    config.write_text(signoff_config(folder))
    return config


def simulate_waves(folder, config, bench):
    """Run a bench at tt through signoff and return (time, values)."""
    data = f"{bench}.dat"
    output = ROOT / "build" / "signoff" / f"runplots.sim.{bench}" / "spec" / bench / "tt" / data
    output.unlink(missing_ok=True)
    copy = folder / data
    copy.unlink(missing_ok=True)

    print(f"{bench} at tt", flush=True)
    run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", "tt"], folder / f"{bench}.log")
    if not output.is_file():
        raise PlotError(f"{output}: data file missing after the run")
    shutil.copyfile(output, copy)
    return read_wrdata(copy, len(BENCHES[bench][1]), min_rows=100)


def first_crossing(time, trace, level, rising, after=0.0):
    """Time at which trace first crosses level in the given direction after a time."""
    above = trace > level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise PlotError(f"no {'rising' if rising else 'falling'} crossing of {level:.2f} V after {after * 1e9:.1f} ns")
    index = edges[0]
    fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# figures

def run_label(folder):
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown commit"
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"run {folder.relative_to(ROOT)}, {commit}, {stamp}"


def new_figure(plt, label):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="0.4")
    return figure, axes


def save(figure, name):
    IMAGES.mkdir(parents=True, exist_ok=True)
    path = IMAGES / name
    figure.savefig(path, dpi=100)
    print(f"wrote {path.relative_to(ROOT)}")


def draw_butterfly(plt, curves, label):
    figure, axes = new_figure(plt, label)
    margins = {corner: static_noise_margin(*pair) for corner, pair in curves.items()}
    worst = min(margins, key=lambda corner: margins[corner][0])

    for corner, (curve_a, curve_b) in curves.items():
        (line,) = axes.plot(*curve_a, linewidth=1.2,
                            label=f"{corner}, {1000 * margins[corner][0]:.0f} mV")
        axes.plot(*curve_b, linewidth=1.2, color=line.get_color())

    side, corner = margins[worst]
    if corner is not None:
        axes.add_patch(plt.Rectangle(corner, side, side, fill=False, edgecolor="black",
                                     linestyle="--", linewidth=1.2,
                                     label=f"largest square at {worst}"))
    axes.set_xlim(0, BUTTERFLY_VDD)
    axes.set_ylim(0, BUTTERFLY_VDD)
    axes.set_aspect("equal")
    axes.set_xlabel("v(q) (V)")
    axes.set_ylabel("v(qb) (V)")
    axes.set_title(f"Read butterfly of the bitcell at five corners, wl, bl and blb at {BUTTERFLY_VDD} V", fontsize=10)
    axes.legend(title="corner, read SNM", fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "butterfly.png")
    plt.close(figure)
    return margins


def draw_waves(plt, time, values, signals, window_ns, title, name, label, events=()):
    time_ns = time * 1e9
    inside = (time_ns >= window_ns[0]) & (time_ns <= window_ns[1])
    if np.count_nonzero(inside) < 10:
        raise PlotError(f"{name}: fewer than 10 points between {window_ns[0]} and {window_ns[1]} ns")

    panels = max(panel for _, _, panel in signals) + 1
    figure, axes = plt.subplots(panels, 1, sharex=True, figsize=(8, 5), dpi=100)
    figure.text(0.99, 0.005, label, ha="right", va="bottom", fontsize=7, color="0.4")
    for trace, (_, legend, panel) in zip(values, signals):
        axes[panel].plot(time_ns[inside], trace[inside], linewidth=1.2, label=legend)
    for panel in axes:
        for at_ns, _ in events:
            panel.axvline(at_ns, color="0.5", linestyle=":", linewidth=1)
        panel.set_ylim(-0.3, 2.1)
        panel.set_yticks([0, 0.9, 1.8])
        panel.grid(alpha=0.3)
        panel.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    for at_ns, text in events:
        axes[0].annotate(text, (at_ns, 1.0), xycoords=("data", "axes fraction"),
                         xytext=(3, 3), textcoords="offset points", fontsize=7, color="0.3")
    figure.supylabel("voltage (V)", fontsize=10)
    axes[-1].set_xlim(*window_ns)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(title, fontsize=10, pad=14)
    figure.tight_layout(rect=(0, 0.02, 1, 1), h_pad=0.3)
    save(figure, name)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", required=True, type=Path,
                        help="run folder for decks, logs and data, inside the project")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    if not folder.is_relative_to(ROOT):
        sys.exit(f"plots: {folder} is outside {ROOT}, and signoff reads the decks by their path in the project")
    folder.mkdir(parents=True, exist_ok=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        label = run_label(folder)

        # every run must succeed before the first figure is drawn
        curves = simulate_butterflies(folder)
        config = prepare_benches(folder)
        read_time, read_values = simulate_waves(folder, config, "readwave")
        wake_time, wake_values = simulate_waves(folder, config, "wakewave")

        margins = draw_butterfly(plt, curves, label + ", plain ngspice")
        for corner, (side, _) in margins.items():
            print(f"read SNM {corner} = {1000 * side:.1f} mV")

        clock_ns = 1e9 * first_crossing(read_time, read_values[0], HALF_SUPPLY, True, after=READ_WINDOW_NS[0] * 1e-9)
        draw_waves(plt, read_time, read_values, READ_SIGNALS, READ_WINDOW_NS,
                   f"Read of word 1 at clk edge {READ_EDGE}, tt, 1.8 V, 27 C",
                   "read_cycle.png", label + ", signoff sim readwave tt",
                   events=[(clock_ns, f"clk edge {READ_EDGE}")])

        # the bench's sleep flip-flop may power up high and fall at the first edge
        sleep_rise = first_crossing(wake_time, wake_values[1], HALF_SUPPLY, True)
        sleep_edge_ns = 1e9 * first_crossing(wake_time, wake_values[1], HALF_SUPPLY, False, after=sleep_rise)
        draw_waves(plt, wake_time, wake_values, WAKE_SIGNALS, (sleep_edge_ns - 40, wake_time[-1] * 1e9),
                   "Wake-up from power-down and first read of word 3, tt, 1.8 V, 27 C",
                   "wake_up.png", label + ", signoff sim wakewave tt",
                   events=[(sleep_edge_ns, "sleep falls")])
    except (PlotError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
