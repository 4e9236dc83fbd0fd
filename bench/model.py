#!/usr/bin/env python3
"""Phase-domain model bench."""

import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from mastip import blocks, calibration, damp, decks, measure, model, noise, spice
from mastip.blocks import F_REF, HOLD_HIGH, HOLD_LOW, SCALING_RATIOS
from mastip.calibration import setting

HOP_START = (9, 39322)
HOP_STOP = (10, 5243)
JITTER_SETTING = (10, 5243)
GRID_FRACTIONS = (0.1, 0.25, 0.5, 0.75, 0.9)
OFFSETS = np.geomspace(10e3, 25e6, 400)


def ratio_of(n_int, frac):
    return n_int + frac / 65536


def scaling_settings():
    return [setting(ratio) for ratio in SCALING_RATIOS]


def grid_settings():
    """The fractional scaling points, and a grid over every fractional N_int."""
    settings = [each for each in scaling_settings() if each[1]]
    return settings + [(n_int, round(share * 65536)) for n_int in range(6, 12) for share in GRID_FRACTIONS]


def choose_band(rows, n_int, frac):
    f_out = ratio_of(n_int, frac) * F_REF
    band, reason = calibration.choose_band(rows, f_out)
    if band is None:
        raise blocks.BlockError(f"N = {ratio_of(n_int, frac):.4f} ({f_out / 1e6:.1f} MHz): {reason}")
    return band


class Corner:
    """What the blocks measured at one corner, and the loop that the calibration sets up from it."""

    def __init__(self, table, holds, pump, c1, per_code):
        self.table = table
        self.holds = holds
        self.pump = pump
        self.c1 = c1
        self.per_code = per_code

    def choose(self, n_int, frac):
        """Band and damping code of the calibration at a setting."""
        band = choose_band(self.table, n_int, frac)
        return band, calibration.damping_code(self.table[band], ratio_of(n_int, frac) * F_REF, frac != 0)

    def point(self, band, f_out):
        return blocks.operating_point(self.table[band], self.holds[(band, HOLD_LOW)],
                                      self.holds[(band, HOLD_HIGH)], f_out)

    def loop(self, n_int, frac, band, code):
        """The model loop locked at a setting in a band, with a damping code."""
        ratio = ratio_of(n_int, frac)
        point = self.point(band, ratio * F_REF)
        return point, model.Loop(f_ref=F_REF, n_ratio=ratio, k_cco=point.k_cco, g_vi=point.g_vi,
                                 i_cp=self.pump, c1=self.c1, i_d=blocks.damping_current(point, code, self.per_code),
                                 f_pole=point.f_pole)


