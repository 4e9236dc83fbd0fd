"""Logic bench cases."""

import itertools
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from mastip import calibration, mash
from plant import F_REF, Oscillator, Plant

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.txt"))

# Registers
CTRL, N_INT, FRAC, BAND, DAMP, LOCKCFG, STATUS, CAL_LOW, CAL_HIGH, RANGE = 0, 1, 2, 3, 4, 5, 6, 8, 9, 0x10
START, FRAC_EN, DITHER_EN, AUTO_BAND, AUTO_DAMP, HOP, CANCEL_EN = (1 << bit for bit in range(7))
AUTO = AUTO_BAND | AUTO_DAMP

# Sequencer states as STATUS reports them
S_IDLE, S_SEARCH, S_DAMP_CAL, S_LOCKED, S_FAIL = 0, 4, 6, 10, 12

WINDOW = 1024
LOCK_WINDOW_US = 256 / F_REF * 1e6
CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89")
SCALING_POINTS = (300e6, 360e6, 400e6, 450e6, 480e6, 504e6, 540e6, 600e6)
SWEEP = [f * 1e6 for f in range(300, 601, 10)]
FREQUENCY_TOLERANCE = 2e-3
TILE_TOLERANCE = 3e-3
CROSSOVER_WINDOW = (0.95e6, 1.2e6)
SETTLE_US = 1500


def band_table(corner):
    """The recorded band table of a corner, or the synthetic one until it is recorded."""
    recorded = CASES / f"bands_{corner}.csv"
    path = recorded if recorded.is_file() else CASES / f"bands_synthetic_{corner}.csv"
    return calibration.read_table(path), path.name


TABLES = {corner: band_table(corner) for corner in CORNERS}


def short(corner):
    return corner.split("_")[0]


def setting(f_target):
    """(n_int, frac, frac_en) nearest a target."""
    ratio = f_target / F_REF
    n_int = math.floor(ratio + 1e-9)
    frac = round((ratio - n_int) * 65536)
    if frac == 65536:
        n_int, frac = n_int + 1, 0
    return n_int, frac, frac != 0


def realised(n_int, frac, frac_en):
    return (n_int + (frac / 65536 if frac_en else 0)) * F_REF


def report(name, ok, detail):
    line = f"case {name}: {'pass' if ok else 'fail'} {detail}"
    print(line, flush=True)
    with RESULTS.open("a") as results:
        results.write(line + "\n")
    return ok


def quantum(frequency, n_int):
    """Relative size of 1.5 counts of a search window at this frequency and ratio."""
    return 1.5 / (frequency / (n_int * F_REF) * WINDOW)


def acceptable_bands(table, f_target, n_int):
    """Every choice the rule makes when each count moves by its quantisation."""
    choices = set()
    for low_sign, high_sign in itertools.product((-1, 0, 1), repeat=2):
        rows = [dict(row,
                     f_lo_hz=row["f_lo_hz"] * (1 + low_sign * quantum(row["f_lo_hz"], n_int)),
                     f_hi_hz=row["f_hi_hz"] * (1 + high_sign * quantum(row["f_hi_hz"], n_int)))
                for row in table]
        choices.add(calibration.choose_band(rows, f_target)[0])
    return choices


