"""Decks of the benches: the tuning point, the divider count and the closed loop."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mastip import measure, spice

DAMP_CODE = 8
F_REF = 50e6

# Run lengths. With f_z near f_c/8 the loop's slow tail after the 2 ns step drifts by under 5 ps
# between 20-cycle means only after about 4 us (phase-domain model), and a transistor run costs
# 801 (integer) and 1,040 (fractional) CPU s per simulated us with six loop benches on eight
# cores, and up to 2,400 with eleven simulations. The runs therefore stop at 1.2 us: the integer
# loop locked at 0.50 to 0.56 us at every corner, and the lock criterion's 20 held cycles end by
# 0.95 us. The static phase error therefore comes from short runs from the end state, by charge
# balance, not from the run's own last cycles.
MODES = {
    "integer": {"title": "integer N = 12", "n_int": 12, "frac": 0, "f_ref": F_REF, "stop": 1.2e-6},
    "fractional": {"title": "fractional N = 10.08", "n_int": 10, "frac": 5243, "f_ref": F_REF, "stop": 1.2e-6},
}

# Starting states of the cells' inner nodes, taken from their designs (cell: {node: level}),
# where level is a voltage or "vdd"
INNER_START = {
    "vco": {"r1": 0, "r2": 0.8, "r3": 0},
    "pfd_cp": {"qup": 0, "qupb": "vdd", "qdn": 0, "qdnb": "vdd"},
    "div2": {"m": 0, "mb": "vdd", "s": "vdd", "sb": 0},
    "mmd": {**{node: 0 for node in ("q0 q1 q2 mod0 mod1 mod2 reg0_m reg1_m reg2_m reg3_m "
                                     "p0 p1 p2 ext").split()},
            **{node: "vdd" for node in "qb0 qb1 qb2 modb0 modb1 modb2".split()}},
}


def start_conditions(prefix, vdd, extra=None, cells=tuple(INNER_START)):
    """.ic lines for the cells' inner nodes under the instance path prefix (e.g. 'xcore.')."""
    instance = {"vco": "xvco", "pfd_cp": "xpfd", "div2": "xdiv2", "mmd": "xmmd"}
    lines = []
    for cell in cells:
        nodes = INNER_START[cell]
        for node, level in nodes.items():
            volts = vdd if level == "vdd" else float(level)
            lines.append(f".ic v({prefix}{instance[cell]}.{node})={volts:.4g}")
    for node, volts in (extra or {}).items():
        lines.append(f".ic v({prefix}{node})={volts:.6g}")
    return "\n".join(lines) + "\n"


def setting_sources(band, damp_code, ratio):
    """Supply-level sources for band, damping code and (integer) ratio bits."""
    lines = []
    for name, value, count in (("band", band, 3), ("damp", damp_code, 4), ("ratio", ratio, 4)):
        if value is None:
            continue
        for bit, level in enumerate(spice.bits(value, count)):
            lines.append(f"v{name}{bit} {name}{bit} 0 {'{vdd}' if level else 0}")
    return "\n".join(lines) + "\n"


