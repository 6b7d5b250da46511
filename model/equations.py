"""Access time, bitline split and read-error probability of one read.

Times are in seconds, voltages in volts, currents in amperes, capacitances in
farads. A wordline is taken as a straight ramp through its 10% and 90% points,
and a cell's read current as a table against its wordline level.
"""
import math

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

# cells on a bitline besides the one read
UNSELECTED_CELLS = 15
# integration steps over one wordline rise
STEPS = 2000


def capacitance(current, fall_time, swing):
    """C = I t / dV, from the time a constant current takes to pull a node down by swing."""
    if current <= 0 or fall_time <= 0 or swing <= 0:
        raise ValueError("capacitance needs a positive current, fall time and swing")
    return current * fall_time / swing


def wordline(time, low, high, vdd):
    """Wordline level at time: a ramp through 10% of vdd at low and 90% at high."""
    if high <= low:
        raise ValueError("the wordline's 90% point must follow its 10% point")
    level = vdd * (0.1 + 0.8 * (np.asarray(time) - low) / (high - low))
    return np.clip(level, 0.0, vdd)


def cell_current(level, levels, currents):
    """Read current of one cell with its wordline at level, from the measured table."""
    return np.interp(level, levels, currents)


def read_charge(end, low, high, vdd, levels, currents):
    """Q(end) = integral of I_cell(V_wl(t)) dt, from the wordline's start to end."""
    start = low - 0.125 * (high - low)
    if end <= start:
        return 0.0
    time = np.linspace(start, end, STEPS)
    current = cell_current(wordline(time, low, high, vdd), levels, currents)
    return float(np.trapezoid(current, time))


def replica_delay(c_rbl, vdd, v_trip, k, low, high, levels, currents):
    """Time t_r after the replica wordline's 50% point at which k cells have drawn
    C_rbl (vdd - V_trip) from the replica bitline. With a step wordline and a
    constant cell current this is C_rbl (vdd - V_trip) / (k I_cell)."""
    if not 0 < v_trip < vdd:
        raise ValueError(f"trip level {v_trip} V outside 0..{vdd} V")
    middle = (low + high) / 2
    needed = c_rbl * (vdd - v_trip) / k
    full = currents[-1]
    if full <= 0:
        raise ValueError("cell read current must be positive")
    latest = high + 10 * needed / full
    def short(end):
        return read_charge(end, low, high, vdd, levels, currents) - needed
    return brentq(short, low - 0.125 * (high - low), latest) - middle


def split(c_bl, i_leak, end, low, high, vdd, levels, currents, unselected=UNSELECTED_CELLS):
    """Bitline split at time end (sae at 50%): the read cell's charge less the
    leakage of every unselected cell onto the other bitline (the worst data
    pattern), over the bitline capacitance."""
    start = low - 0.125 * (high - low)
    charge = read_charge(end, low, high, vdd, levels, currents)
    return (charge - unselected * i_leak * max(end - start, 0.0)) / c_bl


def bitline_slew(i_cell, i_leak, c_bl, unselected=UNSELECTED_CELLS):
    """dV/dt between the bitlines with the wordline fully on."""
    return (i_cell - unselected * i_leak) / c_bl


def access_time(t_wordline, t_replica, t_sae, t_sense, t_output):
    """clk to the last dout bit: decoder and wordline, replica, sae, sense amplifier, output."""
    return t_wordline + t_replica + t_sae + t_sense + t_output


def bit_error_probability(split_v, offset_mean, offset_sigma):
    """P = Phi(-(split - |mu_os|) / sigma_os), that one sense amplifier resolves the wrong way."""
    if offset_sigma <= 0:
        raise ValueError("offset sigma must be positive; was mismatch switched on?")
    return norm.cdf(-(split_v - abs(offset_mean)) / offset_sigma)


def log10_bit_error_probability(split_v, offset_mean, offset_sigma):
    """log10 of bit_error_probability, which stays finite far below 1e-300."""
    if offset_sigma <= 0:
        raise ValueError("offset sigma must be positive; was mismatch switched on?")
    return norm.logcdf(-(split_v - abs(offset_mean)) / offset_sigma) / math.log(10)


def error_pct(model, reference):
    """Model error against the simulated reference, as an absolute percentage."""
    if reference <= 0:
        raise ValueError("reference must be positive")
    return abs(model - reference) / reference * 100
