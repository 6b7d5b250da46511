import threading
import time

import numpy as np
from scipy.optimize import differential_evolution

from . import area, decks, figures, parse
from .corners import ALL_POINTS, CORNERS, KIT

GRID = 0.01

CELL_BOUNDS = {
    "w_pd": (0.42, 2.0), "l_pd": (0.15, 0.5),
    "w_pg": (0.42, 1.5), "l_pg": (0.15, 0.6),
    "w_pu": (0.42, 1.0), "l_pu": (0.15, 1.0),
}
SENSE_BOUNDS = {
    "w_in": (0.5, 6.0), "l_in": (0.15, 1.0),
    "w_ln": (0.42, 4.0), "w_lp": (0.42, 4.0), "l_lat": (0.15, 0.6),
    "w_tail": (0.42, 4.0),
    "w_rst": (0.42, 3.0), "l_rst": (0.15, 1.0),
}

# Limits the optimiser holds at the worst corner, with margin over the rows.
# name: (figure, 'min' or 'max' limit, value, corners it is judged at: every
# corner that measures the figure, or "tt" alone)
CELL_LIMITS = {
    "read_snm": ("snm_m3s_mv", "min", 120.0, "cell"),
    "write_trip": ("write_m3s_mv", "min", 150.0, "all"),
    "leakage": ("leakage_na", "max", 2.0, "cell"),
    "read_current": ("read_current_ua", "min", 20.0, "cell"),
    "upsets": ("upsets", "max", 0.0, "all"),
}
# The worst offset, abs(mean) + 3 sigma, is what a read's split must clear.
SENSE_LIMITS = {
    "offset_worst": ("sa_offset_worst_mv", "max", 60.0, "cell"),
    "offset_mean": ("sa_offset_abs_mean_mv", "max", 5.0, "cell"),
    "decision_time": ("sa_decision_ps", "max", 600.0, "cell"),
    # the power term: sae, the latch's reset after each read and the inputs'
    # load on the bitlines, their share of the 250 uW read and write power at tt
    "sense_power": ("sense_power_uw", "max", 40.0, "tt"),
}
PENALTY = 100.0


def snap(values):
    return tuple(round(round(float(v) / GRID) * GRID, 2) for v in values)


def violations(by_corner, limits):
    """Normalised shortfall of every limit at its worst corner (0 if met)."""
    result = {}
    for name, (figure, kind, limit, where) in limits.items():
        judged = {"tt": by_corner["tt"]} if where == "tt" else by_corner
        corner, value = figures.worst(judged, figure, "min" if kind == "min" else "max")
        short = (limit - value) if kind == "min" else (value - limit)
        scale = abs(limit) or 1.0
        result[name] = {"corner": corner, "value": value, "limit": limit,
                        "violation": max(0.0, short / scale)}
    return result


def penalised(area_um2, checks, ceiling):
    """Area when every limit holds. Otherwise the area at the upper bounds
    plus a weighted shortfall, so every feasible point beats every other."""
    short = sum(check["violation"] for check in checks.values())
    if short == 0:
        return area_um2
    return ceiling + area_um2 + PENALTY * short


class Block:
    """One sizing problem: its variables, deck, figures, area and limits."""

    def __init__(self, name, variables, bounds, limits, runner, seed, kit, root, points):
        self.name = name
        self.variables = variables
        self.bounds = [bounds[v] for v in variables]
        self.limits = limits
        self.runner = runner
        self.seed = seed
        self.kit = kit
        self.root = root
        self.points = points
        self.cache = {}
        self.generation = 0
        self.history = []
        self.ceiling = self.area([high for _, high in self.bounds])

    def area(self, sizes):
        raise NotImplementedError

    def deck(self, corner, candidates):
        raise NotImplementedError

    def reduce(self, block, corner):
        raise NotImplementedError

    def simulate(self, candidates):
        jobs = {}
        for corner in self.points:
            deck = self.deck(corner, candidates)
            label = f"{self.name}_g{self.generation:03d}_{corner.name}"
            jobs[corner.name] = (corner, self.runner.submit(label, deck))
        self.generation += 1
        results = [{} for _ in candidates]
        for corner_name, (corner, job) in jobs.items():
            blocks = parse.candidates(job.result(), len(candidates), isolate=True)
            for index, block in enumerate(blocks):
                if "failed" in block:
                    results[index][corner_name] = {"failed": block["failed"][0]}
                else:
                    results[index][corner_name] = self.reduce(block, corner)
        return results

    def evaluate(self, sizes_list):
        fresh = [s for s in dict.fromkeys(sizes_list) if s not in self.cache]
        if fresh:
            for sizes, by_corner in zip(fresh, self.simulate(fresh)):
                failed = [c for c, values in by_corner.items() if "failed" in values]
                if failed:
                    # a simulation that broke down is scored as far out of bounds
                    checks = {"simulation": {"corner": failed[0], "value": 1, "limit": 0,
                                             "violation": 10.0}}
                else:
                    checks = violations(by_corner, self.limits)
                area_um2 = self.area(sizes)
                self.cache[sizes] = {
                    "by_corner": by_corner, "checks": checks, "area_um2": area_um2,
                    "cost": penalised(area_um2, checks, self.ceiling),
                }
        return [self.cache[s] for s in sizes_list]

    def objective(self, population):
        columns = np.atleast_2d(population)
        sizes_list = [snap(columns[:, k]) for k in range(columns.shape[1])]
        costs = [entry["cost"] for entry in self.evaluate(sizes_list)]
        best = min(self.cache.values(), key=lambda entry: entry["cost"])
        self.history.append(best["cost"])
        return np.array(costs)

    def optimise(self, popsize, maxiter, seed):
        result = differential_evolution(
            self.objective, self.bounds, seed=seed, popsize=popsize, maxiter=maxiter,
            polish=False, tol=0, atol=0, vectorized=True, updating="deferred",
            init="latinhypercube",
        )
        chosen = snap(result.x)
        entry = self.evaluate([chosen])[0]
        return chosen, entry, result