def measure_blocks(setup, record, noise_setting=JITTER_SETTING):
    """(Corner, noise sources): every block figure that the model takes at this corner, and the
    device noise at a setting (none without one)."""
    print(f"model bench at {setup.corner}: measuring the blocks (schematic)", flush=True)

    # Measure the damping DAC, the pump and C1 beside the band table's runs, since none needs
    # another, and the device noise once the table gives its operating point
    with ThreadPoolExecutor(max_workers=4) as pool:
        measured_dac = pool.submit(damp.measure_damp, setup, code=blocks.CAL_CODE)
        measured_pump = pool.submit(decks.pump_current, setup)
        measured_c1 = pool.submit(decks.loop_capacitance, setup)
        table, runs = blocks.measure_band_runs(setup)
        measured_noise = pool.submit(noise_at, setup, table, *noise_setting) if noise_setting else None
        dac, pump, c1 = measured_dac.result(), measured_pump.result(), measured_c1.result()
        sources = measured_noise.result() if measured_noise else None
    per_code = blocks.pulse_per_code(dac)
    damp.print_figures(dac)
    print(f"damp_pulse_per_code = {per_code:.4g}", flush=True)

    # Band table at both hold voltages, cal off and on, kept in the run folder
    holds = blocks.hold_gains(runs, dac["unit_ratio"])
    for row in table:
        low, high = calibration.usable_range(row)
        steps = [row[f"f_{end}_cal_hz"] / row[f"f_{end}_hz"] - 1 for end in ("lo", "hi")]
        gains = [holds[(row["band"], vctrl)] for vctrl in (HOLD_LOW, HOLD_HIGH)]
        print(f"band {row['band']}: f_out {row['f_lo_hz'] / 1e6:.2f} and {row['f_hi_hz'] / 1e6:.2f} MHz at 0.7 and "
              f"1.1 V, usable {low / 1e6:.1f} to {high / 1e6:.1f} MHz, cal step {steps[0] * 100:.2f} and "
              f"{steps[1] * 100:.2f} %, K_cco {gains[0]['k_cco']:.4g} and {gains[1]['k_cco']:.4g} Hz/A, "
              f"pole {gains[0]['pole_conductance'] * 1e3:.3f} and {gains[1]['pole_conductance'] * 1e3:.3f} mS "
              f"with {gains[0]['pole_capacitance'] * 1e12:.2f} pF", flush=True)
    path = Path(record or setup.folder) / f"bands_{setup.corner}.csv"
    blocks.write_band_table(path, setup.corner, table, generator="bench/model.py")
    print(f"band table written to {path}", flush=True)

    # Pump and C1
    print(f"pump_up_ua = {pump['up'] * 1e6:.4g}")
    print(f"pump_dn_ua = {pump['down'] * 1e6:.4g}")
    print(f"c1_pf = {c1 * 1e12:.4g}", flush=True)
    return Corner(table, holds, (pump["up"] + pump["down"]) / 2, c1, per_code), sources


def noise_at(setup, table, n_int, frac):
    """Device noise measured at the oscillator's operating point for a setting, in the band that
    the calibration chooses from the band table."""
    band = choose_band(table, n_int, frac)
    found = noise.noise_sources(setup, band, blocks.control_voltage(table[band], ratio_of(n_int, frac) * F_REF))
    return model.NoiseSources(**{name: found[name] for name in model.NoiseSources.__dataclass_fields__})


def scaling_rows(corner):
    """Bandwidth and peaking at every scaling point, with the band and code of the calibration."""
    for n_int, frac in scaling_settings():
        band, code = corner.choose(n_int, frac)
        point, loop = corner.loop(n_int, frac, band, code)
        aimed = calibration.crossover(calibration.relative_step(corner.table[band], loop.f_out), code)
        print(f"{loop.f_out / 1e6:.0f} MHz (N {loop.n_ratio:.4f}): band {band}, code {code}, vctrl {point.vctrl:.3f} V, "
              f"K_cco {point.k_cco:.4g} Hz/A, g_vi {point.g_vi * 1e6:.2f} uA/V, I_d {loop.i_d * 1e6:.3f} uA, "
              f"f_c {loop.crossover_hz / 1e6:.3f} MHz (calibration aims at {aimed / 1e6:.3f}), "
              f"f_z {loop.zero_hz / 1e6:.3f} MHz, f_p {loop.f_pole / 1e6:.3f} MHz", flush=True)
        print(f"bw_mhz = {model.bandwidth_hz(loop) / 1e6:.4g}")
        print(f"peaking_db = {model.peaking_db(loop):.4g}", flush=True)


def settling_row(corner):
    """The 480 to 504 MHz hop, in the band and with the code chosen at 480 MHz."""
    band, code = corner.choose(*HOP_START)
    target = ratio_of(*HOP_STOP) * F_REF
    if not calibration.holds(corner.table[band], target):
        print(f"settle_us not computed: 504 MHz lies outside the usable range of band {band}, chosen at "
              f"480 MHz, so the logic would not hop in one band", flush=True)
        return
    _, loop = corner.loop(*HOP_STOP, band, code)

    # Report a cycle slip during the hop as a loop that does not settle, not as a failed bench
    try:
        settled = model.settling(loop, start=HOP_START, stop=HOP_STOP)
    except model.ModelError as error:
        if not str(error).startswith("cycle slip"):
            raise
        print(f"settle_us not printed: the model's loop slips a cycle during the hop ({error})", flush=True)
        return
    print(f"hop 480 to 504 MHz in band {band}, code {code}, over 100 accumulator states and dither seeds", flush=True)
    if math.isfinite(settled["settle_us"]):
        print(f"settle_us = {settled['settle_us']:.4g}")
    else:
        print("settle_us not printed: at least one seed is still outside 0.1 % at 6 us, the end of the run")
    print(f"ripple_peak_pct = {settled['ripple_peak_pct']:.4g}")
    print(f"transient_settle_us = {settled['transient_settle_us']:.4g}", flush=True)


