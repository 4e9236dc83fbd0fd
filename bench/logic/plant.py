"""Oscillator and loop plant around the control logic."""

import collections
import math

from cocotb.triggers import Timer

from mastip import calibration

F_REF = 50e6
STEP_NS = 500
LOOP_TIME_CONSTANT = 1e-6
RATIO_HISTORY = 20


class Oscillator:
    """Bands of a table, straight in vctrl through 0.7 and 1.1 V, with the cal step.

    gain_scale spreads each band's tuning slope about its 0.9 V point (g_vi), step_scale
    multiplies the cal step (K_cco · I_d / f_vco), and step_tilt lowers the step at 0.7 V and
    raises it at 1.1 V by that share.
    """

    def __init__(self, table, gain_scale=1.0, step_scale=1.0, frequency_scale=1.0, step_tilt=0.0):
        self.rows = [calibration.check_row(row) for row in table]
        self.gain_scale = gain_scale
        self.step_scale = step_scale
        self.frequency_scale = frequency_scale
        self.step_tilt = step_tilt

    def frequency(self, band, vctrl, cal=False):
        row = self.rows[band]
        centre = (row["f_lo_hz"] + row["f_hi_hz"]) / 2
        slope = (row["f_hi_hz"] - row["f_lo_hz"]) / (calibration.HOLD_HIGH - calibration.HOLD_LOW)
        frequency = (centre + slope * self.gain_scale * (vctrl - 0.9)) * self.frequency_scale
        if cal:
            frequency *= 1 + self.step(band, vctrl)
        return frequency

    def step(self, band, vctrl):
        row = self.rows[band]
        step_low = row["f_lo_cal_hz"] / row["f_lo_hz"] - 1
        step_high = row["f_hi_cal_hz"] / row["f_hi_hz"] - 1
        share = (vctrl - calibration.HOLD_LOW) / (calibration.HOLD_HIGH - calibration.HOLD_LOW)
        tilt = 1 + self.step_tilt * (2 * share - 1)
        return (step_low + (step_high - step_low) * share) * self.step_scale * tilt

    def table(self):
        """The table this oscillator would record, which the expectations are drawn from."""
        return [{"band": band,
                 "f_lo_hz": self.frequency(band, calibration.HOLD_LOW),
                 "f_hi_hz": self.frequency(band, calibration.HOLD_HIGH),
                 "f_lo_cal_hz": self.frequency(band, calibration.HOLD_LOW, True),
                 "f_hi_cal_hz": self.frequency(band, calibration.HOLD_HIGH, True)}
                for band in range(len(self.rows))]

    def span(self, band):
        return (self.frequency(band, calibration.RANGE_LOW), self.frequency(band, calibration.RANGE_HIGH))

    def step_at(self, band, frequency):
        """Relative cal step at the control voltage where the band runs at frequency."""
        low, high = self.frequency(band, calibration.HOLD_LOW), self.frequency(band, calibration.HOLD_HIGH)
        vctrl = calibration.HOLD_LOW + (frequency - low) / (high - low) * (calibration.HOLD_HIGH - calibration.HOLD_LOW)
        return self.step(band, vctrl)


class Plant:
    """Closes the logic's loops: hold voltages, bands and cal in hold, a first-order loop after."""

    def __init__(self, dut, oscillator):
        self.dut = dut
        self.oscillator = oscillator
        self.f_out = 0.0
        self.closed = False
        self.disturbance = 1.0
        self.follow = False
        self.align_ps = 0
        self.history = collections.deque(maxlen=RATIO_HISTORY)
        self.last_sum = 0
        self.last_edges = 0
        self.mode = None
        self.period_fs = None
        self.clear_watch()

    def clear_watch(self):
        """Start a new record of what the tile saw and of any output that broke a rule."""
        self.gated_max = 0.0
        self.clock_while_hold = 0
        self.unknown = set()
        self.hold_seen = False
        self.ratio_range = (15, 0)

    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.unknown.add(name)
            return 0
        return int(value)

    async def run(self):
        while True:
            await Timer(STEP_NS, "ns")
            self.step()

    def step(self):
        dut = self.dut
        en, hold, vsel, cal, clk_en = (self.read(name) for name in ("en", "hold", "vsel", "cal", "clk_en"))
        band, ratio = self.read("band"), self.read("ratio")

        # Take the ratios of the divider cycles since the last step
        ratio_sum, edges = self.read("ratio_sum"), self.read("div_edges")
        self.history.append((ratio_sum - self.last_sum, edges - self.last_edges))
        self.last_sum, self.last_edges = ratio_sum, edges
        if edges:
            self.ratio_range = (min(self.ratio_range[0], self.read("ratio_min")),
                                max(self.ratio_range[1], self.read("ratio_max")))

        # Move the oscillator
        mode = 1
        if not en:
            self.f_out, self.closed, mode = 0.0, False, 0
        elif hold:
            self.hold_seen = True
            self.closed = False
            self.f_out = self.oscillator.frequency(band, 1.1 if vsel else 0.7, bool(cal))
        else:
            if not self.closed:
                self.closed = True
                self.history.clear()
            total = sum(item[0] for item in self.history)
            count = sum(item[1] for item in self.history)
            ratio_mean = total / count if count else max(ratio, 1)
            low, high = self.oscillator.span(band)
            goal = min(max(ratio_mean * F_REF * self.disturbance, low), high)
            self.f_out += (goal - self.f_out) * (1 - math.exp(-STEP_NS * 1e-9 / LOOP_TIME_CONSTANT))
            if self.follow and abs(self.f_out / goal - 1) < 2e-4 and low < goal < high:
                mode = 2

        # Watch the tile's clock
        if clk_en:
            self.gated_max = max(self.gated_max, self.f_out)
            if hold:
                self.clock_while_hold += 1

        # Drive the divider
        if mode == 1 and self.f_out > 0:
            period_fs = max(int(round(1e15 / self.f_out)), 1)
            if period_fs != self.period_fs:
                dut.out_period_fs.value = period_fs
                self.period_fs = period_fs
        if mode == 2:
            dut.align_ps.value = int(self.align_ps)
        if mode != self.mode:
            dut.div_mode.value = mode
            self.mode = mode
