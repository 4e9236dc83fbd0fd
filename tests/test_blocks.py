"""Tests of the loop parameters taken from block benches."""

import math

import pytest

from mastip import blocks, calibration, decks, measure, spice
from mastip.blocks import BlockError


def measured(band, vctrl, cal):
    """f_vco of a made-up oscillator: 10 % a band, 40 % over 0.7 to 1.1 V, cal adds 2 or 3 %."""
    base = 600e6 * 1.1 ** band * (1 + (vctrl - 0.7))
    return base * (1 + (0.02 if vctrl == blocks.HOLD_LOW else 0.03) * cal)


@pytest.fixture
def simulated(monkeypatch):
    """Short runs of the made-up oscillator, recording every deck's points."""
    decks_run = []

    def band_points(setup, name, points, timing):
        decks_run.append((name, list(points)))
        return [{"f": measured(band, vctrl, cal), "pole": 0.95 - 0.02 * cal, "irep": 12e-6, "cpole": 11e-12}
                for band, vctrl, cal, _ in points]

    monkeypatch.setattr(blocks, "_band_points", band_points)
    return decks_run


def test_band_runs_give_clk_out_frequencies(simulated):
    rows, runs = blocks.measure_band_runs(None)
    assert [row["band"] for row in rows] == list(range(8))
    assert rows[3]["f_lo_hz"] == pytest.approx(300e6 * 1.1 ** 3, rel=1e-12)
    assert rows[3]["f_hi_hz"] == pytest.approx(300e6 * 1.1 ** 3 * 1.4, rel=1e-12)
    assert rows[3]["f_lo_cal_hz"] == pytest.approx(rows[3]["f_lo_hz"] * 1.02, rel=1e-12)
    assert rows[3]["f_hi_cal_hz"] == pytest.approx(rows[3]["f_hi_hz"] * 1.03, rel=1e-12)
    assert len(runs) == 32


def test_band_runs_step_each_run_for_its_own_top(simulated):
    blocks.measure_band_runs(None)
    decks_run = dict(simulated)
    assert sorted(decks_run) == sorted(f"bands_{first}{kind}" for first in (0, 2, 4, 6) for kind in ("", "_cal"))
    for name, points in decks_run.items():
        first = int(name.split("_")[1])
        assert {band for band, *_ in points} == {first, first + 1}
        assert {cal for _, _, cal, _ in points} == {1 if name.endswith("_cal") else 0}
    every = [point for points in decks_run.values() for point in points]
    assert sorted((band, vctrl, cal) for band, vctrl, cal, _ in every) == sorted(
        (band, vctrl, cal) for band in range(8) for vctrl in (0.7, 1.1) for cal in (0, 1))
    for band, vctrl, cal, f_max in every:
        assert f_max == decks.band_ceiling(band)


def test_band_decks_keep_the_order_of_points(monkeypatch):
    monkeypatch.setattr(blocks, "measure_band_points", lambda setup, name, points: [
        {"f": band * 1e9 + vctrl + cal * 1e-3} for band, vctrl, cal, _ in points])
    points = [(band, vctrl, cal, 1e9) for vctrl in (0.6, 1.2) for cal in (1, 0) for band in (7, 0, 3)]
    found = blocks.band_points_in_decks(None, "bands", points)
    assert [one["f"] for one in found] == [band * 1e9 + vctrl + cal * 1e-3 for band, vctrl, cal, _ in points]


def test_band_that_tunes_downwards_fails(monkeypatch):
    monkeypatch.setattr(blocks, "_band_points", lambda setup, name, points, timing: [
        {"f": measured(band, 1.8 - vctrl, cal), "pole": 0.9, "irep": 1e-5, "cpole": 1e-11}
        for band, vctrl, cal, _ in points])
    with pytest.raises(BlockError, match="upwards"):
        blocks.measure_band_runs(None)


def test_point_above_its_step_bound_runs_again(monkeypatch):
    calls = []

    def band_points(setup, name, points, timing):
        calls.append((name, list(points), timing))
        return [{"f": 1.3e9, "pole": 0.9, "irep": 1e-5, "cpole": 1e-11} for _ in points]

    monkeypatch.setattr(blocks, "_band_points", band_points)
    found = blocks.measure_band_points(None, "bands_off", [(0, 0.7, 0, 1.0e9), (7, 0.7, 0, 1.75e9)])
    assert calls[1] == ("bands_off_again", [(0, 0.7, 0, pytest.approx(1.56e9))], blocks.LONG)
    assert found[0]["f"] == 1.3e9


