#!/usr/bin/env python3
"""Closed loop on transistors."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from mastip import measure, spice
from mastip.decks import MODES, LoopDeck, fitted_models, tuning_point

TYPICAL = "tt_27C_1v80"
PHASE_STEP = 2e-9
SMALL_STEP = 1e-9
SHORT_CYCLES = 10


def first_divider_edge(setup, deck):
    """Time of the first div_out rising edge with the reference quiet. A run with the reference
    is the same up to its first reference edge."""
    log = spice.run(setup, "first_edge", deck.text(reference_delay=None, stop=80e-9))
    return spice.values(log, ["first_edge"])["first_edge"]


def reference_delay(first_edge, lead):
    """Delay of the reference pulse that puts its first edge `lead` ahead of the first div_out edge."""
    delay = first_edge - lead - LoopDeck.REFERENCE_EDGE_TO_MIDPOINT
    if delay < 0.5e-9:
        raise spice.SimulationError(f"the first div_out edge comes at {first_edge * 1e9:.2f} ns, too early "
                                    f"for a reference edge {lead * 1e9:.1f} ns ahead of it")
    return delay


def edges(table, vdd):
    time = table["time"]
    return [measure.crossings(time, table[name], vdd / 2, "rise") for name in ("v(ref_in)", "v(div_out)", "v(clk_out)")]


def judge(mode, table, vdd, n_ratio):
    """Lock, phase error, power and timing figures of a settling run."""
    time = table["time"]
    reference, divider, output = edges(table, vdd)
    f_target = n_ratio * MODES[mode]["f_ref"]

    stamps, errors = measure.phase_errors(reference, divider, 1 / MODES[mode]["f_ref"])
    windows, frequencies = measure.windowed_frequency(output, reference, cycles=8)
    frequency_errors = frequencies / f_target - 1

    # Align per reference edge; a window is timed at its closing edge
    phase_limit = MODES[mode]["phase_limit_periods"] / f_target + 0.5e-9
    aligned_phase = measure.on_reference(reference, stamps, errors)
    aligned_frequency = measure.on_reference(reference, windows, frequency_errors)
    index = measure.lock_index(aligned_phase, aligned_frequency, phase_limit, 1e-3, hold=20)

    figures = {"locked": 0 if index is None else 1,
               "static_phase_error_ps": measure.static_phase_error(errors, count=20) * 1e12,
               "first_phase_error_ps": errors[0] * 1e12}
    if index is not None:
        lock_time = reference[index]
        figures["lock_time_us"] = lock_time * 1e6
        figures["power_mw"] = measure.mean_power(time, table["i(vdd)"], vdd, lock_time, time[-1]) * 1e3
    return figures, (stamps, errors, windows, frequency_errors)


def whole_run(setup, mode, point, plot_path):
    """The whole transistor loop from the preset, with a 2 ns phase step."""
    deck = LoopDeck(setup, mode, point)
    delay = reference_delay(first_divider_edge(setup, deck), PHASE_STEP)
    stop = MODES[mode]["stop"]
    log = spice.run(setup, "loop", deck.text(delay, stop, record="loop.txt"))
    print(f"cpu_s_per_us = {spice.cpu_seconds(log) / (stop * 1e6):.1f}", flush=True)

    table = measure.read_table(setup.folder / "loop.txt", repeated_times="keep_last")
    figures, trace = judge(mode, table, setup.vdd, n_ratio_of(mode))
    for path in filter(None, (setup.folder / "lock.png", plot_path)):
        plot(path, mode, table, trace, f"transistor loop, {setup.corner}")
    return figures


def settling_run(setup, mode, point):
    """The loop with the oscillator and dividers behavioural, fitted at this corner."""
    deck = LoopDeck(setup, mode, point, models=fitted_models(setup, point))
    delay = reference_delay(first_divider_edge(setup, deck), PHASE_STEP)
    spice.run(setup, "settling", deck.text(delay, MODES[mode]["stop"], record="settling.txt"))
    table = measure.read_table(setup.folder / "settling.txt", repeated_times="keep_last")
    figures, _ = judge(mode, table, setup.vdd, n_ratio_of(mode))
    figures.pop("power_mw", None)
    return figures


def short_run(setup, deck, first_edge, lead):
    """Ten reference cycles of the transistor deck from the preset, with the reference `lead`
    ahead: (divider miscounts, vctrl change over the run)."""
    name = f"short_{'lead' if lead > 0 else 'lag'}"
    mode = deck.mode
    delay = reference_delay(first_edge, lead)
    stop = first_edge + (SHORT_CYCLES + 0.5) / MODES[mode]["f_ref"]
    spice.run(setup, name, deck.text(delay, stop, record=f"{name}.txt"))

    table = measure.read_table(setup.folder / f"{name}.txt", repeated_times="keep_last")
    time, level = table["time"], setup.vdd / 2
    reference, divider, output = edges(table, setup.vdd)
    counts = measure.divider_counts(output, divider)
    if len(counts) < SHORT_CYCLES - 1:
        raise measure.MeasureError(f"the divider made {len(counts)} cycles in {SHORT_CYCLES} reference cycles")

    # A ratio presented before div_out edge k sets the interval from edge k to k + 1
    expected = measure.presented_ratios(time, [table[f"v(ratio{bit})"] for bit in range(4)], divider[:-1], level)
    errors = measure.count_errors(counts[1:], expected[1:], latency_search=False)
    vctrl = table["v(xcore.vctrl)"]
    drift = np.interp(time[-1] - 1e-9, time, vctrl) - np.interp(reference[0], time, vctrl)
    print(f"{name}: counts {counts}, presented {expected}, vctrl moved {drift * 1e3:+.3f} mV", flush=True)
    return errors, drift


def two_run(setup, mode, point):
    """The two-run form: settling with the behavioural oscillator and dividers, and short runs on
    transistors alone that must count right and correct in the right direction. The correction is
    the difference between a run with the reference ahead and one with it behind, which takes out
    the modulator's own phase swing in the fractional setting."""
    figures = settling_run(setup, mode, point)
    deck = LoopDeck(setup, mode, point)
    first_edge = first_divider_edge(setup, deck)
    miscounts_lead, drift_lead = short_run(setup, deck, first_edge, SMALL_STEP)
    miscounts_lag, drift_lag = short_run(setup, deck, first_edge, -SMALL_STEP)
    miscounts, correction = miscounts_lead + miscounts_lag, drift_lead - drift_lag
    figures["short_run_miscounts"] = miscounts
    figures["short_run_correction_mv"] = correction * 1e3
    settled = figures["locked"]
    figures["locked"] = int(settled == 1 and miscounts == 0 and correction > 0)
    print(f"note: figures at {setup.corner} come from the two-run form: settling on the behavioural "
          f"oscillator and dividers fitted here (locked {settled}), and {SHORT_CYCLES} reference cycles "
          f"on transistors with the reference 1 ns ahead and 1 ns behind ({miscounts} miscounts, "
          f"vctrl {correction * 1e3:+.3f} mV more with it ahead)", flush=True)
    return figures


