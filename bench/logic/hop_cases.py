"""Hop timing of the control logic between the scaling points."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from mastip import calibration
from logic_cases import (AUTO, CTRL, BAND, DAMP, DITHER_EN, FRAC, FRAC_EN, HOP, LOCKCFG, N_INT, START, S_FAIL,
                         S_LOCKED, SCALING_POINTS, SETTLE_US, Bench, setting)
from plant import Oscillator

REF_NS = 20
S_GATE_OFF = 11
STATE_NAMES = {0: "IDLE", 1: "BIAS", 2: "OSC_ON", 3: "LOAD", 4: "SEARCH", 5: "CHOOSE", 6: "DAMP_CAL",
               7: "DAMP_CODE", 8: "CLOSE", 9: "LOCK_WAIT", 10: "LOCKED", 11: "GATE_OFF", 12: "FAIL"}
RESET_LOCKCFG = 0x4218
LATENCY_OFFSETS = range(0, 300, 4)


def tables():
    """{corner: band table} from the files that HOPS_TABLES names."""
    names = json.loads(os.environ["HOPS_TABLES"])
    return {corner: calibration.read_table(path) for corner, path in names.items()}


def record(entry):
    with Path(os.environ["HOPS_RESULTS"]).open("a") as results:
        results.write(json.dumps(entry) + "\n")
    print(f"hop {entry}", flush=True)


def now_ns():
    return get_sim_time("ns")


class Watch:
    """Every change of the sequencer state, clk_en and the modulator's load ack, with its time."""

    def __init__(self, dut):
        self.dut = dut
        self.states, self.clock_enable, self.loads, self.div_edges = [], [], [], []
        self.tasks = [cocotb.start_soon(self.follow(dut.controller.state, self.states)),
                      cocotb.start_soon(self.follow(dut.clk_en, self.clock_enable)),
                      cocotb.start_soon(self.follow(dut.controller.modulator.toggle_seen, self.loads)),
                      cocotb.start_soon(self.edges())]

    async def follow(self, signal, changes):
        changes.append((now_ns(), int(signal.value)))
        while True:
            await signal.value_change
            changes.append((now_ns(), int(signal.value)))

    async def edges(self):
        while True:
            await RisingEdge(self.dut.div_out)
            self.div_edges.append(now_ns())

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def first_edge_after(self, time_ns):
        return next((edge for edge in self.div_edges if edge > time_ns), None)


async def request_hop(bench, f_target):
    """Write the target and then CTRL with hop set; return the time of the edge that takes the request."""
    dut = bench.dut
    n_int, frac, frac_en = setting(f_target)
    mode = (FRAC_EN | DITHER_EN) if frac_en else 0
    await bench.write(CTRL, START | AUTO | mode)
    await bench.write(N_INT, n_int)
    await bench.write(FRAC, frac)
    await FallingEdge(dut.ref_in)
    dut.address.value = CTRL
    dut.write_data.value = START | AUTO | mode | HOP
    dut.write_strobe.value = 1
    await RisingEdge(dut.ref_in)
    taken = now_ns()
    await FallingEdge(dut.ref_in)
    dut.write_strobe.value = 0
    return taken


async def wait_locked(bench):
    """Poll until the hop has ended in LOCKED or FAIL; the last STATUS, or None on time-out."""
    return await bench.wait_for(lambda s: (s["locked"] and s["state"] == S_LOCKED or s["state"] == S_FAIL)
                                and not s["hop_pending"], SETTLE_US, poll_us=2.0)


def spans(watch, request_ns, end_ns):
    """Reference cycles spent in each state from the request to end_ns, in order of entry."""
    changes = [(max(time, request_ns), state) for time, state in watch.states if time < end_ns]
    changes = [item for index, item in enumerate(changes)
               if index + 1 == len(changes) or changes[index + 1][0] > item[0]]
    visited = []
    for (time, state), (following, _) in zip(changes, changes[1:] + [(end_ns, None)]):
        visited.append((STATE_NAMES[state], round((following - time) / REF_NS)))
    return visited


def clock_gap(watch, request_ns):
    """(fall, rise) of clk_en after the request in ns, None where it did not change."""
    fall = next((time for time, level in watch.clock_enable if time > request_ns and level == 0), None)
    rise = next((time for time, level in watch.clock_enable if fall is not None and time > fall and level == 1),
                None)
    return fall, rise