def acceptable_codes(row, f_target, fractional, n_int):
    """Codes the rule gives when each of the band's four counts moves by its quantisation."""
    keys = ("f_lo_hz", "f_hi_hz", "f_lo_cal_hz", "f_hi_cal_hz")
    values = []
    for signs in itertools.product((-1, 1), repeat=4):
        moved = dict(row)
        for key, sign in zip(keys, signs):
            moved[key] = row[key] * (1 + sign * quantum(row[key], n_int))
        values.append(calibration.damping_value(moved, f_target, fractional))
    low = calibration.round_code(min(values), f_target, fractional)
    high = calibration.round_code(max(values), f_target, fractional)
    return set(range(low, high + 1))


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.task = None
        self.oscillator = None

    async def begin(self, oscillator):
        """Reset the logic and put a fresh plant around it."""
        dut = self.dut
        if self.task is not None:
            self.task.cancel()
        dut.rst_n.value = 0
        dut.write_strobe.value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        dut.div_mode.value = 0
        self.oscillator = oscillator
        self.plant = Plant(dut, oscillator)
        self.task = cocotb.start_soon(self.plant.run())
        await Timer(200, "ns")
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.ref_in)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_in)
        dut.address.value = address
        dut.write_data.value = data
        dut.write_strobe.value = 1
        await FallingEdge(dut.ref_in)
        dut.write_strobe.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_in)
        dut.address.value = address
        await RisingEdge(dut.ref_in)
        await FallingEdge(dut.ref_in)
        value = dut.read_data.value
        if not value.is_resolvable:
            self.plant.unknown.add(f"read_data@{address:#x}")
            return 0
        return int(value)

    async def status(self):
        word = await self.read(STATUS)
        return {"locked": word & 1, "cal_done": word >> 1 & 1, "cal_fail": word >> 2 & 1,
                "lol": word >> 3 & 1, "bad_setting": word >> 4 & 1, "hop_pending": word >> 5 & 1,
                "state": word >> 8 & 0xF}

    async def wait_for(self, predicate, timeout_us, poll_us=5.0):
        """Poll STATUS until the predicate holds; None on time-out."""
        elapsed = 0.0
        while elapsed <= timeout_us:
            status = await self.status()
            if predicate(status):
                return status
            await Timer(poll_us, "us")
            elapsed += poll_us + 0.06
        return None

    async def program(self, n_int, frac, frac_en, control=START | AUTO, hop=False):
        """Write a setting, frac_en first so that N_INT is clamped against it.

        A start is written last; a hop keeps start set throughout.
        """
        mode = (FRAC_EN | DITHER_EN) if frac_en else 0
        await self.write(CTRL, (control & ~(HOP if hop else START | HOP)) | mode)
        await self.write(N_INT, n_int)
        await self.write(FRAC, frac)
        await self.write(CTRL, control | mode | (HOP if hop else 0))

    async def start(self, f_target, wait=True):
        """Program a target and start; with wait, return the STATUS once settled."""
        n_int, frac, frac_en = setting(f_target)
        await self.program(n_int, frac, frac_en)
        return await self.settled() if wait else None

    async def hop(self, f_target, control=START | AUTO):
        n_int, frac, frac_en = setting(f_target)
        await self.program(n_int, frac, frac_en, control, hop=True)

    async def settled(self):
        return await self.wait_for(lambda s: s["locked"] or s["state"] == S_FAIL, SETTLE_US)

    async def check(self, name, f_target, status, bound=None, extra=(), kept_band=None):
        """Judge a settled logic against the calibration rule; True when every check passes.

        kept_band is the band an in-band hop must keep, in place of a new choice.
        """
        dut, plant = self.dut, self.plant
        n_int, frac, frac_en = setting(f_target)
        table = self.oscillator.table()
        bands = acceptable_bands(table, f_target, n_int) if kept_band is None else {kept_band}
        band = (await self.read(BAND)) & 7
        code = await self.read(DAMP)
        problems = list(extra)
        detail = ""

        if status is None:
            problems.append(f"no lock and no cal_fail within {SETTLE_US} us")
        elif status["cal_fail"]:
            if None not in bands:
                problems.append(f"cal_fail, expected band {sorted(bands)}")
            nearest = calibration.nearest_band(table, f_target)
            if band != nearest:
                problems.append(f"parked band {band}, expected {nearest}")
            if int(dut.hold.value) != 1 or int(dut.clk_en.value) != 0:
                problems.append("hold or clk_en wrong after cal_fail")
            detail = f"cal_fail, band {band} parked"
        else:
            if bands == {None}:
                problems.append(f"band {band} chosen, expected cal_fail")
            elif band not in bands:
                problems.append(f"band {band}, expected {sorted(b for b in bands if b is not None)}")
            if not status["locked"]:
                problems.append("not locked")
            codes = acceptable_codes(table[band], f_target, frac_en, n_int)
            if code not in codes:
                problems.append(f"code {code}, expected {sorted(codes)}")
            crossover = calibration.crossover(self.oscillator.step_at(band, f_target), code)
            if not CROSSOVER_WINDOW[0] <= crossover <= CROSSOVER_WINDOW[1]:
                problems.append(f"crossover {crossover / 1e6:.3f} MHz")
            error = plant.f_out / f_target - 1
            if abs(error) > FREQUENCY_TOLERANCE:
                problems.append(f"f_out {plant.f_out / 1e6:.3f} MHz")
            if int(dut.clk_en.value) != 1 or int(dut.hold.value) != 0:
                problems.append("clk_en low or hold high in lock")
            detail = (f"band {band} code {code} f_c {crossover / 1e6:.3f} MHz "
                      f"f_out {plant.f_out / 1e6:.3f} MHz")

        # Rules that hold in every case
        limit = max(f_target, bound or 0) * (1 + TILE_TOLERANCE)
        if plant.gated_max > limit:
            problems.append(f"tile saw {plant.gated_max / 1e6:.3f} MHz")
        if plant.clock_while_hold:
            problems.append("clk_en high during hold")
        if plant.unknown:
            problems.append(f"unknown {sorted(plant.unknown)}")
        low, high = plant.ratio_range
        if plant.last_edges and (low < 4 or high > 15):
            problems.append(f"ratio {low} to {high}")
        return report(name, not problems, "; ".join(problems) if problems else detail)

    async def fail(self, name, error):
        report(name, False, f"bench error {type(error).__name__}: {error}")


