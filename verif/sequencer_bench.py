"""Cycle-by-cycle cocotb bench of the power-down sequencer against model/sequencer.py."""

import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.sequencer import Sequencer, Step, outputs_of
from sequencer_run import RESULT_MARK

PERIOD_NS = 20
OUTPUTS = ("ready", "iso", "clamp", "hold_n", "periph_rst", "hdr_small_n", "hdr_large_n")

# Input windows, in ns after a rising edge of clk
# sleep must settle through the gate delays before the next edge, and rst_n falls only after
# the own clock's edge, so that the model knows which came first.
SLEEP_WINDOW = (4, 14)
ASSERT_WINDOW = (5, 14)

# A release of rst_n this close to the own clock's edge may be taken on it or on the next
# one, as in a real synchroniser, so the bench follows both outcomes until the outputs tell.
RELEASE_EARLY_PS = 100
RELEASE_LATE_PS = 3000

# First rising edge of clk after the bench starts it
FIRST_EDGE_PS = PERIOD_NS * 1000 // 2

# When each cycle is observed, in ns after the edge
CLOCK_CHECK_NS = 4
OUTPUT_CHECK_NS = 19


def dwells():
    return (int(os.environ.get("SEQUENCER_SMALL_HEADER_CYCLES", "1")),
            int(os.environ.get("SEQUENCER_LARGE_HEADER_CYCLES", "1")))


def level(handle):
    text = str(handle.value)
    return int(text) if text in ("0", "1") else text