def ratio_time(watch, request_ns):
    """The div_out edge that first runs a ratio from the last word loaded after the request."""
    loads = [time for time, _ in watch.loads if time > request_ns]
    if not loads:
        return None
    return watch.first_edge_after(loads[-1])


async def one_hop(bench, corner, table, f_from, f_to):
    """Lock at f_from from a cold start, hop to f_to and record what the logic did."""
    entry = {"corner": corner, "from_mhz": f_from / 1e6, "to_mhz": f_to / 1e6}
    await bench.begin(Oscillator(table))
    status = await bench.start(f_from)
    if status is None or not status["locked"]:
        entry["error"] = f"no lock at {f_from / 1e6:.0f} MHz"
        record(entry)
        return
    band = (await bench.read(BAND)) & 7
    entry.update(band_before=band, code_before=await bench.read(DAMP),
                 rule_in_band=calibration.holds(bench.oscillator.table()[band], f_to))
    bench.plant.clear_watch()
    watch = Watch(bench.dut)
    request_ns = await request_hop(bench, f_to)
    status = await wait_locked(bench)
    end_ns = now_ns()
    watch.stop()

    # Judge the hop from the recorded changes
    visited = spans(watch, request_ns, end_ns)
    names = [name for name, _ in visited]
    fall, rise = clock_gap(watch, request_ns)
    edge = ratio_time(watch, request_ns)
    entry.update(
        locked=bool(status and status["locked"]), cal_fail=bool(status and status["cal_fail"]),
        in_band="GATE_OFF" not in names and not bench.plant.hold_seen,
        band_after=(await bench.read(BAND)) & 7, code_after=await bench.read(DAMP),
        states=visited,
        clk_en_low_cycles=None if fall is None or rise is None else round((rise - fall) / REF_NS),
        clk_en_fell=fall is not None, clk_en_rose=rise is not None,
        request_to_ratio_cycles=None if edge is None else (edge - request_ns) / REF_NS,
        tile_max_mhz=bench.plant.gated_max / 1e6)
    record(entry)


@cocotb.test()
async def hops_between_scaling_points(dut):
    bench = Bench(dut)
    points = [float(value) * 1e6 for value in os.environ.get("HOPS_POINTS", "").split()] or SCALING_POINTS
    for corner, table in tables().items():
        for f_from in points:
            for f_to in points:
                if f_from != f_to:
                    await one_hop(bench, corner, table, f_from, f_to)


@cocotb.test()
async def in_band_latency(dut):
    """Request an in-band hop at a range of delays after a lock window starts."""
    bench = Bench(dut)
    corner, table = next(iter(tables().items()))
    pair = (480e6, 504e6)
    await bench.begin(Oscillator(table))
    status = await bench.start(pair[0])
    if status is None or not status["locked"]:
        record({"latency_error": "no lock at 480 MHz"})
        return
    if await bench.read(LOCKCFG) != RESET_LOCKCFG:
        record({"latency_error": "LOCKCFG is not at its reset value"})
        return
    band = (await bench.read(BAND)) & 7
    if not all(calibration.holds(table[band], f) for f in pair):
        record({"latency_error": f"band {band} does not hold both ends of the hop"})
        return

    # Alternate the two targets, each request a set time after a window opens
    for index, offset in enumerate(LATENCY_OFFSETS):
        target = pair[(index + 1) % 2]
        watch = Watch(dut)
        while int(dut.controller.count_start.value) != 1:
            await RisingEdge(dut.ref_in)
        window_ns = now_ns()
        if offset:
            await Timer(offset * REF_NS, "ns")
        request_ns = await request_hop(bench, target)
        status = await wait_locked(bench)
        watch.stop()
        edge = ratio_time(watch, request_ns)
        record({"corner": corner, "latency_offset_cycles": round((request_ns - window_ns) / REF_NS),
                "to_mhz": target / 1e6, "locked": bool(status and status["locked"]),
                "in_band": "GATE_OFF" not in [name for name, _ in spans(watch, request_ns, now_ns())],
                "request_to_ratio_cycles": None if edge is None else (edge - request_ns) / REF_NS})