async def run_case(bench, name, body):
    """Run one case; an error in it counts as a failure and the bench goes on."""
    try:
        await body()
    except Exception as error:
        await bench.fail(name, error)


async def cold_start(bench, name, oscillator, f_target):
    async def body():
        await bench.begin(oscillator)
        status = await bench.start(f_target)
        await bench.check(name, f_target, status)
    await run_case(bench, name, body)


@cocotb.test()
async def cold_start_at_scaling_points(dut):
    bench = Bench(dut)
    for corner in CORNERS:
        table, source = TABLES[corner]
        dut._log.info(f"cold starts with {source}")
        for f_target in SCALING_POINTS:
            await cold_start(bench, f"cold_start_{short(corner)}_{f_target / 1e6:.0f}",
                             Oscillator(table), f_target)


async def sweep(dut, corner):
    bench = Bench(dut)
    table, _ = TABLES[corner]
    for f_target in SWEEP:
        await cold_start(bench, f"sweep_{short(corner)}_{f_target / 1e6:.0f}", Oscillator(table), f_target)


# One test a corner, so that the bench can run the corners in separate processes
@cocotb.test()
async def target_sweep_tt(dut):
    await sweep(dut, "tt_27C_1v80")


@cocotb.test()
async def target_sweep_ss(dut):
    await sweep(dut, "ss_125C_1v71")


@cocotb.test()
async def target_sweep_ff(dut):
    await sweep(dut, "ff_m40C_1v89")


@cocotb.test()
async def unreachable_target(dut):
    bench = Bench(dut)
    name = "unreachable_600"

    async def body():
        # A die a quarter slow reaches 535 MHz at most
        oscillator = Oscillator(TABLES["ss_125C_1v71"][0], frequency_scale=0.75)
        await bench.begin(oscillator)
        status = await bench.start(600e6)
        await Timer(50, "us")
        extra = []
        if bench.plant.gated_max > 0:
            extra.append("clk_en rose")
        if calibration.choose_band(oscillator.table(), 600e6)[0] is not None:
            extra.append("the plant reaches the target, case is void")
        await bench.check(name, 600e6, status, extra=extra)
    await run_case(bench, name, body)


async def hop_case(bench, name, oscillator, f_from, f_to, expect_search=None):
    """Lock at f_from, hop to f_to, and judge the hop and the lock after it."""
    async def body():
        await bench.begin(oscillator)
        status = await bench.start(f_from)
        if status is None or not status["locked"]:
            report(name, False, f"no lock at {f_from / 1e6:.0f} MHz before the hop")
            return
        band = (await bench.read(BAND)) & 7
        table = oscillator.table()
        in_band = calibration.holds(table[band], f_to)
        bench.plant.clear_watch()
        gated_off = 0
        await bench.hop(f_to)

        # Watch clk_en through the hop
        clk_en_dropped = False
        for _ in range(int(SETTLE_US / 2)):
            await Timer(2, "us")
            if int(bench.dut.clk_en.value) == 0:
                clk_en_dropped = True
                gated_off += 1
            status = await bench.status()
            if status["locked"] and not status["hop_pending"] and status["state"] == S_LOCKED:
                break
        extra = []
        searched = bench.plant.hold_seen
        expected = (not in_band) if expect_search is None else expect_search
        if searched != expected:
            extra.append(f"search {'made' if searched else 'skipped'}, band {band} "
                         f"{'holds' if in_band else 'misses'} {f_to / 1e6:.0f} MHz")
        if in_band and clk_en_dropped:
            extra.append("clk_en fell during an in-band hop")
        if searched and not clk_en_dropped:
            extra.append("clk_en stayed high through the search")
        await bench.check(name, f_to, status, bound=f_from if in_band else None, extra=extra,
                          kept_band=band if in_band else None)
    await run_case(bench, name, body)


@cocotb.test()
async def hops(dut):
    bench = Bench(dut)
    table = TABLES["tt_27C_1v80"][0]
    await hop_case(bench, "out_of_band_hop_tt_300_450", Oscillator(table), 300e6, 450e6)
    for corner in CORNERS:
        table = TABLES[corner][0]
        await hop_case(bench, f"hop_{short(corner)}_450_540", Oscillator(table), 450e6, 540e6)
        await hop_case(bench, f"in_band_hop_{short(corner)}_480_504", Oscillator(table), 480e6, 504e6)