def test_moving_short_run_is_measured_over_the_long_window(monkeypatch):
    calls = []

    def band_points(setup, name, points, timing):
        calls.append((name, list(points), timing))
        if timing == blocks.SHORT:
            return [None, {"f": 1.0e9, "pole": 0.9, "irep": 1e-5, "cpole": 1e-11}]
        return [{"f": 0.9e9, "pole": 0.9, "irep": 1e-5, "cpole": 1e-11}]

    monkeypatch.setattr(blocks, "_band_points", band_points)
    found = blocks.measure_band_points(None, "bands_on", [(3, 0.7, 1, 1.1e9), (3, 1.1, 1, 1.3e9)])
    assert calls[1] == ("bands_on_again", [(3, 0.7, 1, 1.1e9)], blocks.LONG)
    assert [result["f"] for result in found] == [0.9e9, 1.0e9]


def test_run_that_still_moves_in_the_long_window_fails(monkeypatch):
    monkeypatch.setattr(blocks, "_band_points", lambda setup, name, points, timing: [None for _ in points])
    with pytest.raises(BlockError, match="no settled frequency"):
        blocks.measure_band_points(None, "bands_on", [(3, 0.7, 1, 1.1e9)])


def test_band_deck_alters_cal_and_steps_each_run(tmp_path):
    setup = spice.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt_27C_1v80", 1.8, 27)
    deck = decks.tuning_deck(setup, [(2, 0.7, 0.0, 0, 1.0e9), (2, 1.1, 0.0, 1, 1.25e9)], "bands_on", sum(blocks.SHORT))
    assert "alter vcal dc=0\n" in deck and "alter vcal dc=1.8\n" in deck
    assert "tran 2e-11 3.5e-08" in deck and "tran 1.6e-11 3.5e-08" in deck
    assert deck.count("wrdata bands_on") == 2


def test_short_run_that_still_moves_fails(tmp_path):
    path = tmp_path / "run.txt"
    time = [index * 5e-12 for index in range(8000)]
    chirp = [1.8 * (math.sin(2 * math.pi * 700e6 * t * (1 + 0.05 * t / 40e-9)) > 0) for t in time]
    path.write_text(f" time {decks.TUNING_RECORDED}\n" + "".join(
        f" {t:.6e} {v:.4f} 0.95 1.2e-05 0.61 0.62\n" for t, v in zip(time, chirp)))
    with pytest.raises(measure.MeasureError, match="moved"):
        decks.read_point(path, 0.9, blocks.SHORT[0], sum(blocks.SHORT), blocks.BAND_TOLERANCE)


def test_short_run_known_frequency(tmp_path):
    path = tmp_path / "run.txt"
    time = [index * 5e-12 for index in range(8000)]
    wave = [0.9 + 0.9 * math.sin(2 * math.pi * 700e6 * t) for t in time]
    path.write_text(f" time {decks.TUNING_RECORDED}\n" + "".join(
        f" {t:.6e} {v:.6f} 0.95 1.2e-05 0.61 0.62\n" for t, v in zip(time, wave)))
    found = decks.read_point(path, 0.9, blocks.SHORT[0], sum(blocks.SHORT), blocks.BAND_TOLERANCE)
    assert found["f"] == pytest.approx(700e6, rel=1e-5)
    assert found["pole"] == pytest.approx(0.95) and found["irep"] == pytest.approx(12e-6)
    assert found["bias_filter"] == {"xvco.nbias_filtered": pytest.approx(0.61), "xvco.nbias_mid": pytest.approx(0.62)}


def test_short_run_without_the_bias_filter_fails(tmp_path):
    path = tmp_path / "run.txt"
    time = [index * 5e-12 for index in range(8000)]
    wave = [0.9 + 0.9 * math.sin(2 * math.pi * 700e6 * t) for t in time]
    path.write_text(" time v(vco_out) v(idamp) i(vreplica)\n" + "".join(
        f" {t:.6e} {v:.6f} 0.95 1.2e-05\n" for t, v in zip(time, wave)))
    with pytest.raises(measure.MeasureError, match="nbias_filtered"):
        decks.read_point(path, 0.9, blocks.SHORT[0], sum(blocks.SHORT), blocks.BAND_TOLERANCE)


def full_rows():
    return [{"band": band, "f_lo_hz": measured(band, 0.7, 0) / 2, "f_hi_hz": measured(band, 1.1, 0) / 2,
             "f_lo_cal_hz": measured(band, 0.7, 1) / 2, "f_hi_cal_hz": measured(band, 1.1, 1) / 2}
            for band in range(8)]