def n_ratio_of(mode):
    return MODES[mode]["n_int"] + MODES[mode]["frac"] / 65536


def plot(path, mode, table, trace, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stamps, errors, windows, frequency_errors = trace
    figure, axes = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    axes[0].plot(table["time"] * 1e6, table["v(xcore.vctrl)"])
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(stamps * 1e6, errors * 1e9, ".-", markersize=3)
    axes[1].set_ylabel("phase error (ns)")
    axes[2].plot(windows * 1e6, frequency_errors * 100, ".-", markersize=3)
    axes[2].set_ylabel("8-cycle freq. error (%)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"Mastip lock, {MODES[mode]['title']}, {source}")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--out", default=None, help="run folder outside sign-off")
    parser.add_argument("--corner", default=TYPICAL)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop at any corner")
    args = parser.parse_args()

    setup = spice.Setup.from_environment(args.out or f"build/loop/{args.mode}", args.corner)
    mode = MODES[args.mode]

    # Find the band and control point for the target
    point = tuning_point(setup, 2 * n_ratio_of(args.mode) * mode["f_ref"])
    print(f"band {point['band']}, vctrl {point['vctrl']:.4f} V, pole node {point['pole']:.4f} V, "
          f"node gain {point['node_gain_hz_per_a']:.4g} Hz/A", flush=True)

    # A whole transistor run takes over 30 minutes, so only the typical corner gets one
    if setup.corner == TYPICAL or args.whole:
        figures = whole_run(setup, args.mode, point, args.plot)
    else:
        figures = two_run(setup, args.mode, point)
    figures["initial_freq_error_pct"] = point["initial_freq_error"] * 100
    figures["band"] = point["band"]
    figures["vctrl_preset_v"] = point["vctrl"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
