"""Noise sources of the loop"""

import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import nnls

from mastip import decks, spice

FIT_BAND = (1e3, 100e6)

# The pump's cascode nodes roll its noise off above about 10 MHz, so it is fitted below that, which
# overstates it above. The vco's bias filter holds the pole spectrum low below about 100 kHz, so
# that fit covers the offsets that the jitter integral sees.
PUMP_FIT_BAND = (1e3, 10e6)
POLE_FIT_BAND = (200e3, 10e6)
SWEEP = "dec 10 1k 100meg"
RING_SWEEP = "dec 5 1k 100meg"
STAGES = 3

KICKS = 20
KICK_SPACING = 2
KICK_CHARGE = 5e-15
KICK_WIDTH = 20e-12
STEPS_PER_CYCLE = 200
WARMUP_CYCLES = 8
TAIL_CYCLES = 3
PRE_RUN = 16e-9
CAPACITANCE_PROBE_HZ = 100e6

RING_NODES = ("r1", "r2", "r3")

# Noise fails on KLU in ngspice 45, so every deck here selects the sparse solver
SOLVER = ".options sparse\n"

# With the ring held mid-swing at -40 C, gmin and source stepping fail before the transient
# operating point succeeds, so a failed Newton start goes straight to the transient one
OPERATING_POINT = "optran 1 0 0 100n 10u 0"

# At ff and -40 C the transient operating point of the pole deck can still end in NaN under the
# kit's compatibility mode, and one with a 1 us supply ramp converges there. It is tried second,
# since the ramp is not needed elsewhere.
RAMPED_OPERATING_POINT = "optran 1 0 0 100n 10u 1u"

# The vco's bias diode, which loads the bias cell's second sink in the pump decks
VCO_BIAS_LOAD = ("xmvco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 "
                 "pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1")


def fit_spectrum(frequency, density, band=FIT_BAND):
    """White level and flicker coefficient of S(f) = white + flicker / f, fitted to a one-sided
    power spectral density over band with equal weight on each point's relative error.
    Returns (white, flicker, worst relative deviation of the fit)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise ValueError("frequency and density must be two 1-D arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies do not rise")
    if np.any(density <= 0):
        # A fully-on nfet_g5v0d10v5 is known to give negative thermal noise
        raise ValueError(f"the spectrum is not positive (lowest {density.min():.3g})")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 4:
        raise ValueError(f"only {inside.sum()} points lie in the fit band")
    f, s = frequency[inside], density[inside]

    # Solve for both terms, never negative, in relative error
    design = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), _ = nnls(design, np.ones_like(s))
    if white <= 0:
        raise ValueError("the spectrum has no white floor")
    deviation = np.max(np.abs((white + flicker / f) / s - 1))
    return white, flicker, deviation


def edge_times(time, voltage, threshold, rising_only=False):
    """Crossings of threshold, in both directions or rising only, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(voltage, dtype=float) - threshold
    below = offset < 0
    crossing = (below[:-1] & ~below[1:]) if rising_only else (below[:-1] != below[1:])
    index = np.where(crossing)[0]
    share = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def rising_edges(time, voltage, threshold):
    return edge_times(time, voltage, threshold, rising_only=True)


