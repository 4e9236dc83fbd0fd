"""Model against transistors on the phase step."""

import math

import numpy as np

from mastip import blocks, damp, decks, model

PHASE_STEP = 2e-9


class AgreementError(ValueError):
    """A trajectory that cannot be compared."""


def _trajectory(stamps, errors):
    stamps = np.asarray(stamps, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if stamps.ndim != 1 or stamps.shape != errors.shape:
        raise AgreementError("stamps and errors must be 1-D arrays of one length")
    if stamps.size < 10:
        raise AgreementError(f"{stamps.size} phase errors, at least 10 needed")
    if not (np.all(np.isfinite(stamps)) and np.all(np.isfinite(errors))):
        raise AgreementError("a stamp or phase error is not a number")
    if np.any(np.diff(stamps) <= 0):
        raise AgreementError("reference edge times must rise")
    return stamps, errors


def step_error_pct(loop, stamps, errors, initial_freq_error, phase_step=PHASE_STEP, ratios=None):
    """Largest difference between the model's and the transistors' phase-error trajectories after
    the step, as a share of the step (%).

    stamps and errors are the transistor run's reference edges and div minus ref errors (s),
    from the edge of the step on: time counts from stamps[0]. The model starts from the same
    phase step (the first div edge that far behind the first reference edge) and the same
    relative frequency error, positive when fast, and is read at the same reference edges. With
    ratios (the ratio of each divider cycle from the step's edge on), the model divides by the
    same sequence while its oscillator locks at n_ratio.
    """
    stamps, errors = _trajectory(stamps, errors)
    step = float(phase_step)
    if not (math.isfinite(step) and abs(step) > 1e-12):
        raise AgreementError(f"the phase step must be a nonzero number of seconds, not {step}")
    if not (math.isfinite(initial_freq_error) and abs(initial_freq_error) < 0.05):
        raise AgreementError(f"initial frequency error {initial_freq_error} is not a relative error")

    # Run the model over the same span from the same start
    elapsed = stamps - stamps[0]
    span = elapsed[-1] + 2 / loop.f_ref
    if ratios is None:
        times, predicted = model.step_response(loop, span, phase_step=step, freq_error=initial_freq_error)
    else:
        # Pad past the last compared edge, which no later ratio can move
        ratios = np.asarray(ratios, dtype=float)
        if ratios.ndim != 1 or ratios.size < stamps.size - 1 or not np.all(ratios > 0):
            raise AgreementError(f"{ratios.size} divider ratios for {stamps.size} edges")
        cycles = int(math.floor(span * loop.f_ref + 1e-9)) + 1
        padded = np.concatenate([ratios, np.full(max(cycles - ratios.size, 0), loop.n_ratio)])
        times, predicted = model.step_response(loop, span, phase_step=step, freq_error=initial_freq_error,
                                               ratios=padded, f_lock=loop.f_vco)
    times, predicted = _trajectory(times, predicted)

    # Read it at the transistor run's edges
    model_elapsed = times - times[0]
    if model_elapsed[-1] < elapsed[-1]:
        raise AgreementError(f"the model ran {model_elapsed[-1] * 1e6:.2f} us, the transistors {elapsed[-1] * 1e6:.2f} us")
    at_edges = np.interp(elapsed, model_elapsed, predicted)
    return float(np.max(np.abs(at_edges - errors)) / abs(step) * 100)


def tuning_point_loop(point, n_ratio, i_cp, c1, i_d, f_ref=blocks.F_REF):
    """The model loop at a tuning point of decks.tuning_point (slope, node gain, pole conductance
    and capacitance measured there), with the pump current, C1 and the damping current during a
    pulse measured at the same corner."""
    for name in ("slope_hz_per_v", "node_gain_hz_per_a", "pole_conductance_s", "pole_capacitance_f"):
        value = point.get(name)
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise AgreementError(f"tuning point {name} must be a positive number, not {value}")
    for name, value in (("i_cp", i_cp), ("c1", c1), ("i_d", i_d)):
        if not (math.isfinite(value) and value > 0):
            raise AgreementError(f"{name} must be positive, not {value}")
    k_cco = point["node_gain_hz_per_a"]
    return model.Loop(f_ref=f_ref, n_ratio=n_ratio, k_cco=k_cco, g_vi=point["slope_hz_per_v"] / k_cco,
                      i_cp=i_cp, c1=c1, i_d=i_d,
                      f_pole=point["pole_conductance_s"] / (2 * math.pi * point["pole_capacitance_f"]))


def measured_loop(setup, point, n_ratio, code=decks.DAMP_CODE):
    """The model loop at a corner's tuning point, with the pump, C1 and the damping DAC at `code`
    measured at the same corner. The DAC's pulse current follows the replica current of the point."""
    return measured_blocks(setup, point, n_ratio, code)[0]


def measured_blocks(setup, point, n_ratio, code=decks.DAMP_CODE, with_model=True):
    """(model loop, pump currents, C1) of measured_loop, for a bench that also judges charge
    against the pump current and C1 of the same corner. Without the model, the damping DAC
    is not measured and the model loop is None."""
    pump = decks.pump_current(setup)
    c1 = decks.loop_capacitance(setup)
    if not with_model:
        return None, pump, c1
    dac = damp.measure_damp(setup, code=code)
    i_d = point["replica_a"] * blocks.pulse_per_code(dac, code) * code
    loop = tuning_point_loop(point, n_ratio, (pump["up"] + pump["down"]) / 2, c1, i_d)
    print(f"model loop at the tuning point: f_c {loop.crossover_hz / 1e6:.3f} MHz, f_z {loop.zero_hz / 1e6:.3f} MHz, "
          f"f_p {loop.f_pole / 1e6:.3f} MHz, I_d {i_d * 1e6:.3f} uA, I_cp {loop.i_cp * 1e6:.2f} uA, "
          f"C1 {c1 * 1e12:.2f} pF", flush=True)
    return loop, pump, c1
