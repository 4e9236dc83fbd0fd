#!/usr/bin/env python3
"""Phase-domain model bench."""

import argparse
import dataclasses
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
SETTLE_SEEDS = 100
SETTLE_STOP = 6e-6
GRID_FRACTIONS = (0.1, 0.25, 0.5, 0.75, 0.9)
OFFSETS = np.geomspace(10e3, 25e6, 400)
CANCEL_DECK = spice.ROOT / "bench/decks/cancel.sp"
CANCEL_FIGURES = ("gain_300", "gain_600", "centroid_300_ns", "centroid_600_ns")
CANCEL_ENDS = (300e6, 600e6)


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


def cancel_deck_text(setup, text):
    """The cancel bench's deck on this bench's header and cells, as sign-off runs it: the title
    line replaced by the preamble and the deck's own includes dropped."""
    lines = text.splitlines()
    body = [line.replace("$ROOT", str(spice.ROOT)) for line in lines[1:]
            if not line.strip().lower().startswith((".include", ".lib"))]
    return setup.preamble(lines[0] if lines else "mastip cancel", standard_cells=True) + "\n".join(body) + "\n"


def check_cancel_deck():
    if not CANCEL_DECK.is_file():
        raise blocks.BlockError(f"{CANCEL_DECK.relative_to(spice.ROOT)} is missing, so the model has no measured "
                                f"cancel gain or centroid")


def cancel_figures(setup):
    """Gain and centroid of the cancel cell at 300 and 600 MHz, from the cancel bench's deck."""
    check_cancel_deck()
    log = spice.run(setup, "cancel", cancel_deck_text(setup, CANCEL_DECK.read_text()))
    found = spice.values(log, CANCEL_FIGURES)
    for name in CANCEL_FIGURES:
        print(f"cancel {name} = {found[name]:.4g}", flush=True)
    return found


def cancel_at(cancel, f_out):
    """(gain, centroid in s) at an output frequency, interpolated in T_out between 300 and 600 MHz."""
    share = (1 / f_out - 1 / CANCEL_ENDS[0]) / (1 / CANCEL_ENDS[1] - 1 / CANCEL_ENDS[0])
    gain = cancel["gain_300"] + share * (cancel["gain_600"] - cancel["gain_300"])
    centroid = cancel["centroid_300_ns"] + share * (cancel["centroid_600_ns"] - cancel["centroid_300_ns"])
    return gain, centroid * 1e-9


class Corner:
    """What the blocks measured at one corner, and the loop that the calibration sets up from it.
    cancel holds the cancel bench's figures; without them the loop has no cancellation."""

    def __init__(self, table, holds, pump, c1, per_code, cancel=None):
        self.table = table
        self.holds = holds
        self.pump = pump
        self.c1 = c1
        self.per_code = per_code
        self.cancel = cancel

    def choose(self, n_int, frac):
        """Band and damping code of the calibration at a setting."""
        band = choose_band(self.table, n_int, frac)
        return band, calibration.damping_code(self.table[band], ratio_of(n_int, frac) * F_REF, frac != 0)

    def point(self, band, f_out):
        return blocks.operating_point(self.table[band], self.holds[(band, HOLD_LOW)],
                                      self.holds[(band, HOLD_HIGH)], f_out)

    def loop(self, n_int, frac, band, code):
        """The model loop locked at a setting in a band, with a damping code, and the cancellation
        in a fractional setting."""
        ratio = ratio_of(n_int, frac)
        point = self.point(band, ratio * F_REF)
        gain, centroid = cancel_at(self.cancel, ratio * F_REF) if self.cancel and frac else (0.0, 0.0)
        return point, model.Loop(f_ref=F_REF, n_ratio=ratio, k_cco=point.k_cco, g_vi=point.g_vi,
                                 i_cp=self.pump, c1=self.c1, i_d=blocks.damping_current(point, code, self.per_code),
                                 f_pole=point.f_pole, cancel_gain=gain, cancel_centroid=centroid)


