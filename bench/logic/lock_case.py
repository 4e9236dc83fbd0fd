"""Fractional lock at 504 MHz, held while activity_dump writes its window."""

import os

import cocotb
from cocotb.triggers import Timer

from logic_cases import AUTO, CANCEL_EN, START, TABLES, Bench, setting
from plant import Oscillator

TARGET = 504e6
WINDOW_NS = int(os.environ.get("ACTIVITY_WINDOW_NS", "100000"))


@cocotb.test()
async def fractional_lock(dut):
    bench = Bench(dut)
    await bench.begin(Oscillator(TABLES["tt_27C_1v80"][0]))

    # Lock with the cancellation on, as in use, so that its code registers toggle
    await bench.program(*setting(TARGET), control=START | AUTO | CANCEL_EN)
    status = await bench.settled()
    assert status is not None and status["locked"], f"no lock at {TARGET / 1e6:.0f} MHz: {status}"
    dut._log.info("locked; holding for the activity window")
    await Timer(WINDOW_NS + 2000, "ns")
    status = await bench.status()
    assert status["locked"] and not status["lol"], f"lock lost during the window: {status}"
