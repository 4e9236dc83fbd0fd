"""Hop table of the scaling points."""

import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench" / "logic")]

from mastip import calibration, model

_spec = importlib.util.spec_from_file_location("hops_bench", ROOT / "bench" / "hops.py")
hops = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(hops)

import hop_cases  # noqa: E402

TABLE = calibration.read_table(ROOT / "tests" / "cases" / "bands_tt_27C_1v80.csv")


def synthetic_corner():
    """The recorded typical bands with round gains: K_cco 1e12 Hz/A, a 3.2 MHz pole, 1 mA replica."""
    holds = {}
    for row in TABLE:
        for vctrl, key in ((0.7, "f_lo_hz"), (1.1, "f_hi_hz")):
            holds[(row["band"], vctrl)] = {"f_vco": 2 * row[key], "k_cco": 1e12, "pole_conductance": 5e-3,
                                           "pole_capacitance": 250e-12, "replica": 1e-3}
    return hops.model_bench.Corner(TABLE, holds, 20e-6, 106e-12, 0.0165)


def test_saved_corner_reads_back(tmp_path):
    corner = synthetic_corner()
    hops.save_corner(tmp_path / "blocks.json", corner)
    again = hops.load_corner(tmp_path / "blocks.json")
    assert again.table == corner.table
    assert again.holds == corner.holds
    assert (again.pump, again.c1, again.per_code) == (corner.pump, corner.c1, corner.per_code)


def test_missing_blocks_raise(tmp_path):
    with pytest.raises(hops.HopsError, match="missing"):
        hops.load_corner(tmp_path / "blocks.json")


@pytest.mark.parametrize("spoil", ["truncate", "drop_hold", "negative_pump", "bad_band"])
def test_garbled_blocks_raise(tmp_path, spoil):
    path = tmp_path / "blocks.json"
    hops.save_corner(path, synthetic_corner())
    record = json.loads(path.read_text())
    if spoil == "truncate":
        path.write_text(path.read_text()[:200])
    else:
        if spoil == "drop_hold":
            record["holds"].pop(3)
        elif spoil == "negative_pump":
            record["pump"] = -20e-6
        else:
            record["table"][2]["f_hi_hz"] = "fast"
        path.write_text(json.dumps(record))
    with pytest.raises(hops.HopsError):
        hops.load_corner(path)


def test_hold_voltage_follows_the_band_centre():
    row = TABLE[4]
    centre = (row["f_lo_hz"] + row["f_hi_hz"]) / 2
    assert hops.hold_voltage(row, centre * 1.01) == 1.1
    assert hops.hold_voltage(row, centre * 0.99) == 0.7


def test_close_at_the_target_stays_put():
    corner = synthetic_corner()
    band, code = corner.choose(12, 0)
    _, loop = corner.loop(12, 0, band, code)
    times, errors = hops.close_from_hold(loop, (12, 0), 0.0, t_stop=2e-6)
    assert times[0] == pytest.approx(8 / 50e6)
    assert np.max(np.abs(errors)) < 1e-9
    assert hops.settle_us(times, errors) == pytest.approx(times[0] * 1e6)


def test_close_from_a_small_offset_starts_fast_and_settles():
    corner = synthetic_corner()
    band, code = corner.choose(12, 0)
    point, loop = corner.loop(12, 0, band, code)
    offset = 0.01
    times, errors = hops.close_from_hold(loop, (12, 0), offset)
    expected = point.slope_hz_per_v * offset / point.f_vco
    print(f"first error {errors[0, 0] * 100:.3f} %, step {expected * 100:.3f} %")
    assert 0 < errors[0, 0] <= expected * 1.01
    assert abs(errors[0, -1]) < 1e-4
    assert 0 < hops.settle_us(times, errors) < 10


def test_excursions_of_known_errors():
    times = np.array([0.0, 1.0, 2.0])
    errors = np.array([[-0.05, 0.002, 0.0], [-0.05, 0.001, -0.0005]])
    overshoot, peak, largest = hops.excursions(times, errors, 480e6, 504e6, 1)
    assert overshoot == pytest.approx(0.2)
    assert peak == pytest.approx(0.2)
    assert largest == pytest.approx(5.0)
    overshoot, peak, _ = hops.excursions(times, -errors, 504e6, 480e6, -1)
    assert overshoot == pytest.approx(0.2)
    assert peak == pytest.approx((1.05 * 480 / 504 - 1) * 100)


