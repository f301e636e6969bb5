# Reset test: outputs after a reset from unknown inputs
import os

import cocotb
from cocotb.triggers import RisingEdge, Timer

from driver import record

INPUTS = ("ref_clk", "rst_n", "psel", "penable", "pwrite", "paddr", "pwdata", "fcount", "fdiv", "sync_in")
OUTPUTS = ("prdata", "pready", "pslverr", "ready", "enable", "cal", "precharge", "regcode", "fine", "band",
           "trim", "na", "nb", "div_rst_n")
CYCLES = 20


async def clock(handle, half_period_fs):
    while True:
        handle.value = 1
        await Timer(half_period_fs, unit="fs")
        handle.value = 0
        await Timer(half_period_fs, unit="fs")


def unknown_bits(dut):
    bits = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        bits |= {(name, k) for k, c in enumerate(reversed(text)) if c.upper() in "XZUW-"}
    return bits


@cocotb.test()
async def reset_from_unknown(dut):
    # every input unknown, then reset asserted with the others still unknown
    for name in INPUTS:
        handle = getattr(dut, name)
        handle.value = "x" * len(handle)
    await Timer(20, unit="ns")
    before = len(unknown_bits(dut))
    dut.rst_n.value = 0
    await Timer(20, unit="ns")

    # inputs defined and clocks running while reset is held
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "fdiv", "sync_in"):
        getattr(dut, name).value = 0
    cocotb.start_soon(clock(dut.ref_clk, 2_000_000))
    cocotb.start_soon(clock(dut.fcount, 571_000))
    for _ in range(8):
        await RisingEdge(dut.ref_clk)
    dut.rst_n.value = 1

    unknown = set()
    for _ in range(CYCLES):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        unknown |= unknown_bits(dut)
    names = sorted({name for name, _ in unknown})
    record("reset", "-", not unknown, "%d output bits unknown before reset, %d after it%s"
           % (before, len(unknown), (" (" + ", ".join(names) + ")") if names else ""))
    path = os.environ.get("SKIRL_RESET")
    if path:
        with open(path, "w") as handle:
            handle.write("%d\n" % len(unknown))
    assert not unknown, "unknown output bits after reset: %s" % sorted(unknown)