class Bench:
    def __init__(self, dut, seed):
        self.dut = dut
        self.random = random.Random(seed)
        self.small, self.large = dwells()
        self.candidates = [Sequencer(self.small, self.large)]
        self.checks = 0
        self.failures = 0
        self.cycle = 0
        self.forks = 0

        self.rst_low = True
        self.release_ps = None
        self.asserted_in_cycle = False
        self.offer = 0
        self.offered_at_edge = 0
        self.accepted = []

        self.pclk_rises = 0
        self.own_clock_rises = 0
        self.toggles = dict.fromkeys(OUTPUTS, 0)

    # Set-up
    async def start(self, sleep=0):
        dut = self.dut
        dut.rst_n.value = 0
        dut.sleep.value = sleep
        self.clock_start_ps = round(get_sim_time("ps"))
        Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self.count_rises(dut.pclk, "pclk_rises"))
        cocotb.start_soon(self.count_rises(dut.own_clock, "own_clock_rises"))
        cocotb.start_soon(self.take_accesses())
        for name in OUTPUTS:
            cocotb.start_soon(self.count_toggles(name))
        await RisingEdge(dut.clk)
        cocotb.start_soon(self.watch())
        await self.cycles(2)

    async def count_rises(self, handle, counter):
        while True:
            await RisingEdge(handle)
            setattr(self, counter, getattr(self, counter) + 1)

    async def count_toggles(self, name):
        handle = getattr(self.dut, name)
        while True:
            await handle.value_change
            self.toggles[name] += 1

    async def take_accesses(self):
        while True:
            await RisingEdge(self.dut.pclk)
            self.accepted.append(self.offered_at_edge)

    # Checks
    def observe(self, what, seen):
        """Keep the candidate states that explain every value seen, or count the misses."""
        def misses(model):
            return [name for name, value in seen.items() if value != what(model)[name]]

        self.checks += len(seen)
        agreeing = [model for model in self.candidates if not misses(model)]
        if agreeing:
            self.candidates = agreeing
            return
        wrong = misses(self.candidates[0])
        self.failures += len(wrong)
        want = what(self.candidates[0])
        detail = ", ".join(f"{name} {seen[name]} (want {want[name]})" for name in wrong)
        self.dut._log.error("cycle %d, step %s: %s", self.cycle, self.candidates[0].step.name, detail)

    def observe_outputs(self):
        seen = {name: level(getattr(self.dut, name)) for name in OUTPUTS}
        self.observe(lambda model: vars(model.outputs), seen)

    async def watch(self):
        """Step the model on every edge and check what the edge and the cycle did."""
        dut = self.dut
        while True:
            edge_ps = round(get_sim_time("ps"))
            sleep = level(dut.sleep)
            self.offered_at_edge = self.offer
            await Timer(CLOCK_CHECK_NS, "ns")

            stepped = []
            for model in self.candidates:
                for branch in self.release_branches(model, edge_ps):
                    passed = branch.edge(sleep)
                    stepped.append((branch, passed))
            unique = {}
            for branch, passed in stepped:
                unique.setdefault((branch.state(), passed), (branch, passed))
            passes = {id(branch): passed for branch, passed in unique.values()}
            self.candidates = [branch for branch, _ in unique.values()]

            self.observe(lambda model: {"pclk": int(passes[id(model)].pclk),
                                        "own_clock": int(passes[id(model)].own_clock)},
                         {"pclk": level(dut.pclk), "own_clock": level(dut.own_clock)})
            edge_passes = {id(model): passes[id(model)] for model in self.candidates}

            await Timer(OUTPUT_CHECK_NS - CLOCK_CHECK_NS, "ns")
            self.observe_outputs()

            # A clock gate passes one whole pulse or none, and no output moves twice
            pulses = {"pclk_pulses": self.pclk_rises, "own_clock_pulses": self.own_clock_rises,
                      "pclk_low": level(dut.pclk)}
            self.observe(lambda model: {"pclk_pulses": int(edge_passes[id(model)].pclk),
                                        "own_clock_pulses": int(edge_passes[id(model)].own_clock),
                                        "pclk_low": 0}, pulses)
            allowed = 2 if self.asserted_in_cycle else 1
            self.checks += 1
            moved = {name: count for name, count in self.toggles.items() if count > allowed}
            if moved:
                self.failures += 1
                dut._log.error("cycle %d: outputs moved more than %d times: %s", self.cycle, allowed, moved)

            # Accesses are taken only on pclk, so only while ready was high
            taken = [edge_passes[id(model)].pclk and self.offered_at_edge for model in self.candidates]
            self.checks += 1
            if sum(self.accepted) not in [int(bool(flag)) for flag in taken]:
                self.failures += 1
                dut._log.error("cycle %d: %d accesses taken, offered %d, ready before the edge %s",
                               self.cycle, sum(self.accepted), self.offered_at_edge,
                               [int(edge_passes[id(model)].pclk) for model in self.candidates])

            self.pclk_rises = 0
            self.own_clock_rises = 0
            self.toggles = dict.fromkeys(OUTPUTS, 0)
            self.accepted = []
            self.asserted_in_cycle = False
            self.cycle += 1
            await RisingEdge(dut.clk)

    def release_branches(self, model, edge_ps):
        if not model.in_reset or self.rst_low:
            return [model]
        offset = self.release_ps - edge_ps
        if offset < -RELEASE_EARLY_PS:
            model.release()
            return [model]
        if offset > RELEASE_LATE_PS:
            return [model]
        self.forks += 1
        released = model.copy()
        released.release()
        return [released, model]

    # Stimulus
    def offset_ps(self):
        period = PERIOD_NS * 1000
        return round(get_sim_time("ps") - self.clock_start_ps - FIRST_EDGE_PS) % period

    async def into(self, window):
        """Move to a random time in window (ns after an edge), in this cycle while it lasts."""
        low, high = (bound * 1000 for bound in window)
        offset = self.offset_ps()
        if offset >= high:
            target = PERIOD_NS * 1000 + self.random.randint(low, high)
        else:
            target = self.random.randint(max(low, offset + 1), high)
        await Timer(target - offset, "ps")

    async def cycles(self, count):
        """Wait count edges, then land at a random time in the window for inputs."""
        for _ in range(count):
            await RisingEdge(self.dut.clk)
        await self.into(SLEEP_WINDOW)

    def set_sleep(self, value):
        offset = self.offset_ps()
        if not SLEEP_WINDOW[0] * 1000 <= offset <= SLEEP_WINDOW[1] * 1000:
            raise RuntimeError(f"sleep set {offset} ps after the edge, outside its window")
        self.dut.sleep.value = value

    def set_offer(self, value):
        self.offer = value

    async def assert_reset(self):
        """rst_n falls somewhere after the own clock's edge, and the outputs go down at once."""
        await self.into(ASSERT_WINDOW)
        self.dut.rst_n.value = 0
        self.rst_low = True
        self.asserted_in_cycle = True
        for model in self.candidates:
            model.reset()
        self.candidates = self.candidates[:1]
        await Timer(4, "ns")
        self.observe_outputs()

    def release_reset(self):
        self.dut.rst_n.value = 1
        self.rst_low = False
        self.release_ps = round(get_sim_time("ps"))

    async def release_at(self, offset_ps):
        """Release rst_n offset_ps after a rising edge of clk (0 is on the edge)."""
        await RisingEdge(self.dut.clk)
        if offset_ps:
            await Timer(offset_ps, "ps")
        self.release_reset()

    async def settle(self, extra=0):
        """Hold the inputs long enough for any walk and dwell to finish."""
        await self.cycles(self.small + self.large + 8 + extra)

    def expect_step(self, step, what):
        self.checks += 1
        if {model.step for model in self.candidates} != {step}:
            self.failures += 1
            self.dut._log.error("%s: model at %s, want %s",
                                what, [model.step.name for model in self.candidates], step.name)

    def report(self, case):
        self.dut._log.info("%d cycles, %d releases near an edge followed both ways", self.cycle, self.forks)
        print(f"{RESULT_MARK} case={case} checks={self.checks} failures={self.failures}", flush=True)


