"""Readers of the flow bench."""

from pathlib import Path

import pytest

from mastip import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_known_reports_give_their_numbers():
    assert flow.read_timing(text("report_slow.log")) == {"setup": -1.25, "hold": 0.312}
    assert flow.read_power(text("report_typical.log")) == pytest.approx(4.193581)
    figures = flow.read_figures(text("report_typical.log"), ("area_um2", "die_area_um2", "unannotated_registers"))
    assert figures == {"area_um2": 130840.5, "die_area_um2": 230400.0, "unannotated_registers": 0}
    assert flow.read_route_violations(text("route.log")) == 0


@pytest.mark.parametrize("drop", ["worst slack max", "worst slack min"])
def test_missing_slack_fails(drop):
    report = "\n".join(line for line in text("report_slow.log").splitlines() if not line.startswith(drop))
    with pytest.raises(flow.FlowError, match="slack"):
        flow.read_timing(report)


def test_missing_sections_fail():
    typical = text("report_typical.log")
    with pytest.raises(flow.FlowError, match="Total"):
        flow.read_power(typical.replace("Total ", "Totals "))
    with pytest.raises(flow.FlowError, match="die_area_um2"):
        flow.read_figures(typical.replace("die_area_um2 =", "die ="), ("area_um2", "die_area_um2"))
    with pytest.raises(flow.FlowError, match="violation"):
        flow.read_route_violations(text("route.log").replace("Number of violations", "violations"))


@pytest.mark.parametrize("garbled", ["INF", "-1.2.5", "nan", "1,25"])
def test_garbled_numbers_fail(garbled):
    with pytest.raises(flow.FlowError):
        flow.read_timing(text("report_slow.log").replace("-1.250\n", f"{garbled}\n"))
    with pytest.raises(flow.FlowError):
        flow.read_power(text("report_typical.log").replace("4.193581e-03", garbled))
    with pytest.raises(flow.FlowError):
        flow.read_figures(text("report_typical.log").replace("= 130840.5", f"= {garbled}"), ("area_um2",))


def test_route_count_must_be_whole():
    with pytest.raises(flow.FlowError, match="count"):
        flow.read_route_violations(text("route.log").replace("= 0.", "= 0.5."))


def test_vcd_activity_per_reference_cycle():
    start, end, bits = flow.read_vcd(CASES / "lock.vcd", "logic_top.controller")
    assert (start, end) == (0, pytest.approx(80e-9))
    assert "ref_in" not in bits and not any("ignored" in name for name in bits)

    def rate(name):
        return flow.activity(bits[name], start, end, 20e-9)

    assert rate("div_out") == pytest.approx((1.0, 0.25))
    assert rate("state[0]") == pytest.approx((0.5, 0.25))
    assert rate("state[1]") == pytest.approx((0.25, 0.625))
    assert rate("modulator.loaded") == pytest.approx((0.25, 0.5))


def test_vcd_array_words_flatten_with_word_zero_on_top():
    start, end, bits = flow.read_vcd(CASES / "lock.vcd", "logic_top.controller")
    levels = {index: flow.activity(bits[f"range_word[{index}]"], start, end, 20e-9)[1] for index in range(8)}
    assert levels == {0: 1, 1: 1, 2: 0, 3: 0, 4: 0, 5: 1, 6: 0, 7: 1}


def test_vcd_without_timescale_or_scope_fails(tmp_path):
    broken = tmp_path / "broken.vcd"
    broken.write_text(text("lock.vcd").replace("$timescale 1ps $end\n", ""))
    with pytest.raises(flow.FlowError, match="timescale"):
        flow.read_vcd(broken, "logic_top.controller")
    with pytest.raises(flow.FlowError, match="no variables"):
        flow.read_vcd(CASES / "lock.vcd", "logic_top.other")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_vcd(tmp_path / "absent.vcd", "logic_top.controller")
