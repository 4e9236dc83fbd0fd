#!/usr/bin/env python3
"""Cancellation in the loop."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import importlib.util

import numpy as np

from mastip import measure, spice
from mastip.decks import (DAMP_CODE, DIVIDER_LOAD, MODES, OSCILLATOR_CHAIN, LoopDeck, divider_delays,
                          fitted_models, setting_sources, start_conditions, tuning_point)

# The loop bench's own functions, loaded from its script
_loop_spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent / "loop.py")
loop = importlib.util.module_from_spec(_loop_spec)
_loop_spec.loader.exec_module(loop)

MODE = "fractional"
CYCLES = 10
# The reference's first edge meets the first div_out edge, as the settled loop left it
LEAD = 0.0
# The first div_out edge comes about 7 ns into a transistor run, and one whole count after the
# behavioural divider arms at 2.2 ns, about 24 ns at N = 10
FIRST_EDGE_STOP = 40e-9
# The settling run of the two-run form is cut from 1.2 to 0.5 us: with the divider's first ratio
# taken from its pins, it enters the lock window at 0.32 to 0.36 us at ss and ff, and its slow
# tail after that moves vctrl by about 0.5 mV every 0.1 us, which the cancel charge does not
# depend on
SETTLE_STOP = 0.5e-6
# Cycles at the settling run's end whose phase error, less the modulator's, is printed
END_CYCLES = 10
# Each cycle's charge is taken from a little before its div_out rise to a little before the next
CHARGE_BEFORE = 0.3e-9
# The steady DAC current: cal off, then on, each window after the step has settled
CAL_STEP = 60e-9
CAL_SETTLE = 20e-9
CAL_WINDOW = 30e-9


# The modulator presents code 0 for its first 8 div_out edges after reset, while its reset,
# word load and cancel_en pass their synchronizers. A burst of clock pulses after its reset and
# before the first div_out edge (5 ns or later) runs that start, so every transistor cycle
# carries a live code.
BURST_START = 1.1e-9
BURST_PERIOD = 150e-12
BURST_PULSES = 12


def burst_wave(vdd, start=BURST_START, period=BURST_PERIOD, pulses=BURST_PULSES):
    """PWL of `pulses` clock pulses from `start`, each high for 60 ps between 20 ps ramps."""
    points = [(0.0, 0.0)]
    for pulse in range(pulses):
        rise = start + pulse * period
        points += [(rise, 0.0), (rise + 20e-12, vdd), (rise + 80e-12, vdd), (rise + 100e-12, 0.0)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.4g}" for time, level in points) + ")"


class CancelDeck(LoopDeck):
    """The loop deck with the modulator's start run on a clock burst before the first div_out edge."""

    CLOCK_INPUT = "abridge_in [div_out reset_a one_a 0]"

    def ratio_logic(self):
        text = super().ratio_logic()
        if self.CLOCK_INPUT not in text:
            raise spice.SimulationError("the modulator's lines no longer clock it from div_out as the burst expects")
        burst = (f"vburst burst 0 {burst_wave(self.setup.vdd)}\n"
                 "bmash_clock mash_clock 0 v = max(v(div_out), v(burst))\n")
        return burst + text.replace(self.CLOCK_INPUT, "abridge_in [mash_clock reset_a one_a 0]")


def child_cpu():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def analysis_seconds(folder, before):
    """Sum of ngspice's analysis time over the logs under folder that are not in `before`."""
    total = 0.0
    for path in sorted(set(Path(folder).rglob("*.log")) - before):
        try:
            total += spice.cpu_seconds(path.read_text())
        except spice.SimulationError:
            continue
    return total


class Phase:
    """Measure the CPU seconds of one part of the bench, by the children's rusage and the logs."""

    def __init__(self, setup, name, figures):
        self.setup, self.name, self.figures = setup, name, figures

    def __enter__(self):
        self.cpu = child_cpu()
        self.logs = set(self.setup.folder.rglob("*.log"))
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            cpu = child_cpu() - self.cpu
            analysis = analysis_seconds(self.setup.folder, self.logs)
            self.figures[f"cpu_{self.name}_s"] = cpu
            print(f"{self.name}: {cpu:.1f} CPU s in ngspice processes, {analysis:.1f} s of analysis in their logs",
                  flush=True)
        return False


