#!/usr/bin/env python3
"""mmd schematic drawing"""

import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

SUPPLIES = ("vdd", "vss")
PORTS = (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk_fb"), ("ipin", "ratio0"),
         ("ipin", "ratio1"), ("ipin", "ratio2"), ("ipin", "ratio3"), ("opin", "div_out"))

# Pin offsets of the kit's MOS symbols
PIN_OFFSETS = {
    "p": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
}

# Rows of a TSPC flop
PU1, PU2, CLK1, PD1, PD2, PD3 = 0, 100, 210, 330, 450, 570
TOP_JOIN, X_JOIN, PD12_JOIN, PD23_JOIN = 150, 270, 390, 510

# Column pitch, widened where a stacked net hangs its wire load beside the column
PITCH, ROOM = 200, 180

# Text extents per unit of size, as xschem draws them
CHAR_WIDTH, TEXT_HEIGHT = 40, 62

# Placement grid, the clear border around each wire load and its stub's reach in grid steps
GRID, CLEARANCE, REACH = 10, 10, 40

# Wire-load estimates in netlist order
WIRE_LOADS = """
c0a_x 1 clk_fb 4 c0a_top 1 qb0 1 c0a_pi11 1 modb0 1 pb0 1 c0a_ni31 1 c0a_y 1 c0a_foot 1
c0a_hold 1 q0 4 c0b_x 1 c0b_top 1 mod1 4 c0b_ni21 1 c0b_y 1 c0b_foot 1 c0b_hold 1 mod0 2
c1a_x 1 c1a_top 1 qb1 1 c1a_pi11 1 modb1 1 pb1 1 c1a_ni31 1 c1a_y 1 c1a_foot 1 c1a_hold 1
q1 3 c1b_x 1 c1b_top 1 c1b_pi1 1 mod2 1 extb 3 c1b_ni31 1 c1b_y 1 c1b_foot 1 c1b_hold 1
c2a_x 1 c2a_top 1 qb2 1 c2a_pi11 1 modb2 1 pb2 1 ext 3 c2a_ni41 1 c2a_ni42 1 c2a_y 1
c2a_foot 1 c2a_hold 1 q2 1 c2b_x 1 c2b_top 1 c2b_pi1 1 c2b_y 1 c2b_foot 1 c2b_hold 1
rclkb 6 rclk 6
reg0_mi_pm 1 ratio0 2 reg0_mb 1 reg0_mi_nm 1 reg0_m 1 reg0_mf_pm 1 reg0_mf_nm 1
reg0_si_pm 1 p0 1 reg0_si_nm 1 reg0_sf_pm 1 reg0_sf_nm 1
reg1_mi_pm 1 ratio1 2 reg1_mb 1 reg1_mi_nm 1 reg1_m 1 reg1_mf_pm 1 reg1_mf_nm 1
reg1_si_pm 1 p1 1 reg1_si_nm 1 reg1_sf_pm 1 reg1_sf_nm 1
reg2_mi_pm 1 ratio2 2 reg2_mb 1 reg2_mi_nm 1 reg2_m 1 reg2_mf_pm 1 reg2_mf_nm 1
reg2_si_pm 1 p2 1 reg2_si_nm 1 reg2_sf_pm 1 reg2_sf_nm 1
reg3_mi_pm 1 ratio3 2 reg3_mb 1 reg3_mi_nm 1 reg3_m 1 reg3_mf_pm 1 reg3_mf_nm 1
reg3_si_pm 1 reg3_si_nm 1 reg3_sf_pm 1 reg3_sf_nm 1
divb 1 div_out 5
"""


def number(value):
    return f"{round(value, 6):.6f}".rstrip("0").rstrip(".")


def orient(point, rotation, flip):
    x, y = point
    if flip:
        x = -x
    return ((x, y), (-y, x), (-x, -y), (y, -x))[rotation]


def text_corners(anchor, words, size, rotation=0, flip=0):
    width, height = CHAR_WIDTH * size * len(words), TEXT_HEIGHT * size
    return [tuple(a + b for a, b in zip(anchor, orient(corner, rotation, flip)))
            for corner in ((0, 0), (width, height))]


def place_box(corners, origin, rotation=0, flip=0):
    xs, ys = zip(*(orient(corner, rotation, flip) for corner in corners))
    return (origin[0] + min(xs), origin[1] + min(ys), origin[0] + max(xs), origin[1] + max(ys))


def mos_boxes(kind, name, x, y, width, length, mirror):
    local = [((-20, -30), (20, 30)),
             text_corners((5, -30), name, 0.2, 0, 1),
             text_corners((30, -8.75), f"{kind}fet_01v8", 0.2, 2, 1),
             text_corners((31.25, 13.75), f"1 x {number(width)} / {number(length)}", 0.2),
             text_corners((31.25, 1.25), "nf=1", 0.2)]
    return [place_box(corners, (x, y), 0, int(mirror)) for corners in local]


def label_box(symbol, point, net, orientation):
    rotation, flip = map(int, orientation.split())
    if symbol == "lab_pin":
        corners = text_corners((-7.5, -8.125), net, 0.33, 0, 1)
    else:
        corners = text_corners((-2.5, -1.25), net, 0.27, 2, 0)
    return place_box(corners, point, rotation, flip)


def capacitor_boxes(net, value, x, y):
    local = [((-10, -30), (10, 30)),
             text_corners((15, -18.75), f"cw_{net}", 0.2),
             text_corners((15, -6.25), f"{value}f", 0.2),
             text_corners((15, 6.25), "m=1", 0.2),
             text_corners((-5, -26.25), "1", 0.2, 0, 1),
             text_corners((-5, 16.25), "2", 0.2, 0, 1)]
    return [place_box(corners, (x, y)) for corners in local]


def load_boxes(net, value, x, y):
    return capacitor_boxes(net, value, x, y) + [label_box("lab_pin", (x, y + 30), "vss", "0 1")]


def overlaps(first, second):
    return (first[0] < second[2] and second[0] < first[2]
            and first[1] < second[3] and second[1] < first[3])


