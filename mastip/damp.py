"""Damping DAC measurement."""

from mastip import spice
from mastip.decks import setting_sources, start_conditions

BAND = 3
VCTRL = 0.9
PULSE = 300e-12

# Driver input widths; the pump's output stage narrows a pulse by about 70 ps, so these two put the
# switch gates' widths either side of 300 ps
SHORT = 375e-12
LONG = 450e-12
EDGE = 50e-12
SPACING = 20e-9
SETTLE = 40e-9
BASELINE = 4e-9
WINDOW_BEFORE = 1e-9
WINDOW_AFTER = 10e-9

# Warm-up pair first, then each side at two widths so the charge can be read at exactly 300 ps
PULSES = (("warm_up", "up", SHORT), ("warm_dn", "dn", SHORT),
          ("up_short", "up", SHORT), ("dn_short", "dn", SHORT),
          ("up_long", "up", LONG), ("dn_long", "dn", LONG))
MEASURED = PULSES[2:]


def pulse_times():
    """Start time of each pulse, by name."""
    return {name: SETTLE + index * SPACING for index, (name, _, _) in enumerate(PULSES)}


def cal_window():
    """Window of the steady cal-on current, after the last pulse has settled."""
    start = SETTLE + len(PULSES) * SPACING
    return start, start + 10e-9, start + 30e-9


def driver_wave(widths, starts, vdd, active_low):
    """PWL of a driver input: a kit inverter turns each of its pulses into the switch's gate pulse."""
    idle, active = (vdd, 0.0) if active_low else (0.0, vdd)
    points = [(0.0, idle)]
    for start, width in zip(starts, widths):
        points += [(start, idle), (start + EDGE, active), (start + width, active), (start + width + EDGE, idle)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.4g}" for time, level in points) + ")"


def damp_deck(setup, code):
    """The DAC driven like the pump drives it, into the running oscillator's pole node through an ammeter."""
    times = pulse_times()
    vdd = setup.vdd
    deck = setup.preamble(f"mastip damping DAC, code {code}", core=False, standard_cells=True)

    # Shape each side's driver input, active low like the detector's latch outputs
    waves = {}
    for side in ("up", "dn"):
        chosen = [(times[name], width) for name, which, width in PULSES if which == side]
        waves[side] = driver_wave([width for _, width in chosen], [start for start, _ in chosen], vdd, active_low=True)
    _, cal_rise, _ = cal_window()
    cal_start = cal_rise - 8e-9

    # The switch drive copies the pump's output stage, an inverter for upb and a pass gate for up
    # from one buffered node, so that each complementary pair crosses together as in the loop.
    deck += f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vctl vctrl 0 {VCTRL}
vclk_en clk_en 0 0
xbias vdd 0 en ibias_cp ibias_vco vhold_lo vhold_hi bias
vsrc_up src_up 0 {waves['up']}
vsrc_dn src_dn 0 {waves['dn']}
vsrc_cal src_cal 0 pwl(0 {vdd} {cal_start:.6g} {vdd} {cal_start + EDGE:.6g} 0)
"""
    for side in ("up", "dn"):
        deck += f"""xdrive_{side} src_{side} 0 0 vdd vdd {side}buf sky130_fd_sc_hd__inv_2
xinv_{side}_p {side}b {side}buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv_{side}_n {side}b {side}buf 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpass_{side}_n {side} vdd {side}buf 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_{side}_p {side} 0 {side}buf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""
    deck += f"""xdrive_cal src_cal 0 0 vdd vdd cal sky130_fd_sc_hd__inv_1
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cpump_up up 0 3f
cpump_upb upb 0 3f
cpump_dn dn 0 3f
cpump_dnb dnb 0 3f
xdamp vdd 0 up upb dn dnb damp0 damp1 damp2 damp3 cal ireplica damp_out idref damp
vidref idref 0 {vdd*0.7}
vout damp_out idamp 0
vreplica ireplica ireplica_vco 0
cw_idamp idamp 0 6f
cw_ireplica ireplica 0 6f
xvco vdd 0 en ibias_vco vctrl idamp band0 band1 band2 ireplica_vco vco_out vco
xdiv2 vdd 0 vco_out clk_en clk_out clk_fb div2
ctile clk_out 0 200f
cfeedback clk_fb 0 8f

* Accumulate the DAC's output charge on a capacitor, 1 V per pC
fmeter 0 charge vout 1
cmeter charge 0 1p
rmeter charge 0 1e12
"""
    deck += setting_sources(BAND, code, None)
    deck += start_conditions("", vdd, {"charge": 0}, cells=("vco", "div2"))

    # Hold the step to 5 ps. With 10 ps the solver stalls at the first breakpoint after a pulse.
    steps = [f"tran 5e-12 {cal_window()[2]:.6g} 0 5e-12"]

    # Read the meter around each pulse and the gate pulse widths, then the cal-on current
    half = vdd / 2
    for name, side, _ in MEASURED:
        start = times[name]
        before, after = start - WINDOW_BEFORE, start + WINDOW_AFTER
        steps += [f"meas tran {name}_q0 find v(charge) at={before:.6g}",
                  f"meas tran {name}_q1 find v(charge) at={after:.6g}",
                  f"meas tran {name}_idle avg i(vout) from={before - BASELINE:.6g} to={before:.6g}"]
        for gate, edge in ((side, "rise"), (side + "b", "fall")):
            back = "fall" if edge == "rise" else "rise"
            steps += [f"meas tran {name}_{gate}_a when v({gate})={half:.4g} {edge}=1 td={start - 0.5e-9:.6g}",
                      f"meas tran {name}_{gate}_b when v({gate})={half:.4g} {back}=1 td={start - 0.5e-9:.6g}"]
    idle_end, cal_from, cal_to = cal_window()
    steps += [f"meas tran cal_idle avg i(vout) from={idle_end - 6e-9:.6g} to={idle_end - 1e-9:.6g}",
              f"meas tran cal_on avg i(vout) from={cal_from:.6g} to={cal_to:.6g}",
              f"meas tran replica avg i(vreplica) from={cal_from:.6g} to={cal_to:.6g}"]
    steps += [f"print {name}" for name in raw_names()]
    steps.append("rusage")
    return deck + spice.control(*steps)