def jitter_rows(corner, sources, plot_path, corner_name):
    """Jitter at 504 MHz, and the worst jitter and spur over the fractional settings."""
    print("note: jitter and phase noise are estimates from simulated sensitivities (ISF, gains) and device "
          "noise (.noise), since ngspice has no periodic noise analysis; the reference is taken as clean, and "
          "every setting takes the device noise measured at 504 MHz", flush=True)
    worst_jitter, worst_spur = [], []
    for n_int, frac in grid_settings():
        band, code = corner.choose(n_int, frac)
        _, loop = corner.loop(n_int, frac, band, code)
        by_source = model.noise_by_source(loop, OFFSETS, sources, mash=(n_int, frac, True))
        jitter = model.jitter_s(OFFSETS, sum(by_source.values()), loop.f_out)
        spur = model.spur_dbc(loop, n_int, frac)
        print(f"N {loop.n_ratio:.4f} ({loop.f_out / 1e6:.1f} MHz): band {band}, code {code}, "
              f"f_c {loop.crossover_hz / 1e6:.3f} MHz, jitter {jitter * 1e12:.2f} ps, spur {spur:.1f} dBc "
              f"(dither off)", flush=True)
        worst_jitter.append(jitter)
        worst_spur.append(spur)
        if (n_int, frac) != JITTER_SETTING:
            continue
        print(f"jitter_ps = {jitter * 1e12:.4g}", flush=True)
        for name, density in by_source.items():
            print(f"jitter from {name}: {model.jitter_s(OFFSETS, density, loop.f_out) * 1e12:.2f} ps", flush=True)
        if plot_path:
            plot(plot_path, OFFSETS, by_source, corner_name)
    print(f"jitter_worst_ps = {max(worst_jitter) * 1e12:.4g}")
    print(f"spur_dbc = {max(worst_spur):.4g}", flush=True)


def plot(path, offsets, by_source, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.5, 4.2))
    for name, density in by_source.items():
        axis.semilogx(offsets, 10 * np.log10(density / 2), label=name)
    axis.semilogx(offsets, 10 * np.log10(sum(by_source.values()) / 2), "k", linewidth=2, label="total")
    axis.axvspan(100e3, 25e6, color="grey", alpha=0.08)
    axis.set_xlabel("offset from clk_out (Hz)")
    axis.set_ylabel("L(f) at clk_out (dBc/Hz)")
    axis.set_title(f"Mastip phase noise by source, 504 MHz fractional, {corner_name}\n"
                   f"model estimate from measured sources; reference taken as clean", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    print(f"plot written to {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model", help="run folder outside sign-off")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--plot", default=None, help="phase noise plot at 504 MHz")
    parser.add_argument("--record", default=None, help="folder for the measured band table (default: the run folder)")
    args = parser.parse_args()
    setup = spice.Setup.from_environment(Path(args.out).resolve(), args.corner)

    # Measure the blocks and the device noise
    corner, sources = measure_blocks(setup, args.record)

    # Run the model with the calibration's choices
    print("note: every figure below comes from the phase-domain model with the parameters measured above",
          flush=True)
    scaling_rows(corner)
    settling_row(corner)
    jitter_rows(corner, sources, args.plot, setup.corner)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, blocks.BlockError, calibration.CalibrationError,
            model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
