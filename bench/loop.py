#!/usr/bin/env python3
"""Closed loop on transistors."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from mastip import agreement, mash, measure, spice
from mastip.decks import MODES, LoopDeck, divider_delays, fitted_models, tuning_point

TYPICAL = "tt_27C_1v80"
PHASE_STEP = 2e-9
PHASE_LIMIT = 0.5e-9
FREQUENCY_LIMIT = 1e-3
HOLD_CYCLES = 20
SETTLED_CYCLES = 20
SHORT_OFFSET = 0.3e-9
SHORT_CYCLES = 10
SHORT_RELTOL = 1e-4
QUIET_STOP = 80e-9
BALANCE_SHIFTS = (-100e-12, 0.0, 100e-12)
BALANCE_CYCLES = 6
BALANCE_DROPPED = 2
# Sign-off runs the three balance runs at once; a run by hand may ask for fewer
BALANCE_RUNS = 3

# Benches that build the model loop for step_error_pct. Only the integer one is judged (the
# model_agreement row); the fractional one is printed as the record of the modulator's case.
AGREEMENT_MODES = ("integer", "fractional")


def quiet_run(setup, deck):
    """(time of the first div_out rising edge, oscillator frequency from it to the end) with the
    reference copying div_out. A run with the reference is the same up to the first edge that
    reaches the detector, and the copy keeps the pump's net charge near zero after it."""
    table = run_table(setup, "first_edge", deck.text(reference_delay=None, stop=QUIET_STOP, record="first_edge.txt"))
    _, divider, _ = edges(table, setup.vdd)
    if divider.size == 0:
        raise measure.MeasureError(f"no div_out edge in the first {QUIET_STOP * 1e9:.0f} ns")
    return divider[0], measure.frequency(table["time"], table["v(xcore.clk_fb)"], setup.vdd / 2, start=divider[0])


def reference_delay(first_edge, lead):
    """Delay of the reference pulse that puts its first edge `lead` ahead of the first div_out edge."""
    delay = first_edge - lead - LoopDeck.REFERENCE_EDGE_TO_MIDPOINT
    if delay < 0.5e-9:
        raise spice.SimulationError(f"the first div_out edge comes at {first_edge * 1e9:.2f} ns, too early "
                                    f"for a reference edge {lead * 1e9:.1f} ns ahead of it")
    return delay


def run_table(setup, name, deck):
    """Run a recording deck and read what it wrote to <name>.txt."""
    record = setup.folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    log = spice.run(setup, name, deck)
    table = measure.read_table(record, repeated_times="keep_last")
    table.log = log
    return table


def edges(table, vdd):
    time = table["time"]
    return [measure.crossings(time, table[name], vdd / 2, "rise") for name in ("v(ref_in)", "v(div_out)", "v(clk_out)")]


def presented(table, divider, vdd):
    """The ratio presented before each div_out edge but the last."""
    bits = [table[f"v(ratio{bit})"] for bit in range(4)]
    return measure.presented_ratios(table["time"], bits, divider[:-1], vdd / 2)


def presented_codes(table, divider, vdd):
    """The cancellation code that the cancel cell captures at each div_out edge but the last."""
    bits = [table[f"v(cancel{bit})"] for bit in range(5)]
    return measure.presented_codes(table["time"], bits, divider[:-1], vdd / 2)


def miscounts(name, table, divider, vdd):
    """(miscounts, notes) of a recorded run: the div_out cycles whose clk_fb count differs from
    the ratio presented before the edge that opens them, the first cycle included."""
    feedback = measure.crossings(table["time"], table["v(xcore.clk_fb)"], vdd / 2, "rise")
    counts = measure.divider_counts(feedback, divider)
    expected = presented(table, divider, vdd)
    if len(counts) != len(expected):
        raise measure.MeasureError(f"{name}: {len(counts)} counts against {len(expected)} presented ratios")
    wrong = measure.count_errors(counts, expected, latency_search=False)
    print(f"{name}: {wrong} miscounts in {len(counts)} divider cycles, first counts {counts[:6]}, "
          f"presented {expected[:6]}", flush=True)
    notes = []
    if wrong:
        first = next(index for index, (count, ratio) in enumerate(zip(counts, expected)) if count != ratio)
        notes.append(f"{name}: the divider counted {counts[first]} where {expected[first]} was presented in cycle "
                     f"{first} ({wrong} miscounts in all), so the run is not locked")
    return wrong, notes