async def hop_in_state(bench, name, oscillator, f_from, f_to, state):
    """Request a hop while the sequencer is in a given state; the hop must wait and then search."""
    async def body():
        await bench.begin(oscillator)
        await bench.start(f_from, wait=False)
        seen = await bench.wait_for(lambda s: s["state"] == state, SETTLE_US, poll_us=1.0)
        if seen is None:
            report(name, False, f"state {state} never reached")
            return
        await bench.hop(f_to)
        status = await bench.wait_for(lambda s: (s["locked"] or s["state"] == S_FAIL)
                                      and not s["hop_pending"], SETTLE_US)

        # Every stored count must be at the new ratio
        n_int = setting(f_to)[0]
        ratios = {(await bench.read(RANGE + index)) >> 12 for index in range(16)}
        ratios |= {(await bench.read(address)) >> 12 for address in (CAL_LOW, CAL_HIGH)}
        extra = [] if ratios == {n_int} else [f"counts stored at ratios {sorted(ratios)}"]
        await bench.check(name, f_to, status, extra=extra)
    await run_case(bench, name, body)


@cocotb.test()
async def hops_in_other_states(dut):
    bench = Bench(dut)
    table = TABLES["tt_27C_1v80"][0]
    await hop_in_state(bench, "hop_during_search_504_480", Oscillator(table), 504e6, 480e6, S_SEARCH)
    await hop_in_state(bench, "hop_during_calibration_504_360", Oscillator(table), 504e6, 360e6, S_DAMP_CAL)

    name = "hop_after_cal_fail_600_400"

    async def body():
        oscillator = Oscillator(TABLES["ss_125C_1v71"][0], frequency_scale=0.75)
        await bench.begin(oscillator)
        status = await bench.start(600e6)
        if status is None or not status["cal_fail"]:
            report(name, False, "no cal_fail at 600 MHz")
            return
        bench.plant.clear_watch()
        await bench.hop(400e6)
        status = await bench.wait_for(lambda s: s["state"] == S_SEARCH, 100, poll_us=1.0)
        extra = [] if status is not None else ["no search after the hop"]
        status = await bench.settled()
        await bench.check(name, 400e6, status, extra=extra)
    await run_case(bench, name, body)


@cocotb.test()
async def band_margins(dut):
    bench = Bench(dut)
    table = TABLES["tt_27C_1v80"][0]
    for band in range(8):
        low, high = calibration.usable_range(table[band])
        for label, f_target in (("low_in", low * 1.004), ("low_out", low / 1.004),
                                ("high_in", high / 1.004), ("high_out", high * 1.004)):
            if 300e6 <= f_target <= 600e6:
                await cold_start(bench, f"margin_band{band}_{label}_{f_target / 1e6:.2f}",
                                 Oscillator(table), f_target)


@cocotb.test()
async def manual_band_margins(dut):
    bench = Bench(dut)
    table = TABLES["tt_27C_1v80"][0]

    # Force each band and put the target at its margins, where the cal step is extrapolated
    for band in range(8):
        oscillator = Oscillator(table, step_tilt=0.2)
        low, high = calibration.usable_range(oscillator.table()[band])
        for label, f_target in (("low", low * 1.002), ("high", high / 1.002)):
            if not 300e6 <= f_target <= 600e6:
                continue
            name = f"margin_manual_band{band}_{label}_{f_target / 1e6:.2f}"

            async def body(band=band, f_target=f_target, name=name, oscillator=oscillator):
                await bench.begin(oscillator)
                n_int, frac, frac_en = setting(f_target)
                await bench.write(BAND, band)
                await bench.program(n_int, frac, frac_en, control=START | AUTO_DAMP)
                status = await bench.settled()
                await bench.check(name, f_target, status, kept_band=band)
            await run_case(bench, name, body)