async def power_on(bench):
    """Reset with sleep low, released anywhere in a cycle, and the wake-up that follows."""
    await bench.start(sleep=0)
    await bench.into((1, 19))
    bench.release_reset()
    await bench.settle(extra=2)
    bench.expect_step(Step.ACTIVE, "power-on")


def wake_table(small, large):
    return [Step.LARGE_OFF] * small + [Step.ISOLATE] * large + [Step.ACTIVE, Step.ACTIVE]


ENTRY_TABLE = [Step.QUIESCE, Step.ISOLATE, Step.LARGE_OFF, Step.DOWN, Step.DOWN]


# Cases
@cocotb.test
async def edge_table(dut):
    """Entry and wake-up edge by edge against the table, and the wake after reset."""
    bench = Bench(dut, seed=1)
    await bench.start(sleep=0)

    async def expect(steps, what):
        for index, step in enumerate(steps, start=1):
            await RisingEdge(dut.clk)
            await Timer(OUTPUT_CHECK_NS - 1, "ns")
            seen = {name: level(getattr(dut, name)) for name in OUTPUTS}
            bench.checks += 1
            if seen != vars(outputs_of(step)):
                bench.failures += 1
                dut._log.error("%s edge %d: %s, want %s", what, index, seen, vars(outputs_of(step)))

    # Reset release, two synchroniser edges, then the wake-up
    await RisingEdge(dut.clk)
    await Timer(5, "ns")
    bench.release_reset()
    await expect([Step.DOWN, Step.DOWN] + wake_table(bench.small, bench.large), "power-on")
    await bench.into(SLEEP_WINDOW)

    for _ in range(2):
        bench.set_sleep(1)
        await expect(ENTRY_TABLE, "entry")
        await bench.into(SLEEP_WINDOW)
        bench.set_sleep(0)
        await expect(wake_table(bench.small, bench.large), "wake-up")
        await bench.into(SLEEP_WINDOW)
    bench.report("edge_table")


@cocotb.test
async def entry_turns(dut):
    """sleep falls after every step of the entry, and the walk returns to active."""
    bench = Bench(dut, seed=2)
    await power_on(bench)
    for steps in range(1, len(ENTRY_TABLE) + 2):
        bench.set_sleep(1)
        await bench.cycles(steps)
        bench.set_sleep(0)
        await bench.settle()
        bench.expect_step(Step.ACTIVE, f"entry turned after {steps} edges")
    bench.report("entry_turns")


@cocotb.test
async def wake_turns(dut):
    """sleep rises after every step of the wake-up, dwells included, and the walk returns down."""
    bench = Bench(dut, seed=3)
    await power_on(bench)
    bench.set_sleep(1)
    await bench.settle()
    for steps in range(1, bench.small + bench.large + 3):
        bench.set_sleep(0)
        await bench.cycles(steps)
        bench.set_sleep(1)
        await bench.settle()
        bench.expect_step(Step.DOWN, f"wake-up turned after {steps} edges")
    bench.report("wake_turns")