# The oscillator's own neighbours: bias, the idle damping DAC and the divide-by-two. The
# multi-modulus divider's input stands in as its measured clock-pin load, since div2 isolates it.
OSCILLATOR_CHAIN = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
vctl vctrl 0 0.9
vidle_up up 0 0
vidle_upb upb 0 {vdd}
vidle_dn dn 0 0
vidle_dnb dnb 0 {vdd}
vcal cal 0 0
vclk_en clk_en 0 {vdd}
xbias vdd 0 en ibias_cp ibias_vco vhold_lo vhold_hi bias
xdamp vdd 0 up upb dn dnb damp0 damp1 damp2 damp3 cal ireplica idamp idref damp
vidref idref 0 {vdd*0.7}
vreplica ireplica ireplica_vco 0
iprobe idamp 0 0
xvco vdd 0 en ibias_vco vctrl idamp band0 band1 band2 ireplica_vco vco_out vco
xdiv2 vdd 0 vco_out clk_en clk_out clk_fb div2
ctile clk_out 0 200f
"""
DIVIDER_LOAD = "cfeedback clk_fb 0 8f\n"
DIVIDER = "xmmd vdd 0 clk_fb ratio0 ratio1 ratio2 ratio3 div_out mmd\nclogic div_out 0 10f\n"
PROBE_CURRENT = 4e-6


# Late window of each tuning run. The pole node starts from the DC operating point, about
# 0.2 mV off its value in oscillation, and settles with a time constant near 60 ns. The ring's
# start also kicks the vco's filtered bias gate, so the frequency starts 0.1 to 0.2 % off, and
# only the cycles after 250 ns are measured.
SETTLE_TIME = 250e-9
WINDOW = 50e-9
SETTLED_TOLERANCE = 1e-4

# Short window for the band search and the slope, which need 0.1 %, not the preset's 0.01 %
QUICK_SETTLE_TIME = 30e-9
QUICK_WINDOW = 30e-9
QUICK_TOLERANCE = 1e-3
POLE_AC_FREQUENCY = 10e6
TUNING_RECORDED = "v(vco_out) v(idamp) i(vreplica) v(xvco.nbias_filtered) v(xvco.nbias_mid)"
STEPS_PER_CYCLE = 50
F_MAX = 1.68e9

# The tuning point's runs near the target step for 1.2 times its frequency, which leaves room
# for the probe's 4 uA and a first guess of the control voltage a few per cent off
TARGET_MARGIN = 1.2


def tuning_deck(setup, points, name="point", stop=SETTLE_TIME + WINDOW):
    """Oscillator with its real neighbours, vctrl and cal forced, and a current drawn from the
    pole node; one transient for each (band, vctrl, probe current, cal, f_max), stepped at
    STEPS_PER_CYCLE a cycle of f_max and written to <name><index>.txt, and the pole node's
    capacitance from a small-signal run at each point."""
    deck = setup.preamble("mastip tuning point", core=False)
    deck += OSCILLATOR_CHAIN.replace("iprobe idamp 0 0", "iprobe idamp 0 dc 0 ac 1") + DIVIDER_LOAD
    deck += setting_sources(points[0][0], DAMP_CODE, None)
    deck += start_conditions("", setup.vdd, cells=("vco", "div2"))
    deck += f".save {TUNING_RECORDED}\n"
    steps = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    for index, (band, vctrl, probe, cal, f_max) in enumerate(points):
        steps += [f"alter vband{bit} dc={setup.vdd * level}" for bit, level in enumerate(spice.bits(band, 3))]
        steps += [f"alter vctl dc={vctrl}",
                  f"alter iprobe dc={probe}",
                  f"alter vcal dc={setup.vdd if cal else 0}",
                  f"tran {1 / (STEPS_PER_CYCLE * f_max):.4g} {stop:.4g}",
                  f"wrdata {name}{index}.txt {TUNING_RECORDED}",
                  f"ac lin 1 {POLE_AC_FREQUENCY:.4g} {POLE_AC_FREQUENCY:.4g}",
                  # The probe draws its AC current out of the node, so the node's admittance is -1/v
                  f"let point{index}_cpole = imag(-1 / v(idamp)) / (2 * pi * {POLE_AC_FREQUENCY:.4g})",
                  f"print point{index}_cpole"]
    return deck + spice.control(*steps, "rusage")


def read_point(path, level, start=SETTLE_TIME, stop=SETTLE_TIME + WINDOW, tolerance=SETTLED_TOLERANCE):
    """{f, pole, irep, bias_filter} of one tuning run, all over the same late window. The frequency
    is that of vco_out, and a change of more than tolerance between the window's halves fails."""
    table = measure.read_table(path)
    time = table["time"]
    try:
        frequency = measure.settled_frequency(time, table["v(vco_out)"], level, start, stop, tolerance)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    return {"f": frequency,
            "pole": measure.mean(time, table["v(idamp)"], start, stop),
            "irep": measure.mean(time, table["i(vreplica)"], start, stop),
            "bias_filter": {node: measure.mean(time, table[f"v({node})"], start, stop)
                            for node in ("xvco.nbias_filtered", "xvco.nbias_mid")}}


