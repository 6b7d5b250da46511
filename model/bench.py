"""Runs the model's block benches on the netlists and corner that signoff gives."""
import os
import re
from pathlib import Path

from sizing.parse import SimulationError, figures
from sizing.runner import Runner

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
PARAM = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)


def compose(deck, header, netlist, params=None):
    """The deck with the corner's header and the cells in front, its own cell
    includes dropped, project paths made absolute, and .param values replaced."""
    params = dict(params or {})
    lines = deck.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        fields = line.split()
        if fields[:1] == [".include"] and fields[1].startswith("cells/"):
            continue
        if fields[:1] == [".include"] and not os.path.isabs(fields[1]):
            line = f".include {ROOT / fields[1]}"
        match = PARAM.match(line)
        if match:
            assignments = re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1))
            line = ".param " + " ".join(
                f"{name} = {params.pop(name) if name in params else value}"
                for name, value in assignments)
        out.append(line)
    if params:
        raise ValueError(f"deck has no .param for {', '.join(sorted(params))}")
    return "\n".join(out) + "\n"


def measured(text, names):
    """The figures named, each printed once, from a bench's output."""
    values = {}
    for name, value in figures(text):
        # meas prints its result, and a let vector is printed once by the deck
        if values.get(name, value) != value:
            raise SimulationError(f"{name} printed twice, with two values")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"bench printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


class Benches:
    def __init__(self, folder, header, netlist):
        self.runner = Runner(folder, processes=1)
        self.header, self.netlist = header, netlist

    def run(self, name, names, params=None, deck=None):
        text = (deck or DECKS / f"{name}.sp").read_text()
        log = self.runner.run(name, compose(text, self.header, self.netlist, params))
        return measured(log, names)

    def close(self):
        self.runner.close()