def count_check(name, figures, notes, table, divider, vdd):
    """Add the run's miscount figure; a run that miscounts is not locked, whatever its edges say."""
    wrong, count_notes = miscounts(name, table, divider, vdd)
    figures[f"{name.replace(' ', '_')}_miscounts"] = wrong
    if wrong:
        figures["locked"] = 0
        figures.pop("lock_time_us", None)
        notes += count_notes


def modulator_phase(mode, ratios):
    """The modulator's own phase at each div_out edge, from the ratios presented and the
    modulator's sequence from reset; zero in the integer setting."""
    settings = MODES[mode]
    if settings["frac"] == 0:
        return np.zeros(len(ratios) + 1)
    expected = mash.mash_ratios(settings["n_int"], settings["frac"], frac_en=True, dither_en=True,
                                cycles=len(ratios) + 4)
    start = measure.sequence_start(ratios, expected, tail=8)
    n_ratio = n_ratio_of(mode)
    return measure.modulator_phase(ratios, n_ratio, 1 / (n_ratio * settings["f_ref"]), start)


def judge(mode, reference, divider, output, ratios, codes=None):
    """Lock, static phase error and ripple from the edges of a run and the ratios and codes
    presented to the divider and the cancel cell: (figures, notes, trace)."""
    f_ref = MODES[mode]["f_ref"]
    f_target = n_ratio_of(mode) * f_ref

    # Subtract the modulator's phase at each divider edge
    stamps, errors = measure.phase_errors(reference, divider, 1 / f_ref)
    phase = modulator_phase(mode, ratios)
    edge_index = np.clip(np.searchsorted(divider, stamps + errors - 1e-12), 0, divider.size - 1)
    residual = errors - phase[edge_index]
    windows, frequencies = measure.windowed_frequency(output, reference, cycles=8)
    frequency_errors = frequencies / f_target - 1

    # Align per reference edge; a window is timed at its closing edge
    aligned_phase = measure.on_reference(reference, stamps, residual)
    aligned_frequency = measure.on_reference(reference, windows, frequency_errors)
    index = measure.lock_index(aligned_phase, aligned_frequency, PHASE_LIMIT, FREQUENCY_LIMIT, hold=HOLD_CYCLES)

    figures = {"locked": 0 if index is None else 1, "first_phase_error_ps": errors[0] * 1e12}
    notes = []

    # Ripple of the eight-cycle average over the run's second half
    # The loop's own transient is taken off first. Its mean path there is the least-squares
    # quadratic in time over the half: the tail decays with a time constant near 1/(2 pi f_z),
    # about a microsecond, so it is smooth on that span, while the modulator's pattern repeats
    # every 12 or 13 cycles and stays in the ripple.
    half = reference[0] + (reference[-1] - reference[0]) / 2
    figures["ripple_peak_pct"], figures["ripple_rms_pct"] = (
        100 * value for value in measure.ripple_after_transient(windows, frequency_errors, half))

    # Correlate each edge's correction (-c) with the detector's phase error at that edge and its neighbours
    if codes is not None and MODES[mode]["frac"]:
        kept = stamps >= half
        correction = -np.asarray(codes, dtype=float)[np.clip(edge_index, 0, len(codes) - 1)]
        for lag, value in measure.lag_correlations(correction[kept], errors[kept]).items():
            figures[f"cancel_corr_{'m1' if lag < 0 else 'p1' if lag > 0 else '0'}"] = value
    if index is not None:
        figures["lock_time_us"] = reference[index] * 1e6

        # Report the margins from lock on and over the last held cycles
        for name, start in (("held", index), ("last_hold", aligned_phase.size - HOLD_CYCLES)):
            figures[f"{name}_freq_error_pct"] = float(np.max(np.abs(aligned_frequency[start:]))) * 100
            figures[f"{name}_phase_error_ps"] = float(np.max(np.abs(aligned_phase[start:]))) * 1e12
    return figures, notes, (stamps, residual, windows, frequency_errors)


