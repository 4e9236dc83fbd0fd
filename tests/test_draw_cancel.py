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



def device_nets(text):
    nets = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"C \{sky130_fd_pr/[np]fet\w*\.sym\} [-\d]+ [-\d]+ 0 0 \{name=(\w+) ", line)
        if match:
            labels = [re.search(r"lab=(\w+)\}", lines[index + offset]).group(1) for offset in (2, 4, 6, 8)]
            nets[match.group(1)] = dict(zip("dgsb", labels))
    return nets


def test_idamp_switch_follows_the_window_on_both_edges(drawing):
    print("each idamp switch gate is its window delayed through the same gates on both edges")
    nets = device_nets((XSCHEM / "cancel.sch").read_text())
    for bit in range(4):
        for side, chain, switch, gate in (("P", ["wp", "wpm", "wpd"], "MPA", "gpa"), ("N", ["wn", "wnm", "wnd"], "MNA", "gsa")):
            for stage, (inp, out) in enumerate(zip(chain, chain[1:]), start=1):
                for polarity in "pn":
                    device = nets[f"MK{side}{stage}_{bit}_{polarity}"]
                    assert (device["g"], device["d"]) == (f"{inp}{bit}", f"{out}{bit}")
            assert nets[f"{switch}{bit}"]["g"] == f"{gate}{bit}"
        assert nets[f"MKPA{bit}_p"]["g"] == f"wpd{bit}" and nets[f"MKPA{bit}_n"]["d"] == f"gpa{bit}"
        assert nets[f"MKNA{bit}_p"]["g"] == f"wnd{bit}" and nets[f"MKNAI{bit}_n"]["d"] == f"gsa{bit}"