def damping_deck(setup, band, vctrl, code):
    """The oscillator chain at a band and control voltage with the damping DAC's output through a
    probe, and cal raised at CAL_STEP, so that the DAC's steady current shows as the step."""
    chain = OSCILLATOR_CHAIN.replace("cal ireplica idamp idref damp", "cal ireplica damp_out idref damp\n"
                                     "vdampmeter damp_out idamp 0")
    chain = chain.replace("vctl vctrl 0 0.9", f"vctl vctrl 0 {vctrl:.6g}")
    chain = chain.replace("vcal cal 0 0", f"vcal cal 0 pwl(0 0 {CAL_STEP:.6g} 0 {CAL_STEP + 50e-12:.6g} {{vdd}})")
    if "vdampmeter" not in chain or "pwl" not in chain or f"{vctrl:.6g}" not in chain:
        raise spice.SimulationError("the oscillator chain no longer has the lines that the damping deck edits")
    deck = setup.preamble(f"mastip damping DAC current, band {band}, code {code}", core=False)
    deck += chain + DIVIDER_LOAD + setting_sources(band, code, None)
    deck += start_conditions("", setup.vdd, cells=("vco", "div2"))
    stop = CAL_STEP + CAL_SETTLE + CAL_WINDOW
    deck += ".save i(vdampmeter)\n"
    return deck + spice.control(f"tran 20p {stop:.6g} 0 20p", "set wr_singlescale", "set wr_vecnames",
                                "set numdgt=15", "wrdata damping.txt i(vdampmeter)", "rusage")


def steady_current(time, current, step, settle=CAL_SETTLE, window=CAL_WINDOW):
    """The DAC's steady current (A): the probe's mean before cal rises at `step` less its mean
    after, each over `window` ending at the step or starting `settle` after it. The DAC sinks its
    current from the pole node with cal on, as its UP pulses do, so the difference is positive."""
    before = measure.mean(time, current, step - window, step)
    after = measure.mean(time, current, step + settle, step + settle + window)
    current = before - after
    if not 1e-7 < current < 1e-3:
        raise measure.MeasureError(f"the damping DAC's steady current reads {current:.4g} A")
    return current


def damping_current(setup, band, vctrl, code=DAMP_CODE):
    """The damping DAC's steady current at this corner, band and control voltage (A)."""
    run = setup.subfolder("damping")
    (run.folder / "damping.txt").unlink(missing_ok=True)
    spice.run(run, "damping", damping_deck(run, band, vctrl, code))
    table = measure.read_table(run.folder / "damping.txt")
    current = steady_current(table["time"], table["i(vdampmeter)"], CAL_STEP)
    print(f"damping DAC at code {code}, band {band}, vctrl {vctrl:.4f} V: {current * 1e6:.3f} uA", flush=True)
    return current


def settle(setup, point, stop):
    """The settling run on the behavioural oscillator and dividers fitted here, with the
    cancellation on and the 2 ns step of the two-run form: (figures, end state)."""
    delays = divider_delays(setup, point["band"], point["vctrl"], MODES[MODE]["n_int"])
    deck = LoopDeck(setup, MODE, point, models=fitted_models(setup, point, delays))
    start = first_edge(setup, deck)
    table = loop.run_table(setup, "settling", deck.text(loop.reference_delay(start, loop.PHASE_STEP), stop,
                                                        record="settling.txt"))
    _, _, trace = loop.judge_run(MODE, table, setup.vdd)

    # Fail a settling run that counts other ratios than those presented
    _, divider, _ = loop.edges(table, setup.vdd)
    wrong, count_notes = loop.miscounts("settling run", table, divider, setup.vdd)
    if wrong:
        raise measure.MeasureError("; ".join(count_notes))
    residual = trace[1][np.isfinite(trace[1])]
    if residual.size < END_CYCLES:
        raise measure.MeasureError(f"the settling run has {residual.size} paired cycles, {END_CYCLES} needed")
    figures = {"settling_end_phase_ps": float(np.max(np.abs(residual[-END_CYCLES:]))) * 1e12}
    reference, _, _ = loop.edges(table, setup.vdd)
    middle = reference[-1] - 0.5 / MODES[MODE]["f_ref"]
    time = table["time"]
    end = dict(point, vctrl=float(np.interp(middle, time, table["v(xcore.vctrl)"])),
               pole=float(np.interp(middle, time, table["v(xcore.idamp)"])))
    print(f"settling run: phase error less the modulator's within {figures['settling_end_phase_ps']:.1f} ps over "
          f"its last {END_CYCLES} cycles, ends with vctrl {end['vctrl']:.5f} V and pole node {end['pole']:.5f} V",
          flush=True)
    return figures, end


def first_edge(setup, deck):
    """Time of the first div_out rise of the deck with the reference copying div_out."""
    table = loop.run_table(setup, "first_edge", deck.text(None, FIRST_EDGE_STOP, record="first_edge.txt"))
    _, divider, _ = loop.edges(table, setup.vdd)
    if divider.size == 0:
        raise measure.MeasureError(f"no div_out edge in the first {FIRST_EDGE_STOP * 1e9:.0f} ns")
    return divider[0]


def transistor_cycles(setup, end):
    """CYCLES reference cycles on transistors from the settling run's end state: the run's table."""
    run = setup.subfolder("cycles")
    # The cancel charge is read through its own probe, so the short runs' tight reltol, which
    # their vctrl change needs, is not needed here
    deck = CancelDeck(run, MODE, end)
    start = first_edge(run, deck)
    stop = start + (CYCLES + 0.5) / MODES[MODE]["f_ref"]
    return loop.run_table(run, "cycles", deck.text(loop.reference_delay(start, LEAD), stop, record="cycles.txt"))


