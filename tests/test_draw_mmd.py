"""Tests of the mmd schematic drawing."""

import importlib.util
from pathlib import Path

XSCHEM = Path(__file__).parents[1] / "xschem"


def load_drawing():
    spec = importlib.util.spec_from_file_location("draw_mmd", XSCHEM / "draw_mmd.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematic_matches_its_drawing():
    draw_mmd = load_drawing()
    sheet, faults = draw_mmd.build(report=lambda words: None)
    assert faults == []
    assert draw_mmd.render(sheet) == (XSCHEM / "mmd.sch").read_text()


def test_check_finds_a_broken_wire():
    draw_mmd = load_drawing()
    sheet, _ = draw_mmd.build(report=lambda words: None)
    start, end, net = next(wire for wire in sheet.wires if wire[2] == "c1b_top")
    sheet.wires.remove((start, end, net))
    assert any("c1b_top" in fault for fault in draw_mmd.check(sheet))


def test_check_finds_two_nets_joined():
    draw_mmd = load_drawing()
    sheet, _ = draw_mmd.build(report=lambda words: None)
    start, end, _ = next(wire for wire in sheet.wires if wire[2] == "c0a_y")
    sheet.wires.append((start, (start[0], start[1] + 1000), "c0a_y"))
    assert any("lies on a wire of c0a_y" in fault for fault in draw_mmd.check(sheet))