def kick_shifts(reference_edges, kicked_edges, kick_times, period):
    """Advance of the edges caused by each kick (s, positive when the edges come earlier).

    The edges of both runs are matched in order. The shift after a kick is the mean advance over
    the last cycle before the next kick, or before the end for the last one, and each kick is
    credited with the change from the shift before it."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if reference_edges.shape != kicked_edges.shape:
        raise ValueError(f"the runs have {reference_edges.size} and {kicked_edges.size} edges")
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= period):
        raise ValueError("the kicks must be more than one period apart and at least one")
    advance = reference_edges - kicked_edges
    ends = np.append(kick_times[1:], reference_edges[-1] + period / 2)

    def settled(end):
        window = (reference_edges >= end - period) & (reference_edges < end)
        if not window.any():
            raise ValueError(f"no edge in the cycle before {end:.4g} s")
        return advance[window].mean()

    before = settled(kick_times[0])
    after = np.array([settled(end) for end in ends])
    return np.diff(np.concatenate([[before], after])), before


def kick_phases(kick_times, reference_rising):
    """Phase (0 to 1) of each kick after the latest rising edge of the reference node."""
    reference_rising = np.asarray(reference_rising, dtype=float)
    phases = []
    for when in kick_times:
        index = np.searchsorted(reference_rising, when) - 1
        if index < 0 or index + 1 >= reference_rising.size:
            raise ValueError(f"the kick at {when:.4g} s has no reference cycle around it")
        start, stop = reference_rising[index], reference_rising[index + 1]
        phases.append((when - start) / (stop - start))
    return np.array(phases)


def cycle_mean(phases, values):
    """Mean over one cycle of samples at the given phases, by the trapezoid rule around the circle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 3:
        raise ValueError("at least three phases, each with a value, are needed")
    if np.any((phases < 0) | (phases >= 1)) or not np.all(np.isfinite(values)):
        raise ValueError("phases must lie in [0, 1) and values be finite")
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    x = np.append(x, x[0] + 1)
    y = np.append(y, y[0])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def impulse_sensitivity(phases, shifts, charge, f_osc, q_max):
    """Γ at each kick, with its rms and mean over the cycle: Γ = 2π · Δt · f_osc · q_max / Δq."""
    if charge <= 0 or f_osc <= 0 or q_max <= 0:
        raise ValueError("charge, frequency and charge swing must be positive")
    gamma = 2 * math.pi * np.asarray(shifts, dtype=float) * f_osc * q_max / charge
    return {"gamma": gamma,
            "gamma_rms": math.sqrt(cycle_mean(phases, gamma ** 2)),
            "gamma_dc": cycle_mean(phases, gamma)}


def ring_phase_noise(phases, shifts, charge, f_osc, white, flicker, stages=STAGES):
    """Coefficients of L(Δf) = ring_white / Δf² + ring_flicker / Δf³ (1/Hz) at f_osc.

    white[k] is the node's white current noise at phase k, flicker[k] holds each device's flicker
    coefficient there (one row per kick, one column per device, or one value for a single
    device). The noise is cyclostationary, so it is weighted by Γ(τ) at the same phase. For
    white noise the phase's one-sided spectrum is mean(Γ² S) / (q_max² (2π Δf)²) and L is half
    of it, which is L = Γ_rms² · S / (8π² · q_max² · Δf²) for a stationary source. Flicker enters
    through the cycle mean of Γ · √flicker, device by device, and the devices add in power.
    Since Γ / q_max = 2π · f_osc · Δt / Δq, q_max drops out. The stages are taken as equal, so one
    node's sum is multiplied by their number."""
    sensitivity = np.asarray(shifts, dtype=float) / charge
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float).reshape(sensitivity.size, -1)
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")
    ring_white = stages * f_osc ** 2 * cycle_mean(phases, sensitivity ** 2 * white) / 2
    ring_flicker = stages * f_osc ** 2 * sum(cycle_mean(phases, sensitivity * np.sqrt(device)) ** 2
                                             for device in flicker.T) / 2
    return ring_white, ring_flicker


def dbc_per_hz(ring_white, ring_flicker, offset):
    return 10 * math.log10(ring_white / offset ** 2 + ring_flicker / offset ** 3)


def fresh_run(setup, name, deck, outputs):
    """Run a deck after removing the files it writes, so that a run that stops early cannot leave
    an older run's results to be read."""
    for output in outputs:
        (setup.folder / output).unlink(missing_ok=True)
    return spice.run(setup, name, deck)


def operating_point_run(setup, name, deck, outputs):
    """fresh_run of a deck that starts from OPERATING_POINT, run again from the ramped operating
    point when the first one fails."""
    try:
        return fresh_run(setup, name, deck, outputs)
    except spice.SimulationError as error:
        print(f"{name}: {error}; running it again from a ramped operating point", flush=True)
        if OPERATING_POINT not in deck:
            raise
        return fresh_run(setup, f"{name}_ramped", deck.replace(OPERATING_POINT, RAMPED_OPERATING_POINT), outputs)


