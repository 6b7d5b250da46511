import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|could not find|"
    r"unknown subckt|no such vector|can't find",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{name} has no number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite: {text!r}")
    return value


def figures(text):
    """Every 'name = value' line, in order, as (name, value) pairs.

    Any line that ngspice marks as an error voids the whole output, because
    a failed analysis leaves the vectors of the one before it in place.
    """
    pairs = []
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            pairs.append((name, number(value, name)))
    return pairs


def candidates(text, expected, isolate=False):
    """Split a loop deck's output into one dict of lists per candidate.

    With isolate, an error inside one candidate's part of the output marks
    that candidate alone as failed (its dict gets a 'failed' entry) rather
    than voiding the run. Errors before the first candidate still do.
    """
    if isolate:
        pairs = []
        started = False
        for line in text.splitlines():
            match = FIGURE.match(line)
            if FAILURE.search(line):
                if not started:
                    raise SimulationError(f"ngspice reported: {line.strip()}")
                pairs.append(("failed", line.strip()))
            elif match:
                started = started or match.group(1) == "candidate"
                pairs.append((match.group(1), number(match.group(2), match.group(1))))
    else:
        pairs = figures(text)
    if ("deck_done", 1.0) not in pairs:
        raise SimulationError("deck did not finish")
    blocks = []
    for name, value in pairs:
        if name == "candidate":
            if value != len(blocks):
                raise SimulationError(f"candidate {value:g} out of order")
            blocks.append({})
        elif name == "deck_done":
            continue
        elif not blocks:
            raise SimulationError(f"{name} printed before any candidate")
        else:
            blocks[-1].setdefault(name, []).append(value)
    if len(blocks) != expected:
        raise SimulationError(f"{len(blocks)} candidates in output, {expected} expected")
    return blocks


def single(text):
    """Output of a plain bench: every name printed once."""
    result = {}
    for name, value in figures(text):
        if name in result:
            raise SimulationError(f"{name} printed twice")
        result[name] = value
    if not result:
        raise SimulationError("no figures in output")
    return result