def run_points(setup, name, points, settle, window, tolerance):
    """One tuning deck over (band, vctrl, probe current, cal, f_max) points: for each, either
    {f, pole, irep, cpole} or the MeasureError of a run whose frequency cannot be read or still moves."""
    for index in range(len(points)):
        (setup.folder / f"{name}{index}.txt").unlink(missing_ok=True)
    log = spice.run(setup, name, tuning_deck(setup, points, name, settle + window))
    capacitances = spice.values(log, [f"point{index}_cpole" for index in range(len(points))])
    found = []
    for index in range(len(points)):
        try:
            point = read_point(setup.folder / f"{name}{index}.txt", setup.vdd / 2, settle, settle + window, tolerance)
        except measure.MeasureError as error:
            found.append(error)
            continue
        point["cpole"] = capacitances[f"point{index}_cpole"]
        if not 1e-12 < point["cpole"] < 100e-12:
            raise spice.SimulationError(f"{name} point {index}: pole capacitance {point['cpole']:.3g} F "
                                        f"is not a plausible value")
        found.append(point)
    return found


def band_ceiling(band):
    """An f_vco above any that the band reaches at 1.1 V with cal on, at any corner. The runs
    check it, since the time step of each run comes from it."""
    return 1.75e9 / 1.08 ** (7 - band)


def measure_points(setup, name, points, quick=False, f_max=F_MAX):
    """[{f, pole, irep, cpole}] for each (band, vctrl) or (band, vctrl, probe current), with f that
    of vco_out and cpole the pole node's capacitance. quick measures over the short window, and
    f_max, an f_vco that no point reaches, sets the time step."""
    points = [(*point, 0.0)[:3] + (0, f_max) for point in points]
    settle, window, tolerance = ((QUICK_SETTLE_TIME, QUICK_WINDOW, QUICK_TOLERANCE) if quick
                                 else (SETTLE_TIME, WINDOW, SETTLED_TOLERANCE))
    found = run_points(setup, name, points, settle, window, tolerance)
    for point in found:
        if isinstance(point, measure.MeasureError):
            raise point
        if point["f"] > f_max:
            raise spice.SimulationError(f"{name}: {point['f'] / 1e6:.1f} MHz is above the {f_max / 1e6:.1f} MHz "
                                        f"that its time step was set for")
    return found


def tuning_point(setup, f_vco, bands=range(8)):
    """Band, control voltage and pole-node voltage that put the oscillator on f_vco, with the
    oscillator's gains there."""
    centres = {}

    def step_bound(band):
        return min(F_MAX, band_ceiling(band))

    def centre(band):
        if band not in centres:
            centres[band] = measure_points(setup, f"band{band}", [(band, 0.9)], quick=True,
                                           f_max=step_bound(band))[0]["f"]
            print(f"band {band} at 0.9 V: {centres[band] / 1e6:.1f} MHz", flush=True)
        return centres[band]

    # Bisect for the lowest band whose centre reaches the target, then take the nearer neighbour
    low, high = min(bands), max(bands)
    while low < high:
        middle = (low + high) // 2
        low, high = (middle + 1, high) if centre(middle) < f_vco else (low, middle)
    candidates = [one for one in (low - 1, low) if one in bands]
    band = min(candidates, key=lambda one: abs(math.log(centre(one) / f_vco)))

    # Interpolate between two points around the centre, then correct once
    first, second = measure_points(setup, "slope", [(band, 0.75), (band, 1.05)], quick=True, f_max=step_bound(band))
    slope = (second["f"] - first["f"]) / 0.3
    if slope <= 0:
        raise spice.SimulationError(f"band {band} does not tune upwards ({slope:.3g} Hz/V)")
    vctrl = 0.75 + (f_vco - first["f"]) / slope

    # Correct once over the late window, since the short one reads the ring's start 0.1 % off
    near = min(F_MAX, TARGET_MARGIN * f_vco)
    check, = measure_points(setup, "check", [(band, vctrl)], f_max=near)
    vctrl += (f_vco - check["f"]) / slope
    if not 0.55 <= vctrl <= 1.25:
        raise spice.SimulationError(f"target {f_vco / 1e6:.1f} MHz needs vctrl {vctrl:.3f} V in band {band}")

    # Measure the preset itself, and beside it with a small current drawn from the pole node
    with ThreadPoolExecutor(max_workers=2) as pool:
        (preset,), (probed,) = pool.map(lambda named: measure_points(setup, *named, f_max=near),
                                        (("preset", [(band, vctrl)]), ("probed", [(band, vctrl, PROBE_CURRENT)])))
    return {"band": band, "vctrl": vctrl, "pole": preset["pole"], "slope_hz_per_v": slope,
            "f_preset": preset["f"], "initial_freq_error": preset["f"] / f_vco - 1,
            "replica_a": preset["irep"],
            "node_gain_hz_per_a": (probed["f"] - preset["f"]) / PROBE_CURRENT,
            "pole_conductance_s": PROBE_CURRENT / (preset["pole"] - probed["pole"]),
            "pole_capacitance_f": preset["cpole"], "bias_filter": preset["bias_filter"]}