def cancel_figures(table, vdd, i_d):
    """Gain, lag weights, sign and centroid of the cancel charge in a run's table, with i_d the
    damping DAC's current: (figures, notes)."""
    time, level = table["time"], vdd / 2
    _, divider, _ = loop.edges(table, vdd)
    clock = measure.crossings(time, table["v(xcore.clk_fb)"], level, "rise")
    if divider.size < CYCLES:
        raise measure.MeasureError(f"the divider made {divider.size} edges in {CYCLES} reference cycles")

    # Count each cycle against the ratio presented, the first included, as every loop run does
    wrong, count_notes = loop.miscounts("transistor cycles", table, divider, vdd)
    if wrong:
        raise measure.MeasureError("; ".join(count_notes))

    # Take each cycle's cancel charge in the UP sense, drawn from the pole node
    codes = np.array(measure.presented_codes(time, [table[f"v(cancel{bit})"] for bit in range(5)], divider, level))
    bounds = divider - CHARGE_BEFORE
    charges, moments = measure.cycle_charges(time, -table["i(v.xcore.vcancel)"], bounds, divider[:-1])
    periods = np.array([(divider[k + 1] - divider[k]) / np.count_nonzero((clock >= divider[k]) & (clock < divider[k + 1]))
                        for k in range(divider.size - 1)])

    # Fit against -c I_d T_out / 16 at lags -1, 0 and +1
    scale = -i_d * periods / 16
    fit = measure.lagged_code_fit(charges, codes, scale)
    weights, errors = fit["weights"], fit["errors"]
    gain = weights[0]
    figures = {"cancel_gain": gain, "cancel_weight_m1": weights[-1], "cancel_weight_p1": weights[1],
               "cancel_sign": float(np.sign(gain)) if abs(gain) >= 0.5 else 0.0,
               "cancel_offset_fc": fit["offset"] * 1e15, "cycles_fitted": fit["rows"],
               "id_ua": i_d * 1e6, "tout_ns": float(np.mean(periods)) * 1e9}
    notes = [f"codes {codes.tolist()}, charges (fC, UP sense) {np.round(charges * 1e15, 3).tolist()}",
             f"fit over {fit['rows']} cycles, condition index {fit['condition']:.2f}, residual "
             f"{fit['residual_rms'] * 1e15:.3f} fC rms, standard errors {errors[-1]:.3f}, {errors[0]:.3f} "
             f"and {errors[1]:.3f} at lags -1, 0 and +1"]
    if abs(gain) >= 0.5:
        figures["cancel_lag_m1_rel"] = weights[-1] / gain
        figures["cancel_lag_p1_rel"] = weights[1] / gain
    else:
        notes.append(f"no lag weights relative to lag 0: its weight {gain:.3f} is under 0.5")

    # Centroid after div_out's rise, over the cycles with a code
    designed = codes[:-1] * scale
    try:
        pooled, latest = measure.code_centroid(charges, moments, designed)
        figures["centroid_ns"] = pooled * 1e9
        figures["centroid_latest_ns"] = latest * 1e9
    except measure.MeasureError as error:
        notes.append(f"no centroid: {error}")
    return figures, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None, help="run folder outside sign-off")
    parser.add_argument("--corner", default=loop.TYPICAL)
    parser.add_argument("--settle-us", type=float, default=SETTLE_STOP * 1e6,
                        help="length of the behavioural settling run")
    args = parser.parse_args()
    spice.report_cpu_at_exit()
    setup = spice.Setup.from_environment(args.out or "build/loop_cancel", args.corner)
    figures = {}

    # Find the band and control point for N = 10.08
    with Phase(setup, "tuning_point", figures):
        point = tuning_point(setup, 2 * loop.n_ratio_of(MODE) * MODES[MODE]["f_ref"])
    print(f"band {point['band']}, vctrl {point['vctrl']:.4f} V, pole node {point['pole']:.4f} V", flush=True)

    # Settle on the fitted behavioural oscillator and dividers
    with Phase(setup, "settling", figures):
        settled, end = settle(setup, point, args.settle_us * 1e-6)
    figures.update(settled)

    # Measure the damping DAC's current, then run the cycles on transistors
    with Phase(setup, "damping", figures):
        i_d = damping_current(setup, end["band"], end["vctrl"])
    with Phase(setup, "transistor", figures):
        table = transistor_cycles(setup, end)
    found, notes = cancel_figures(table, setup.vdd, i_d)
    figures.update(found)
    notes.append(f"figures at {setup.corner} come from {CYCLES} reference cycles on transistors at N = 10.08 "
                 f"from the end state of a {args.settle_us:.2f} us settling run on the behavioural oscillator "
                 f"and dividers fitted here, with I_d the damping DAC's steady current at code {DAMP_CODE} "
                 f"measured here on transistors")
    loop.report(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
