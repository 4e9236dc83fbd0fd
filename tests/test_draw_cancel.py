"""Tests of the cancel schematic drawing."""

import importlib.util
import re
from pathlib import Path

import pytest

XSCHEM = Path(__file__).parents[1] / "xschem"


@pytest.fixture(scope="module")
def drawing():
    spec = importlib.util.spec_from_file_location("draw_cancel", XSCHEM / "draw_cancel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    sheet, missing = module.build(report=lambda words: None)
    return module, sheet, missing


def test_committed_schematic_matches_its_drawing(drawing):
    print("cancel.sch against its drawing")
    module, sheet, missing = drawing
    assert missing == []
    assert module.render(sheet) == (XSCHEM / "cancel.sch").read_text()


def test_ports_in_order(drawing):
    print("cancel ports in order")
    text = (XSCHEM / "cancel.sch").read_text()
    ports = re.findall(r"^C \{(?:i|o|io)pin\.sym\} .*lab=(\w+)\}$", text, re.MULTILINE)
    assert ports == ["vdd", "vss", "idref", "cancel0", "cancel1", "cancel2", "cancel3", "cancel4",
                     "div_out", "clk_fb", "idamp"]


def test_sign_steering(drawing):
    print("sign bit gates the source side with qb4 and the sink side with q4")
    text = (XSCHEM / "cancel.sch").read_text()
    assert re.search(r"name=MGP_pb .*\nN [-\d]+ [-\d]+ [-\d]+ [-\d]+ \{lab=\w+\}\nC \{lab_pin.sym\} [^\n]*\nN [-\d]+ [-\d]+ [-\d]+ [-\d]+ \{lab=qb4\}", text)
    assert re.search(r"name=MGN_pb .*\nN [-\d]+ [-\d]+ [-\d]+ [-\d]+ \{lab=\w+\}\nC \{lab_pin.sym\} [^\n]*\nN [-\d]+ [-\d]+ [-\d]+ [-\d]+ \{lab=q4\}", text)