def judge_run(mode, table, vdd):
    """Judge a recorded run."""
    reference, divider, output = edges(table, vdd)
    return judge(mode, reference, divider, output, presented(table, divider, vdd),
                 presented_codes(table, divider, vdd))


def frequency_error(mode, frequency):
    return frequency / (n_ratio_of(mode) * MODES[mode]["f_ref"]) - 1


def long_run(setup, mode, point, deck, name, first_edge, pump_and_c1=True):
    """(table, (model loop, pump currents, C1)) of the loop run from the preset with the 2 ns
    step. The blocks that the model loop is built from are measured at this corner in a folder
    of their own while the long run goes on; a part that the bench does not use is None."""
    with_model = mode in AGREEMENT_MODES
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = None
        if with_model or pump_and_c1:
            blocks = pool.submit(agreement.measured_blocks, setup.subfolder("model_loop"), point, n_ratio_of(mode),
                                 with_model=with_model)
        table = run_table(setup, name, deck.text(reference_delay(first_edge, PHASE_STEP), MODES[mode]["stop"],
                                                 record=f"{name}.txt"))
        return table, blocks.result() if blocks else (None, None, None)


def step_agreement(figures, model_loop, mode, reference, divider, ratios, initial_error):
    """The model's phase-step response against a run's, in % of the step, both from the step's
    first cycle, as step_error_pct; none where the bench leaves the model loop out. In the
    fractional setting the model divides by the ratios that the run presented from its first
    div_out edge, so the raw phase errors compare, the modulator's included."""
    if model_loop is None:
        return
    stamps, errors = measure.phase_errors(reference, divider, 1 / MODES[mode]["f_ref"])
    if not MODES[mode]["frac"]:
        figures["step_error_pct"] = agreement.step_error_pct(model_loop, stamps, errors, initial_error)
        return

    # Start the ratios at the div_out edge of the step
    first = int(np.searchsorted(divider, stamps[0] + errors[0] - 1e-12))
    figures["step_error_pct"] = agreement.step_error_pct(model_loop, stamps, errors, initial_error,
                                                         ratios=ratios[first:])


def whole_run(setup, mode, point, plot_path):
    """The whole transistor loop from the preset, with a 2 ns phase step."""
    deck = LoopDeck(setup, mode, point)
    first_edge, frequency = quiet_run(setup, deck)
    table, (model_loop, pump, _) = long_run(setup, mode, point, deck, "loop", first_edge)
    print(f"cpu_s_per_us = {spice.cpu_seconds(table.log) / (MODES[mode]['stop'] * 1e6):.1f}", flush=True)

    figures, notes, trace = judge_run(mode, table, setup.vdd)
    reference, divider, _ = edges(table, setup.vdd)
    count_check("loop run", figures, notes, table, divider, setup.vdd)
    initial_error = frequency_error(mode, frequency)
    figures["initial_freq_error_pct"] = initial_error * 100
    step_agreement(figures, model_loop, mode, reference, divider, presented(table, divider, setup.vdd),
                   initial_error)
    if "lock_time_us" in figures:
        figures["power_mw"] = measure.mean_power(table["time"], table["i(vdd)"], setup.vdd,
                                                 figures["lock_time_us"] * 1e-6, table["time"][-1]) * 1e3
    notes.append(f"every figure at {setup.corner} comes from the whole transistor loop run (loop.txt), but the "
                 f"initial frequency error, which comes from the same deck run with the reference copying div_out")
    for path in filter(None, (setup.folder / "lock.png", plot_path)):
        plot(path, mode, table, trace, f"transistor loop, {setup.corner}", figures.get("lock_time_us"))
    # Judge the static phase error and the integral path in the integer setting, as the rows ask
    if not MODES[mode]["frac"]:
        whole_run_charges(setup, mode, point, table, pump, figures, notes)
    return figures, notes