def test_excursions_refuse_bad_errors():
    with pytest.raises(hops.HopsError):
        hops.excursions([0.0, 1.0], [[0.0, math.nan]], 480e6, 504e6, 1)


def test_linear_phase_peak_of_a_small_step():
    corner = synthetic_corner()
    band, code = corner.choose(10, 5243)
    _, loop = corner.loop(10, 5243, band, code)
    small, double = hops.peak_phase_ns(loop, 0.001), hops.peak_phase_ns(loop, 0.002)
    assert 0 < small < 5
    assert double == pytest.approx(2 * small, rel=1e-6)


def test_in_band_and_searched_rows():
    corner = synthetic_corner()
    inside = hops.model_row(corner, "synthetic", 480e6, 504e6, seeds=4)
    assert inside["model_in_band"] and inside["counted_from"] == "ratio change"
    assert inside["band"] == corner.choose(9, 39322)[0]
    assert math.isfinite(inside["settle_us"])
    outside = hops.model_row(corner, "synthetic", 300e6, 600e6, seeds=4)
    assert not outside["model_in_band"] and outside["counted_from"] == "loop close"
    assert outside["band"] == corner.choose(12, 0)[0]


def logic_files(tmp_path, lines, failed=False):
    results, xml = tmp_path / "hops.jsonl", tmp_path / "results.xml"
    results.write_text("\n".join(lines) + "\n")
    failure = "<failure message='x'/>" if failed else ""
    xml.write_text(f"<testsuites><testsuite><testcase name='hops'>{failure}</testcase></testsuite></testsuites>")
    return results, xml


def test_logic_entries_read(tmp_path):
    entry = {"corner": "tt_27C_1v80", "from_mhz": 480.0, "to_mhz": 504.0}
    assert hops.read_logic(*logic_files(tmp_path, [json.dumps(entry)])) == [entry]


def test_unparsed_logic_line_raises(tmp_path):
    with pytest.raises(hops.HopsError, match="unparsed"):
        hops.read_logic(*logic_files(tmp_path, ['{"corner": "tt"', "hop 480"]))


def test_failed_cocotb_test_raises(tmp_path):
    with pytest.raises(hops.HopsError, match="failed"):
        hops.read_logic(*logic_files(tmp_path, ["{}"], failed=True))


def test_missing_logic_results_raise(tmp_path):
    with pytest.raises(hops.HopsError):
        hops.read_logic(tmp_path / "hops.jsonl", tmp_path / "results.xml")


def model_entry(**changes):
    row = {"corner": "tt", "from_mhz": 480.0, "to_mhz": 504.0, "model_in_band": True, "band_from": 6, "band": 6,
           "code": 8, "counted_from": "ratio change", "settle_us": 2.0, "transient_settle_us": 1.5,
           "ripple_peak_pct": 0.12, "overshoot_pct": 0.1, "tile_peak_pct": 0.1, "largest_error_pct": 4.8,
           "peak_phase_ns": 6.4, "model_note": ""}
    return dict(row, **changes)


def logic_entry(**changes):
    entry = {"corner": "tt", "from_mhz": 480.0, "to_mhz": 504.0, "band_before": 6, "rule_in_band": True,
             "locked": True, "cal_fail": False, "in_band": True, "band_after": 6, "code_after": 8,
             "states": [["DAMP_CODE", 144], ["CLOSE", 6], ["LOCK_WAIT", 560]], "clk_en_low_cycles": None,
             "clk_en_fell": False, "clk_en_rose": False, "request_to_ratio_cycles": 300.0, "tile_max_mhz": 505.0}
    return dict(entry, **changes)


