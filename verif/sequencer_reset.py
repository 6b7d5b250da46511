"""Reset test of the synthesised sequencer from an all-unknown start."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from sequencer_run import RESULT_MARK

PERIOD_NS = 20
OUTPUTS = ("ready", "iso", "clamp", "hold_n", "periph_rst", "pclk", "hdr_small_n", "hdr_large_n")


@cocotb.test
async def reset_from_unknown(dut):
    """Every flop and input starts unknown; rst_n alone must make every output known."""
    checked = 0
    unknown = 0

    async def count_unknown(what, times=1, every_ns=PERIOD_NS / 4):
        nonlocal checked, unknown
        for _ in range(times):
            await Timer(every_ns, "ns")
            for name in OUTPUTS:
                checked += 1
                text = str(getattr(dut, name).value)
                if text not in ("0", "1"):
                    unknown += 1
                    dut._log.error("%s: %s is %s", what, name, text)

    for name in ("clk", "sleep", "rst_n"):
        getattr(dut, name).value = "X"
    await Timer(PERIOD_NS, "ns")

    # Reset with the clock stopped low, then running, while sleep is still unknown
    dut.rst_n.value = 0
    dut.clk.value = 0
    await count_unknown("in reset, clk low, sleep unknown", times=2)
    clock = Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    await count_unknown("in reset, clk running, sleep unknown", times=8)

    for sleep in (1, 0):
        dut.sleep.value = sleep
        await count_unknown(f"in reset, sleep {sleep}", times=8)

    # Release mid-cycle, wake up, go down and come back
    dut.rst_n.value = 1
    await count_unknown("after release, sleep 0", times=40)
    dut.sleep.value = 1
    await count_unknown("entry", times=40)
    dut.sleep.value = 0
    await count_unknown("wake-up", times=40)

    clock.cancel()
    print(f"{RESULT_MARK} case=reset checks={checked} failures={unknown}", flush=True)