def settling_run(setup, mode, point, models):
    """The loop with the oscillator and dividers behavioural, fitted at this corner: (figures,
    notes, end state as a tuning point with vctrl and pole taken mid-cycle at the end, pump
    currents, C1), the last two measured on transistors at this corner beside the run."""
    deck = LoopDeck(setup, mode, point, models=models)
    first_edge, frequency = quiet_run(setup, deck)
    table, (model_loop, pump, c1) = long_run(setup, mode, point, deck, "settling", first_edge)
    figures, notes, trace = judge_run(mode, table, setup.vdd)
    reference, divider, _ = edges(table, setup.vdd)
    count_check("settling run", figures, notes, table, divider, setup.vdd)
    figures["initial_freq_error_pct"] = frequency_error(mode, frequency) * 100
    step_agreement(figures, model_loop, mode, reference, divider, presented(table, divider, setup.vdd),
                   frequency_error(mode, frequency))
    middle = reference[-1] - 0.5 / MODES[mode]["f_ref"]
    time = table["time"]
    end = dict(point, vctrl=float(np.interp(middle, time, table["v(xcore.vctrl)"])),
               pole=float(np.interp(middle, time, table["v(xcore.idamp)"])))
    print(f"settling run ends with vctrl {end['vctrl']:.5f} V and pole node {end['pole']:.5f} V", flush=True)
    plot(setup.folder / "settling.png", mode, table, trace, f"behavioural oscillator and dividers, {setup.corner}",
         figures.get("lock_time_us"))
    return figures, notes, end, pump, c1


def short_run(setup, deck, first_edge, offset):
    """SHORT_CYCLES reference cycles on transistors with the reference `offset` ahead of the
    first div_out edge: (miscounts, vctrl change over the run, phase errors)."""
    name = f"short_{'lead' if offset > 0 else 'lag'}"
    f_ref = MODES[deck.mode]["f_ref"]
    stop = first_edge + (SHORT_CYCLES + 0.5) / f_ref
    table = run_table(setup.subfolder(name), name,
                      deck.text(reference_delay(first_edge, offset), stop, record=f"{name}.txt"))
    time = table["time"]
    reference, divider, output = edges(table, setup.vdd)
    counts = measure.divider_counts(output, divider)
    if len(counts) < SHORT_CYCLES - 1:
        raise measure.MeasureError(f"{name}: the divider made {len(counts)} cycles in {SHORT_CYCLES} reference cycles")

    # Count clk_fb from the first div_out edge on
    expected = presented(table, divider, setup.vdd)
    wrong, count_notes = miscounts(name, table, divider, setup.vdd)
    for note in count_notes:
        print(f"note: {note}", flush=True)
    _, errors = measure.phase_errors(reference, divider, 1 / f_ref)
    before = min(reference[0], divider[0]) - 0.5e-9
    after = max(reference[-1], divider[-1]) + 2e-9
    if after >= time[-1]:
        raise measure.MeasureError(f"{name}: the run ends {(time[-1] - max(reference[-1], divider[-1])) * 1e9:.2f} ns "
                                   f"after its last edge, too soon to read vctrl")
    vctrl = table["v(xcore.vctrl)"]
    drift = float(np.interp(after, time, vctrl) - np.interp(before, time, vctrl))
    print(f"{name}: counts {counts}, presented {expected}, phase errors (ps) {np.round(errors * 1e12, 1).tolist()}, "
          f"vctrl moved {drift * 1e3:+.4f} mV\n", end="", flush=True)
    return wrong, drift, errors