def pole_capacitance(setup, band=0, vctrl=0.9):
    """The pole node's capacitance (F) at this corner, from a small-signal run of the oscillator chain."""
    return measure_points(setup, "pole_capacitance", [(band, vctrl)])[0]["cpole"]


def loop_capacitance(setup, vctrl=0.9):
    """The lf cell's capacitance (F) at this corner and control voltage, wire load included."""
    deck = setup.preamble("mastip loop capacitance", core=False)
    deck += f"vctl vctrl 0 dc {vctrl} ac 1\nxlf vctrl 0 lf\n"
    deck += spice.control(f"ac lin 1 {POLE_AC_FREQUENCY:.4g} {POLE_AC_FREQUENCY:.4g}",
                          # A source delivering current into the capacitor reads negative
                          f"let loop_c = imag(-i(vctl)) / (2 * pi * {POLE_AC_FREQUENCY:.4g})",
                          "print loop_c")
    capacitance = spice.values(spice.run(setup, "loop_capacitance", deck), ["loop_c"])["loop_c"]
    if not 1e-12 < capacitance < 1e-9:
        raise spice.SimulationError(f"the lf cell measures {capacitance:.3g} F, not a plausible value")
    print(f"loop capacitance at {vctrl} V: {capacitance * 1e12:.3f} pF", flush=True)
    return capacitance


PUMP_WINDOW = (30e-9, 50e-9)


def pump_deck(setup, vctrl, forced):
    """pfd_cp with bias at a fixed vctrl, UP or DN held on by a reference or divider clock that
    rises once while the other stays low."""
    if forced not in ("up", "down"):
        raise ValueError(f"forced must be 'up' or 'down', not {forced!r}")
    rising, quiet = ("srcref", "srcdiv") if forced == "up" else ("srcdiv", "srcref")
    deck = setup.preamble(f"mastip pump current, {forced} forced on", core=False, standard_cells=True)
    deck += f"""
vvdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvsel vsel 0 0
vhold hold 0 0
v{rising} {rising} 0 pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0)
v{quiet} {quiet} 0 {{vdd}}
xdrvref srcref 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xdrvdiv srcdiv 0 0 vdd vdd div sky130_fd_sc_hd__inv_2
cref ref 0 20f
cdiv div 0 20f
vvctrl vctrl 0 {vctrl}
xbias vdd 0 en ibias_cp ibias_vco vhold_lo vhold_hi bias
xpump vdd 0 ref div ibias_cp hold vsel vhold_lo vhold_hi vctrl up upb dn dnb pfd_cp
xmvco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
* charge meter on the control source, 1 V per pC
fmeter 0 charge vvctrl 1
cmeter charge 0 1p
rmeter charge 0 1e12
"""
    deck += start_conditions("", setup.vdd, cells=("pfd_cp",)).replace("xpfd.", "xpump.")
    start, stop = PUMP_WINDOW
    return deck + spice.control(f"tran 0.05n {stop:.4g}",
                                f"meas tran qstart find v(charge) at={start:.4g}",
                                f"meas tran qstop find v(charge) at={stop:.4g}",
                                f"let pump_a = (qstop - qstart) * 1e-12 / {stop - start:.4g}",
                                "print pump_a")


def pump_current(setup, vctrl=0.9):
    """{"up", "down"}: the pump's UP and DN currents (A, both positive) at vctrl, each from a run
    with it held on."""
    found = {}
    for forced, sign in (("up", 1), ("down", -1)):
        log = spice.run(setup, f"pump_{forced}", pump_deck(setup, vctrl, forced))
        found[forced] = sign * spice.values(log, ["pump_a"])["pump_a"]
        if not 1e-7 < found[forced] < 1e-3:
            raise spice.SimulationError(f"the pump's {forced} current reads {found[forced]:.3g} A with it "
                                        f"held on at {vctrl} V")
    print(f"pump at {vctrl} V: UP {found['up'] * 1e6:.3f} uA, DN {found['down'] * 1e6:.3f} uA", flush=True)
    return found


