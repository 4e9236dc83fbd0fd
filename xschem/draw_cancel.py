#!/usr/bin/env python3
"""cancel schematic drawing"""

import sys
from pathlib import Path

SHEET = Path(__file__).with_name("cancel.sch")

PORTS = (("iopin", "vdd"), ("iopin", "vss"), ("iopin", "idref"), ("ipin", "cancel0"), ("ipin", "cancel1"),
         ("ipin", "cancel2"), ("ipin", "cancel3"), ("ipin", "cancel4"), ("ipin", "div_out"),
         ("ipin", "clk_fb"), ("iopin", "idamp"))

SYMBOLS = {"p": "pfet_01v8", "n": "nfet_01v8", "plvt": "pfet_01v8_lvt", "nlvt": "nfet_01v8_lvt"}

# Pin offsets of the kit's MOS symbols
PIN_OFFSETS = {
    "p": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
}

# Stub from each pin to its label
STUBS = {"d": (0, 1), "s": (0, 1), "g": (-1, 0), "b": (1, 0)}
STUB = 20

COLUMN, ROW = 260, 200

# Unit devices: the DAC's current units and the steering pairs
UNIT_P = dict(kind="plvt", w=2, l=6)
UNIT_N = dict(kind="n", w=1, l=8)
STEER_P = dict(kind="plvt", w=1, l=0.35)
STEER_N = dict(kind="nlvt", w=0.42, l=0.15)
STEER_P_SMALL = dict(kind="plvt", w=0.42, l=0.35)

# Output flop of the mmd (its cell c0b) and the two inverters of its output buffer
FLOP_P, FLOP_N, FLOP_OUT_P = 1, 0.65, 1.3
BUFFER = ((0.84, 0.42), (2.6, 1.3))


def number(value):
    return f"{round(value, 6):.6f}".rstrip("0").rstrip(".")