def correction_verdict(lead, lag, pump, c1):
    """(figures, passed) of the two short runs: each (miscounts, vctrl change, phase errors).
    The charge that the vctrl changes show must match what the measured pump current predicts
    from the phase errors of the same runs."""
    wrong = lead[0] + lag[0]
    measured = c1 * (lead[1] - lag[1])
    predicted = (measure.pump_charge(lead[2], pump["up"], pump["down"])
                 - measure.pump_charge(lag[2], pump["up"], pump["down"]))
    matched = measure.correction_matches(measured, predicted)
    figures = {"short_run_miscounts": wrong, "short_run_charge_fc": measured * 1e15,
               "short_run_predicted_fc": predicted * 1e15}
    return figures, wrong == 0 and matched


def two_run(setup, mode, point):
    """The two-run form: settling with the behavioural oscillator and dividers fitted here, then
    short runs on transistors from its end state with the reference ahead and behind."""
    delays = divider_delays(setup, point["band"], point["vctrl"], MODES[mode]["n_int"])
    figures, notes, end, pump, c1 = settling_run(setup, mode, point, fitted_models(setup, point, delays))

    deck = LoopDeck(setup, mode, end, reltol=SHORT_RELTOL)
    first_edge, _ = quiet_run(setup, deck)
    # Run the lead and the lag at once, each in its own folder, since neither needs the other
    with ThreadPoolExecutor(max_workers=2) as pool:
        lead, lag = pool.map(lambda offset: short_run(setup, deck, first_edge, offset),
                             (SHORT_OFFSET, -SHORT_OFFSET))
    short_figures, passed = correction_verdict(lead, lag, pump, c1)
    figures.update(short_figures)
    figures["short_lead_miscounts"], figures["short_lag_miscounts"] = lead[0], lag[0]
    settled = figures["locked"]
    figures["locked"] = int(settled == 1 and passed)
    if not MODES[mode]["frac"]:
        two_run_charges(setup, mode, end, pump, figures, notes)
    notes.append(f"figures at {setup.corner} come from the two-run form: lock, lock time and "
                 f"the model's agreement from the settling run on the behavioural oscillator and dividers fitted "
                 f"here (locked {settled}); "
                 f"the short-run figures from {SHORT_CYCLES} reference cycles on transistors from its end state with "
                 f"the reference {SHORT_OFFSET * 1e9:.1f} ns ahead and behind, against UP {pump['up'] * 1e6:.2f} uA, "
                 f"DN {pump['down'] * 1e6:.2f} uA and C1 {c1 * 1e12:.2f} pF measured here; the initial frequency "
                 f"error from the settling deck run from the preset with the reference copying div_out")
    return figures, notes


def settled_state(table, mode, vdd, bias_filter=True):
    """The end of a loop run as a starting point: vctrl, the pole node and (on transistors) the
    oscillator's bias filter mid-way through the last reference cycle, and the mean phase error
    (div_out less ref_in) of the last SETTLED_CYCLES cycles."""
    period = 1 / MODES[mode]["f_ref"]
    reference, divider, _ = edges(table, vdd)
    _, errors = measure.phase_errors(reference, divider, period)
    if errors.size < SETTLED_CYCLES:
        raise measure.MeasureError(f"{errors.size} phase errors, {SETTLED_CYCLES} needed for the settled offset")
    middle = reference[-1] - period / 2
    time = table["time"]
    state = {"vctrl": float(np.interp(middle, time, table["v(xcore.vctrl)"])),
             "pole": float(np.interp(middle, time, table["v(xcore.idamp)"])),
             "offset": float(np.mean(errors[-SETTLED_CYCLES:]))}
    if bias_filter:
        state["bias_filter"] = {node: float(np.interp(middle, time, table[f"v(xcore.{node})"]))
                                for node in LoopDeck.BIAS_FILTER}
    return state