class LoopDeck:
    """The whole core with its reference, load and ratio source. With fitted models, the
    oscillator and dividers are behavioural and the rest stays on transistors."""

    # The reference pulse rises in 100 ps, so it crosses vdd/2 50 ps after its delay
    REFERENCE_EDGE_TO_MIDPOINT = 50e-12
    RECORDED = ("v(ref_in) v(div_out) v(clk_out) v(xcore.clk_fb) i(vdd) v(xcore.vctrl) v(xcore.idamp) "
                "v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(cancel0) v(cancel1) v(cancel2) v(cancel3) v(cancel4) "
                "i(v.xcore.vc1) i(v.xcore.vdamp) i(v.xcore.vcancel)")
    # The transistor oscillator's bias filter, absent from the behavioural one
    BIAS_FILTER = ("xvco.nbias_filtered", "xvco.nbias_mid")

    def __init__(self, setup, mode, point, models=(), reltol=None, bias_filter=None):
        if models and bias_filter:
            raise spice.SimulationError("the behavioural oscillator has no bias filter to preset")
        self.setup = setup
        self.bias_filter = bias_filter or {}
        self.mode = mode
        self.settings = MODES[mode]
        self.point = point
        self.models = models
        self.reltol = reltol

    def recorded(self):
        if self.models:
            return self.RECORDED
        return self.RECORDED + "".join(f" v(xcore.{node})" for node in self.BIAS_FILTER)

    def ratio_logic(self):
        settings = self.settings
        if settings["frac"] == 0:
            ties = "".join(f"vcancel{bit} cancel{bit} 0 0\n" for bit in range(5))
            return setting_sources(None, None, settings["n_int"]) + ties
        return cosim_lines(settings["n_int"], settings["frac"])

    def text(self, reference_delay, stop, record):
        """The deck, whose run writes the recorded vectors to the file `record`. With no
        reference delay, the reference copies div_out, so the detector sees no phase error."""
        setup, point = self.setup, self.point
        period = 1 / self.settings["f_ref"]
        if reference_delay is None:
            reference = "eref ref_source 0 div_out 0 1"
        else:
            reference = (f"vref ref_source 0 pulse(0 {{vdd}} {reference_delay:.6g} 100p 100p "
                         f"{period / 2 - 100e-12:.6g} {period:.6g})")
        deck = setup.preamble(f"mastip closed loop, {self.settings['title']}", core=True,
                              standard_cells=True, models=self.models)
        deck += f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vhold hold 0 0