def read_spectrum(path):
    """Frequency and power density from a wrdata file of an amplitude spectrum (per √Hz)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"cannot read the spectrum {path}: {error}") from error
    if table.shape[0] < 4 or table.shape[1] < 2:
        raise spice.SimulationError(f"the spectrum {path} has too few rows or columns")
    return table[:, 0], table[:, 1] ** 2


def fit_file(path, band=FIT_BAND):
    frequency, density = read_spectrum(path)
    try:
        return fit_spectrum(frequency, density, band)
    except ValueError as error:
        raise spice.SimulationError(f"{path.name}: {error}") from error


def read_device_noise(path):
    """Output noise of each device (power density, by device name) and the frequencies, from an
    ASCII raw file of a noise analysis written with one summary per point. A device's parts
    (its flicker, its resistances) are left out, since its own vector already holds them."""
    try:
        head, body = path.read_text().split("Values:", 1)
        count = int(re.search(r"No. Variables:\s*(\d+)", head).group(1))
        points = int(re.search(r"No. Points:\s*(\d+)", head).group(1))
        names = re.findall(r"^\t\d+\t(\S+)\t", head, re.MULTILINE)
        numbers = np.array(body.split(), dtype=float).reshape(points, count + 1)[:, 1:]
    except (OSError, AttributeError, ValueError) as error:
        raise spice.SimulationError(f"cannot read the device noise in {path}: {error}") from error
    if len(names) != count or names[0] != "frequency":
        raise spice.SimulationError(f"{path} names {len(names)} of {count} vectors")
    known = set(names)
    devices = {name: numbers[:, index] ** 2 for index, name in enumerate(names)
               if name.startswith("onoise.") and name.rsplit(".", 1)[0] not in known}
    if not devices:
        raise spice.SimulationError(f"{path} holds no device noise")
    return numbers[:, 0], devices


def fit_devices(path):
    """White level of the whole node and flicker coefficient of each device."""
    frequency, devices = read_device_noise(path)
    try:
        white, _, deviation = fit_spectrum(frequency, sum(devices.values()))
        flicker = {}
        for name, density in devices.items():
            if np.any(density < 0):
                raise ValueError(f"{name} has negative noise")
            inside = density > 0
            flicker[name] = fit_spectrum(frequency[inside], density[inside])[1] if inside.sum() >= 4 else 0.0
    except ValueError as error:
        raise spice.SimulationError(f"{path.name}: {error}") from error
    return white, flicker, deviation


def chain(setup, title, band, vctrl):
    """The oscillator with its real neighbours at one band and control voltage."""
    text = decks.OSCILLATOR_CHAIN
    if "vctl vctrl 0 0.9" not in text:
        raise spice.SimulationError("the oscillator chain has no control source to set")
    text = text.replace("vctl vctrl 0 0.9", f"vctl vctrl 0 {vctrl:.6g}")
    deck = setup.preamble(title, core=False) + SOLVER + text + decks.DIVIDER_LOAD
    return deck + decks.setting_sources(band, decks.DAMP_CODE, None)


def pump_noise_deck(setup, vctrl):
    """Pump with UP and DN forced on, its output held at vctrl through a current meter."""
    deck = setup.preamble("mastip pump noise", core=False) + SOLVER
    deck += f"""
vdd vdd 0 dc {{vdd}} ac 1
ven en 0 {{vdd}}
xbias vdd 0 en ibias_cp ibias_vco vhold_lo vhold_hi bias
{VCO_BIAS_LOAD}
vref ref 0 0
vdiv div 0 0
vhold hold 0 0
vvsel vsel 0 0
xpfd vdd 0 ref div ibias_cp hold vsel vhold_lo vhold_hi vctrl up upb dn dnb pfd_cp

* The latches reset as soon as both are set, so the switch gates are forced on
vforce_up up 0 {{vdd}}
vforce_upb upb 0 0
vforce_dn dn 0 {{vdd}}
vforce_dnb dnb 0 0