class Sheet:
    def __init__(self):
        self.items = []
        self.labels = 0
        self.nets = set()

    def label(self, point, net, left):
        self.labels += 1
        x, y = point
        self.items.append(f"C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{self.labels} lab={net}}}")
        self.nets.add(net)

    def mos(self, name, kind, w, l, x, y, d, g, s, b=None, mult=1):
        polarity = kind[0]
        b = b or ("vdd" if polarity == "p" else "vss")
        area, perimeter = number(0.29 * w), number(2 * w + 0.58)
        self.items.append(
            f"C {{sky130_fd_pr/{SYMBOLS[kind]}.sym}} {x} {y} 0 0 {{name={name} L={number(l)} W={number(w)} nf=1 "
            f"mult={mult} ad={area} pd={perimeter} as={area} ps={perimeter} nrd=0 nrs=0 sa=0 sb=0 sd=0 "
            f"model={SYMBOLS[kind]} spiceprefix=X}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            dx, dy = PIN_OFFSETS[polarity][pin]
            sx, sy = STUBS[pin]
            if pin in "ds":
                sy = 1 if dy > 0 else -1
            start = (x + dx, y + dy)
            end = (start[0] + sx * STUB, start[1] + sy * STUB)
            self.items.append(f"N {start[0]} {start[1]} {end[0]} {end[1]} {{lab={net}}}")
            self.label(end, net, left=pin == "g")

    def inverter(self, name, x, y, inp, out, wp, wn, lp=0.15, ln=0.15):
        self.mos(f"{name}_p", "p", wp, lp, x, y, out, inp, "vdd")
        self.mos(f"{name}_n", "n", wn, ln, x, y + ROW, out, inp, "vss")

    def nand(self, name, x, y, a, b, out, wp=0.42, wn=0.84):
        self.mos(f"{name}_pa", "p", wp, 0.15, x, y, out, a, "vdd")
        self.mos(f"{name}_pb", "p", wp, 0.15, x + COLUMN, y, out, b, "vdd")
        self.mos(f"{name}_na", "n", wn, 0.15, x, y + ROW, out, a, f"{name}_m")
        self.mos(f"{name}_nb", "n", wn, 0.15, x + COLUMN, y + ROW, f"{name}_m", b, "vss")

    def nor(self, name, x, y, a, b, out, wp=0.84, wn=0.42):
        self.mos(f"{name}_pa", "p", wp, 0.15, x, y, f"{name}_m", a, "vdd")
        self.mos(f"{name}_pb", "p", wp, 0.15, x + COLUMN, y, out, b, f"{name}_m")
        self.mos(f"{name}_na", "n", wn, 0.15, x, y + ROW, out, a, "vss")
        self.mos(f"{name}_nb", "n", wn, 0.15, x + COLUMN, y + ROW, out, b, "vss")

    def clocked_inverter(self, name, x, y, inp, out, clock_p, clock_n, wp):
        self.mos(f"{name}_pa", "p", wp, 0.15, x, y, f"{name}_pm", inp, "vdd")
        self.mos(f"{name}_pc", "p", wp, 0.15, x, y + ROW, out, clock_p, f"{name}_pm")
        self.mos(f"{name}_nc", "n", 0.42, 0.15, x, y + 2 * ROW, out, clock_n, f"{name}_nm")
        self.mos(f"{name}_na", "n", 0.42, 0.15, x, y + 3 * ROW, f"{name}_nm", inp, "vss")

    def load(self, net, femto, x, y):
        self.items.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=cw_{net} m=1 value={femto}f}}")
        self.items.append(f"N {x} {y - 30} {x} {y - 50} {{lab={net}}}")
        self.label((x, y - 50), net, left=False)
        self.label((x, y + 30), "vss", left=False)

    def mim(self, name, net, x, y, side):
        self.items.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={side} L={side} MF=1 spiceprefix=X}}")
        self.label((x, y - 30), net, left=False)
        self.label((x, y + 30), "vss", left=False)

    def text(self, x, y, words, size=0.2):
        self.items.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def build(report=print):
    sheet = Sheet()
    sheet.text(-600, -700, "Sign-magnitude cancel DAC into the pole node", 0.4)
    sheet.text(-600, -640, "Drawn by xschem/draw_cancel.py: change the script and redraw, not this sheet")

    # Place the ports
    for index, (symbol, net) in enumerate(PORTS):
        sheet.items.append(f"C {{{symbol}.sym}} -600 {-560 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # Note the sign
    sheet.text(-600, -300, "Sign: c > 0 (cancel4 low, a late div_out edge) steers the source array into idamp,")
    sheet.text(-600, -280, "the charge that damp gives idamp for a DN pulse. Current into the pole diode lowers")
    sheet.text(-600, -260, "the V-I mirror's current, so the ring slows as for DN. c < 0 sinks, as for UP.")

    # Draw the reference and the sink mirror
    report("drawing the reference mirror and the current arrays")
    x, y = 0, 0
    sheet.text(x - 40, y - 120, "idref diode, 8 units of W 2 L 6 lvt at I_d/2, so a unit is I_d/16")
    sheet.text(x - 40, y - 100, "long L for output resistance and matching, as damp's DAC")
    sheet.mos("MPREF", x=x, y=y, d="idref", g="idref", s="vdd", mult=8, **UNIT_P)
    sheet.mos("MPNR", x=x + COLUMN, y=y, d="nbias", g="idref", s="vdd", mult=2, **UNIT_P)
    sheet.mos("MNR", x=x + COLUMN, y=y + 2 * ROW, d="nbias", g="nbias", s="vss", mult=2, **UNIT_N)
    sheet.text(x + COLUMN + 60, y + 2 * ROW - 80, "sink reference, 2 units each side to save power")
    sheet.mos("MNT", x=x + 2 * COLUMN, y=y + 2 * ROW, d="ftail", g="nbias", s="vss", mult=6, **UNIT_N)
    sheet.text(x + 2 * COLUMN + 60, y + 2 * ROW + 60, "follower tail, 6 units, so dummy recovers within a div_out cycle")

    # Draw the binary source and sink arrays, each bit with its own steering pair
    x0 = 4 * COLUMN
    sheet.text(x0 - 40, y - 140, "Binary sources and sinks, 1 2 4 8 units. Each bit has its own pair into idamp or dummy,")
    sheet.text(x0 - 40, y - 120, "so no node is shared by a changing number of units and nothing settles in the window;")
    sheet.text(x0 - 40, y - 100, "a unit that is not in use flows into dummy, and the two arrays cancel there")
    for bit in range(4):
        xb = x0 + 2 * COLUMN * bit
        steer_p = STEER_P if bit >= 2 else STEER_P_SMALL
        sheet.mos(f"MPS{bit}", x=xb, y=y, d=f"psrc{bit}", g="idref", s="vdd", mult=2 ** bit, **UNIT_P)
        sheet.mos(f"MPA{bit}", x=xb, y=y + ROW, d="idamp", g=f"gpa{bit}", s=f"psrc{bit}", **steer_p)
        sheet.mos(f"MPD{bit}", x=xb + COLUMN, y=y + ROW, d="dummy", g=f"gpd{bit}", s=f"psrc{bit}", **steer_p)
        sheet.mos(f"MNA{bit}", x=xb, y=y + 3 * ROW, d="idamp", g=f"gsa{bit}", s=f"nsnk{bit}", **STEER_N)
        sheet.mos(f"MND{bit}", x=xb + COLUMN, y=y + 3 * ROW, d="dummy", g=f"gsd{bit}", s=f"nsnk{bit}", **STEER_N)
        sheet.mos(f"MNS{bit}", x=xb, y=y + 4 * ROW, d=f"nsnk{bit}", g="nbias", s="vss", mult=2 ** bit, **UNIT_N)
    sheet.text(x0 - 40, y + ROW + 60, "steering W 1 L 0.35 lvt for bits 2 and 3, W 0.42 for bits 0 and 1, and W 0.42 L 0.15 lvt on the sink side")

    # Draw the follower that holds the dummy node at idamp
    report("drawing the follower")
    xf = x0 + 9 * COLUMN
    sheet.text(xf - 40, y - 120, "Follower: dummy held at idamp, W 4 L 1 lvt pair for a few mV of offset;")
    sheet.text(xf - 40, y - 100, "the MIM holds dummy while the idle array's current flows in a window")
    sheet.mos("MPLA", "plvt", 2, 2, xf, y, d="fmir", g="fmir", s="vdd")
    sheet.mos("MPLB", "plvt", 2, 2, xf + COLUMN, y, d="dummy", g="fmir", s="vdd")
    sheet.mos("MNIA", "nlvt", 4, 1, xf, y + 2 * ROW, d="fmir", g="idamp", s="ftail")
    sheet.mos("MNIB", "nlvt", 4, 1, xf + COLUMN, y + 2 * ROW, d="dummy", g="dummy", s="ftail")
    sheet.mim("CD", "dummy", xf + 2 * COLUMN + 40, y + 2 * ROW, 40)

    # Draw the window flop, a copy of the mmd's output flop with its second input tied high
    report("drawing the window flop and the delay lines")
    yw = 6 * ROW
    sheet.text(-40, yw - 120, "Window close: the mmd's output flop (cell c0b, same devices and sizes) samples div_out")
    sheet.text(-40, yw - 100, "on clk_fb, then its output buffer's two inverters, so the close edge copies div_out's rise")
    sheet.mos("MFP1", "p", FLOP_P, 0.15, 0, yw, d="f_top", g="vdd", s="vdd")
    sheet.mos("MFP2", "p", FLOP_P, 0.15, COLUMN, yw, d="f_top", g="div_out", s="vdd")
    sheet.mos("MFCLK1", "p", FLOP_P, 0.15, 0, yw + ROW, d="f_x", g="clk_fb", s="f_top")
    sheet.mos("MFN3", "n", FLOP_N, 0.15, 0, yw + 2 * ROW, d="f_x", g="vdd", s="f_ni21")
    sheet.mos("MFN4", "n", FLOP_N, 0.15, 0, yw + 3 * ROW, d="f_ni21", g="div_out", s="vss")
    sheet.text(COLUMN + 60, yw + 2 * ROW, "MFP1 and MFN3 stand for the mmd's mod1 input, tied high")
    sheet.mos("MFPRE", "p", FLOP_P, 0.15, 2 * COLUMN, yw + ROW, d="f_y", g="clk_fb", s="vdd")
    sheet.mos("MFEVAL", "n", FLOP_N, 0.15, 2 * COLUMN, yw + 2 * ROW, d="f_y", g="f_x", s="f_foot")
    sheet.mos("MFCLK2", "n", FLOP_N, 0.15, 2 * COLUMN, yw + 3 * ROW, d="f_foot", g="clk_fb", s="vss")
    sheet.mos("MFUP", "p", FLOP_P, 0.15, 3 * COLUMN, yw + ROW, d="f_qb", g="f_y", s="vdd")
    sheet.mos("MFCLK3", "n", FLOP_N, 0.15, 3 * COLUMN, yw + 2 * ROW, d="f_qb", g="clk_fb", s="f_hold")
    sheet.mos("MFDOWN", "n", FLOP_N, 0.15, 3 * COLUMN, yw + 3 * ROW, d="f_hold", g="f_y", s="vss")
    sheet.inverter("MFOUT", 4 * COLUMN, yw + ROW, "f_qb", "f_q", FLOP_OUT_P, FLOP_N)
    sheet.inverter("MFB1", 5 * COLUMN, yw + ROW, "f_q", "f_qm", *BUFFER[0])
    sheet.inverter("MFB2", 6 * COLUMN, yw + ROW, "f_qm", "f_qd", *BUFFER[1])

    # Draw the two matched delay lines, long enough for the code flops to settle first
    yd = yw + 5 * ROW
    sheet.text(-40, yd - 100, "Matched delay lines, 4 inverters of L 0.3 each: the window opens after the code is held")
    for line, (inp, out) in enumerate((("div_out", "open_d"), ("f_qd", "close_d"))):
        nets = [inp] + [f"{out}{stage}" for stage in (1, 2, 3)] + [out]
        for stage in range(4):
            sheet.inverter(f"MD{'AB'[line]}{stage}", (stage + 4 * line) * COLUMN, yd, nets[stage], nets[stage + 1],
                           0.84, 0.42, 0.3, 0.3)
    sheet.inverter("MDC", 8 * COLUMN, yd, "close_d", "closeb_d", 0.84, 0.42, 0.3, 0.3)

    # Draw the window gate and the sign gating
    report("drawing the window gates and the switch drivers")
    yg = yd + 3 * ROW
    sheet.text(-40, yg - 100, "Window: open_d and not close_d, then split by the captured sign into complementary pairs")
    sheet.nand("MGW", 0, yg, "open_d", "closeb_d", "winb")
    sheet.inverter("MGWI", 2 * COLUMN, yg, "winb", "win", 0.84, 0.42)
    sheet.nand("MGP", 3 * COLUMN, yg, "win", "qb4", "wpb")
    sheet.inverter("MGPI", 5 * COLUMN, yg, "wpb", "wp", 0.84, 0.42)
    sheet.nand("MGN", 6 * COLUMN, yg, "win", "q4", "wnb")
    sheet.inverter("MGNI", 8 * COLUMN, yg, "wnb", "wn", 0.84, 0.42)

    # Draw the switch drivers of each bit
    xk = 10 * COLUMN
    sheet.text(xk - 40, yg - 160, "Switch drivers: a bit's idamp switch follows its window delayed by d on both edges, so it conducts")
    sheet.text(xk - 40, yg - 140, "for exactly the window. Its dummy switch turns off at the window delayed by 2d and back on as the")
    sheet.text(xk - 40, yg - 120, "window closes, so each pair makes before it breaks. d is two inverters. Every edge is fast, so the")
    sheet.text(xk - 40, yg - 100, "idamp switch gives back at turn-off the channel charge that it took at turn-on")
    for bit in range(4):
        yp = yg + 6 * ROW * bit
        q = f"q{bit}"
        sheet.nand(f"MBP{bit}", xk, yp, "wp", q, f"wpb{bit}")
        sheet.inverter(f"MBPI{bit}", xk + 2 * COLUMN, yp, f"wpb{bit}", f"wp{bit}", 0.84, 0.42)
        sheet.inverter(f"MKP1_{bit}", xk + 3 * COLUMN, yp, f"wp{bit}", f"wpm{bit}", 0.84, 0.42)
        sheet.inverter(f"MKP2_{bit}", xk + 4 * COLUMN, yp, f"wpm{bit}", f"wpd{bit}", 0.84, 0.42)
        sheet.inverter(f"MKP3_{bit}", xk + 5 * COLUMN, yp, f"wpd{bit}", f"wpn{bit}", 0.84, 0.42)
        sheet.inverter(f"MKP4_{bit}", xk + 6 * COLUMN, yp, f"wpn{bit}", f"wpe{bit}", 0.84, 0.42)
        sheet.inverter(f"MKPA{bit}", xk + 7 * COLUMN, yp, f"wpd{bit}", f"gpa{bit}", 0.84, 0.42)
        sheet.nand(f"MKPD{bit}", xk + 8 * COLUMN, yp, f"wp{bit}", f"wpe{bit}", f"gpdb{bit}")
        sheet.inverter(f"MKPDI{bit}", xk + 10 * COLUMN, yp, f"gpdb{bit}", f"gpd{bit}", 0.84, 0.42)
        yn = yp + 3 * ROW
        sheet.nand(f"MBN{bit}", xk, yn, "wn", q, f"wnb{bit}")
        sheet.inverter(f"MBNI{bit}", xk + 2 * COLUMN, yn, f"wnb{bit}", f"wn{bit}", 0.84, 0.42)
        sheet.inverter(f"MKN1_{bit}", xk + 3 * COLUMN, yn, f"wn{bit}", f"wnm{bit}", 0.84, 0.42)
        sheet.inverter(f"MKN2_{bit}", xk + 4 * COLUMN, yn, f"wnm{bit}", f"wnd{bit}", 0.84, 0.42)
        sheet.inverter(f"MKN3_{bit}", xk + 5 * COLUMN, yn, f"wnd{bit}", f"wnn{bit}", 0.84, 0.42)
        sheet.inverter(f"MKN4_{bit}", xk + 6 * COLUMN, yn, f"wnn{bit}", f"wne{bit}", 0.84, 0.42)
        sheet.inverter(f"MKNA{bit}", xk + 7 * COLUMN, yn, f"wnd{bit}", f"gsab{bit}", 0.84, 0.42)
        sheet.inverter(f"MKNAI{bit}", xk + 8 * COLUMN, yn, f"gsab{bit}", f"gsa{bit}", 0.84, 0.42)
        sheet.nand(f"MKND{bit}", xk + 9 * COLUMN, yn, f"wn{bit}", f"wne{bit}", f"gsd{bit}")

    # Draw the code register, five static flops that take the code on div_out's rise
    report("drawing the code register")
    yr = yg + 24 * ROW
    sheet.text(-40, yr - 120, "Code register, static master-slave flops as the mmd's ratio register, clocked on div_out's rise")
    sheet.text(-40, yr - 100, "and held for the whole div_out cycle, so the code never changes while current flows")
    sheet.inverter("MCKB", 0, yr, "div_out", "ckb", 0.84, 0.42)
    sheet.inverter("MCK", COLUMN, yr, "ckb", "ck", 0.84, 0.42)
    for bit in range(5):
        xr = 2 * COLUMN + 6 * COLUMN * bit
        data, q, qb = f"cancel{bit}", f"q{bit}", f"qb{bit}"
        sheet.clocked_inverter(f"MR{bit}_mi", xr, yr, data, f"r{bit}_mb", "ck", "ckb", 0.84)
        sheet.inverter(f"MR{bit}_mv", xr + COLUMN, yr, f"r{bit}_mb", f"r{bit}_m", 0.84, 0.42)
        sheet.clocked_inverter(f"MR{bit}_mf", xr + 2 * COLUMN, yr, f"r{bit}_m", f"r{bit}_mb", "ckb", "ck", 0.42)
        sheet.clocked_inverter(f"MR{bit}_si", xr + 3 * COLUMN, yr, f"r{bit}_mb", q, "ckb", "ck", 0.84)
        sheet.inverter(f"MR{bit}_sv", xr + 4 * COLUMN, yr, q, qb, 0.84, 0.42)
        sheet.clocked_inverter(f"MR{bit}_sf", xr + 5 * COLUMN, yr, qb, q, "ck", "ckb", 0.42)

    # Hang the wire loads
    report("hanging the wire loads")
    loads = {"idref": 8, "idamp": 10, "div_out": 8, "clk_fb": 6, "dummy": 4, "nbias": 4, "fmir": 1, "ftail": 1,
             "win": 3, "winb": 1, "wp": 4, "wpb": 1, "wn": 4, "wnb": 1, "open_d": 2, "close_d": 2, "closeb_d": 1,
             "f_qd": 2, "f_qm": 1, "f_q": 1, "ck": 6, "ckb": 6, "q4": 3, "qb4": 3}
    loads |= {f"cancel{bit}": 4 for bit in range(5)}
    for bit in range(4):
        loads |= {f"psrc{bit}": 2, f"nsnk{bit}": 2, f"gpa{bit}": 2, f"gpd{bit}": 2, f"gsa{bit}": 2, f"gsd{bit}": 2,
                  f"wp{bit}": 1, f"wn{bit}": 1, f"wpd{bit}": 1, f"wnd{bit}": 1, f"wpe{bit}": 1, f"wne{bit}": 1, f"q{bit}": 2, f"qb{bit}": 1}
    yl = yr + 5 * ROW
    sheet.text(-40, yl - 100, "Wire loads, 0.1 fF/um of estimated route")
    for index, (net, femto) in enumerate(loads.items()):
        sheet.load(net, femto, (index % 16) * 160, yl + (index // 16) * 160)

    missing = sorted(net for _, net in PORTS if net not in sheet.nets)
    return sheet, missing


def render(sheet):
    head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head + sheet.items) + "\n"


def main():
    sheet, missing = build()
    if missing:
        print(f"ports with no connection: {' '.join(missing)}")
        return 1
    SHEET.write_text(render(sheet))
    print(f"wrote {SHEET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