def balance_run(setup, deck, first_edge, lead, name):
    """BALANCE_CYCLES reference cycles on transistors with the reference `lead` ahead of the first
    div_out edge: (phase errors, charges into C1, charges out of the damping DAC) of the cycles
    after the first BALANCE_DROPPED, each charge over a reference period centred on its edge, and
    the run's CPU seconds."""
    period = 1 / MODES[deck.mode]["f_ref"]
    delay = reference_delay(first_edge, lead)
    last_edge = delay + LoopDeck.REFERENCE_EDGE_TO_MIDPOINT + (BALANCE_CYCLES - 1) * period
    table = run_table(setup.subfolder(name), name,
                      deck.text(delay, last_edge + period / 2 + 1e-9, record=f"{name}.txt"))
    reference, divider, output = edges(table, setup.vdd)
    if reference.size != BALANCE_CYCLES:
        raise measure.MeasureError(f"{name}: {reference.size} reference edges, {BALANCE_CYCLES} expected")

    # Check the divider's count on every whole cycle
    counts = measure.divider_counts(output, divider)
    expected = presented(table, divider, setup.vdd)
    if len(counts) < 2 or measure.count_errors(counts[1:], expected[1:], latency_search=False):
        raise measure.MeasureError(f"{name}: the divider counted {list(counts)}, presented {list(expected)}")

    # Pair every kept reference edge with its divider edge
    stamps, errors = measure.phase_errors(reference, divider, period)
    kept = np.isin(stamps, reference[BALANCE_DROPPED:])
    if np.count_nonzero(kept) != BALANCE_CYCLES - BALANCE_DROPPED:
        raise measure.MeasureError(f"{name}: {np.count_nonzero(kept)} kept reference edges have a divider edge, "
                                   f"{BALANCE_CYCLES - BALANCE_DROPPED} expected")
    time = table["time"]
    stamps, errors = stamps[kept], errors[kept]
    charges = measure.period_charges(time, table["i(v.xcore.vc1)"], stamps, period)
    damping = measure.period_charges(time, table["i(v.xcore.vdamp)"], stamps, period)
    print(f"{name} ({spice.cpu_seconds(table.log):.0f} CPU s): phase errors (ps) {np.round(errors * 1e12, 1).tolist()}, "
          f"charge into C1 (fC) "
          f"{np.round(charges * 1e15, 2).tolist()}, damping DAC (fC) {np.round(damping * 1e15, 2).tolist()}\n",
          end="", flush=True)
    return errors, charges, damping, [spice.cpu_seconds(table.log)]


def static_phase_error(setup, mode, state, bias_filter, pump, figures, notes, source):
    """Static phase error by charge balance: three short transistor runs from the settled state with
    the reference shifted by BALANCE_SHIFTS from the settled offset, and each kept cycle's charge
    into C1 fitted against its phase error."""
    folder = setup.subfolder("balance")
    deck = LoopDeck(folder, mode, state, reltol=SHORT_RELTOL, bias_filter=bias_filter)
    first_edge, _ = quiet_run(folder, deck)

    # Run the three shifts side by side, each in its own folder
    runs = [(state["offset"] + shift, f"balance_{'m' if shift < 0 else 'p'}{abs(shift) * 1e12:.0f}")
            for shift in BALANCE_SHIFTS]
    with ThreadPoolExecutor(max_workers=BALANCE_RUNS) as pool:
        results = list(pool.map(lambda run: balance_run(folder, deck, first_edge, *run), runs))
    errors, charges, damping, seconds = (np.concatenate(parts) for parts in zip(*results))
    seconds = float(np.sum(seconds)) + spice.cpu_seconds((folder.folder / "first_edge.log").read_text())
    print(f"charge balance runs: {seconds:.0f} CPU s with the quiet run\n", end="", flush=True)

    # Fit against the mean of the two pump currents
    current = (pump["up"] + pump["down"]) / 2
    try:
        fit = measure.charge_balance(errors, charges, current)
    except measure.MeasureError as error:
        notes.append(f"no static_phase_error_ps: {error}")
        return None
    figures["static_phase_error_ps"] = abs(fit["offset"]) * 1e12
    figures["static_phase_offset_ps"] = fit["offset"] * 1e12
    figures["balance_gain_ua"] = fit["gain"] * 1e6
    figures["balance_gain_to_pump"] = fit["gain"] / current
    figures["damp_charge_per_cycle_fc"] = float(np.mean(damping)) * 1e15
    notes.append(f"static phase error at {setup.corner} by charge balance: three runs of {BALANCE_CYCLES} "
                 f"reference cycles on transistors from {source}, the reference "
                 f"{', '.join(f'{shift * 1e12:+.0f}' for shift in BALANCE_SHIFTS)} ps from its settled "
                 f"offset of {state['offset'] * 1e12:+.1f} ps, first {BALANCE_DROPPED} cycles of each dropped; "
                 f"G {fit['gain'] * 1e6:.3f} uA (standard error {fit['gain_error'] * 1e6:.3f} uA) against "
                 f"UP {pump['up'] * 1e6:.3f} uA and DN {pump['down'] * 1e6:.3f} uA measured here; the damping "
                 f"DAC's net charge per cycle over the same cycles, "
                 f"{figures['damp_charge_per_cycle_fc']:+.3f} fC, is printed only")
    return fit["offset"]