* control node held, its current read as 1 V per A
vhold_ctrl held 0 {vctrl:.6g}
vsense held vctrl 0
hmeter meter 0 vsense 1
"""
    return deck + spice.control(
        f"noise v(meter) vdd {SWEEP}",
        "setplot previous",
        "wrdata pump_noise.txt onoise_spectrum",
        "rusage")


def overlap_deck(setup, vctrl):
    """Detector and pump in lock: reference and feedback edges at the same instant."""
    period = 1 / decks.F_REF
    clock = f"pulse(0 {{vdd}} 2n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})"
    deck = setup.preamble("mastip pump overlap", core=False) + SOLVER
    deck += f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en ibias_cp ibias_vco vhold_lo vhold_hi bias
{VCO_BIAS_LOAD}
vref ref_source 0 {clock}
rref ref_source ref 50
vdiv div_source 0 {clock}
rdiv div_source div 50
vhold hold 0 0
vvsel vsel 0 0
vctl vctrl 0 {vctrl:.6g}
xpfd vdd 0 ref div ibias_cp hold vsel vhold_lo vhold_hi vctrl up upb dn dnb pfd_cp
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
.ic v(xpfd.qup)=0 v(xpfd.qupb)={{vdd}} v(xpfd.qdn)=0 v(xpfd.qdnb)={{vdd}}
"""
    half = setup.vdd / 2

    # A 50 ps step puts the overlap about 8 % above its value at 10 or 20 ps
    return deck + spice.control(
        f"tran 20p {2.5 * period:.6g} 0 20p",
        f"meas tran up_rise when v(up)={half} rise=2",
        f"meas tran up_fall when v(up)={half} fall=2",
        f"meas tran dn_rise when v(dn)={half} rise=2",
        f"meas tran dn_fall when v(dn)={half} fall=2",
        "print up_rise up_fall dn_rise dn_fall",
        "rusage")


def pole_deck(setup, band, vctrl, vring):
    """Chain at its operating point, the ring's supply held at vring and its nodes at the same
    level, which turns the ring's pfets off. Referred to a unit current into the pole node, the
    supply current's noise is the equivalent pole-node noise of everything that feeds the ring,
    and the node's own voltage noise gives the pole node's short-circuit noise alone."""
    deck = chain(setup, "mastip pole node noise", band, vctrl)
    if "iprobe idamp 0 0" not in deck:
        raise spice.SimulationError("the oscillator chain has no pole-node probe to drive")
    deck = deck.replace("iprobe idamp 0 0", "iprobe idamp 0 dc 0 ac 1")
    deck += "".join(f"vforce_{node} xvco.{node} 0 {vring:.6g}\n" for node in (*RING_NODES, "vring"))
    deck += "hmeter meter 0 vforce_vring 1\n"
    return deck + spice.control(
        OPERATING_POINT,
        f"noise v(meter) iprobe {SWEEP}",
        "setplot previous",
        "wrdata pole_noise.txt inoise_spectrum",
        f"noise v(idamp) iprobe {SWEEP}",
        "setplot previous",
        "wrdata pole_node_noise.txt inoise_spectrum",
        "rusage")


def ring_transient_deck(setup, band, vctrl, step, stop, name, kicks=(), charge=KICK_CHARGE):
    """Chain in free oscillation, recording the ring; each kick is a triangle of charge into r1.
    The unkicked run keeps the source at zero charge, so that both runs share its breakpoints."""
    deck = chain(setup, f"mastip ring {name}", band, vctrl)
    deck += decks.start_conditions("", setup.vdd, cells=("vco", "div2"))
    if len(kicks):
        peak = 2 * charge / KICK_WIDTH
        rows = [f"+ {when - KICK_WIDTH / 2:.12g} 0 {when:.12g} {peak:.6g} {when + KICK_WIDTH / 2:.12g} 0"
                for when in kicks]
        deck += "ikick 0 xvco.r1 pwl(0 0\n" + "\n".join(rows) + ")\n"
    probes = " ".join(f"v(xvco.{node})" for node in (*RING_NODES, "vring"))
    deck += f".save {probes}\n"
    return deck + spice.control(
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"wrdata {name}.txt {probes}",
        "rusage")