@cocotb.test()
async def loss_of_lock(dut):
    bench = Bench(dut)
    table = TABLES["tt_27C_1v80"][0]

    name = "loss_of_lock_short"

    async def short_loss():
        await bench.begin(Oscillator(table))
        status = await bench.start(504e6)
        if status is None or not status["locked"]:
            report(name, False, "no lock before the disturbance")
            return
        bench.plant.clear_watch()

        # Pull the oscillator 1 % off for one lock window
        bench.plant.disturbance = 1.01
        lost = await bench.wait_for(lambda s: s["lol"], 4 * LOCK_WINDOW_US, poll_us=1.0)
        bench.plant.disturbance = 1.0
        status = await bench.wait_for(lambda s: s["locked"], 10 * LOCK_WINDOW_US)
        extra = []
        if lost is None:
            extra.append("lol never set")
        if bench.plant.hold_seen:
            extra.append("a search started after a short loss")
        if bench.plant.gated_max == 0 or int(dut.clk_en.value) != 1:
            extra.append("clk_en fell")
        await bench.write(STATUS, 1 << 3)
        if (await bench.status())["lol"]:
            extra.append("lol not cleared by writing 1")
        bench.plant.gated_max = 0
        await bench.check(name, 504e6, status, extra=extra)

    await run_case(bench, name, short_loss)

    name = "loss_of_lock_long"

    async def long_loss():
        await bench.begin(Oscillator(table))
        status = await bench.start(504e6)
        if status is None or not status["locked"]:
            report(name, False, "no lock before the disturbance")
            return
        bench.plant.clear_watch()

        # Hold the oscillator 1 % off until the sequencer gives up and searches
        bench.plant.disturbance = 1.01
        searched = await bench.wait_for(lambda s: s["state"] == S_SEARCH, 20 * LOCK_WINDOW_US)
        bench.plant.disturbance = 1.0
        status = await bench.settled()
        extra = [] if searched is not None else ["no new search"]
        if not bench.plant.hold_seen:
            extra.append("hold never asserted")
        await bench.check(name, 504e6, status, bound=504e6 * 1.01, extra=extra)

    await run_case(bench, name, long_loss)


@cocotb.test()
async def reset_during_search(dut):
    bench = Bench(dut)
    name = "reset_during_search"

    async def body():
        await bench.begin(Oscillator(TABLES["tt_27C_1v80"][0]))
        await bench.start(504e6, wait=False)
        if await bench.wait_for(lambda s: s["state"] == S_SEARCH, 100, poll_us=1.0) is None:
            report(name, False, "no search to interrupt")
            return
        await Timer(37, "us")
        dut.rst_n.value = 0
        await Timer(100, "ns")
        extra = []
        expected = {"en": 0, "hold": 1, "clk_en": 0, "cal": 0, "ratio": 8}
        for signal, value in expected.items():
            level = getattr(dut, signal).value
            if not level.is_resolvable or int(level) != value:
                extra.append(f"{signal} = {level} in reset")
        dut.rst_n.value = 1
        await Timer(200, "ns")
        if await bench.read(N_INT) != 8 or (await bench.status())["state"] != S_IDLE:
            extra.append("registers not at reset values")
        bench.plant.clear_watch()
        status = await bench.start(504e6)
        await bench.check(name, 504e6, status, extra=extra)
    await run_case(bench, name, body)


@cocotb.test()
async def bad_settings(dut):
    bench = Bench(dut)
    name = "bad_register_values"

    async def body():
        await bench.begin(Oscillator(TABLES["tt_27C_1v80"][0]))
        extra = []

        # Write each bad value, read back its clamp and the flag
        # DAMP reads the code in use, so auto_damp is cleared to read a written code back.
        writes = [(N_INT, 14, 12, AUTO, "N_INT 14"), (N_INT, 3, 6, AUTO, "N_INT 3"),
                  (N_INT, 12, 11, AUTO | FRAC_EN, "N_INT 12 with frac_en"), (BAND, 9, None, AUTO, "BAND 9"),
                  (DAMP, 0, 1, AUTO_BAND, "DAMP 0"), (DAMP, 20, 15, AUTO_BAND, "DAMP 20"),
                  (LOCKCFG, 0x4212, 0x4214, AUTO, "LOCKCFG window 2")]
        for address, value, readback, control, label in writes:
            await bench.write(CTRL, control)
            await bench.write(STATUS, 1 << 4)
            await bench.write(address, value)
            got = await bench.read(address)
            if address == BAND:
                got, readback = None, None
            if readback is not None and got != readback:
                extra.append(f"{label} reads {got}, expected {readback}")
            if not (await bench.status())["bad_setting"]:
                extra.append(f"{label} left bad_setting clear")
        await bench.write(STATUS, 1 << 4)
        await bench.write(N_INT, 10)
        if (await bench.status())["bad_setting"]:
            extra.append("bad_setting set by a good value or not cleared")
        await bench.write(LOCKCFG, 0x4218)
        await bench.write(CTRL, AUTO)
        await bench.write(N_INT, 14)
        await bench.write(CTRL, AUTO | START)
        status = await bench.settled()
        await bench.check(name, 600e6, status, extra=extra)
    await run_case(bench, name, body)

    name = "write_during_hop"

    async def during_hop():
        await bench.begin(Oscillator(TABLES["tt_27C_1v80"][0]))
        status = await bench.start(504e6)
        if status is None or not status["locked"]:
            report(name, False, "no lock before the hop")
            return
        # The plan keeps the band when it holds the new target (an in-band hop)
        band = (await bench.read(BAND)) & 7
        in_band = calibration.holds(bench.oscillator.table()[band], 480e6)
        bench.plant.clear_watch()
        await bench.hop(480e6)
        await bench.write(N_INT, 11)
        await bench.write(FRAC, 0)
        await Timer(20, "us")
        status = await bench.wait_for(lambda s: s["locked"] and not s["hop_pending"], SETTLE_US)
        extra = []
        if await bench.read(N_INT) != 11:
            extra.append("the later write was lost")
        await bench.check(name, 480e6, status, bound=504e6, extra=extra,
                          kept_band=band if in_band else None)
    await run_case(bench, name, during_hop)