vvsel vsel 0 0
vcal cal 0 0
vclk_en clk_en 0 {{vdd}}
{reference}
rref ref_source ref_in 50
xcore vdd 0 en ref_in hold vsel band0 band1 band2 damp0 damp1 damp2 damp3 cal clk_en
+ ratio0 ratio1 ratio2 ratio3 cancel0 cancel1 cancel2 cancel3 cancel4 clk_out div_out mastip_core
ctile clk_out 0 200f
clogic div_out 0 10f
"""
        deck += setting_sources(point["band"], DAMP_CODE, None)
        deck += self.ratio_logic()
        if self.reltol is not None:
            deck += f".option reltol={self.reltol:.3g}\n"
        cells = ("pfd_cp",) if self.models else tuple(INNER_START)
        deck += start_conditions("xcore.", setup.vdd,
                                 {"vctrl": point["vctrl"], "idamp": point["pole"], **self.bias_filter}, cells)
        # 50 steps a cycle of the oscillator on transistors. The behavioural one places its edges
        # as breakpoints, so its step is left to the simulator.
        f_vco = 2 * (self.settings["n_int"] + self.settings["frac"] / 65536) * self.settings["f_ref"]
        step = 2e-10 if self.models else 1 / (50 * f_vco)
        recorded = self.recorded()
        return deck + f".save {recorded}\n" + spice.control(
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"wrdata {record} {recorded}",
            "rusage")


# Fixed parts of the behavioural dividers' delays: input bridge, output bridge's 1 ps, half the
# output ramp, and the output resistance into its load (clk_fb about 7 fF, div_out about 27 fF)
DIV2_FIXED_DELAY = 10e-12 + 1e-12 + 15e-12 + 100 * 7e-15
MMD_FIXED_DELAY = 5e-12 + 1e-12 + 15e-12 + 200 * 27e-15
DELAY_RECORDED = "v(vco_out) v(clk_fb) v(div_out)"


def divider_delays(setup, band, vctrl, ratio, cycles=6):
    """{"div2", "mmd"}: mean delays (s) from a vco_out rise to the clk_fb edge it makes, and from
    the clk_fb rise that ends a count to the div_out rise, on transistors at this corner."""
    deck = count_deck(setup, band, vctrl, ratio, 0, cycles, record="delays.txt", vectors=DELAY_RECORDED)
    (setup.folder / "delays.txt").unlink(missing_ok=True)
    spice.run(setup, "delays", deck)
    table = measure.read_table(setup.folder / "delays.txt")
    time, level = table["time"], setup.vdd / 2
    oscillator = measure.crossings(time, table["v(vco_out)"], level, "rise")
    feedback = np.sort(np.concatenate([measure.crossings(time, table["v(clk_fb)"], level, edge)
                                       for edge in ("rise", "fall")]))
    feedback_rises = measure.crossings(time, table["v(clk_fb)"], level, "rise")
    divider = measure.crossings(time, table["v(div_out)"], level, "rise")
    period = float(np.median(np.diff(oscillator)))
    delays = {"div2": measure.edge_delay(oscillator, feedback, 0.9 * period),
              "mmd": measure.edge_delay(feedback_rises, divider, 1.8 * period)}
    print(f"divider delays: div2 {delays['div2'] * 1e12:.1f} ps, mmd {delays['mmd'] * 1e12:.1f} ps", flush=True)
    return delays


def fitted_values(point, delays, vdd):
    """Parameters of the behavioural oscillator and dividers from a tuning point and the divider
    delays measured at the same corner."""
    for name in ("f_preset", "slope_hz_per_v", "node_gain_hz_per_a", "pole_conductance_s",
                 "pole_capacitance_f", "replica_a"):
        value = point.get(name)
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise spice.SimulationError(f"tuning point {name} must be a positive number, not {value}")
    band = point["band"]
    f_centre = point["f_preset"] + point["slope_hz_per_v"] * (0.9 - point["vctrl"])
    gain, conductance = point["node_gain_hz_per_a"], point["pole_conductance_s"]
    node_current = point["f_preset"] / gain
    threshold = vdd - point["pole"] - node_current / conductance
    div2_clock_to_output = delays["div2"] - DIV2_FIXED_DELAY
    mmd_clock_to_output = delays["mmd"] - MMD_FIXED_DELAY
    if not (div2_clock_to_output > 1e-12 and mmd_clock_to_output > 1e-12):
        raise spice.SimulationError(f"measured divider delays ({delays['div2'] * 1e12:.1f} and "
                                    f"{delays['mmd'] * 1e12:.1f} ps) are shorter than the models' fixed parts")
    return {"vco_vdd": vdd, f"vco_f0_b{band}": f_centre, "vco_kv": point["slope_hz_per_v"] / f_centre,
            "vco_vctrl0": 0.9, "vco_kn": gain, "vco_gp": conductance, "vco_cp": point["pole_capacitance_f"],
            "vco_vth": threshold, "vco_vsg": threshold + 0.2,
            "vco_rep": point["replica_a"] / node_current,
            "div2_vdd": vdd, "div2_tclk2q": div2_clock_to_output,
            "mmd_vdd": vdd, "mmd_tclk2q": mmd_clock_to_output, "mmd_tsample": 3e-9,
            "mmd_tstart": MODULATOR_READY}


def apply_values(texts, values):
    """The model texts ({cell: text}) with each name=value parameter replaced. Every name must
    appear exactly once over all the texts, or SimulationError is raised."""
    texts = dict(texts)
    for name, value in values.items():
        total = 0
        for cell, text in texts.items():
            texts[cell], count = re.subn(rf"\b{re.escape(name)}=[^\s)]+", f"{name}={value:.6g}", text)
            total += count
        if total != 1:
            raise spice.SimulationError(f"the fitted parameter {name} appears {total} times in the "
                                        f"behavioural models, once expected")
    return texts


def fitted_models(setup, point, delays):
    """Behavioural oscillator and dividers with the parameters measured at this corner."""
    values = fitted_values(point, delays, setup.vdd)
    cells = ("vco", "div2", "mmd")
    texts = apply_values({cell: (spice.ROOT / f"bench/behavioural/{cell}.sp").read_text() for cell in cells}, values)
    paths = []
    for cell in cells:
        path = setup.folder / f"{cell}_fitted.sp"
        path.write_text(texts[cell])
        paths.append(path)
    print("fitted " + ", ".join(f"{name} = {value:.4g}" for name, value in values.items()), flush=True)
    return paths


# The modulator's reset ends at 1.02 ns and d_cosim's outputs follow 1 ns later, so its ratio
# pins hold their first ratio by this time
MODULATOR_READY = 2.2e-9


def cosim_lines(n_int, frac, dither=True, cancel=True):
    """The modulator in d_cosim, clocked by div_out, driving the ratio pins through kit buffers and
    its cancellation code onto the nodes cancel0 to cancel4, sign in cancel4.

    The reset falls 10 ps into the run, since d_cosim ignores a reset that is low from the start.
    """
    if not spice.COSIM_LIBRARY.exists():
        raise spice.SimulationError(f"{spice.COSIM_LIBRARY} is missing: run make cosim")
    levels = ["d_one", "d_one" if dither else "d_zero", "d_one" if cancel else "d_zero"]
    levels += ["d_one" if bit else "d_zero" for bit in reversed(spice.bits(n_int, 4))]
    levels += ["d_one" if bit else "d_zero" for bit in reversed(spice.bits(frac, 16))]
    cancel_digital = " ".join(f"d_cancel{bit}" for bit in reversed(range(5)))
    cancel_nodes = " ".join(f"cancel{bit}" for bit in reversed(range(5)))
    buffers = "\n".join(f"xratio{bit} ratio_a{bit} 0 0 vlogic vlogic ratio{bit} sky130_fd_sc_hd__buf_2"
                         for bit in range(4))
    return f"""