def ring_noise_deck(setup, band, vctrl, states):
    """Ring nodes and ring supply held at the given states; for each, the noise current into r1
    and r1's capacitance to ground."""
    deck = chain(setup, "mastip ring noise", band, vctrl)
    deck += "\n".join(f"vforce_{node} xvco.{node} 0 dc 0{' ac 1' if node == 'r1' else ''}"
                      for node in (*RING_NODES, "vring"))
    deck += "\nhmeter meter 0 vforce_r1 1\n"
    steps = []
    for index, state in enumerate(states):
        steps += [f"alter vforce_{node} dc = {state[node]:.6g}" for node in (*RING_NODES, "vring")]
        steps += [f"noise v(meter) vforce_r1 {RING_SWEEP} 1",
                  "setplot previous",
                  f"write ring_noise_{index}.raw",
                  f"ac lin 1 {CAPACITANCE_PROBE_HZ:.6g} {CAPACITANCE_PROBE_HZ:.6g}",
                  f"let node_c_{index} = -imag(v(meter)) / (2 * pi * {CAPACITANCE_PROBE_HZ:.6g})",
                  f"print node_c_{index}"]
    return deck + spice.control(OPERATING_POINT, "set filetype=ascii", *steps, "rusage")


def read_waveform(path, columns):
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"cannot read the waveform {path}: {error}") from error
    if table.shape[1] != columns + 1 or table.shape[0] < 100:
        raise spice.SimulationError(f"the waveform {path} has {table.shape} values")
    return table


def pump_sources(setup, vctrl):
    log = fresh_run(setup, "pump_noise", pump_noise_deck(setup, vctrl), ["pump_noise.txt"])
    white, flicker, deviation = fit_file(setup.folder / "pump_noise.txt", PUMP_FIT_BAND)
    log_overlap = spice.run(setup, "pump_overlap", overlap_deck(setup, vctrl))
    edges = spice.values(log_overlap, ["up_rise", "up_fall", "dn_rise", "dn_fall"])
    overlap = min(edges["up_fall"], edges["dn_fall"]) - max(edges["up_rise"], edges["dn_rise"])
    if not 0 < overlap < 0.5 / decks.F_REF:
        raise spice.SimulationError(f"UP/DN overlap of {overlap * 1e12:.1f} ps is not a reset pulse")
    print(f"pump: white {white:.3g} A²/Hz, flicker {flicker:.3g} A², fit within {deviation:.1%}, "
          f"overlap {overlap * 1e12:.1f} ps", flush=True)
    return {"pump_white": white, "pump_flicker": flicker, "pump_duty": overlap * decks.F_REF,
            "pump_fit_deviation": deviation,
            "pump_spectrum": read_spectrum(setup.folder / "pump_noise.txt"),
            "cpu_s": spice.cpu_seconds(log) + spice.cpu_seconds(log_overlap)}


def pole_sources(setup, band, vctrl, vring):
    log = operating_point_run(setup, "pole_noise", pole_deck(setup, band, vctrl, vring),
                    ["pole_noise.txt", "pole_node_noise.txt"])
    white, flicker, deviation = fit_file(setup.folder / "pole_noise.txt", POLE_FIT_BAND)
    node_white, node_flicker, _ = fit_file(setup.folder / "pole_node_noise.txt", POLE_FIT_BAND)
    print(f"pole node: white {white:.3g} A²/Hz, flicker {flicker:.3g} A², fit within {deviation:.1%} "
          f"(node alone {node_white:.3g} and {node_flicker:.3g})", flush=True)
    return {"pole_white": white, "pole_flicker": flicker, "pole_fit_deviation": deviation,
            "pole_node_white": node_white, "pole_node_flicker": node_flicker,
            "pole_spectrum": read_spectrum(setup.folder / "pole_noise.txt"),
            "cpu_s": spice.cpu_seconds(log)}


def ring_period(setup, band, vctrl):
    """Settled period of the ring and mean of its supply node, from a short run at 50 steps a
    cycle of the fastest band."""
    step = 1 / (50 * 1.4e9)
    log = fresh_run(setup, "ring_period", ring_transient_deck(setup, band, vctrl, step, PRE_RUN, "ring_period"),
                    ["ring_period.txt"])
    table = read_waveform(setup.folder / "ring_period.txt", 4)
    r1 = table[:, 1]
    rising = rising_edges(table[:, 0], r1, (r1.max() + r1.min()) / 2)
    if rising.size < 8:
        raise spice.SimulationError(f"the ring made only {rising.size} cycles in {PRE_RUN * 1e9:.0f} ns")
    late = table[:, 0] > rising[-5]
    return float(np.mean(np.diff(rising[-4:]))), float(np.mean(table[late, 4])), spice.cpu_seconds(log)


