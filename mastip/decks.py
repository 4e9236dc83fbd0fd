"""Decks of the benches: the tuning point, the divider count and the closed loop."""

import math
import re

from mastip import spice

DAMP_CODE = 8
F_REF = 50e6

MODES = {
    "integer": {"title": "integer N = 12", "n_int": 12, "frac": 0, "f_ref": F_REF,
                "phase_limit_periods": 0, "stop": 2.0e-6},
    "fractional": {"title": "fractional N = 10.08", "n_int": 10, "frac": 5243, "f_ref": F_REF,
                   "phase_limit_periods": 3, "stop": 2.2e-6},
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
xbias vdd 0 en ibias_cp ibias_vco vhold_lo vhold_hi bias
xdamp vdd 0 up upb dn dnb damp0 damp1 damp2 damp3 ireplica idamp damp
vreplica ireplica ireplica_vco 0
iprobe idamp 0 0
xvco vdd 0 en ibias_vco vctrl idamp band0 band1 band2 ireplica_vco vco_out vco
xdiv2 vdd 0 vco_out clk_out clk_fb div2
ctile clk_out 0 200f
"""
DIVIDER_LOAD = "cfeedback clk_fb 0 8f\n"
DIVIDER = "xmmd vdd 0 clk_fb ratio0 ratio1 ratio2 ratio3 div_out mmd\nclogic div_out 0 10f\n"
PROBE_CURRENT = 4e-6


def tuning_deck(setup, points, stop=60e-9, first=4, last=20):
    """Oscillator with its real neighbours, vctrl forced, and a current drawn from the pole node;
    one transient for each (band, vctrl, probe current)."""
    deck = setup.preamble("mastip tuning point", core=False) + OSCILLATOR_CHAIN + DIVIDER_LOAD
    deck += setting_sources(points[0][0], DAMP_CODE, None)
    deck += start_conditions("", setup.vdd, cells=("vco", "div2"))
    steps = []
    for index, (band, vctrl, probe) in enumerate(points):
        steps += [f"alter vband{bit} dc={setup.vdd * level}" for bit, level in enumerate(spice.bits(band, 3))]
        steps += [f"alter vctl dc={vctrl}",
                  f"alter iprobe dc={probe}",
                  f"tran {1 / (60 * 1.4e9):.4g} {stop:.4g}",
                  f"meas tran ta when v(vco_out)={setup.vdd / 2} rise={first}",
                  f"meas tran tb when v(vco_out)={setup.vdd / 2} rise={last}",
                  f"meas tran vpole avg v(idamp) from={stop / 2:.4g} to={stop:.4g}",
                  f"meas tran ireplica avg i(vreplica) from={stop / 2:.4g} to={stop:.4g}",
                  f"let point{index}_f = {last - first}/(tb-ta)",
                  f"let point{index}_pole = vpole",
                  f"let point{index}_irep = ireplica",
                  f"print point{index}_f point{index}_pole point{index}_irep"]
    return deck + spice.control(*steps, "rusage")


def measure_points(setup, name, points):
    """[{f, pole, irep}] for each (band, vctrl) or (band, vctrl, probe current)."""
    points = [(*point, 0.0)[:3] for point in points]
    log = spice.run(setup, name, tuning_deck(setup, points))
    found = spice.values(log, [f"point{index}_{kind}" for index in range(len(points))
                               for kind in ("f", "pole", "irep")])
    return [{kind: found[f"point{index}_{kind}"] for kind in ("f", "pole", "irep")}
            for index in range(len(points))]


def tuning_point(setup, f_vco, bands=range(8)):
    """Band, control voltage and pole-node voltage that put the oscillator on f_vco, with the
    oscillator's gains there."""
    centres = {}

    def centre(band):
        if band not in centres:
            centres[band] = measure_points(setup, f"band{band}", [(band, 0.9)])[0]["f"]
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
    first, second = measure_points(setup, "slope", [(band, 0.75), (band, 1.05)])
    slope = (second["f"] - first["f"]) / 0.3
    if slope <= 0:
        raise spice.SimulationError(f"band {band} does not tune upwards ({slope:.3g} Hz/V)")
    vctrl = 0.75 + (f_vco - first["f"]) / slope
    check, = measure_points(setup, "check", [(band, vctrl)])
    vctrl += (f_vco - check["f"]) / slope
    if not 0.55 <= vctrl <= 1.25:
        raise spice.SimulationError(f"target {f_vco / 1e6:.1f} MHz needs vctrl {vctrl:.3f} V in band {band}")

    # Measure the preset itself, then with a small current drawn from the pole node
    preset, probed = measure_points(setup, "preset", [(band, vctrl), (band, vctrl, PROBE_CURRENT)])
    return {"band": band, "vctrl": vctrl, "pole": preset["pole"], "slope_hz_per_v": slope,
            "f_preset": preset["f"], "initial_freq_error": preset["f"] / f_vco - 1,
            "replica_a": preset["irep"],
            "node_gain_hz_per_a": (probed["f"] - preset["f"]) / PROBE_CURRENT,
            "pole_conductance_s": PROBE_CURRENT / (preset["pole"] - probed["pole"])}


class LoopDeck:
    """The whole core with its reference, load and ratio source. With fitted models, the
    oscillator and dividers are behavioural and the rest stays on transistors."""

    # The reference pulse rises in 100 ps, so it crosses vdd/2 50 ps after its delay
    REFERENCE_EDGE_TO_MIDPOINT = 50e-12
    RECORDED = "v(ref_in) v(div_out) v(clk_out) i(vdd) v(xcore.vctrl) v(ratio0) v(ratio1) v(ratio2) v(ratio3)"

    def __init__(self, setup, mode, point, models=()):
        self.setup = setup
        self.mode = mode
        self.settings = MODES[mode]
        self.point = point
        self.models = models

    def ratio_logic(self):
        settings = self.settings
        if settings["frac"] == 0:
            return setting_sources(None, None, settings["n_int"])
        return cosim_lines(settings["n_int"], settings["frac"])

    def text(self, reference_delay, stop, record=None):
        """The deck; with record, the run writes the recorded vectors to that file."""
        setup, point = self.setup, self.point
        period = 1 / self.settings["f_ref"]
        deck = setup.preamble(f"mastip closed loop, {self.settings['title']}", core=True,
                              standard_cells=True, models=self.models)
        # A reference that never rises keeps the detector idle
        delay = 1.0 if reference_delay is None else reference_delay
        deck += f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vhold hold 0 0
vvsel vsel 0 0
vref ref_source 0 pulse(0 {{vdd}} {delay:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
rref ref_source ref_in 50
xcore vdd 0 en ref_in hold vsel band0 band1 band2 damp0 damp1 damp2 damp3
+ ratio0 ratio1 ratio2 ratio3 clk_out div_out mastip_core
ctile clk_out 0 200f
clogic div_out 0 10f
"""
        deck += setting_sources(point["band"], DAMP_CODE, None)
        deck += self.ratio_logic()
        cells = ("pfd_cp",) if self.models else tuple(INNER_START)
        deck += start_conditions("xcore.", setup.vdd, {"vctrl": point["vctrl"], "idamp": point["pole"]}, cells)
        # 50 steps a cycle of the oscillator on transistors. The behavioural one places its edges
        # as breakpoints, so its step is left to the simulator.
        step = 2e-10 if self.models else 1 / (50 * 2 * 12 * self.settings["f_ref"])
        if record is None:
            return deck + spice.control(
                f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                f"meas tran first_edge when v(div_out)={setup.vdd / 2} rise=1",
                "print first_edge", "rusage")
        return deck + f".save {self.RECORDED}\n" + spice.control(
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"wrdata {record} {self.RECORDED}",
            "rusage")


# The pole capacitance of the vco cell: 16.4 pF of MIM, which the kit does not vary over its
# corners, and about 1.3 pF of gate load
POLE_CAPACITANCE = 17.7e-12


def fitted_models(setup, point):
    """Behavioural oscillator and dividers with the parameters measured at this corner's tuning point."""
    band, vdd = point["band"], setup.vdd
    f_centre = point["f_preset"] + point["slope_hz_per_v"] * (0.9 - point["vctrl"])
    gain, conductance = point["node_gain_hz_per_a"], point["pole_conductance_s"]
    node_current = point["f_preset"] / gain
    threshold = vdd - point["pole"] - node_current / conductance
    values = {"vco_vdd": vdd, f"vco_f0_b{band}": f_centre, "vco_kv": point["slope_hz_per_v"] / f_centre,
              "vco_vctrl0": 0.9, "vco_kn": gain, "vco_gp": conductance, "vco_cp": POLE_CAPACITANCE,
              "vco_vth": threshold, "vco_vsg": threshold + 0.2,
              "vco_rep": point["replica_a"] / node_current,
              "div2_vdd": vdd, "mmd_vdd": vdd, "mmd_tsample": 3e-9}
    if gain <= 0 or conductance <= 0:
        raise spice.SimulationError(f"the oscillator's node gain ({gain:.3g}) or pole conductance "
                                    f"({conductance:.3g}) has the wrong sign")
    paths = []
    for cell in ("vco", "div2", "mmd"):
        text = (spice.ROOT / f"bench/behavioural/{cell}.sp").read_text()
        for name, value in values.items():
            text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.6g}", text)
            if count > 1:
                raise spice.SimulationError(f"{cell}.sp sets {name} more than once")
        path = setup.folder / f"{cell}_fitted.sp"
        path.write_text(text)
        paths.append(path)
    print("fitted " + ", ".join(f"{name} = {value:.4g}" for name, value in values.items()), flush=True)
    return paths


def cosim_lines(n_int, frac, dither=True):
    """The modulator in d_cosim, clocked by div_out, driving the ratio pins through kit buffers.

    The reset falls 10 ps into the run, since d_cosim ignores a reset that is low from the start.
    """
    if not spice.COSIM_LIBRARY.exists():
        raise spice.SimulationError(f"{spice.COSIM_LIBRARY} is missing: run make cosim")
    levels = ["d_one", "d_one" if dither else "d_zero"]
    levels += ["d_one" if bit else "d_zero" for bit in reversed(spice.bits(n_int, 4))]
    levels += ["d_one" if bit else "d_zero" for bit in reversed(spice.bits(frac, 16))]
    buffers = "\n".join(f"xratio{bit} ratio_a{bit} 0 0 vlogic vlogic ratio{bit} sky130_fd_sc_hd__buf_2"
                         for bit in range(4))
    return f"""
* Modulator logic: one input vector {{clk, rst_n, frac_en, dither_en, n_int, frac}}, one output vector
vlogic vlogic 0 {{vdd}}
vreset reset_a 0 pwl(0 {{vdd}} 10p {{vdd}} 30p 0 1n 0 1.02n {{vdd}})
vone one_a 0 {{vdd}}
.model to_digital adc_bridge in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p
.model mash d_cosim simulation="{spice.COSIM_LIBRARY}" delay=1n
abridge_in [div_out reset_a one_a 0] [d_div d_reset d_one d_zero] to_digital
amash [d_div d_reset {' '.join(levels)}] [d_ratio3 d_ratio2 d_ratio1 d_ratio0] mash
abridge_out [d_ratio3 d_ratio2 d_ratio1 d_ratio0] [ratio_a3 ratio_a2 ratio_a1 ratio_a0] to_analog
{buffers}
"""


def count_deck(setup, band, vctrl, n_int, frac, cycles):
    """The dividers at one band and control voltage, counting under a static ratio or the MASH."""
    deck = setup.preamble(f"mastip divider count, N = {n_int} + {frac}/65536", core=False,
                          standard_cells=frac != 0) + OSCILLATOR_CHAIN.replace("vctl vctrl 0 0.9", f"vctl vctrl 0 {vctrl}")
    deck += DIVIDER
    deck += setting_sources(band, DAMP_CODE, n_int if frac == 0 else None)
    if frac:
        deck += cosim_lines(n_int, frac)
    deck += start_conditions("", setup.vdd, cells=("vco", "div2", "mmd"))
    stop = (cycles * (n_int + 2) + 20) / 700e6
    step = 1 / (50 * 1.4e9)
    deck += ".save v(clk_fb) v(div_out) v(ratio0) v(ratio1) v(ratio2) v(ratio3)\n"
    return deck + spice.control(
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        "wrdata count.txt v(clk_fb) v(div_out) v(ratio0) v(ratio1) v(ratio2) v(ratio3)",
        "rusage")