class CellBlock(Block):
    def __init__(self, runner, seed, kit=KIT, root=None, samples=decks.CELL_SAMPLES):
        self.samples = samples
        super().__init__("cell", decks.CELL_VARS, CELL_BOUNDS, CELL_LIMITS, runner, seed,
                         kit, root, ALL_POINTS)

    def area(self, sizes):
        return area.cell_area(*sizes)

    def deck(self, corner, candidates):
        return decks.cell_deck(corner, candidates, self.seed, self.samples, self.kit, self.root)

    def reduce(self, block, corner):
        return figures.cell_figures(block, self.samples, corner.write_only, len(corner.snm_supplies))


class SenseBlock(Block):
    def __init__(self, runner, seed, kit=KIT, root=None, samples=decks.SENSE_SAMPLES):
        self.samples = samples
        super().__init__("sense", decks.SENSE_VARS, SENSE_BOUNDS, SENSE_LIMITS, runner, seed,
                         kit, root, CORNERS)

    def area(self, sizes):
        return area.sense_area(*sizes)

    def deck(self, corner, candidates):
        return decks.sense_deck(corner, candidates, self.seed, self.samples, self.kit, self.root)

    def reduce(self, block, corner):
        return figures.sense_figures(block, self.samples)


def summary(block, sizes, entry):
    by_corner = {}
    for corner, values in entry["by_corner"].items():
        by_corner[corner] = {k: (round(v, 4) if isinstance(v, float) else v)
                             for k, v in values.items() if not isinstance(v, list)}
    return {
        "sizes": dict(zip(block.variables, sizes)),
        "area_um2": round(entry["area_um2"], 4),
        "feasible": all(c["violation"] == 0 for c in entry["checks"].values()),
        "limits": entry["checks"],
        "corners": by_corner,
        "best_cost_by_generation": [round(c, 4) for c in block.history],
        "evaluations": len(block.cache),
    }


def run_blocks(runner, settings, names=("cell", "sense_amp")):
    """The chosen problems side by side. They share no variable, so the
    array area (256 cells and 16 amplifiers) is least when each part is."""
    makers = {
        "cell": lambda: CellBlock(runner, settings["mismatch_seed"]),
        "sense_amp": lambda: SenseBlock(runner, settings["mismatch_seed"] + 1),
    }
    sizes = {"cell": ("cell_popsize", "cell_maxiter"), "sense_amp": ("sense_popsize", "sense_maxiter")}
    blocks = {name: makers[name]() for name in names}
    outcome = {}
    failures = []

    def work(name):
        popsize, maxiter = (settings[key] for key in sizes[name])
        try:
            outcome[name] = blocks[name].optimise(popsize, maxiter, settings["seed"])
        except Exception as error:
            failures.append(error)
            raise

    start = time.monotonic()
    threads = [threading.Thread(target=work, args=(name,)) for name in names]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    wall = time.monotonic() - start

    result = {}
    for name in names:
        chosen, entry, _ = outcome[name]
        result[name] = summary(blocks[name], chosen, entry)
        if name == "cell":
            width, height = area.cell_size(*chosen)
            result[name]["width_um"] = round(width, 4)
            result[name]["height_um"] = round(height, 4)
    run = {"cpu_seconds": round(runner.cpu_seconds, 1), "wall_seconds": round(wall, 1),
           "ngspice_runs": runner.runs}
    return result, run
