"""Tests of the mmd schematic drawing."""

import copy
import importlib.util
import re
from pathlib import Path

import pytest

XSCHEM = Path(__file__).parents[1] / "xschem"


def load_drawing():
    spec = importlib.util.spec_from_file_location("draw_mmd", XSCHEM / "draw_mmd.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawing():
    draw_mmd = load_drawing()
    sheet, faults = draw_mmd.build(report=lambda words: None)
    return draw_mmd, sheet, faults


def test_committed_schematic_matches_its_drawing(drawing):
    draw_mmd, sheet, faults = drawing
    assert faults == []
    assert draw_mmd.render(sheet) == (XSCHEM / "mmd.sch").read_text()


def test_pin_labels_name_only_supplies_and_ports(drawing):
    draw_mmd, _, _ = drawing
    allowed = {net for _, net in draw_mmd.PORTS}
    text = (XSCHEM / "mmd.sch").read_text()
    labelled = set(re.findall(r"^C \{lab_pin\.sym\} .* lab=(\w+)\}$", text, re.MULTILINE))
    assert labelled <= allowed


def test_every_wire_load_hangs_on_its_own_net(drawing):
    draw_mmd, sheet, _ = drawing
    words = draw_mmd.WIRE_LOADS.split()
    assert [load[0] for load in sheet.loads] == words[::2]
    for net, _, x, y, stub in sheet.loads:
        assert stub[-1] == (x, y - 30)
        own_stub = set(zip(stub, stub[1:]))
        on_wire = any(draw_mmd.on_segment(stub[0], start, end) for start, end, other in sheet.wires
                      if other == net and (start, end) not in own_stub)
        on_pin = any(point == stub[0] for point, other, owner in sheet.pins
                     if other == net and not owner.startswith(("lab", "cw_")))
        assert on_wire or on_pin, net


def test_check_finds_a_broken_wire(drawing):
    draw_mmd, sheet, _ = drawing
    sheet = copy.deepcopy(sheet)
    start, end, net = next(wire for wire in sheet.wires if wire[2] == "c1b_top")
    sheet.wires.remove((start, end, net))
    assert any("c1b_top" in fault for fault in draw_mmd.check(sheet))


def test_check_finds_two_nets_joined(drawing):
    draw_mmd, sheet, _ = drawing
    sheet = copy.deepcopy(sheet)
    start, end, _ = next(wire for wire in sheet.wires if wire[2] == "c0a_y")
    sheet.wires.append((start, (start[0], start[1] + 1000), "c0a_y"))
    assert any("lies on a wire of c0a_y" in fault for fault in draw_mmd.check(sheet))


def test_check_finds_a_wire_load_on_a_device(drawing):
    draw_mmd, sheet, _ = drawing
    sheet = copy.deepcopy(sheet)
    net, value, _, _, stub = sheet.loads[0]
    _, name, x, y, _, _, _ = sheet.devices[5]
    sheet.loads[0] = (net, value, x + 40, y, stub)
    assert any(f"cw_{net} overlaps {name}" in fault for fault in draw_mmd.check(sheet))