@cocotb.test()
async def damping_spread(dut):
    bench = Bench(dut)
    table = TABLES["tt_27C_1v80"][0]
    # A step 0.76 times nominal puts the code between 10 and 11, where the lower crossover target
    # of fractional settings below 400 MHz changes it.
    spreads = [(1.0, 1.0), (0.65, 0.65), (0.65, 1.35), (1.35, 0.65), (1.35, 1.35), (1.0, 0.65), (1.0, 1.35),
               (1.0, 0.76)]
    for gain, step in spreads:
        for f_target in (330e6, 360e6, 504e6, 600e6):
            await cold_start(bench, f"damping_gvi{gain:.2f}_kcco{step:.2f}_{f_target / 1e6:.0f}",
                             Oscillator(table, gain_scale=gain, step_scale=step), f_target)


@cocotb.test()
async def div_out_timing(dut):
    bench = Bench(dut)
    table = TABLES["tt_27C_1v80"][0]
    name = "div_out_range_counts"

    async def counts():
        # At N = 10 the bands put div_out between about 0.5 and 1.4 times f_ref
        oscillator = Oscillator(table)
        await bench.begin(oscillator)
        status = await bench.start(500e6)
        extra = []
        ratios = []
        for band in range(8):
            for vsel, vctrl in ((0, 0.7), (1, 1.1)):
                word = await bench.read(RANGE + 2 * band + vsel)
                expected = oscillator.frequency(band, vctrl) / (10 * F_REF) * WINDOW
                ratios.append(oscillator.frequency(band, vctrl) / (10 * F_REF))
                if abs((word & 0xFFF) - expected) > 1.5 or word >> 12 != 10:
                    extra.append(f"band {band} at {vctrl} V counts {word & 0xFFF}, expected {expected:.1f}")
        print(f"search counts with div_out from {min(ratios):.2f} to {max(ratios):.2f} f_ref", flush=True)
        await bench.check(name, 500e6, status, extra=extra)
    await run_case(bench, name, counts)

    for offset in (-100, -50, 0, 50, 100):
        name = f"aligned_lock_{offset:+d}ps"

        async def aligned(offset=offset, name=name):
            await bench.begin(Oscillator(table))
            status = await bench.start(600e6)
            if status is None or not status["locked"]:
                report(name, False, "no lock before alignment")
                return
            bench.plant.follow = True
            bench.plant.align_ps = offset
            await Timer(LOCK_WINDOW_US * 2, "us")
            await bench.write(STATUS, 1 << 3)
            await Timer(LOCK_WINDOW_US * 6, "us")
            status = await bench.status()
            extra = []
            if bench.plant.mode != 2:
                extra.append("div_out never followed ref_in")
            if status["lol"] or not status["locked"]:
                extra.append("lock lost with div_out aligned to ref_in")
            await bench.check(name, 600e6, status, extra=extra)
        await run_case(bench, name, aligned)


# Cancellation codes

CODE_EDGES = 10000


class CodeWatch:
    """Time, word, dither bit, ratio and code of every div_out cycle, read at its falling edge, and
    the times of div_out's rising edges and of every change of the code."""

    def __init__(self, dut):
        self.dut = dut
        self.samples = []
        self.rises = set()
        self.changes = []
        self.tasks = [cocotb.start_soon(self.sample()), cocotb.start_soon(self.edges()),
                      cocotb.start_soon(self.code_changes())]

    async def sample(self):
        dut = self.dut
        modulator = dut.controller.modulator
        signals = (modulator.word_frac_en, modulator.word_dither_en, modulator.word_n_int, modulator.word_frac,
                   modulator.dither, dut.ratio, dut.cancel)
        while True:
            await FallingEdge(dut.div_out)
            values = [signal.value for signal in signals]
            resolved = all(value.is_resolvable for value in values)
            self.samples.append((get_sim_time("ns"), *(int(value) if resolved else None for value in values)))

    async def edges(self):
        while True:
            await RisingEdge(self.dut.div_out)
            self.rises.add(get_sim_time("ps"))

    async def code_changes(self):
        while True:
            await self.dut.cancel.value_change
            self.changes.append(get_sim_time("ps"))

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def wait_edges(self, predicate, count, timeout_us=2000):
        """Wait until count samples satisfy predicate; False on time-out."""
        waited = 0
        while sum(1 for sample in self.samples if predicate(sample)) < count:
            if waited > timeout_us:
                return False
            await Timer(20, "us")
            waited += 20
        return True


