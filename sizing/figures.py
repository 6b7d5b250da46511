import math

from .parse import SimulationError


def mean(values):
    return sum(values) / len(values)


def sigma(values):
    if len(values) < 2:
        raise ValueError("sigma needs two samples or more")
    centre = mean(values)
    return math.sqrt(sum((v - centre) ** 2 for v in values) / (len(values) - 1))


def less_3sigma(values):
    return mean(values) - 3 * sigma(values)


def worst_lobes(lobe_a, lobe_b):
    if len(lobe_a) != len(lobe_b):
        raise SimulationError("lobe lists differ in length")
    return [min(a, b) for a, b in zip(lobe_a, lobe_b)]


def take(block, name, count):
    values = block.get(name)
    if values is None:
        raise SimulationError(f"{name} missing")
    if len(values) != count:
        raise SimulationError(f"{name}: {len(values)} values, {count} expected")
    return values


def flags(block, name, count, bad):
    return sum(1 for value in take(block, name, count) if value == bad)


def cell_figures(block, samples, write_only=False, supplies=1):
    """Figures of one candidate at one corner from the cell deck.

    The read butterfly is printed once for each SNM supply, every sample in
    turn, and a sample's read SNM is its least over the supplies.

    A cell that starts the write sweep already flipped, or is found in the
    wrong state after the read or hold operating point, lost its data and
    counts as an upset. Its other figures are kept as printed, and the
    upset count alone must make the candidate fail.
    """
    upsets = flags(block, "write_start_flipped", samples, 1)
    trips = take(block, "write_trip_mv", samples)
    result = {
        "write_trip_mv": trips,
        "write_m3s_mv": less_3sigma(trips),
        "write_min_mv": min(trips),
    }
    if write_only:
        result["upsets"] = upsets
        return result

    upsets += flags(block, "read_state_ok", samples, 0)
    upsets += flags(block, "hold_state_ok", samples, 0)
    count = samples * supplies
    lobes = worst_lobes(take(block, "snm_lobe_a_mv", count), take(block, "snm_lobe_b_mv", count))
    snm = [min(lobes[sample::samples]) for sample in range(samples)]
    current = take(block, "read_current_ua", samples)
    result.update({
        "upsets": upsets,
        "read_snm_mv": snm,
        "snm_m3s_mv": less_3sigma(snm),
        "snm_min_mv": min(snm),
        "read_current_ua": mean(current),
        "read_current_min_ua": min(current),
        "leakage_na": take(block, "leakage_na", 1)[0],
    })
    return result


# 16 amplifiers on sae, which fires on reads, every other cycle at 50 MHz;
# writes, the other cycles, swing one input of each fully
AMPLIFIERS = 16
READ_RATE_HZ = 25e6
WRITE_RATE_HZ = 25e6


def sae_power_uw(energy_fj):
    return AMPLIFIERS * energy_fj * 1e-15 * READ_RATE_HZ * 1e6


def input_power_uw(energy_fj):
    """The share of write power that the amplifiers' inputs add to the
    bitlines. Reads swing a bitline a few hundred mV and are left out."""
    return AMPLIFIERS * energy_fj * 1e-15 * WRITE_RATE_HZ * 1e6


def sense_figures(block, samples):
    offsets = take(block, "sa_offset_mv", samples)
    delays = take(block, "sa_decision_ps", samples)
    energy = take(block, "sae_energy_fj", 1)[0]
    input_energy = take(block, "input_energy_fj", 1)[0]
    read_energy = take(block, "read_energy_fj", 1)[0]
    centre = mean(offsets)
    spread = sigma(offsets)
    return {
        "sa_offset_mv": offsets,
        "sa_offset_mean_mv": centre,
        "sa_offset_abs_mean_mv": abs(centre),
        "sa_offset_sigma_mv": spread,
        "sa_offset_worst_mv": abs(centre) + 3 * spread,
        "sa_decision_ps": max(delays),
        "sae_energy_fj": energy,
        "sae_power_uw": sae_power_uw(energy),
        "input_energy_fj": input_energy,
        "read_energy_fj": read_energy,
        "sense_power_uw": (sae_power_uw(energy + read_energy)
                           + input_power_uw(input_energy)),
    }


def worst(by_corner, figure, sense):
    """The worst corner for a figure. sense 'min' means small is bad."""
    if sense not in ("min", "max"):
        raise ValueError(f"bad sense {sense!r}")
    found = [(corner, values[figure]) for corner, values in by_corner.items() if figure in values]
    if not found:
        raise SimulationError(f"{figure} was measured at no corner")
    pick = min if sense == "min" else max
    return pick(found, key=lambda item: item[1])