* Modulator logic: one input vector {{clk, rst_n, frac_en, dither_en, cancel_en, n_int, frac}}, one
* output vector {{ratio, cancel}}
vlogic vlogic 0 {{vdd}}
vreset reset_a 0 pwl(0 {{vdd}} 10p {{vdd}} 30p 0 1n 0 1.02n {{vdd}})
vone one_a 0 {{vdd}}
.model to_digital adc_bridge in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p
.model mash d_cosim simulation="{spice.COSIM_LIBRARY}" delay=1n
abridge_in [div_out reset_a one_a 0] [d_div d_reset d_one d_zero] to_digital
amash [d_div d_reset {' '.join(levels)}] [d_ratio3 d_ratio2 d_ratio1 d_ratio0 {cancel_digital}] mash
abridge_out [d_ratio3 d_ratio2 d_ratio1 d_ratio0] [ratio_a3 ratio_a2 ratio_a1 ratio_a0] to_analog
abridge_cancel [{cancel_digital}] [{cancel_nodes}] to_analog
{buffers}
"""


COUNT_RECORDED = "v(clk_fb) v(div_out) v(ratio0) v(ratio1) v(ratio2) v(ratio3)"
CANCEL_RECORDED = " ".join(f"v(cancel{bit})" for bit in range(5))


def count_deck(setup, band, vctrl, n_int, frac, cycles, record="count.txt", vectors=COUNT_RECORDED, f_clock=700e6,
               f_vco=1.4e9):
    """The dividers at one band and control voltage, counting under a static ratio or the MASH;
    f_clock is a lower bound of clk_fb's frequency there, which sets the run's length, and f_vco the
    oscillator's frequency there, which sets the time step."""
    deck = setup.preamble(f"mastip divider count, N = {n_int} + {frac}/65536", core=False,
                          standard_cells=frac != 0) + OSCILLATOR_CHAIN.replace("vctl vctrl 0 0.9", f"vctl vctrl 0 {vctrl}")
    deck += DIVIDER
    deck += setting_sources(band, DAMP_CODE, n_int if frac == 0 else None)
    if frac:
        deck += cosim_lines(n_int, frac)
    deck += start_conditions("", setup.vdd, cells=("vco", "div2", "mmd"))
    stop = (cycles * (n_int + 2) + 20) / f_clock
    step = 1 / (50 * f_vco)
    deck += f".save {vectors}\n"
    return deck + spice.control(
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"wrdata {record} {vectors}",
        "rusage")