def integral_path(table, mode, vdd, pump, offset):
    """(figures, matched) of the whole run's integral path: C1's charge through its probe from the
    run's start to the end of its last whole cycle against the charge that the measured pump
    currents predict from the phase errors of the same cycles, taken from the static phase error
    `offset`, where the pump's net charge vanishes."""
    period = 1 / MODES[mode]["f_ref"]
    reference, divider, _ = edges(table, vdd)
    stamps, errors = measure.phase_errors(reference, divider, period)
    time = table["time"]

    # Take the run from its start to half a period after the last whole cycle
    whole = stamps + period / 2 <= time[-1]
    stop = stamps[whole][-1] + period / 2
    measured = measure.charge(time, table["i(v.xcore.vc1)"], time[0], stop)
    predicted = measure.pump_charge(errors[whole] - offset, pump["up"], pump["down"])
    untaken = measure.pump_charge(errors[whole], pump["up"], pump["down"])
    figures = {"integral_charge_fc": measured * 1e15, "integral_predicted_fc": predicted * 1e15,
               "integral_predicted_from_zero_fc": untaken * 1e15}

    # Print the same up to the end of the step's pull-in, where the predicted charge peaks
    per_cycle = [measure.pump_charge([error - offset], pump["up"], pump["down"]) for error in errors[whole]]
    peak = int(np.argmax(np.cumsum(per_cycle)))
    figures["integral_step_charge_fc"] = measure.charge(time, table["i(v.xcore.vc1)"], time[0],
                                                        stamps[whole][peak] + period / 2) * 1e15
    figures["integral_step_predicted_fc"] = float(np.sum(per_cycle[:peak + 1])) * 1e15
    return figures, measure.correction_matches(measured, predicted)


def whole_run_charges(setup, mode, point, table, pump, figures, notes):
    """The whole run's charge checks: the static phase error from the run's end, then the integral
    path, which `locked` needs. A settled loop still reads the static phase error at the detector,
    so the phase errors predict the pump's charge only once taken from it."""
    state = dict(point, **settled_state(table, mode, setup.vdd))
    offset = static_phase_error(setup, mode, state, state["bias_filter"], pump, figures, notes,
                                "the end of the whole run, its bias filter included")
    try:
        if offset is None:
            raise measure.MeasureError("the charge balance gave no static phase error to take the phase errors from")
        integral, matched = integral_path(table, mode, setup.vdd, pump, offset)
    except measure.MeasureError as error:
        integral, matched = {}, False
        notes.append(f"not locked: the integral path could not be judged ({error})")
    figures.update(integral)
    figures["locked"] = int(figures["locked"] == 1 and matched)
    if integral and not matched:
        notes.append(f"not locked: C1 took {integral['integral_charge_fc']:.1f} fC over the run against "
                     f"{integral['integral_predicted_fc']:.1f} fC from its phase errors")