def test_merge_and_verdicts():
    rows = hops.merge([model_entry()], [logic_entry()])
    assert rows[0]["verdict"] == "settles within 3 us"
    assert rows[0]["damp_code_cycles"] == 144 and rows[0]["search_cycles"] == 0
    assert hops.merge([model_entry()], [logic_entry(code_after=9)])[0]["model_note"] == "the logic chose code 9"
    assert hops.merge([model_entry(settle_us=5.1)], [logic_entry()])[0]["verdict"] == "exceeds 3 us"
    assert hops.merge([model_entry(settle_us=math.inf)], [logic_entry()])[0]["verdict"] == "does not settle"
    slipped = model_entry(settle_us=math.nan, peak_phase_ns=24.0, model_note="cycle slip at reference edge 3")
    assert hops.merge([slipped], [logic_entry()])[0]["verdict"] == "slips a cycle"
    stopped = dict(slipped, peak_phase_ns=12.0)
    assert hops.merge([stopped], [logic_entry()])[0]["verdict"] == "beyond the pulse model"
    assert hops.merge([model_entry()], [logic_entry(in_band=False)])[0]["verdict"].endswith("on the path")
    searched = model_entry(model_in_band=False, settle_us=5.7)
    assert hops.merge([searched], [logic_entry(in_band=False)])[0]["verdict"] == "settles behind clk_en"
    assert hops.merge([model_entry()], [logic_entry(band_after=5)])[0]["verdict"].endswith("on the band")


def test_markdown_names_its_run():
    rows = hops.merge([model_entry(), model_entry(to_mhz=300.0, model_in_band=False, band=1)],
                      [logic_entry(), logic_entry(to_mhz=300.0, in_band=False, band_after=1, clk_en_low_cycles=20973,
                                                  states=[["GATE_OFF", 9], ["SEARCH", 17744]])])
    summary = hops.summary_rows(rows, ["tt"])
    assert summary[0]["in_band"] == 1 and summary[0]["low_us"] == (pytest.approx(419.46), pytest.approx(419.46))
    text = hops.markdown(rows, ["tt"], summary, hops.state_ranges(rows, ["tt"]), (150.0, 420.0, 3), "make hops",
                         "abc1234")
    assert text.startswith("<!-- generated by make hops on commit abc1234")
    assert "| 480 | 504 | in band | 6 | 8 | 2.00 |" in text
    assert "| tt | 9 | 0 | 17744 |" in text
    assert "20973 cycles (419.5 to 419.5 µs)" in text


def test_merge_without_the_logic_hop_raises():
    with pytest.raises(hops.HopsError, match="no hop"):
        hops.merge([model_entry()], [logic_entry(to_mhz=540.0)])
    with pytest.raises(hops.HopsError, match="failed"):
        hops.merge([model_entry()], [logic_entry(error="no lock at 480 MHz")])


def test_latency_span_and_failures():
    runs = [{"latency_offset_cycles": offset, "request_to_ratio_cycles": cycles, "in_band": True, "locked": True}
            for offset, cycles in ((0, 420.0), (100, 320.0), (270, 150.0))]
    assert hops.latency(runs) == (150.0, 420.0, 3)
    with pytest.raises(hops.HopsError):
        hops.latency([dict(runs[0], request_to_ratio_cycles=None)])
    with pytest.raises(hops.HopsError):
        hops.latency([{"latency_error": "no lock at 480 MHz"}])
    with pytest.raises(hops.HopsError):
        hops.latency([])


class FakeWatch:
    def __init__(self, states=(), clock_enable=(), loads=(), div_edges=()):
        self.states, self.clock_enable, self.loads, self.div_edges = (list(states), list(clock_enable),
                                                                       list(loads), list(div_edges))

    first_edge_after = hop_cases.Watch.first_edge_after


def test_state_spans_from_the_request():
    watch = FakeWatch(states=[(0, 10), (1000, 11), (1180, 3), (1300, 4)])
    assert hop_cases.spans(watch, 900, 1500) == [("LOCKED", 5), ("GATE_OFF", 9), ("LOAD", 6), ("SEARCH", 10)]


def test_clock_gap_and_ratio_edge():
    watch = FakeWatch(clock_enable=[(0, 1), (1000, 0), (9000, 1)], loads=[(0, 0), (1200, 1), (8000, 0)],
                      div_edges=[1190, 1210, 7990, 8015, 8035])
    assert hop_cases.clock_gap(watch, 900) == (1000, 9000)
    assert hop_cases.clock_gap(FakeWatch(clock_enable=[(0, 1)]), 900) == (None, None)
    assert hop_cases.ratio_time(watch, 900) == 8015
    assert hop_cases.ratio_time(FakeWatch(loads=[(0, 0)]), 900) is None
