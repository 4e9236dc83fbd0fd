"""Damping DAC measurement."""

from pathlib import Path

import pytest

from mastip import damp, spice

WINDOW = damp.WINDOW_BEFORE + damp.WINDOW_AFTER


def pulse_lines(name, gate, start, width, charge, idle=0.0):
    """Log lines of one pulse: the meter in pC across the window, read with a steady idle current."""
    reading = charge * 1e12 + idle * WINDOW * 1e12
    return [f"{name}_q0 = 1.0e-03", f"{name}_q1 = {1.0e-03 + reading:.9e}", f"{name}_idle = {idle:.6e}",
            f"{name}_{gate}_a = {start:.9e}", f"{name}_{gate}_b = {start + width:.9e}",
            f"{name}_{gate}b_a = {start:.9e}", f"{name}_{gate}b_b = {start + width:.9e}"]


def make_log(up=2.1e-15, dn=2.0e-15, up_idle=0.0, dn_idle=0.0, cal_on=-6.9e-6, replica=13.8e-6):
    # UP draws charge out of the pole node, so its meter falls; each side is read at 300 and 600 ps
    lines = (pulse_lines("up_short", "up", 80e-9, 300e-12, -up, up_idle)
             + pulse_lines("dn_short", "dn", 100e-9, 300e-12, dn, dn_idle)
             + pulse_lines("up_long", "up", 120e-9, 600e-12, -2 * up, up_idle)
             + pulse_lines("dn_long", "dn", 140e-9, 600e-12, 2 * dn, dn_idle))
    lines += ["cal_idle = 1.0e-10", f"cal_on = {cal_on:.6e}", f"replica = {replica:.6e}"]
    return "\n".join(lines) + "\n"


def test_known_answer():
    print("damp figures from a synthetic log")
    result = damp.damp_figures(make_log(), 8)
    assert result["up_charge_c"] == pytest.approx(2.1e-15, rel=1e-6)
    assert result["dn_charge_c"] == pytest.approx(2.0e-15, rel=1e-6)
    assert result["up_current_a"] == pytest.approx(7.0e-6, rel=1e-6)
    assert result["mismatch"] == pytest.approx(0.1 / 2.05, rel=1e-6)
    assert result["cal_current_a"] == pytest.approx(6.9001e-6, rel=1e-6)
    assert result["unit_ratio"] == pytest.approx(6.9001e-6 / (8 * 13.8e-6), rel=1e-6)


def test_mismatch_sign_follows_the_larger_side():
    print("mismatch with DN the larger charge")
    result = damp.damp_figures(make_log(up=1.9e-15, dn=2.0e-15), 8)
    assert result["mismatch"] == pytest.approx(-0.1 / 1.95, rel=1e-6)


def test_idle_current_is_taken_off():
    print("idle current through the ammeter across the window")
    result = damp.damp_figures(make_log(up_idle=-2e-8, dn_idle=3e-8), 8)
    assert result["up_charge_c"] == pytest.approx(2.1e-15, rel=1e-6)
    assert result["dn_charge_c"] == pytest.approx(2.0e-15, rel=1e-6)


def test_charge_read_at_300_ps_from_two_widths():
    print("edge charge kept, current from the slope")
    log = make_log().replace("up_long_q1 = ", "up_long_q1_old = ")
    log += f"up_long_q1 = {1.0e-03 - (0.3e-15 + 2 * 1.8e-15) * 1e12:.9e}\n"
    log = log.replace("up_short_q1 = ", "up_short_q1_old = ")
    log += f"up_short_q1 = {1.0e-03 - (0.3e-15 + 1.8e-15) * 1e12:.9e}\n"
    result = damp.damp_figures(log, 8)
    assert result["up_charge_c"] == pytest.approx(2.1e-15, rel=1e-6)
    assert result["up_current_a"] == pytest.approx(6.0e-6, rel=1e-6)


def test_missing_value_fails():
    print("a log without the replica current")
    log = "\n".join(line for line in make_log().splitlines() if not line.startswith("replica"))
    with pytest.raises(spice.SimulationError):
        damp.damp_figures(log, 8)


def test_garbled_value_fails():
    print("a log with an unparsed charge")
    log = make_log().replace("dn_long_q0 = 1.0e-03", "dn_long_q0 = nan")
    with pytest.raises(spice.SimulationError):
        damp.damp_figures(log, 8)


def test_swapped_sides_fail():
    print("UP and DN swapped at the DAC's output")
    with pytest.raises(spice.SimulationError):
        damp.damp_figures(make_log(up=-2.1e-15, dn=-2.0e-15), 8)


def test_code_out_of_range_fails():
    print("damping code 0")
    with pytest.raises(ValueError):
        damp.damp_figures(make_log(), 0)


def test_deck_drives_both_sides_like_the_pump(tmp_path):
    print("damp deck text")
    setup = spice.Setup(tmp_path, Path("header.spice"), Path("cells.spice"), "tt_27C_1v80", 1.8, 27)
    deck = damp.damp_deck(setup, 8)
    for side in ("up", "dn"):
        assert f"xdrive_{side} src_{side} 0 0 vdd vdd {side}buf sky130_fd_sc_hd__inv_2" in deck
        assert f"xinv_{side}_n {side}b {side}buf 0 0 sky130_fd_pr__nfet_01v8" in deck
        assert f"xpass_{side}_n {side} vdd {side}buf 0 sky130_fd_pr__nfet_01v8" in deck
    assert "xdrive_cal src_cal 0 0 vdd vdd cal sky130_fd_sc_hd__inv_1" in deck
    assert "xdamp vdd 0 up upb dn dnb damp0 damp1 damp2 damp3 cal ireplica damp_out idref damp" in deck
    assert "vout damp_out idamp 0" in deck and "xvco vdd 0 en ibias_vco vctrl idamp" in deck
    assert "vdamp3 damp3 0 {vdd}" in deck and "vdamp0 damp0 0 0" in deck