def test_bands_out_of_order_fail():
    rows = full_rows()
    rows[1], rows[2] = rows[2], rows[1]
    with pytest.raises(BlockError, match="in order"):
        blocks.check_rows(rows)


def test_row_without_cal_fails():
    rows = full_rows()
    del rows[4]["f_hi_cal_hz"]
    with pytest.raises(BlockError, match="keys"):
        blocks.check_rows(rows)


def test_recorded_table_reads_back_through_the_calibration(tmp_path):
    rows = full_rows()
    path = tmp_path / "bands_tt_27C_1v80.csv"
    blocks.write_band_table(path, "tt_27C_1v80", rows)
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by bench/tuning.py --record, tt_27C_1v80, schematic"
    assert lines[1] == "band,f_lo_hz,f_hi_hz,f_lo_cal_hz,f_hi_cal_hz"
    back = calibration.read_table(path)
    for written, read in zip(rows, back):
        assert read["band"] == written["band"]
        for key in blocks.BAND_KEYS[1:]:
            assert read[key] == pytest.approx(written[key], rel=1e-6)


def test_control_voltage_inverts_the_hold_line():
    row = {"band": 0, "f_lo_hz": 400e6, "f_hi_hz": 560e6, "f_lo_cal_hz": 1, "f_hi_cal_hz": 1}
    assert blocks.control_voltage(row, 480e6) == pytest.approx(0.9)
    assert blocks.control_voltage(row, 360e6) == pytest.approx(0.6)


def run(f=1.0e9, pole=0.95, irep=12e-6, cpole=11e-12):
    return {"f": f, "pole": pole, "irep": irep, "cpole": cpole}


def test_hold_point_takes_the_cal_current_as_probe():
    # 6 uA of cal raises f_vco by 120 MHz and pulls the pole node down by 20 mV
    gains = blocks.hold_point(4, 0.7, run(), run(f=1.12e9, pole=0.93), 6e-6)
    assert gains["k_cco"] == pytest.approx(2e13, rel=1e-9)
    assert gains["pole_conductance"] == pytest.approx(3e-4, rel=1e-9)
    assert gains["pole_capacitance"] == 11e-12 and gains["replica"] == 12e-6 and gains["f_vco"] == 1.0e9


@pytest.mark.parametrize("on, current, message", [
    (run(f=0.99e9, pole=0.93), 6e-6, "does not raise"),
    (run(f=1.12e9, pole=0.96), 6e-6, "does not fall"),
    (run(f=1.12e9, pole=0.93), 0.0, "cal current"),
    (run(f=1.12e9, pole=0.93), math.nan, "cal current"),
])
def test_hold_point_with_a_wrong_sign_fails(on, current, message):
    with pytest.raises(BlockError, match=message):
        blocks.hold_point(4, 0.7, run(), on, current)


def test_hold_point_with_a_missing_value_fails():
    broken = run()
    del broken["cpole"]
    with pytest.raises(KeyError):
        blocks.hold_point(4, 0.7, broken, run(f=1.12e9, pole=0.93), 6e-6)


def test_hold_gains_use_the_cal_current_of_each_run():
    runs = {(band, vctrl, cal): run(f=1e9 * (1 + 0.1 * cal), pole=0.95 - 0.02 * cal, irep=10e-6 * (1 + cal))
            for band in range(8) for vctrl in (0.7, 1.1) for cal in (0, 1)}
    gains = blocks.hold_gains(runs, 1 / 16)

    # Cal at code 8 carries half of the 20 uA replica that the cal-on run reads
    assert gains[(5, 1.1)]["k_cco"] == pytest.approx(1e8 / 10e-6, rel=1e-12)
    assert gains[(5, 1.1)]["pole_conductance"] == pytest.approx(10e-6 / 0.02, rel=1e-9)
    assert len(gains) == 16


def hold(f_vco, k_cco, conductance, capacitance, replica):
    return {"f_vco": f_vco, "k_cco": k_cco, "pole_conductance": conductance,
            "pole_capacitance": capacitance, "replica": replica}


def band_two():
    return {"band": 2, "f_lo_hz": 400e6, "f_hi_hz": 560e6, "f_lo_cal_hz": 1.0, "f_hi_cal_hz": 1.0}