class Sheet:
    def __init__(self):
        self.devices = []
        self.labels = []
        self.wires = []
        self.texts = []
        self.pins = []
        self.lanes = []
        self.named = set()
        self.loads = []
        self.crowded = []

    # Place a MOS device and label its supply pins
    def mos(self, kind, name, x, y, width, length, nets, mirror=False):
        self.devices.append((kind, name, x, y, width, length, mirror))
        points = {}
        for pin, net in nets.items():
            dx, dy = PIN_OFFSETS[kind][pin]
            points[pin] = (x - dx if mirror else x + dx, y + dy)
            self.pins.append((points[pin], net, f"{name}.{pin}"))
            if net in SUPPLIES and pin in "sb":
                self.label(points[pin], net, side="left" if mirror else "right")
        return points

    def label(self, point, net, side="right"):
        self.labels.append(("lab_pin", point, net, "0 1" if side == "right" else "0 0"))
        self.pins.append((point, net, f"lab_pin {net}"))
        self.named.add(net)

    # Name a net on one of its own wires
    def name(self, point, net, vertical=False):
        self.labels.append(("lab_wire", point, net, "3 0" if vertical else "0 0"))
        self.pins.append((point, net, f"lab_wire {net}"))
        self.named.add(net)

    def name_on_wire(self, net):
        start, end = next((s, e) for s, e, n in self.wires if n == net)
        middle = ((start[0] + end[0]) // 2, (start[1] + end[1]) // 2)
        self.name(middle, net, vertical=start[0] == end[0])

    def wire(self, net, *points):
        for start, end in zip(points, points[1:]):
            if start != end:
                self.wires.append((start, end, net))

    def text(self, point, words, size=0.2):
        self.texts.append((point, words, size))

    # Request a lane to a channel
    def lane(self, net, x, y, channel):
        self.lanes.append((net, x, y, channel))

    # Hang a wire load below the end of its stub
    def load(self, net, value, stub):
        x, y = stub[-1]
        self.wire(net, *stub)
        self.loads.append((net, value, x, y + 30, stub))
        self.pins.append(((x, y), net, f"cw_{net}.p"))
        self.pins.append(((x, y + 60), "vss", f"cw_{net}.m"))
        self.label((x, y + 60), "vss")

    def boxes(self):
        """Outlines of symbols and texts, each with its owner."""
        outlines = []
        for kind, name, *place in self.devices:
            outlines += [(box, name) for box in mos_boxes(kind, name, *place)]
        for symbol, point, net, orientation in self.labels:
            outlines.append((label_box(symbol, point, net, orientation), f"{symbol} {net}"))
        for (x, y), words, size in self.texts:
            outlines.append((place_box(text_corners((0, 0), words, size), (x, y)), words))
        for net, value, x, y, _ in self.loads:
            outlines += [(box, f"cw_{net}") for box in capacitor_boxes(net, value, x, y)]
        return outlines


def gate_stub(sheet, net, gate, lane_x, channel):
    sheet.wire(net, (lane_x, gate[1]), gate)
    sheet.lane(net, lane_x, gate[1], channel)


def tspc_flop(sheet, cell, x0, y0, width, stage1, clock, qb_net, q_net, keeper, notes):
    """Gated first stage, precharged second, clocked third, output inverter."""
    wide, narrow, out_wide = width
    columns = 1 + max(column for _, _, column, _, _ in stage1)
    pins = {}

    # Place the gated first stage
    for kind, suffix, column, row, nets in stage1:
        x = x0 + (PITCH + ROOM) * column
        pins[suffix] = sheet.mos(kind, f"{cell}_{suffix}", x, y0 + row,
                                 wide if kind == "p" else narrow, 0.15,
                                 dict(nets, b="vdd" if kind == "p" else "vss"))
    pins["clk1"] = sheet.mos("p", f"{cell}_clk1", x0, y0 + CLK1, wide, 0.15,
                             {"d": f"{cell}_x", "g": clock, "s": f"{cell}_top", "b": "vdd"})

    # Join stacked pins
    by_column = defaultdict(list)
    for kind, suffix, column, row, nets in stage1:
        by_column[column].append((row, suffix, kind))
    by_column[0].append((CLK1, "clk1", "p"))
    net_of = {point: net for point, net, _ in sheet.pins}
    for column, members in by_column.items():
        members.sort()
        for (_, upper, upper_kind), (_, lower, lower_kind) in zip(members, members[1:]):
            low_pin = pins[upper]["d" if upper_kind == "p" else "s"]
            high_pin = pins[lower]["s" if lower_kind == "p" else "d"]
            if net_of[low_pin] == net_of[high_pin] and net_of[low_pin] not in SUPPLIES:
                sheet.wire(net_of[low_pin], low_pin, high_pin)

    # Join parallel columns
    joins = {f"{cell}_top": TOP_JOIN, f"{cell}_x": X_JOIN}
    for _, _, _, row, nets in stage1:
        if row == PD2:
            for pin, join in (("d", PD12_JOIN), ("s", PD23_JOIN)):
                if nets[pin] not in SUPPLIES:
                    joins.setdefault(nets[pin], join)
    farthest = defaultdict(int)
    for kind, suffix, column, row, nets in stage1:
        if column == 0:
            continue
        for pin in "ds":
            net = nets[pin]
            if net in joins:
                point = pins[suffix][pin]
                sheet.wire(net, point, (point[0], y0 + joins[net]))
                farthest[net] = max(farthest[net], column)
    for net, column in farthest.items():
        if net == f"{cell}_x":
            continue
        row = y0 + joins[net]
        sheet.wire(net, (x0 + 20, row), (x0 + (PITCH + ROOM) * column + 20, row))

    # Take pull-up gates from the top channel and pull-down gates from the middle one
    for column, members in by_column.items():
        x = x0 + (PITCH + ROOM) * column
        upper = sorted(row for row, _, _ in members if row <= CLK1)
        lower = sorted((row for row, _, _ in members if row > CLK1), reverse=True)
        for row, suffix, _ in members:
            side = upper if row <= CLK1 else lower
            lane_x = x - 40 - 20 * side.index(row)
            gate = pins[suffix]["g"]
            net = net_of[gate]
            gate_stub(sheet, net, gate, lane_x, "top" if row <= CLK1 else "middle")

    # Name internal nets
    for _, _, _, _, nets in stage1:
        for net in nets.values():
            if net.startswith(cell) and net not in sheet.named:
                sheet.name_on_wire(net)

    # Place the precharged second stage
    s2 = x0 + (PITCH + ROOM) * columns + 100
    pre = sheet.mos("p", f"{cell}_pre", s2, y0 + 150, wide, 0.15,
                    {"d": f"{cell}_y", "g": clock, "s": "vdd", "b": "vdd"})
    evaluate = sheet.mos("n", f"{cell}_eval", s2, y0 + 270, narrow, 0.15,
                         {"d": f"{cell}_y", "g": f"{cell}_x", "s": f"{cell}_foot", "b": "vss"})
    clk2 = sheet.mos("n", f"{cell}_clk2", s2, y0 + 390, narrow, 0.15,
                     {"d": f"{cell}_foot", "g": clock, "s": "vss", "b": "vss"})
    sheet.wire(f"{cell}_x", (x0 + 20, y0 + X_JOIN), evaluate["g"])
    sheet.wire(f"{cell}_y", pre["d"], evaluate["d"])
    sheet.wire(f"{cell}_foot", evaluate["s"], clk2["d"])
    sheet.name((s2 + 20, y0 + 330), f"{cell}_foot", vertical=True)
    gate_stub(sheet, clock, pre["g"], s2 - 40, "top")
    gate_stub(sheet, clock, clk2["g"], s2 - 40, "middle")

    # Place the clocked third stage
    s3 = s2 + PITCH + ROOM
    up = sheet.mos("p", f"{cell}_up", s3, y0 + 150, wide, 0.15,
                   {"d": qb_net, "g": f"{cell}_y", "s": "vdd", "b": "vdd"})
    clk3 = sheet.mos("n", f"{cell}_clk3", s3, y0 + 270, narrow, 0.15,
                     {"d": qb_net, "g": clock, "s": f"{cell}_hold", "b": "vss"})
    down = sheet.mos("n", f"{cell}_down", s3, y0 + 390, narrow, 0.15,
                     {"d": f"{cell}_hold", "g": f"{cell}_y", "s": "vss", "b": "vss"})
    sheet.wire(f"{cell}_y", (s2 + 20, y0 + 210), (s3 - 40, y0 + 210))
    sheet.wire(f"{cell}_y", (s3 - 40, y0 + 150), (s3 - 40, y0 + 390))
    sheet.wire(f"{cell}_y", (s3 - 40, y0 + 150), up["g"])
    sheet.wire(f"{cell}_y", (s3 - 40, y0 + 390), down["g"])
    sheet.name((s2 + 100, y0 + 210), f"{cell}_y")
    sheet.wire(qb_net, up["d"], clk3["d"])
    sheet.wire(f"{cell}_hold", clk3["s"], down["d"])
    sheet.name((s3 + 20, y0 + 330), f"{cell}_hold", vertical=True)
    gate_stub(sheet, clock, clk3["g"], s3 - 60, "top")

    # Add the output inverter and keeper
    s4 = s3 + PITCH + ROOM
    out_p = sheet.mos("p", f"{cell}_out_p", s4, y0 + 150, out_wide, 0.15,
                      {"d": q_net, "g": qb_net, "s": "vdd", "b": "vdd"})
    out_n = sheet.mos("n", f"{cell}_out_n", s4, y0 + 270, narrow, 0.15,
                      {"d": q_net, "g": qb_net, "s": "vss", "b": "vss"})
    sheet.wire(qb_net, (s3 + 20, y0 + 210), (s4 - 40, y0 + 210))
    qb_bottom = y0 + (450 if keeper else 270)
    sheet.wire(qb_net, (s4 - 40, y0 + 150), (s4 - 40, qb_bottom))
    sheet.wire(qb_net, (s4 - 40, y0 + 150), out_p["g"])
    sheet.wire(qb_net, (s4 - 40, y0 + 270), out_n["g"])
    sheet.wire(q_net, out_p["d"], out_n["d"])
    sheet.wire(q_net, (s4 + 20, y0 + 210), (s4 + 120, y0 + 210))
    sheet.lane(q_net, s4 + 120, y0 + 210, "top")
    sheet.lane(q_net, s4 + 120, y0 + 210, "middle")
    sheet.lane(qb_net, s4 - 60, y0 + 210, "top")
    sheet.lane(qb_net, s4 - 60, y0 + 210, "middle")
    if keeper:
        keep_p = sheet.mos("p", f"{cell}_keepp", s4 + 40, y0 + 390, 0.42, 1,
                           {"d": qb_net, "g": q_net, "s": "vdd", "b": "vdd"}, mirror=True)
        keep_n = sheet.mos("n", f"{cell}_keepn", s4 + 40, y0 + 510, 0.42, 1,
                           {"d": qb_net, "g": q_net, "s": "vss", "b": "vss"}, mirror=True)
        sheet.wire(qb_net, keep_p["d"], keep_n["d"])
        sheet.wire(qb_net, (s4 - 40, y0 + 450), (s4 + 20, y0 + 450))
        sheet.wire(q_net, (s4 + 80, y0 + 210), (s4 + 80, y0 + 510))
        sheet.wire(q_net, (s4 + 80, y0 + 390), keep_p["g"])
        sheet.wire(q_net, (s4 + 80, y0 + 510), keep_n["g"])
        sheet.text((s4 + 140, y0 + 420), notes["keeper"])

    # Note the size reasons
    if "clk1" in notes:
        sheet.text((x0 + 40, y0 + CLK1 + 15), notes["clk1"])
    sheet.text((s4 + 40, y0 + 90), notes["out"])
    return s4 + 120


def register_bit(sheet, bit, x0, y0, data, out_net, outb_net, note):
    """Static master-slave flop with clocked feedback, taking its bit on rclk rising."""
    prefix = f"reg{bit}"

    def clocked_inverter(stage, x, input_net, output_net, clock_p, clock_n, wide):
        p_width = 0.84 if wide else 0.42
        pa = sheet.mos("p", f"{prefix}_{stage}_pa", x, y0, p_width, 0.15,
                       {"d": f"{prefix}_{stage}_pm", "g": input_net, "s": "vdd", "b": "vdd"})
        pc = sheet.mos("p", f"{prefix}_{stage}_pc", x, y0 + 100, p_width, 0.15,
                       {"d": output_net, "g": clock_p, "s": f"{prefix}_{stage}_pm", "b": "vdd"})
        nc = sheet.mos("n", f"{prefix}_{stage}_nc", x, y0 + 220, 0.42, 0.15,
                       {"d": output_net, "g": clock_n, "s": f"{prefix}_{stage}_nm", "b": "vss"})
        na = sheet.mos("n", f"{prefix}_{stage}_na", x, y0 + 320, 0.42, 0.15,
                       {"d": f"{prefix}_{stage}_nm", "g": input_net, "s": "vss", "b": "vss"})
        sheet.wire(f"{prefix}_{stage}_pm", pa["d"], pc["s"])
        sheet.wire(output_net, pc["d"], nc["d"])
        sheet.wire(f"{prefix}_{stage}_nm", nc["s"], na["d"])
        sheet.name((x + 20, y0 + 50), f"{prefix}_{stage}_pm", vertical=True)
        sheet.name((x + 20, y0 + 270), f"{prefix}_{stage}_nm", vertical=True)
        sheet.wire(input_net, (x - 40, y0), (x - 40, y0 + 320))
        sheet.wire(input_net, (x - 40, y0), pa["g"])
        sheet.wire(input_net, (x - 40, y0 + 320), na["g"])
        gate_stub(sheet, clock_p, pc["g"], x - 60, "middle")
        gate_stub(sheet, clock_n, nc["g"], x - 60, "bottom")

    m1 = x0
    m2 = m1 + PITCH + ROOM
    m3 = m2 + PITCH
    s1 = m3 + 300 + ROOM
    s2 = s1 + PITCH + ROOM
    s3 = s2 + PITCH
    mb, m = f"{prefix}_mb", f"{prefix}_m"

    # Draw the master latch
    clocked_inverter("mi", m1, data, mb, "rclk", "rclkb", True)
    sheet.wire(data, (m1 - 100, y0 + 160), (m1 - 40, y0 + 160))
    sheet.label((m1 - 100, y0 + 160), data, side="left")
    inverter(sheet, f"{prefix}_mv", m2, y0, mb, m, (0.84, 0.42))
    sheet.wire(mb, (m1 + 20, y0 + 160), (m2 - 40, y0 + 160))
    clocked_inverter("mf", m3, m, mb, "rclkb", "rclk", False)
    sheet.wire(m, (m2 + 20, y0 + 160), (m3 - 40, y0 + 160))
    sheet.name((m2 + 100, y0 + 160), m)
    sheet.wire(mb, (m3 + 20, y0 + 160), (m3 + 60, y0 + 160), (m3 + 60, y0 - 60))
    sheet.wire(mb, (m1 + 60, y0 + 160), (m1 + 60, y0 - 60), (s1 - 40, y0 - 60), (s1 - 40, y0))
    sheet.name((m1 + 100, y0 - 60), mb)

    # Draw the slave latch
    clocked_inverter("si", s1, mb, out_net, "rclkb", "rclk", True)
    inverter(sheet, f"{prefix}_sv", s2, y0, out_net, outb_net, (0.84, 0.42))
    sheet.wire(out_net, (s1 + 20, y0 + 160), (s2 - 40, y0 + 160))
    clocked_inverter("sf", s3, outb_net, out_net, "rclk", "rclkb", False)
    sheet.wire(outb_net, (s2 + 20, y0 + 160), (s3 - 40, y0 + 160))
    sheet.wire(out_net, (s3 + 20, y0 + 160), (s3 + 60, y0 + 160), (s3 + 60, y0 - 60))
    sheet.wire(out_net, (s1 + 60, y0 + 160), (s1 + 60, y0 - 60), (s3 + 60, y0 - 60))
    sheet.lane(outb_net, s2 + 80, y0 + 160, "middle")
    if bit == 3:
        sheet.lane(out_net, s1 + 100, y0 - 60, "middle")
    else:
        sheet.name((s1 + 100, y0 - 60), out_net)
    if note:
        sheet.text((m3 + 40, y0 + 20), note)
    return s3 + 60 + ROOM


def inverter(sheet, name, x, y0, input_net, output_net, widths):
    p = sheet.mos("p", f"{name}_p", x, y0 + 100, widths[0], 0.15,
                  {"d": output_net, "g": input_net, "s": "vdd", "b": "vdd"})
    n = sheet.mos("n", f"{name}_n", x, y0 + 220, widths[1], 0.15,
                  {"d": output_net, "g": input_net, "s": "vss", "b": "vss"})
    sheet.wire(output_net, p["d"], n["d"])
    sheet.wire(input_net, (x - 40, y0 + 100), (x - 40, y0 + 220))
    sheet.wire(input_net, (x - 40, y0 + 100), p["g"])
    sheet.wire(input_net, (x - 40, y0 + 220), n["g"])


def inverter_pair(sheet, names, x0, y0, nets, widths):
    """Two inverters in a row, each output wired on to the right."""
    x = x0
    for name, (input_net, output_net), pair_widths in zip(names, nets, widths):
        inverter(sheet, name, x, y0, input_net, output_net, pair_widths)
        sheet.wire(output_net, (x + 20, y0 + 160), (x + 160, y0 + 160))
        x += 200
    return x


def route(sheet, rows, gaps):
    """Run each lane to its net's track and return the track count of each channel."""
    channels = {"top": (-100, -20), "middle": (rows[0] + 680, 20), "bottom": (rows[1] + 430, 20)}
    between = {("top", "middle"): gaps[0], ("middle", "bottom"): gaps[1]}
    # Drop lanes that would end on a track of their own
    through = defaultdict(set)
    for net, x, y, channel in sheet.lanes:
        through[(net, x, y)].add(channel)
    alone = defaultdict(int)
    for net, x, y, channel in sheet.lanes:
        alone[(net, channel)] += 1
    sheet.lanes = [(net, x, y, channel) for net, x, y, channel in sheet.lanes
                   if alone[(net, channel)] > 1 or len(through[(net, x, y)]) == 1]
    through = defaultdict(set)
    for net, x, y, channel in sheet.lanes:
        through[(net, x, y)].add(channel)
    spans = defaultdict(list)
    for net, x, y, channel in sheet.lanes:
        spans[(net, channel)].append(x)

    # Add risers between channels
    for (upper, lower), slots in between.items():
        nets = sorted({net for net, channel in spans if channel == upper}
                      & {net for net, channel in spans if channel == lower})
        for net in nets:
            if any(net == key[0] and {upper, lower} <= chans for key, chans in through.items()):
                continue
            centre = sum(spans[(net, lower)]) / len(spans[(net, lower)])
            slot = min(slots, key=lambda x: abs(x - centre))
            slots.remove(slot)
            spans[(net, upper)].append(slot)
            spans[(net, lower)].append(slot)
            sheet.lanes.append((net, slot, None, (upper, lower)))

    # Pack the tracks
    track_y = {}
    counts = {}
    for channel, (first, step) in channels.items():
        intervals = sorted((min(xs), max(xs), net) for (net, chan), xs in spans.items()
                           if chan == channel)
        ends = []
        for left, right, net in intervals:
            for index, end in enumerate(ends):
                if left > end + 40:
                    ends[index] = right
                    break
            else:
                index = len(ends)
                ends.append(right)
            track_y[(net, channel)] = first + step * index
            sheet.wire(net, (left, first + step * index), (right, first + step * index))
            if net not in sheet.named:
                sheet.name((left + 15, first + step * index), net)
        counts[channel] = len(ends)

    # Draw the lanes
    for net, x, y, channel in sheet.lanes:
        if y is None:
            upper, lower = channel
            sheet.wire(net, (x, track_y[(net, upper)]), (x, track_y[(net, lower)]))
        else:
            sheet.wire(net, (x, y), (x, track_y[(net, channel)]))
    return counts


class Occupancy:
    """Grid points taken by symbols, texts, wires and pins."""

    def __init__(self, sheet):
        names = {net for _, _, net in sheet.wires} | {net for _, net, _ in sheet.pins}
        self.nets = {net: index for index, net in enumerate(sorted(names))}
        outlines = [box for box, _ in sheet.boxes()]
        xs = [box[0] for box in outlines] + [box[2] for box in outlines]
        ys = [box[1] for box in outlines] + [box[3] for box in outlines]
        for start, end, _ in sheet.wires:
            xs += [start[0], end[0]]
            ys += [start[1], end[1]]
        self.x0 = GRID * (int(min(xs)) // GRID) - 50 * GRID
        self.y0 = GRID * (int(min(ys)) // GRID) - 50 * GRID
        shape = ((int(max(ys)) - self.y0) // GRID + 51, (int(max(xs)) - self.x0) // GRID + 51)
        self.solid = np.zeros(shape, bool)
        self.pinned = np.zeros(shape, bool)
        self.ends = np.zeros(shape, bool)
        self.horizontal = np.full(shape, -1)
        self.vertical = np.full(shape, -1)
        for box in outlines:
            self.cover(box)
        for start, end, net in sheet.wires:
            self.add_wire(start, end, net)
        for point, _, _ in sheet.pins:
            self.pin(point)

    def index(self, point):
        return (int(point[1]) - self.y0) // GRID, (int(point[0]) - self.x0) // GRID

    def point(self, row, column):
        return self.x0 + GRID * column, self.y0 + GRID * row

    def span(self, box, margin, relative=False):
        x0, y0 = (0, 0) if relative else (self.x0, self.y0)
        top = -(-(box[1] - margin - y0) // GRID)
        left = -(-(box[0] - margin - x0) // GRID)
        bottom = (box[3] + margin - y0) // GRID
        right = (box[2] + margin - x0) // GRID
        return int(top), int(bottom), int(left), int(right)

    def cover(self, box, margin=3):
        top, bottom, left, right = self.span(box, margin)
        self.solid[top:bottom + 1, left:right + 1] = True

    def pin(self, point):
        for x in (GRID * (point[0] // GRID), -GRID * (-point[0] // GRID)):
            for y in (GRID * (point[1] // GRID), -GRID * (-point[1] // GRID)):
                self.pinned[self.index((x, y))] = True

    def add_wire(self, start, end, net):
        (row1, column1), (row2, column2) = self.index(start), self.index(end)
        rows = slice(min(row1, row2), max(row1, row2) + 1)
        columns = slice(min(column1, column2), max(column1, column2) + 1)
        layer = self.horizontal if row1 == row2 else self.vertical
        layer[rows, columns] = self.nets[net]
        self.ends[row1, column1] = self.ends[row2, column2] = True

    # Mark a placed wire load and its stub
    def take(self, net, value, stub):
        for start, end in zip(stub, stub[1:]):
            self.add_wire(start, end, net)
        x, y = stub[-1]
        for box in load_boxes(net, value, x, y + 30):
            self.cover(box)
        self.pin((x, y))
        self.pin((x, y + 60))

    def taken(self):
        return self.solid | self.pinned | (self.horizontal >= 0) | (self.vertical >= 0)

    # Walk a stub and count the wires it crosses, or return None where it is blocked
    def crossings(self, stub, net):
        own = self.nets[net]
        count = 0
        for start, end in zip(stub, stub[1:]):
            (row1, column1), (row2, column2) = self.index(start), self.index(end)
            step_row, step_column = np.sign(row2 - row1), np.sign(column2 - column1)
            along, across = ((self.vertical, self.horizontal) if step_row
                             else (self.horizontal, self.vertical))
            row, column = row1, column1
            while (row, column) != (row2, column2):
                row, column = row + step_row, column + step_column
                if self.solid[row, column] or self.pinned[row, column]:
                    return None
                if along[row, column] >= 0:
                    return None
                if across[row, column] >= 0:
                    if (across[row, column] == own or self.ends[row, column]
                            or (row, column) == (row2, column2)):
                        return None
                    count += 1
        return count


def distance_map(shape, points):
    """Manhattan distance of every grid point from the nearest of the points."""
    reach = np.full(shape, 10**6)
    reach[points[:, 0], points[:, 1]] = 0
    for _ in range(2):
        for row in range(1, shape[0]):
            np.minimum(reach[row], reach[row - 1] + 1, out=reach[row])
        for column in range(1, shape[1]):
            np.minimum(reach[:, column], reach[:, column - 1] + 1, out=reach[:, column])
        reach = reach[::-1, ::-1]
    return reach


def shortest_stub(grid, sheet, net, value):
    """The cheapest stub from the net to a spot where its wire load fits, or None."""
    own = grid.nets[net]

    # Collect the points a stub may leave from
    rows, columns = np.nonzero((grid.horizontal == own) | (grid.vertical == own))
    anchors = list(zip(rows.tolist(), columns.tolist()))
    anchors += [grid.index(point) for point, other, owner in sheet.pins
                if other == net and not owner.startswith("lab")
                and point[0] % GRID == 0 and point[1] % GRID == 0]
    anchors = np.array(anchors)

    # Find the free spots within reach, as a window on the grid
    parts = load_boxes(net, value, 0, 30)
    outline = (min(b[0] for b in parts), min(b[1] for b in parts),
               max(b[2] for b in parts), max(b[3] for b in parts))
    top, bottom, left, right = grid.span(outline, CLEARANCE, relative=True)
    row0 = max(anchors[:, 0].min() - REACH + top, 0)
    row1 = min(anchors[:, 0].max() + REACH + bottom + 1, grid.solid.shape[0])
    column0 = max(anchors[:, 1].min() - REACH + left, 0)
    column1 = min(anchors[:, 1].max() + REACH + right + 1, grid.solid.shape[1])
    taken = grid.taken()[row0:row1, column0:column1].astype(np.int32)
    height, width = taken.shape
    total = np.zeros((height + 1, width + 1), np.int32)
    total[1:, 1:] = taken.cumsum(0).cumsum(1)
    low, high = bottom - top + 1, right - left + 1
    count = (total[low:, high:] - total[:height + 1 - low, high:]
             - total[low:, :width + 1 - high] + total[:height + 1 - low, :width + 1 - high])
    free_rows, free_columns = np.nonzero(count == 0)
    free_rows, free_columns = free_rows - top, free_columns - left
    distance = distance_map(taken.shape, anchors - [row0, column0])[free_rows, free_columns]
    near = distance <= REACH
    spots = np.stack([free_rows[near] + row0, free_columns[near] + column0], axis=1)
    distance = distance[near]

    # Take the cheapest stub, preferring loads that hang below their wire
    best = None
    for spot_index in np.argsort(distance, kind="stable"):
        if best is not None and distance[spot_index] > best[0]:
            break
        end = grid.point(*spots[spot_index].tolist())
        lengths = np.abs(anchors - spots[spot_index]).sum(axis=1)
        choices = np.nonzero((lengths >= 2) & (lengths <= distance[spot_index] + 4))[0]
        for anchor_index in choices:
            start = grid.point(*anchors[anchor_index].tolist())
            for bend in ((start[0], end[1]), (end[0], start[1])):
                points = (start, bend, end)
                stub = [point for index, point in enumerate(points)
                        if index == 0 or point != points[index - 1]]

                # Skip a stub that would rise through the capacitor to its top pin
                if stub[-2][1] > end[1]:
                    continue
                crossed = grid.crossings(stub, net)
                if crossed is None:
                    continue
                cost = (int(lengths[anchor_index]) + 3 * crossed + len(stub) - 2
                        + (2 if end[1] < start[1] else 0))
                if best is None or cost < best[0]:
                    best = (cost, stub)
    return None if best is None else best[1]


def hang_wire_loads(sheet, report=print):
    """Place each wire load below a short stub from a wire or pin of its own net."""
    report("hanging the wire loads")
    grid = Occupancy(sheet)
    words = WIRE_LOADS.split()
    for net, value in zip(words[::2], words[1::2]):
        stub = shortest_stub(grid, sheet, net, value)
        if stub is None:
            sheet.crowded.append(net)
            continue
        sheet.load(net, value, stub)
        grid.take(net, value, stub)
    report(f"  {len(sheet.loads)} wire loads placed")


def on_segment(point, start, end):
    (x, y), (x1, y1), (x2, y2) = point, start, end
    if x1 == x2 == x:
        return min(y1, y2) <= y <= max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) <= x <= max(x1, x2)
    return False


def check(sheet):
    """Fail on any pin or wire end that would join two nets, and on any loose pin."""
    faults = []
    for point, net, owner in sheet.pins:
        for start, end, other in sheet.wires:
            if other != net and on_segment(point, start, end):
                faults.append(f"{owner} ({net}) lies on a wire of {other} at {point}")
    for start, end, net in sheet.wires:
        if start[0] != end[0] and start[1] != end[1]:
            faults.append(f"diagonal wire {start} {end}")
        for point in (start, end):
            for other_start, other_end, other in sheet.wires:
                if other != net and on_segment(point, other_start, other_end):
                    faults.append(f"wire end of {net} lies on a wire of {other} at {point}")
    # Check that each net is one piece
    parent = {}

    def find(item):
        while parent.setdefault(item, item) != item:
            item = parent[item]
        return item

    for start, end, net in sheet.wires:
        parent[find(("wire", start, end))] = find(("net", net, start))
        for point in (start, end):
            for other_start, other_end, other in sheet.wires:
                if other == net and on_segment(point, other_start, other_end):
                    parent[find(("wire", start, end))] = find(("wire", other_start, other_end))
    for point, net, owner in sheet.pins:
        for start, end, other in sheet.wires:
            if other == net and on_segment(point, start, end):
                parent[find(("pin", point, owner))] = find(("wire", start, end))
    pieces = defaultdict(set)
    for start, end, net in sheet.wires:
        pieces[net].add(find(("wire", start, end)))
    for net, roots in pieces.items():
        if net not in SUPPLIES and len(roots) > 1:
            faults.append(f"{net} is drawn in {len(roots)} pieces")
        if net not in sheet.named:
            faults.append(f"{net} has no name on its wires")
    at_point = defaultdict(set)
    for point, net, owner in sheet.pins:
        at_point[point].add(net)
    for point, nets in at_point.items():
        if len(nets) > 1:
            faults.append(f"pins of {sorted(nets)} meet at {point}")
    for point, net, owner in sheet.pins:
        if owner.startswith("lab"):
            continue
        touched = any(on_segment(point, start, end) for start, end, other in sheet.wires
                      if other == net)
        labelled = any(p == point for p, n, o in sheet.pins if o.startswith("lab") and n == net)
        if not touched and not labelled:
            faults.append(f"{owner} ({net}) is not connected")

    # Check that every wire load sits clear of other symbols, texts and wires
    faults += [f"no room for the wire load of {net}" for net in sheet.crowded]
    outlines = sheet.boxes()
    for net, value, x, y, _ in sheet.loads:
        parts = load_boxes(net, value, x, y)
        whole = (min(b[0] for b in parts), min(b[1] for b in parts),
                 max(b[2] for b in parts), max(b[3] for b in parts))
        others = [(box, owner) for box, owner in outlines
                  if owner != f"cw_{net}" and box not in parts and overlaps(box, whole)]
        others += [((min(start[0], end[0]), min(start[1], end[1]),
                     max(start[0], end[0]), max(start[1], end[1])), f"a wire of {other}")
                   for start, end, other in sheet.wires]
        for part in parts:
            for box, owner in others:
                if overlaps(part, box):
                    faults.append(f"cw_{net} overlaps {owner}")
    return faults


def draw(row2, report=print):
    sheet = Sheet()
    row1 = 0
    sheet.text((-1200, -560), "Drawn by python3 xschem/draw_mmd.py. Change the script and run "
               "it again instead of editing this file.", size=0.25)
    sheet.text((-1200, -520), "ratio is loaded on mod1 rising, one clk_fb cycle before div_out "
               "rises, and sets the next div_out cycle", size=0.25)

    # Describe the 2/3 cells
    def divide_stage1(n, mod_b, p_b, ext=None):
        c = f"c{n}a"
        qb = f"qb{n}"
        pull_up = [
            ("p", "p2", 0, PU1, {"d": f"{c}_pi11", "g": mod_b, "s": "vdd"}),
            ("p", "p3", 0, PU2, {"d": f"{c}_top", "g": p_b, "s": f"{c}_pi11"}),
            ("p", "p1", 1, PU1, {"d": f"{c}_top", "g": qb, "s": "vdd"}),
        ]
        if ext is None:
            return pull_up + [
                ("n", "n4", 0, PD1, {"d": f"{c}_x", "g": qb, "s": f"{c}_ni31"}),
                ("n", "n5", 0, PD2, {"d": f"{c}_ni31", "g": mod_b, "s": "vss"}),
                ("n", "n6", 1, PD2, {"d": f"{c}_ni31", "g": p_b, "s": "vss"}),
            ]
        return pull_up + [
            ("p", "p4", 2, PU1, {"d": f"{c}_top", "g": ext, "s": "vdd"}),
            ("n", "n5", 0, PD1, {"d": f"{c}_x", "g": qb, "s": f"{c}_ni41"}),
            ("n", "n6", 0, PD2, {"d": f"{c}_ni41", "g": mod_b, "s": f"{c}_ni42"}),
            ("n", "n7", 1, PD2, {"d": f"{c}_ni41", "g": p_b, "s": f"{c}_ni42"}),
            ("n", "n8", 0, PD3, {"d": f"{c}_ni42", "g": ext, "s": "vss"}),
        ]

    cell0_b = [
        ("p", "p1", 0, PU1, {"d": "c0b_top", "g": "mod1", "s": "vdd"}),
        ("p", "p2", 1, PU1, {"d": "c0b_top", "g": "q0", "s": "vdd"}),
        ("n", "n3", 0, PD1, {"d": "c0b_x", "g": "mod1", "s": "c0b_ni21"}),
        ("n", "n4", 0, PD2, {"d": "c0b_ni21", "g": "q0", "s": "vss"}),
    ]
    cell1_b = [
        ("p", "p1", 0, PU1, {"d": "c1b_pi1", "g": "mod2", "s": "vdd"}),
        ("p", "p2", 0, PU2, {"d": "c1b_top", "g": "extb", "s": "c1b_pi1"}),
        ("p", "p3", 1, PU1, {"d": "c1b_top", "g": "q1", "s": "vdd"}),
        ("n", "n4", 0, PD1, {"d": "c1b_x", "g": "mod2", "s": "c1b_ni31"}),
        ("n", "n5", 1, PD1, {"d": "c1b_x", "g": "extb", "s": "c1b_ni31"}),
        ("n", "n6", 0, PD2, {"d": "c1b_ni31", "g": "q1", "s": "vss"}),
    ]
    cell2_b = [
        ("p", "p1", 0, PU1, {"d": "c2b_pi1", "g": "q2", "s": "vdd"}),
        ("p", "p2", 0, PU2, {"d": "c2b_top", "g": "extb", "s": "c2b_pi1"}),
        ("n", "n3", 0, PD1, {"d": "c2b_x", "g": "q2", "s": "vss"}),
        ("n", "n4", 1, PD1, {"d": "c2b_x", "g": "extb", "s": "vss"}),
    ]
    fast, slow = (1, 0.65, 1.3), (0.84, 0.42, 0.84)
    drive = "drives next clock and logic"
    hold = "weak hold, long idle phase"
    flops = [
        ("c0a", divide_stage1(0, "modb0", "pb0"), "clk_fb", "qb0", "q0", fast, False,
         {"clk1": "first cell at clk_fb rate", "out": drive}),
        ("c0b", cell0_b, "clk_fb", "modb0", "mod0", fast, False,
         {"clk1": "swallow timing, cell 0", "out": drive}),
        ("c1a", divide_stage1(1, "modb1", "pb1"), "q0", "qb1", "q1", slow, True,
         {"clk1": "slow cell, minimum size", "out": drive, "keeper": hold}),
        ("c1b", cell1_b, "q0", "modb1", "mod1", slow, True,
         {"clk1": "mod2 or bypass", "out": drive, "keeper": hold}),
        ("c2a", divide_stage1(2, "modb2", "pb2", ext="ext"), "q1", "qb2", "q2", slow, True,
         {"clk1": "slow cell, minimum size", "out": drive, "keeper": hold}),
        ("c2b", cell2_b, "q1", "modb2", "mod2", slow, True,
         {"clk1": "mod_in tied high", "out": drive, "keeper": hold}),
    ]
    report("drawing the 2/3 cells")
    x = 0
    top_gaps = []
    headings = []
    for index, (cell, stage1, clock, qb_net, q_net, width, keeper, notes) in enumerate(flops):
        top_gaps += list(range(x - 380, x - 100, 20))
        if index % 2 == 0:
            headings.append((x - 60, f"2/3 cell {index // 2}"))
        x = tspc_flop(sheet, cell, x, row1, width, stage1, clock, qb_net, q_net, keeper, notes)
        x += 500

    # Draw the register and the output buffer
    report("drawing the ratio register and the output buffer")
    x = 10
    bottom_gaps = list(range(x - 380, x - 100, 20))
    sheet.text((x - 60, row2 - 140), "ratio register", size=0.3)
    sheet.text((x - 60, row2 - 95), "four static bits")
    x = inverter_pair(sheet, ["rck_b", "rck"], x, row2,
                      [("mod1", "rclkb"), ("rclkb", "rclk")], [(0.84, 0.42), (0.84, 0.42)])
    sheet.lane("mod1", 10 - 40, row2 + 100, "middle")
    sheet.name((10 + 20, row2 + 130 + 30), "rclkb", vertical=True)
    sheet.lane("rclkb", 10 + 100, row2 + 160, "middle")
    sheet.lane("rclkb", 10 + 100, row2 + 160, "bottom")
    sheet.lane("rclk", 10 + 320, row2 + 160, "middle")
    sheet.lane("rclk", 10 + 320, row2 + 160, "bottom")
    x += 500
    for bit in range(4):
        bottom_gaps += list(range(x - 380, x - 100, 20))
        out_net, outb_net = ("ext", "extb") if bit == 3 else (f"p{bit}", f"pb{bit}")
        note = "weak feedback, minimum" if bit == 0 else None
        x = register_bit(sheet, bit, x, row2, f"ratio{bit}", out_net, outb_net, note) + 500
    bottom_gaps += list(range(x - 380, x - 100, 20))
    end = inverter_pair(sheet, ["ob1", "ob2"], x, row2,
                        [("mod0", "divb"), ("divb", "div_out")], [(0.84, 0.42), (2.6, 1.3)])
    sheet.lane("mod0", x - 40, row2 + 100, "middle")
    sheet.name((x + 20, row2 + 160), "divb", vertical=True)
    sheet.label((end - 40, row2 + 160), "div_out")
    sheet.text((x + 40, row2 + 30), "light load on mod0")
    sheet.text((x + 240, row2 + 30), "20 fF, PFD and logic clock")
    sheet.text((x - 60, row2 - 120), "output buffer", size=0.3)

    # Bring in the feedback clock
    sheet.lane("clk_fb", -400, -40, "top")
    sheet.label((-400, -40), "clk_fb", side="left")

    report("routing the channels")
    tracks = route(sheet, (row1, row2), (top_gaps, bottom_gaps))
    for channel, count in tracks.items():
        report(f"  {channel} channel: {count} tracks")
    for x, words in headings:
        sheet.text((x, row1 - 100 - 20 * tracks["top"] - 40), words, size=0.3)
    return sheet, tracks


def render(sheet):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (kind, net) in enumerate(PORTS, start=1):
        lines.append(f"C {{{kind}.sym}} -1200 {-400 + 20 * (index - 1)} 0 0 "
                     f"{{name=p{index} lab={net}}}")
    for (x, y), words, size in sheet.texts:
        lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")
    for kind, name, x, y, width, length, mirror in sheet.devices:
        model = f"{kind}fet_01v8"
        lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 {1 if mirror else 0} "
            f"{{name={name} L={number(length)} W={number(width)} nf=1 mult=1 "
            f"ad={number(width * 0.29)} pd={number(2 * (width + 0.29))} "
            f"as={number(width * 0.29)} ps={number(2 * (width + 0.29))} "
            f"nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")
    count = 0
    for symbol, (x, y), net, orientation in sheet.labels:
        count += 1
        lines.append(f"C {{{symbol}.sym}} {x} {y} {orientation} {{name=l{count} lab={net}}}")

    for net, value, x, y, _ in sheet.loads:
        lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=cw_{net} m=1 value={value}f}}")
    for (x1, y1), (x2, y2), net in sheet.wires:
        lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
    return "\n".join(lines) + "\n"


def build(report=print):
    """Draw the cell and check the drawing."""

    # Size the middle channel, then draw the register row below it
    _, tracks = draw(1300, report=lambda words: None)
    sheet, _ = draw(680 + 20 * tracks["middle"] + 200, report)
    hang_wire_loads(sheet, report)
    return sheet, check(sheet)


def main():
    sheet, faults = build()
    for fault in faults:
        print(f"  fault: {fault}")
    if faults:
        print(f"draw_mmd: {len(faults)} faults, schematic not written")
        return 1
    path = Path(__file__).with_name("mmd.sch")
    path.write_text(render(sheet))
    print(f"wrote {path.name}: {len(sheet.devices)} devices, {len(sheet.wires)} wires")
    return 0


if __name__ == "__main__":
    sys.exit(main())