def code_checks(samples):
    """(time, dither_en, expected, got) for every fractional div_out cycle of the samples.

    The expected code comes from the ratio sequence alone (mastip.mash.expected_codes), with the
    word and the dither bit of each cycle; None marks a word that changed within a run of
    fractional cycles or an unknown value. The sample read after edge k - 1 holds the ratio and
    code loaded on that edge with the dither bit of the cycle that edge k ends, so a ratio pairs
    with the dither bit read one sample before it.
    """
    checks = []
    index = 0
    while index < len(samples):
        if samples[index][1] != 1:
            index += 1
            continue
        end = index
        while end < len(samples) and samples[end][1] == 1:
            end += 1
        run = samples[index:end]
        words = {(sample[3], sample[4]) for sample in run}
        if len(words) != 1 or any(None in sample for sample in run):
            checks += [(sample[0], sample[2], None, sample[7]) for sample in run[1:]]
        else:
            (n_int, frac), = words
            ratios = [sample[6] for sample in run[1:]]
            dithers = [sample[5] for sample in run[:-1]]
            expected = mash.expected_codes(ratios, n_int, frac, dithers)
            checks += [(sample[0], sample[2], code, word_value(sample[7]))
                       for sample, code in zip(run[1:], expected)]
        index = end
    return checks


def word_value(word):
    try:
        return mash.code_value(word)
    except (TypeError, ValueError):
        return None


def shifted_mismatches(checks, shift):
    """Mismatches with the codes moved by shift edges, to show that the alignment is seen."""
    expected = [check[2] for check in checks]
    got = [check[3] for check in checks]
    if shift > 0:
        pairs = zip(expected[:-shift], got[shift:])
    else:
        pairs = zip(expected[-shift:], got[:shift])
    return sum(1 for a, b in pairs if a != b)


async def cancel_code_case(bench, f_target):
    """Lock with dither, hop to the same word without it, and judge every code against the edge
    error of the ratio sequence; at 504 MHz also clear and set cancel_en while locked."""
    label = f"{f_target / 1e6:.0f}"
    names = [f"cancel_code_{label}_dither_on", f"cancel_code_{label}_dither_off"]

    async def body():
        dut = bench.dut
        await bench.begin(Oscillator(TABLES["tt_27C_1v80"][0]))
        watch = CodeWatch(dut)
        n_int, frac, _ = setting(f_target)
        control = START | AUTO | CANCEL_EN
        await bench.program(n_int, frac, True, control=control)
        status = await bench.settled()
        if status is None or not status["locked"]:
            watch.stop()
            for name in names:
                report(name, False, f"no lock at {f_target / 1e6:.0f} MHz")
            return

        # Run with dither, then hop to the same word without it
        ready = await watch.wait_edges(lambda sample: sample[1] == 1 and sample[2] == 1, CODE_EDGES + 2)
        await bench.write(CTRL, control | FRAC_EN)
        await bench.write(CTRL, control | FRAC_EN | HOP)
        ready &= await watch.wait_edges(lambda sample: sample[1] == 1 and sample[2] == 0, CODE_EDGES + 2)
        status = await bench.status()
        if f_target != 504e6:
            watch.stop()

        checks = code_checks(watch.samples)
        for name, dither_en in zip(names, (1, 0)):
            mine = [check for check in checks if check[1] == dither_en]
            shifted = [shifted_mismatches(mine, shift) for shift in (-1, 1)]
            wrong = [check for check in mine if check[2] is None or check[2] != check[3]]
            codes = [check[3] for check in mine if check[3] is not None]
            extra = [] if ready and status["locked"] else ["lock lost or too few edges"]
            detail = (f"N = {n_int + frac / 65536:.5f}, {len(mine)} edges, {len(wrong)} codes off, "
                      f"codes {min(codes, default=0)} to {max(codes, default=0)}, "
                      f"{shifted[0]} and {shifted[1]} off a code one edge early and late")
            if wrong:
                first = wrong[0]
                detail += f", first at {first[0]:.0f} ns: {first[3]} against {first[2]}"
            ok = not wrong and len(mine) >= CODE_EDGES and not extra
            report(name, ok, "; ".join([detail] + extra))

        if f_target == 504e6:
            await cancel_enable_case(bench, control | FRAC_EN, watch)

    try:
        await body()
    except Exception as error:
        for name in names:
            await bench.fail(name, error)


