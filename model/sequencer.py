"""Reference walk of the power-down sequencer, one clk edge at a time."""

import copy
import enum
from dataclasses import dataclass


class Step(enum.Enum):
    ACTIVE = 0
    QUIESCE = 1
    ISOLATE = 2
    LARGE_OFF = 3
    DOWN = 4


@dataclass(frozen=True)
class Outputs:
    ready: int
    iso: int
    clamp: int
    hold_n: int
    periph_rst: int
    hdr_small_n: int
    hdr_large_n: int


@dataclass(frozen=True)
class Edge:
    """What one clk edge did: whether the own clock and pclk passed it."""
    own_clock: bool
    pclk: bool


def outputs_of(step):
    isolated = int(step in (Step.ISOLATE, Step.LARGE_OFF, Step.DOWN))
    return Outputs(
        ready=int(step is Step.ACTIVE),
        iso=isolated,
        clamp=isolated,
        hold_n=1 - isolated,
        periph_rst=isolated,
        hdr_small_n=int(step is Step.DOWN),
        hdr_large_n=int(step in (Step.LARGE_OFF, Step.DOWN)),
    )


ENTRY = {
    Step.ACTIVE: Step.QUIESCE,
    Step.QUIESCE: Step.ISOLATE,
    Step.ISOLATE: Step.LARGE_OFF,
    Step.LARGE_OFF: Step.DOWN,
    Step.DOWN: Step.DOWN,
}

# Stages of the reset synchroniser
RELEASE_EDGES = 2


class Sequencer:
    """The sequencer as the bench expects it to behave.

    reset() is rst_n falling, release() is rst_n rising before the next edge, and
    edge(sleep) is a rising edge of clk with sleep at that edge. The own clock
    passes every edge but those in DOWN with sleep high, and only its edges move
    the reset synchroniser, the step and the dwell.
    """

    def __init__(self, small_header_cycles=1, large_header_cycles=1):
        if small_header_cycles < 1 or large_header_cycles < 1:
            raise ValueError("header dwells are at least one cycle")
        self.small_header_cycles = small_header_cycles
        self.large_header_cycles = large_header_cycles
        self.reset()

    def reset(self):
        self.step = Step.DOWN
        self.in_reset = True
        self.released_edges = 0
        self.dwell = 0

    def release(self):
        self.in_reset = False

    @property
    def outputs(self):
        return outputs_of(self.step)

    def own_clock_runs(self, sleep):
        return not (self.step is Step.DOWN and sleep)

    def next_step(self, sleep):
        if sleep:
            return ENTRY[self.step]

        # Release and ready come on one edge, so wake-up never visits QUIESCE
        if self.step is Step.DOWN:
            return Step.LARGE_OFF
        if self.step is Step.LARGE_OFF:
            done = self.dwell + 1 >= self.small_header_cycles
            return Step.ISOLATE if done else Step.LARGE_OFF
        if self.step is Step.ISOLATE:
            done = self.dwell + 1 >= self.large_header_cycles
            return Step.ACTIVE if done else Step.ISOLATE
        return Step.ACTIVE

    def edge(self, sleep):
        passed = Edge(own_clock=self.own_clock_runs(sleep), pclk=self.step is Step.ACTIVE)
        if not passed.own_clock or self.in_reset:
            return passed

        if self.released_edges >= RELEASE_EDGES:
            following = self.next_step(sleep)
            self.dwell = self.dwell + 1 if following is self.step else 0
            self.step = following
        self.released_edges = min(self.released_edges + 1, RELEASE_EDGES)
        return passed

    def copy(self):
        return copy.copy(self)

    def state(self):
        return (self.step, self.in_reset, self.released_edges, self.dwell)

    def wake_edges(self):
        """Edges from sleep falling in DOWN, out of reset, to ready."""
        return self.small_header_cycles + self.large_header_cycles + 1