def test_operating_point_interpolates_in_frequency():
    low = hold(800e6, 2e13, 3e-4, 11e-12, 10e-6)
    high = hold(1120e6, 1.6e13, 2e-4, 12e-12, 14e-6)

    # 440 MHz is a quarter of the way from the low hold point to the high one
    point = blocks.operating_point(band_two(), low, high, 440e6)
    assert point.band == 2 and point.vctrl == pytest.approx(0.8)
    assert point.f_vco == pytest.approx(880e6)
    assert point.k_cco == pytest.approx(1.9e13, rel=1e-12)
    assert point.pole_conductance == pytest.approx(2.75e-4, rel=1e-12)
    assert point.pole_capacitance == pytest.approx(11.25e-12, rel=1e-12)
    assert point.replica == pytest.approx(11e-6, rel=1e-12)
    assert point.slope_hz_per_v == pytest.approx(800e6, rel=1e-12)
    assert point.g_vi == pytest.approx(800e6 / 1.9e13, rel=1e-12)
    assert point.f_pole == pytest.approx(2.75e-4 / (2 * math.pi * 11.25e-12), rel=1e-12)


def test_operating_point_in_both_orders_of_the_hold_gains():
    rising = blocks.operating_point(band_two(), hold(800e6, 1.6e13, 2e-4, 11e-12, 10e-6),
                                    hold(1120e6, 2e13, 3e-4, 11e-12, 10e-6), 520e6)
    falling = blocks.operating_point(band_two(), hold(800e6, 2e13, 3e-4, 11e-12, 10e-6),
                                     hold(1120e6, 1.6e13, 2e-4, 11e-12, 10e-6), 520e6)
    assert rising.k_cco == pytest.approx(1.9e13) and falling.k_cco == pytest.approx(1.7e13)


def test_operating_point_far_outside_the_band_fails():
    with pytest.raises(BlockError, match="outside"):
        blocks.operating_point(band_two(), hold(800e6, 2e13, 3e-4, 11e-12, 10e-6),
                               hold(1120e6, 1e12, 3e-4, 11e-12, 10e-6), 800e6)


def test_pulse_current_per_code():
    dac = {"up_current_a": 6.2e-6, "dn_current_a": 5.8e-6, "replica_a": 12e-6}
    assert blocks.pulse_per_code(dac) == pytest.approx(6e-6 / (8 * 12e-6), rel=1e-12)
    assert blocks.pulse_per_code(dac, code=4) == pytest.approx(6e-6 / (4 * 12e-6), rel=1e-12)


@pytest.mark.parametrize("change", [{"up_current_a": -6.2e-6, "dn_current_a": -5.8e-6}, {"replica_a": 0.0}])
def test_pulse_current_with_a_wrong_sign_fails(change):
    dac = {"up_current_a": 6.2e-6, "dn_current_a": 5.8e-6, "replica_a": 12e-6, **change}
    with pytest.raises(BlockError):
        blocks.pulse_per_code(dac)


def point_at(f_vco=1.0e9, k_cco=2e13):
    return blocks.OperatingPoint(4, 0.9, f_vco, 6e8, k_cco, 2.5e-4, 12e-12, 14e-6)


def test_damping_current_follows_the_replica():
    # 14 uA of replica, 1/16 a code: code 8 carries 7 uA, code 4 half of it
    assert blocks.damping_current(point_at(), 8, 1 / 16) == pytest.approx(7e-6, rel=1e-12)
    assert blocks.damping_current(point_at(), 4, 1 / 16) == pytest.approx(3.5e-6, rel=1e-12)


def test_damping_current_gives_the_crossover_the_calibration_aims_at():
    # A cal step that matches the DAC (K_cco times the code-8 current over f_vco) must give the
    # crossover that the calibration aims at
    point = point_at()
    step = point.k_cco * blocks.damping_current(point, 8, 1 / 16) / point.f_vco
    row = {"band": 4, "f_lo_hz": 450e6, "f_hi_hz": 550e6, "f_lo_cal_hz": 450e6 * (1 + step),
           "f_hi_cal_hz": 550e6 * (1 + step)}
    code = calibration.damping_code(row, 500e6, fractional=False)
    f_c = point.k_cco * blocks.damping_current(point, code, 1 / 16) / (4 * math.pi * 10)
    assert f_c == pytest.approx(calibration.crossover(step, code), rel=1e-9)
    assert abs(f_c / calibration.CROSSOVER - 1) < 1 / code


@pytest.mark.parametrize("code, share", [(0, 1 / 16), (16, 1 / 16), (8, -1 / 16), (8, math.nan), (8, 2.0)])
def test_damping_current_garbled_inputs_fail(code, share):
    with pytest.raises(BlockError):
        blocks.damping_current(point_at(), code, share)