async def cancel_enable_case(bench, control, watch):
    """Clear cancel_en while locked, then set it again, with the watch running since reset; the
    code may change only at div_out's rising edges, is zero from the third edge after the clearing
    write and correct again from the third edge after the setting write."""
    name = "cancel_en_written_while_locked"
    extra = []

    # Clear it
    await bench.write(CTRL, control & ~CANCEL_EN)
    cleared_ns = get_sim_time("ns")
    if (await bench.read(CTRL)) & CANCEL_EN:
        extra.append("CTRL reads cancel_en set after clearing it")
    await watch.wait_edges(lambda sample: sample[0] > cleared_ns, 1000)

    # Set it again
    await bench.write(CTRL, control)
    set_ns = get_sim_time("ns")
    if not (await bench.read(CTRL)) & CANCEL_EN:
        extra.append("CTRL reads cancel_en clear after setting it")
    await watch.wait_edges(lambda sample: sample[0] > set_ns, 1000)
    status = await bench.status()
    watch.stop()

    # Judge every code against the windows of the two writes
    checks = code_checks(watch.samples)
    times = [check[0] for check in checks]
    off_from = next((i for i, time in enumerate(times) if time > cleared_ns), len(times)) + 2
    on_at = next((i for i, time in enumerate(times) if time > set_ns), len(times))
    on_from = on_at + 2
    before = [check for check in checks[:off_from - 2] if check[2] != check[3]]
    while_off = [check for check in checks[off_from:on_at] if check[3] != 0]
    after = [check for check in checks[on_from:] if check[2] != check[3]]
    nonzero_after = sum(1 for check in checks[on_from:] if check[3])
    off_edge = [time for time in watch.changes if time not in watch.rises]
    if before:
        extra.append(f"{len(before)} codes off before the clearing write")
    if while_off:
        extra.append(f"{len(while_off)} nonzero codes from the third edge after clearing")
    if after or not nonzero_after:
        extra.append(f"{len(after)} codes off after setting it again, {nonzero_after} nonzero")
    if off_edge:
        extra.append(f"{len(off_edge)} code changes away from a div_out rising edge, first at {off_edge[0]} ps")
    if not 900 < on_at - off_from < 1100:
        extra.append("the writes were not taken where expected")
    if not status["locked"]:
        extra.append("lock lost")
    detail = f"{len(watch.changes)} code changes since reset" + (", all at div_out rising edges" if not off_edge else "")
    detail += f"; {on_at - off_from} edges with the code off, {len(checks) - on_from} after it came back"
    report(name, not extra, "; ".join([detail] + extra))


@cocotb.test()
async def cancel_codes_305(dut):
    await cancel_code_case(Bench(dut), 305e6)


@cocotb.test()
async def cancel_codes_480(dut):
    await cancel_code_case(Bench(dut), 480e6)


@cocotb.test()
async def cancel_codes_504(dut):
    await cancel_code_case(Bench(dut), 504e6)


@cocotb.test()
async def cancel_code_integer(dut):
    bench = Bench(dut)
    name = "cancel_code_integer_500"

    async def body():
        await bench.begin(Oscillator(TABLES["tt_27C_1v80"][0]))
        extra = []
        if not (await bench.read(CTRL)) & CANCEL_EN:
            extra.append("cancel_en reads clear after reset")
        watch = CodeWatch(bench.dut)
        await bench.program(10, 0, False, control=START | AUTO | CANCEL_EN)
        status = await bench.settled()
        if status is None or not status["locked"]:
            watch.stop()
            report(name, False, "no lock at 500 MHz")
            return
        await watch.wait_edges(lambda sample: True, CODE_EDGES)
        watch.stop()
        nonzero = [sample for sample in watch.samples if sample[7] != 0]
        fractional = sum(1 for sample in watch.samples if sample[1] != 0)
        if nonzero:
            extra.append(f"{len(nonzero)} nonzero codes, first {nonzero[0][7]} at {nonzero[0][0]:.0f} ns")
        if fractional:
            extra.append(f"{fractional} cycles with frac_en set")
        report(name, not extra, "; ".join([f"{len(watch.samples)} edges from reset, every code 0"
                                           if not nonzero else f"{len(watch.samples)} edges from reset"] + extra))
    await run_case(bench, name, body)