def kick_times(period):
    first = WARMUP_CYCLES * period
    return first + np.arange(KICKS) * (KICK_SPACING + 1 / KICKS) * period


def analyse_kicks(reference, kicked, kicks, period):
    """Edge advance per kick, kick phases, f_osc, r1's swing and the ring's state at each kick,
    from the unkicked and kicked waveforms (time, r1, r2, r3, vring)."""
    first = kicks[0] - (WARMUP_CYCLES / 2) * period
    last = min(reference[-1, 0], kicked[-1, 0]) - period
    settled = reference[:, 0] > first

    # Match the edges of all three nodes after the start-up
    reference_edges, kicked_edges, swings = [], [], []
    for column in (1, 2, 3):
        level = reference[settled, column]
        threshold = (level.max() + level.min()) / 2
        swings.append(level.max() - level.min())
        ours = edge_times(reference[:, 0], reference[:, column], threshold)
        theirs = edge_times(kicked[:, 0], kicked[:, column], threshold)
        ours = ours[(ours > first) & (ours < last)]
        reference_edges.append(ours)
        kicked_edges.append(match_edges(ours, theirs, period))
    reference_edges = np.concatenate(reference_edges)
    kicked_edges = np.concatenate(kicked_edges)
    order = np.argsort(reference_edges)

    # Leave out edges that the next kick's pulse already touches
    shifts, floor = kick_shifts(reference_edges[order], kicked_edges[order], kicks - KICK_WIDTH, period)

    # Phases against r1's rising edges in the unkicked run
    r1 = reference[settled, 1]
    rising = rising_edges(reference[:, 0], reference[:, 1], (r1.max() + r1.min()) / 2)
    phases = kick_phases(kicks, rising)
    f_osc = 1 / float(np.mean(np.diff(rising[rising > first])))
    states = [{node: float(np.interp(when, reference[:, 0], reference[:, column]))
               for node, column in (("r1", 1), ("r2", 2), ("r3", 3), ("vring", 4))} for when in kicks]
    return {"shifts": shifts, "edge_floor_s": floor, "phases": phases, "f_vco": f_osc,
            "swing": swings[0], "states": states}


def match_edges(reference, kicked, period):
    """For each reference edge, the kicked run's nearest edge, which must lie within a quarter period."""
    kicked = np.asarray(kicked, dtype=float)
    if kicked.size == 0:
        raise ValueError("the kicked run has no edges")
    index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    nearer = np.where(np.abs(kicked[index - 1] - reference) < np.abs(kicked[index] - reference), index - 1, index)
    distance = np.abs(kicked[nearer] - reference)
    if np.any(distance > period / 4) or np.unique(nearer).size != nearer.size:
        raise ValueError(f"an edge of the kicked run moved by {distance.max() * 1e12:.0f} ps or was lost")
    return kicked[nearer]


def ring_sources(setup, band, vctrl, period, pool):
    """ISF by charge kicks against an unkicked run, then the node's noise at the kick instants."""
    step = period / STEPS_PER_CYCLE
    kicks = kick_times(period)
    stop = kicks[-1] + TAIL_CYCLES * period
    runs = [pool.submit(fresh_run, setup, name,
                        ring_transient_deck(setup, band, vctrl, step, stop, name, kicks, charge), [f"{name}.txt"])
            for name, charge in (("ring_reference", 0.0), ("ring_kicked", KICK_CHARGE))]
    logs = [run.result() for run in runs]
    reference = read_waveform(setup.folder / "ring_reference.txt", 4)
    kicked = read_waveform(setup.folder / "ring_kicked.txt", 4)
    try:
        found = analyse_kicks(reference, kicked, kicks, period)
    except ValueError as error:
        raise spice.SimulationError(f"kick analysis: {error}") from error
    ring = ring_noise(setup, band, vctrl, found)
    ring["cpu_s"] += sum(spice.cpu_seconds(one) for one in logs)
    return ring