def raw_names():
    names = []
    for name, side, _ in MEASURED:
        names += [f"{name}_q0", f"{name}_q1", f"{name}_idle"]
        names += [f"{name}_{gate}_{end}" for gate in (side, side + "b") for end in "ab"]
    return names + ["cal_idle", "cal_on", "replica"]


def damp_figures(log, code):
    """Charges, mismatch and DAC currents from a damp deck's log; a missing value raises."""
    if not 1 <= code <= 15:
        raise ValueError(f"damping code {code} is outside 1..15")
    found = spice.values(log, raw_names())
    charges, widths = {}, {}
    for name, side, _ in MEASURED:
        # Read the meter across the pulse less the idle current over the same span
        span = WINDOW_BEFORE + WINDOW_AFTER
        charge = (found[f"{name}_q1"] - found[f"{name}_q0"]) * 1e-12 - found[f"{name}_idle"] * span
        charges[name] = -charge if side == "up" else charge
        widths[name] = sum(found[f"{name}_{gate}_b"] - found[f"{name}_{gate}_a"] for gate in (side, side + "b")) / 2
        if not 0 < widths[name] < 1e-9:
            raise spice.SimulationError(f"{name}: gate pulse of {widths[name]:.3g} s")
    result = {}
    for side in ("up", "dn"):
        short, long = f"{side}_short", f"{side}_long"
        if widths[long] < widths[short] + 20e-12:
            raise spice.SimulationError(f"{side}: the long pulse ({widths[long]:.3g} s) is not longer than "
                                        f"the short one ({widths[short]:.3g} s)")
        slope = (charges[long] - charges[short]) / (widths[long] - widths[short])
        result[f"{side}_charge_c"] = charges[short] + slope * (PULSE - widths[short])
        result[f"{side}_current_a"] = slope
    up, dn = result["up_charge_c"], result["dn_charge_c"]
    if up <= 0 or dn <= 0:
        raise spice.SimulationError(f"pulse charges have the wrong sign (UP {up:.3g} C, DN {dn:.3g} C)")
    replica = found["replica"]
    if replica <= 0:
        raise spice.SimulationError(f"replica current {replica:.3g} A has the wrong sign")
    cal_current = found["cal_idle"] - found["cal_on"]
    result.update({"mismatch": (up - dn) / ((up + dn) / 2),
                   "cal_current_a": cal_current,
                   "replica_a": replica,
                   "unit_ratio": cal_current / (code * replica)})
    return result


def measure_damp(setup, code=8):
    """UP and DN charge per 300 ps pulse (C), their mismatch, the steady cal-on current (A) and the
    DAC current per code relative to the replica current, into the real oscillator's pole node."""
    log = spice.run(setup, f"damp_code{code}", damp_deck(setup, code))
    result = damp_figures(log, code)
    print(f"damp code {code}: UP {result['up_charge_c'] * 1e15:.4g} fC, DN {result['dn_charge_c'] * 1e15:.4g} fC, "
          f"mismatch {result['mismatch'] * 100:.3g} %, cal {result['cal_current_a'] * 1e6:.4g} uA, "
          f"per code {result['unit_ratio']:.4g} of the replica", flush=True)
    return result


def print_figures(dac):
    """Print the DAC's pulse charges and their mismatch as bench figures."""
    print(f"up_charge_fc = {dac['up_charge_c'] * 1e15:.4g}")
    print(f"dn_charge_fc = {dac['dn_charge_c'] * 1e15:.4g}")
    print(f"damp_mismatch_pct = {dac['mismatch'] * 100:.4g}")
    print(f"damp_steady_per_code = {dac['unit_ratio']:.4g}", flush=True)