@cocotb.test
async def sleep_pulses(dut):
    """One-edge pulses of sleep both ways, and sleep toggling on every edge."""
    bench = Bench(dut, seed=4)
    await power_on(bench)
    for start in (0, 1):
        for width in (1, 2, 3):
            bench.set_sleep(start)
            await bench.settle()
            bench.set_sleep(1 - start)
            await bench.cycles(width)
            bench.set_sleep(start)
            await bench.cycles(1)
            bench.set_sleep(1 - start)
            await bench.cycles(width)
            bench.set_sleep(start)
            await bench.settle()
    for value in [1, 0] * 12:
        bench.set_sleep(value)
        await bench.cycles(1)
    bench.set_sleep(0)
    await bench.settle()
    bench.expect_step(Step.ACTIVE, "after the pulses")
    bench.report("sleep_pulses")


@cocotb.test
async def reset_every_step(dut):
    """rst_n falls in every step of entry and wake-up, and is released on and off the edge."""
    bench = Bench(dut, seed=5)
    await power_on(bench)

    # On the edge, just after it (before and after the own clock), and anywhere in the cycle
    releases = [0, 1, 500, 1000, 1500, 2500, 3500, PERIOD_NS * 1000 - 1]
    entry_steps = len(ENTRY_TABLE)
    wake_steps = bench.small + bench.large + 2
    plans = [(1, steps) for steps in range(0, entry_steps + 1)]
    plans += [(0, steps) for steps in range(0, wake_steps + 1)]

    for index, (sleep, steps) in enumerate(plans * 2):
        # Walk to the step from the other end
        bench.set_sleep(1 - sleep)
        await bench.settle()
        bench.set_sleep(sleep)
        if steps:
            await bench.cycles(steps)
        await bench.assert_reset()

        # sleep at release: as it was, or changed while in reset
        held = bench.random.randint(0, 3)
        if held:
            await bench.cycles(held)
        else:
            await bench.into(SLEEP_WINDOW)
        at_release = sleep if index < len(plans) else bench.random.randint(0, 1)
        bench.set_sleep(at_release)
        offset = releases[index % len(releases)] if index % 3 else bench.random.randrange(PERIOD_NS * 1000)
        await bench.release_at(offset)

        # With sleep high the synchroniser holds still until sleep falls
        if at_release:
            await bench.cycles(bench.random.randint(1, 4))
            bench.expect_step(Step.DOWN, "reset released with sleep high")
            bench.set_sleep(0)
        await bench.cycles(1)
        if bench.random.random() < 0.5:
            bench.set_sleep(1)
            await bench.cycles(1)
            bench.set_sleep(0)
        await bench.settle(extra=2)
        bench.expect_step(Step.ACTIVE, f"reset plan {index}")
    bench.report("reset_every_step")


@cocotb.test
async def accesses_while_not_ready(dut):
    """An access is offered on every edge through entry, power-down, wake-up and reset."""
    bench = Bench(dut, seed=6)
    bench.set_offer(1)
    await power_on(bench)
    for _ in range(3):
        bench.set_sleep(1)
        await bench.settle()
        bench.set_sleep(0)
        await bench.cycles(2)
        bench.set_sleep(1)
        await bench.cycles(1)
        bench.set_sleep(0)
        await bench.settle()
    await bench.assert_reset()
    await bench.cycles(1)
    bench.release_reset()
    await bench.settle(extra=2)
    bench.report("accesses_while_not_ready")


@cocotb.test
async def random_walk(dut):
    """sleep, the access offer and rst_n at random times, from a fixed seed."""
    bench = Bench(dut, seed=7)
    await power_on(bench)
    for _ in range(600):
        draw = bench.random.random()
        bench.set_offer(bench.random.randint(0, 1))
        if draw < 0.04:
            await bench.assert_reset()
            await bench.cycles(bench.random.randint(0, 2))
            await bench.release_at(bench.random.randrange(PERIOD_NS * 1000))
        else:
            bench.set_sleep(bench.random.randint(0, 1))
        await bench.cycles(bench.random.randint(1, 6))
    bench.set_sleep(0)
    await bench.settle(extra=2)
    bench.expect_step(Step.ACTIVE, "after the random walk")
    bench.report("random_walk")