def ring_noise(setup, band, vctrl, found):
    """Noise of the ring devices into r1 at the kick instants, weighted by the ISF."""
    log = operating_point_run(setup, "ring_noise", ring_noise_deck(setup, band, vctrl, found["states"]),
                    [f"ring_noise_{index}.raw" for index in range(KICKS)])
    fits = [fit_devices(setup.folder / f"ring_noise_{index}.raw") for index in range(KICKS)]
    white = np.array([fit[0] for fit in fits])
    listed = sorted(fits[0][1])
    if any(sorted(fit[1]) != listed for fit in fits):
        raise spice.SimulationError("the ring noise runs list different devices")
    names = [name for name in listed if any(fit[1][name] > 0 for fit in fits)]
    flicker = np.array([[fit[1][name] for name in names] for fit in fits])
    capacitance = np.array(list(spice.values(log, [f"node_c_{index}" for index in range(KICKS)]).values()))
    if np.any(capacitance <= 0):
        raise spice.SimulationError("r1 shows no capacitance to ground")

    phases, shifts, f_osc = found["phases"], found["shifts"], found["f_vco"]
    ring_white, ring_flicker = ring_phase_noise(phases, shifts, KICK_CHARGE, f_osc, white, flicker)
    q_max = float(np.mean(capacitance)) * found["swing"]
    isf = impulse_sensitivity(phases, shifts, KICK_CHARGE, f_osc, q_max)
    print(f"ring: f_vco {f_osc / 1e6:.1f} MHz, Γ_rms {isf['gamma_rms']:.3f}, Γ_dc {isf['gamma_dc']:.3f}, "
          f"q_max {q_max * 1e15:.1f} fC, edge floor {found['edge_floor_s'] * 1e15:.1f} fs, "
          f"L(1 MHz) {dbc_per_hz(ring_white, ring_flicker, 1e6):.1f} dBc/Hz", flush=True)
    return {"ring_white": ring_white, "ring_flicker": ring_flicker, "f_vco": f_osc,
            "gamma_rms": isf["gamma_rms"], "gamma_dc": isf["gamma_dc"], "q_max": q_max,
            "node_capacitance": float(np.mean(capacitance)), "swing": found["swing"],
            "edge_floor_s": found["edge_floor_s"], "phases": phases, "shifts": shifts,
            "gamma": isf["gamma"], "node_white": white,
            "device_flicker": dict(zip(names, flicker.T)),
            "ring_fit_deviation": max(fit[2] for fit in fits),
            "cpu_s": spice.cpu_seconds(log)}


def noise_sources(setup, band, vctrl):
    """Noise sources of model.NoiseSources at one band and control voltage, with f_vco and the
    ISF summary (gamma_rms, gamma_dc, q_max) for the record.

    These are estimates. ngspice has no periodic noise analysis and its devices are silent in a
    transient, so the pump and the pole node are taken from .noise at a fixed operating point,
    and the ring from an impulse sensitivity function measured with charge kicks, combined with
    .noise at the ring's states frozen at the kick instants. The pump's UP and DN switches are
    forced on, its share of a reference period being the UP/DN overlap in lock. The pole-node
    figure is the noise of the ring's supply current (bias, V-I converter, pole diode, head and
    bleed) referred back to a current into the pole node. Pump and pole spectra are fitted below
    their roll-off, so the fits overstate them above it. The ring's white noise is taken for the
    node as a whole and its flicker device by device, and the three stages are taken as equal."""
    setup.folder.mkdir(parents=True, exist_ok=True)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=2) as pool:
        period_run = pool.submit(ring_period, setup, band, vctrl)
        pump = pump_sources(setup, vctrl)
        period, vring, period_cpu = period_run.result()
        pole = pole_sources(setup, band, vctrl, vring)
        ring = ring_sources(setup, band, vctrl, period, pool)
    result = {**pump, **pole, **ring}
    result["cpu_s"] = pump["cpu_s"] + pole["cpu_s"] + ring["cpu_s"] + period_cpu
    result["l_1mhz_dbc"] = dbc_per_hz(ring["ring_white"], ring["ring_flicker"], 1e6)

    # Count the runs' loading of the kit as well as their analyses
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_total_s"] = (after.ru_utime + after.ru_stime) - (children.ru_utime + children.ru_stime)
    print(f"noise sources at band {band}, vctrl {vctrl:.3f} V: {result['cpu_s']:.0f} CPU s in analyses, "
          f"{result['cpu_total_s']:.0f} in all", flush=True)
    return result