def measure_blocks(setup, record, noise_setting=JITTER_SETTING, with_cancel=False):
    """(Corner, noise sources): every block figure that the model takes at this corner, and the
    device noise at a setting (none without one). with_cancel runs the cancel bench's deck too."""
    print(f"model bench at {setup.corner}: measuring the blocks (schematic)", flush=True)

    # Stop before any run when the cancel bench's deck is missing
    if with_cancel:
        check_cancel_deck()

    # Measure the damping DAC, the pump and C1 beside the band table's runs, since none needs
    # another, and the device noise once the table gives its operating point
    with ThreadPoolExecutor(max_workers=4) as pool:
        measured_dac = pool.submit(damp.measure_damp, setup, code=blocks.CAL_CODE)
        measured_pump = pool.submit(decks.pump_current, setup)
        measured_c1 = pool.submit(decks.loop_capacitance, setup)
        measured_cancel = pool.submit(cancel_figures, setup) if with_cancel else None
        table, runs = blocks.measure_band_runs(setup)
        measured_noise = pool.submit(noise_at, setup, table, *noise_setting) if noise_setting else None
        dac, pump, c1 = measured_dac.result(), measured_pump.result(), measured_c1.result()
        sources = measured_noise.result() if measured_noise else None
        cancel = measured_cancel.result() if measured_cancel else None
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
    return Corner(table, holds, (pump["up"] + pump["down"]) / 2, c1, per_code, cancel), sources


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
    print(f"hop 480 to 504 MHz in band {band}, code {code}, over {SETTLE_SEEDS} accumulator states and dither "
          f"seeds, cancel gain {loop.cancel_gain:.3f} and centroid {loop.cancel_centroid * 1e9:.2f} ns", flush=True)
    for suffix, each in (("", loop), ("_off", dataclasses.replace(loop, cancel_gain=0.0))):
        # Report a cycle slip during the hop as a loop that does not settle, not as a failed bench
        try:
            settled = model.settling(each, start=HOP_START, stop=HOP_STOP, seeds=SETTLE_SEEDS, t_stop=SETTLE_STOP)
        except model.ModelError as error:
            if not str(error).startswith("cycle slip"):
                raise
            print(f"settle_us{suffix} not printed: the model's loop slips a cycle during the hop ({error})", flush=True)
            continue
        for line in settling_lines(settled, suffix, SETTLE_STOP):
            print(line, flush=True)


def settling_lines(settled, suffix="", t_stop=6e-6):
    """The settling figures of model.settling as the bench prints them."""
    if math.isfinite(settled["settle_us"]):
        lines = [f"settle_us{suffix} = {settled['settle_us']:.4g}"]
    else:
        lines = [f"settle_us{suffix} not printed: not settled, {settled['late_seeds']} of {settled['seeds']} seeds "
                 f"last leave 0.1 % in the second half of the {t_stop * 1e6:.3g} us run, which is ripple"]
    return lines + [f"ripple_peak_pct{suffix} = {settled['ripple_peak_pct']:.4g}",
                    f"ripple_rms_pct{suffix} = {settled['ripple_rms_pct']:.4g}",
                    f"transient_settle_us{suffix} = {settled['transient_settle_us']:.4g}"]


def jitter_rows(corner, sources, plot_path, corner_name):
    """Jitter at 504 MHz, and the worst jitter and spur over the fractional settings."""
    print("note: jitter and phase noise are estimates from simulated sensitivities (ISF, gains) and device "
          "noise (.noise), since ngspice has no periodic noise analysis; the reference is taken as clean, and "
          "every setting takes the device noise measured at 504 MHz; the pump's duty comes from the model's "
          "locked phase errors at each setting", flush=True)
    worst = {"": ([], []), "_off": ([], [])}
    for n_int, frac in grid_settings():
        band, code = corner.choose(n_int, frac)
        _, loop = corner.loop(n_int, frac, band, code)
        figures = []
        for suffix, each in (("", loop), ("_off", dataclasses.replace(loop, cancel_gain=0.0))):
            errors = model.locked_errors(each, (n_int, frac))
            by_source = model.noise_by_source(each, OFFSETS, sources, mash=(n_int, frac, True), phase_errors=errors)
            jitter = model.jitter_s(OFFSETS, sum(by_source.values()), each.f_out)
            spur = model.spur_dbc(each, n_int, frac)
            worst[suffix][0].append(jitter)
            worst[suffix][1].append(spur)
            figures.append((jitter, spur))
            if (n_int, frac) != JITTER_SETTING:
                continue
            white, flicker = model.pump_duty(sources.pump_duty, errors, each.f_ref)
            print(f"jitter_ps{suffix} = {jitter * 1e12:.4g}", flush=True)
            print(f"pump duty{suffix} from the locked phase errors: {white:.4f} for white noise and "
                  f"{math.sqrt(flicker):.4f}² for flicker, against a reset overlap of {sources.pump_duty:.4f}",
                  flush=True)
            for name, density in by_source.items():
                print(f"jitter{suffix} from {name}: {model.jitter_s(OFFSETS, density, each.f_out) * 1e12:.2f} ps",
                      flush=True)
            if plot_path and not suffix:
                plot(plot_path, OFFSETS, by_source, corner_name)
        (jitter, spur), (jitter_off, spur_off) = figures
        print(f"N {loop.n_ratio:.4f} ({loop.f_out / 1e6:.1f} MHz): band {band}, code {code}, "
              f"f_c {loop.crossover_hz / 1e6:.3f} MHz, cancel gain {loop.cancel_gain:.3f} and centroid "
              f"{loop.cancel_centroid * 1e9:.2f} ns, jitter {jitter * 1e12:.2f} ps ({jitter_off * 1e12:.2f} off), "
              f"spur {spur:.1f} dBc ({spur_off:.1f} off, dither off)", flush=True)
    for suffix, (jitters, spurs) in worst.items():
        print(f"jitter_worst_ps{suffix} = {max(jitters) * 1e12:.4g}")
        print(f"spur_dbc{suffix} = {max(spurs):.4g}", flush=True)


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

    # Measure the blocks, the cancel cell and the device noise
    corner, sources = measure_blocks(setup, args.record, with_cancel=True)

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