def two_run_charges(setup, mode, end, pump, figures, notes):
    """The static phase error from the settling run's end. The behavioural oscillator has no bias
    filter, so the filter starts from the tuning point's late window, where the fitted model's
    frequency was taken."""
    table = measure.read_table(setup.folder / "settling.txt", repeated_times="keep_last")
    state = dict(end, offset=settled_state(table, mode, setup.vdd, bias_filter=False)["offset"])
    static_phase_error(setup, mode, state, end["bias_filter"], pump, figures, notes,
                       "the settling run's end, the bias filter from the tuning point")


def n_ratio_of(mode):
    return MODES[mode]["n_int"] + MODES[mode]["frac"] / 65536


def plot(path, mode, table, trace, source, lock_time_us=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stamps, errors, windows, frequency_errors = trace
    figure, axes = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    axes[0].plot(table["time"] * 1e6, table["v(xcore.vctrl)"])
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(stamps * 1e6, errors * 1e9, ".-", markersize=3)
    label = "phase error less modulator (ns)" if MODES[mode]["frac"] else "phase error (ns)"
    axes[1].set_ylabel(label)
    axes[2].plot(windows * 1e6, frequency_errors * 100, ".-", markersize=3)
    axes[2].set_ylabel("8-cycle freq. error (%)")
    axes[2].set_xlabel("time (us)")

    # Mark the lock window and the lock time
    axes[1].axhspan(-PHASE_LIMIT * 1e9, PHASE_LIMIT * 1e9, color="green", alpha=0.12, label="lock window")
    axes[2].axhspan(-FREQUENCY_LIMIT * 100, FREQUENCY_LIMIT * 100, color="green", alpha=0.12)
    axes[2].set_ylim(-5 * FREQUENCY_LIMIT * 100, 5 * FREQUENCY_LIMIT * 100)
    if lock_time_us is not None:
        for axis in axes:
            axis.axvline(lock_time_us, color="red", linestyle="--", linewidth=1)
        axes[1].annotate(f"lock {lock_time_us:.2f} us", (lock_time_us, PHASE_LIMIT * 1e9), color="red",
                         xytext=(4, 4), textcoords="offset points", fontsize=8)
    axes[1].legend(fontsize=7, loc="lower right")
    axes[0].set_title(f"Mastip lock, {MODES[mode]['title']}, {source}")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def report(figures, notes):
    """Print the notes, then every figure as name = value for sign-off."""
    for note in notes:
        print(f"note: {note}", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    spice.report_cpu_at_exit()
    global BALANCE_RUNS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--out", default=None, help="run folder outside sign-off")
    parser.add_argument("--corner", default=TYPICAL)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop at any corner")
    parser.add_argument("--balance-runs", type=int, default=BALANCE_RUNS, choices=(1, 2, 3),
                        help="charge-balance runs at once")
    args = parser.parse_args()
    BALANCE_RUNS = args.balance_runs

    setup = spice.Setup.from_environment(args.out or f"build/loop/{args.mode}", args.corner)
    mode = MODES[args.mode]

    # Start every run at once, since the loop benches are the longest of the sign-off
    spice.WAITS_FOR_CORE = False

    # Find the band and control point for the target
    point = tuning_point(setup, 2 * n_ratio_of(args.mode) * mode["f_ref"])
    print(f"band {point['band']}, vctrl {point['vctrl']:.4f} V, pole node {point['pole']:.4f} V, "
          f"node gain {point['node_gain_hz_per_a']:.4g} Hz/A", flush=True)

    # A whole transistor run takes 40 to 50 minutes, so only the typical corner gets one
    if setup.corner == TYPICAL or args.whole:
        figures, notes = whole_run(setup, args.mode, point, args.plot)
    else:
        figures, notes = two_run(setup, args.mode, point)
    figures["band"] = point["band"]
    figures["vctrl_preset_v"] = point["vctrl"]
    figures["preset_freq_error_pct"] = point["initial_freq_error"] * 100
    report(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
