# Mastip datasheet

Mastip is a fractional-N clock synthesizer for SKY130. It multiplies a 50 MHz reference to a tile
clock of 300 to 600 MHz at 1.8 V ±5 % and −40 to 125 °C, and hops between frequencies for voltage
and frequency scaling. One instance is meant for each tile of a many-tile chip. The loop filter
has no resistor: a MIM capacitor integrates the charge-pump current, and a damping DAC injects a
current proportional to each UP and DOWN pulse straight into the oscillator's V-I mirror node,
which takes the place of the series resistor. The control block starts the loop by itself. It
searches the oscillator's bands, sets the damping code from a measured gain step, detects lock,
and keeps the tile's clock low until lock.

Every figure below names the run that made it and says where it comes from:

| Source | Meaning |
|---|---|
| schematic | xschem netlists of the cells, with junction areas and estimated wire loads, in ngspice |
| extracted pfd_cp | the drawn detector and pump, extracted with capacitance only, with the other cells' schematics |
| fitted | the two-run form at ss and ff: behavioural oscillator and dividers fitted to the schematic at that corner, then ten reference cycles on transistors |
| model | the phase-domain model of `mastip/model.py`, fed with block measurements made by the same run at the same corner |
| flow | the control logic through the kit's stock OpenROAD flow on sky130_fd_sc_hd |

Jitter and phase noise are estimates from simulated sensitivities (impulse sensitivity function,
gains) and device noise (`.noise`), because ngspice has no periodic noise analysis and its
devices are silent in a transient. The reference is taken as clean.

The corners are tt (27 °C, 1.80 V), ss (125 °C, 1.71 V, resistors and capacitors high) and ff
(−40 °C, 1.89 V, resistors and capacitors low). "Typical" is tt.

## Block diagram

```
 ref_in 50 MHz ──┬──────────────────────────────────────────────► mastip_ctrl (rtl/)
                 ▼                                                 registers, sequencer, band search,
           ┌──────────┐ up,dn ┌──────┐ idamp (pulses, or steady     damping calibration, lock detect,
 div_out ─►│  pfd_cp  │──────►│ damp │────────┐ with cal)           MASH 1-1 and its cancel code in
    ▲      └────┬─────┘       └──┬───┘        │                     the div_out domain
    │           │ 20 µA     idref│ ┌────────┐ │ cancel[4:0]            │ en hold vsel band[2:0] damp[3:0]
    │           │                └►│ cancel │─┤◄───────────────────────┤ cal clk_en ratio[3:0]
    │           │                  └────────┘ │ one clk_fb period      │
    │           │          vctrl  ┌───────────▼───────────────┐        │
    │           └──────────┬─────►│ vco: V-I, pole node,      │ vco_out┌──────┐ clk_out 300-600 MHz
    │                   ┌──┴──┐   │ 3-stage ring, 3-bit bands,│───────►│ div2 │──────────► tile (200 fF)
    │                   │ lf  │   │ bias filter, level shifter│600-1200│+gate │ clk_en gates clk_out only
    │                   └─────┘   └───────────────────────────┘        └──┬───┘
    │                 C1 106 pF MIM                                       │ clk_fb, never gated
    └──────────────────────────────── mmd (TSPC 2/3 chain, 4 to 15) ◄─────┘
 bias: beta multiplier with start-up, 10 µA to pfd_cp and vco, buffered hold voltages 0.70 and 1.10 V
```

The oscillator runs at twice the output frequency. The ÷2 feeds both the tile and the
multi-modulus divider, so one step of the divider's ratio moves a divider edge by one output
period. In the fractional setting a MASH 1-1 modulator in the div_out domain swings the ratio by
−1 to +2 around N_INT. The modulator knows each divider edge's error φ, and the cancel cell puts
−I_d · φ · T_out into the pole node in the same reference cycle, from a code c = round(16 · φ)
and a window of one clk_fb period opened by div_out, so the proportional path no longer passes
the MASH's edge error to the oscillator.

## Pins

The analog core is `spice/mastip_core.spice`, and the control block is `rtl/mastip_ctrl.sv`,
which instantiates the modulator `rtl/mastip_mash.sv`. The control block's outputs drive the
core's pins of the same names.

| Pin | Block | Direction | Meaning |
|---|---|---|---|
| vdd, vss | core | supply | 1.8 V ±5 % |
| ref_in | core, logic | in | 50 MHz reference, CMOS levels |
| clk_out | core | out | tile clock, f_vco / 2, into 200 fF; low while clk_en is low |
| div_out | core | out | divided clock, compared at the detector and clocking the modulator |
| rst_n | logic | in | asynchronous reset, released through a synchronizer in each clock domain |
| address[4:0], write_data[15:0], write_strobe | logic | in | host port, synchronous to ref_in |
| read_data[15:0] | logic | out | register at `address`, one ref_in edge after it is presented |
| en | logic to core | out | enables bias and oscillator |
| hold, vsel | logic to core | out | hold forces the detector into reset and ties vctrl to 1.10 V (vsel high) or 0.70 V |
| band[2:0] | logic to core | out | oscillator band, 7 the fastest |
| damp[3:0] | logic to core | out | damping code, I_d = I_replica · code / 16 |
| cal | logic to core | out | steers the damping DAC's UP current steadily into the pole node for the gain count |
| clk_en | logic to core | out | high passes clk_out; synchronized in the output domain inside div2, so pulses are whole |
| ratio[3:0] | logic to core | out | divider ratio 4 to 15, from the div_out domain |
| cancel[4:0] | logic to core | out | cancel code c = round(16 φ) of the next divider edge, sign in bit 4 (set for c < 0); zero in the integer setting or with cancel_en clear |

## Register map

A write takes effect on the ref_in rising edge where write_strobe is high.

| Address | Register | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CTRL | 0 start, 1 frac_en, 2 dither_en, 3 auto_band, 4 auto_damp, 5 hop, 6 cancel_en | 0x0058 | Clearing start powers the core down. Writing hop = 1 copies N_INT, FRAC, frac_en and dither_en into the shadow word and requests a hop. Bit 5 reads 1 while a hop is pending. cancel_en enables the cancellation code in the fractional setting and needs no hop. |
| 0x01 | N_INT | 3:0 | 8 | Integer ratio, 6 to 12, or 6 to 11 with frac_en. Other values are clamped and set bad_setting. |
| 0x02 | FRAC | 15:0 | 0 | Fraction in 1/65536, ignored when frac_en is clear. |
| 0x03 | BAND | 2:0 band, 3 found (read) | 0 | Manual band, used when auto_band is clear. Reads give the band in use and whether a search chose it. |
| 0x04 | DAMP | 3:0 | 8 | Manual damping code, 1 to 15, used when auto_damp is clear. Reads give the code in use. |
| 0x05 | LOCKCFG | 3:0 window, 7:4 tolerance, 11:8 lock windows, 15:12 loss windows | 0x4218 | Lock windows last 2^window reference cycles (4 to 12). A window matches when its div_out count is within the tolerance of its length. |
| 0x06 | STATUS | 0 locked, 1 cal_done, 2 cal_fail, 3 lol, 4 bad_setting, 5 hop pending, 11:8 state | 0 | Read only, except that writing 1 to bit 3 or 4 clears lol or bad_setting. |
| 0x08, 0x09 | CAL | 15:12 ratio, 11:0 count | 0 | Counts of the chosen band with cal on, at 0.7 V and 1.1 V. |
| 0x10 to 0x1F | RANGE | 15:12 ratio, 11:0 count | 0 | Count of band b at 0.7 V (0x10 + 2b) and 1.1 V (0x11 + 2b), with the ratio it was taken at. |

## Tuning

![Tuning curves](plots/tuning.png)

The eight bands at tt (`make tuning`, commit 907eabf, schematic). The shaded span is the tile's
300 to 600 MHz.

## Programming

To start the synthesizer, write N_INT and FRAC, then CTRL with start set (and frac_en for a
fractional target). The sequencer powers the bias and oscillator, counts every band at both hold
voltages, chooses the band, calibrates the damping code, closes the loop and raises clk_en once
lock is declared. Every count lasts 1024 reference cycles after 64 cycles of settling, so the
bias, the search of the eight bands and the calibration take about 20,400 reference cycles
(408 µs) before the loop closes, and lock is declared about 840 cycles later (the RTL around the
logic bench's plant, `make hops`, commit bdf7707). Poll STATUS for locked, or for cal_fail where no band holds the target.
Every CTRL write also writes cancel_en, so keep bit 6 set in each one unless you want the
cancellation off.

A band search holds for the die temperature at which it ran. At a fixed control voltage the
oscillator's frequency moves strongly with temperature (see Crossings of the corners), so a
large change of die temperature after the search can take the target out of the chosen band's
0.6 to 1.2 V span. The loop then runs vctrl to a rail and loses lock: STATUS sets lol and
clears locked, while clk_en stays high and the tile runs off its target. After `loss windows`
misses in a row the logic takes clk_en low, searches again and raises clk_en at lock, which
leaves the tile without a clock for about 420 µs (the searched hops in the Hops section). You
can search again yourself, at a time that suits the tile, by clearing start in CTRL and setting
it again.

To hop, write N_INT and FRAC, then CTRL with hop set and the mode bits of the new target. A target
that the chosen band holds with its margin is loaded with the loop closed and clk_en high. Any
other target takes clk_en low, searches again and raises clk_en at lock. The Hops section gives
which hops stay in band.

The scaling points of the tile, with the band and damping code that the calibration chooses from
the band tables recorded by the model bench at each corner (schematic, commit 1020291, the
oscillator of this revision):

<!-- generated by `make programming` (bench/programming.py) from tests/cases/bands_CORNER.csv -->
| f_out (MHz) | N | N_INT | FRAC | CTRL frac_en | band, code at tt_27C_1v80 | band, code at ss_125C_1v71 | band, code at ff_m40C_1v89 |
|---|---|---|---|---|---|---|---|
| 300 | 6 | 6 | 0x0000 (0) | 0 | 1, 8 | 2, 9 | 0, 7 |
| 360 | 7.2 | 7 | 0x3333 (13107) | 1 | 3, 8 | 3, 9 | 1, 8 |
| 400 | 8 | 8 | 0x0000 (0) | 0 | 4, 8 | 4, 9 | 3, 8 |
| 450 | 9 | 9 | 0x0000 (0) | 0 | 5, 8 | 5, 9 | 4, 8 |
| 480 | 9.6 | 9 | 0x999A (39322) | 1 | 5, 8 | 6, 9 | 5, 8 |
| 504 | 10.08 | 10 | 0x147B (5243) | 1 | 6, 8 | 6, 9 | 5, 8 |
| 540 | 10.8 | 10 | 0xCCCD (52429) | 1 | 6, 8 | 6, 9 | 6, 8 |
| 600 | 12 | 12 | 0x0000 (0) | 0 | 7, 8 | 7, 9 | 6, 8 |

The band and code are the logic's to choose. The table shows what you can expect in BAND and
DAMP after a search.

## Electrical characteristics

Min and max are taken over the three corners, and typical is tt. The runs are named below the
table. Rows marked **not met** miss the specification's limit and are listed in the last section.

| Parameter | Condition | Min | Typ | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Supply | | 1.71 | 1.80 | 1.89 V | 1.8 V ±5 % | | |
| Junction temperature | | −40 | 27 | 125 °C | −40 to 125 °C | | |
| Reference | CMOS, through 50 Ω | | 50 MHz | | | | |
| Bias start-up | supply ramps of 10 ns and 20 µs, each corner and each process at −40 °C, 1.71 V | starts | starts | starts | starts | schematic | B |
| Lowest output frequency covered | band 0, vctrl 0.6 V | 220.2 MHz (ss) | 227.8 MHz | 249.6 MHz (ff) | ≤ 300 MHz | schematic | T |
| Highest output frequency covered | band 7, vctrl 1.2 V | 670.9 MHz (ss) | 714.8 MHz | 789.6 MHz (ff) | ≥ 600 MHz | schematic | T |
| Overlap of adjacent bands | worst pair, share of the narrower band | 54.5 % (ss) | 69.7 % | 78.7 % (ff) | ≥ 10 % | schematic | T |
| Divider miscounts | ratios 4 and 15, MASH N = 6.1 and 7.2 | 0 | 0 | 0 | 0 | schematic | T |
| Output duty cycle | 600 MHz, 200 fF | 49.72 % (ss) | 50.04 % | 50.04 % (tt) | 48 to 52 % | schematic | D |
| Output duty cycle, 20 mismatch samples | 600 MHz, 200 fF | 48.70 % (ss) | 49.35 to 50.92 % | 50.93 % (ss) | 48 to 52 % | schematic | D |
| UP/DOWN current mismatch | vctrl 0.6 to 1.2 V | 0.56 % (tt) | 0.56 % | 0.98 % (ss) | ≤ 4 % | extracted pfd_cp | P |
| UP/DOWN mismatch, 20 mismatch samples | worst sample | 1.83 % (ss) | 1.96 % | 2.15 % (ff) | ≤ 4 % | extracted pfd_cp | P |
| Pump current held on | 0.9 V, UP / DN | | 19.87 / 19.78 µA | | | extracted pfd_cp | P |
| UP/DOWN overlap | | 206 ps (ff) | 281 ps | 365 ps (ss) | 150 to 400 ps (plan) | extracted pfd_cp | P |
| Closed-loop −3 dB bandwidth | eight scaling points | 1.59 MHz (tt) | 1.59 to 1.70 MHz | 1.78 MHz (ss) | 1.5 to 3 MHz | model | M |
| Peaking | eight scaling points | 0.83 dB (ss) | 1.07 to 1.10 dB | 1.57 dB (ff) | ≤ 2.5 dB | model | M |
| Settling, 480 to 504 MHz in one band | to 0.1 %, eight-cycle average, cancellation on | 1.96 µs (ff) | 2.38 µs | 2.60 µs (ss) | ≤ 3 µs | model | C |
| Settling with the cancellation off | as above | | not settled (36 of 100 seeds leave 0.1 % after 3 µs) | | | model | C |
| Ripple of the eight-cycle average, 3 to 6 µs after the hop | peak, cancellation on / off | | 0.014 % / 0.097 % | | well under 0.1 % (plan) | model | C |
| Integrated jitter, 100 kHz to 25 MHz | 504 MHz fractional, cancellation on | 21.6 ps (ss) | 26.2 ps | 26.3 ps (ff) | ≤ 60 ps | model estimate | C |
| Integrated jitter, worst fractional setting | 300 to 600 MHz, cancellation on | 24.3 ps (ss) | 28.0 ps | 32.3 ps (ff) | ≤ 60 ps (stretch) | model estimate | M |
| Worst fractional spur | dither off, cancellation on | −42.1 dBc (ff) | −43.6 dBc | −44.2 dBc (ss) | ≤ −35 dBc (stretch) | model | C |
| Lock time, integer N = 12 | from a 2 ns phase step, preset band and vctrl | 0.52 µs (ff) | 0.52 µs | 0.56 µs (ss) | | schematic, extracted pfd_cp (tt); fitted (ss, ff) | L |
| Lock, fractional N = 10.08 | cancellation on, from a 2 ns phase step | 0.32 µs (ff) | 0.35 µs | 0.36 µs (ss) | locks and holds | schematic with the extracted pfd_cp (tt); fitted (ss, ff) | C, H |
| Static phase error | integer, charge balance | 3.0 ps (ff) | 43.0 ps | 127.7 ps (ss) | ≤ 150 ps | schematic, extracted pfd_cp | S |
| Model against transistors | 2 ns phase step | 2.0 % (ff) | 7.5 % | 7.5 % (tt) | ≤ 20 % | model against schematic | L |
| Cancel charge per code | against I_d · T_out · c/16, worst code, 300 and 600 MHz | 7.91 % (tt) | 7.91 % | 9.91 % (ss) | ≤ 10 % | schematic | X |
| Cancel charge per code, mismatch | worst of 20 samples a corner | 17.1 % (ff) | 18.4 % | 38.1 % (ss) | ≤ 10 %, **not met** | schematic | Y |
| Cancel charge centroid after div_out's rise | worst code, 300 and 600 MHz | 2.62 ns (ff) | 2.75 ns | 2.99 ns (ss) | ≤ 3 ns | schematic | X |
| Cancel charge at c = 0 | against I_d · T_out | 0.011 % (ss) | 0.014 % | 0.021 % (ff) | 0.5 % (plan) | schematic | X |
| Cancellation in the loop | N = 10.08, ten transistor cycles, weight at lag 0 of the joint fit; sign; latest centroid | 1.014 (ff) | 1.031, +1, 2.25 ns | 1.073 (ss) | 0.9 to 1.1, +1, ≤ 3 ns (outside sign-off) | schematic, extracted pfd_cp, settling run fitted | K |
| Damping DAC, UP against DN charge | 300 ps pulses | −0.96 % (ss) | −0.13 % | −0.13 % (tt) | 2 % (plan) | schematic | M |
| Power of the analog core | 600 MHz, lock to end of run | | 3.77 mW | | ≤ 11 mW with the logic | schematic, extracted pfd_cp | L |
| Power of the control logic | 504 MHz lock case, typical Liberty, cancel_en set | | 1.267 mW | | ≤ 1 mW, **not met** | flow | F |

| Run | Command and commit |
|---|---|
| T | `make tuning` at tt (commit 907eabf) and `signoff sim signoff/mastip.toml tuning --corner NAME` at ss and ff (commit 46c328f), the oscillator and dividers of this revision |
| D | `divider` at each corner with 20 samples, in the sign-off run of commit 5c15861 (div2 as committed here, unchanged since 9897b36) |
| P | `signoff sim signoff/mastip.toml pump -j 3`, commit a4ce9f1 (the pfd_cp of this revision); the 20 samples in the same run |
| M | `signoff sim signoff/mastip.toml model -j 3`, commit a4ce9f1 |
| C | `signoff sim signoff/mastip.toml model --corner NAME`, one corner a run, commit c92c3c6 (cancel cell of commit 92e9001, gain 0.997 and 0.992, centroid 2.56 and 1.73 ns at 300 and 600 MHz at tt); `python3 bench/loop.py fractional --corner NAME`, commit 367ebb3: the whole transistor loop of 1.2 µs at tt and the two-run form at ss and ff, with the cancel cell and the modulator's code in d_cosim |
| X | `signoff sim signoff/mastip.toml cancel --corner tt_27C_1v80 --samples 0`, and the same deck at ss and ff through the model bench's wrapper, commit be8eefa, with the charge integrated in the circuit |
| Y | the CI run of commit 869a721, 20 mismatch samples a corner, with the cancel deck's former `meas integ` |
| S | `python3 bench/loop.py integer --corner NAME`, commit 3bbd627 at tt and ff, commit c88dc07 at ss |
| H | `python3 bench/loop.py fractional --corner NAME`, commit fc04966, two-run form with the divider's first ratio taken from its pins |
| K | `python3 bench/loop_cancel.py --corner NAME`, commit a469de2 at tt and ss (0.5 µs settling run); ff from commit cdb7ab5 (0.7 µs settling run, cycles at reltol 1e-4) |
| L | `signoff sim signoff/mastip.toml loop -j 3` and `loop_frac`, commit a4ce9f1: whole transistor loops of 1.2 µs at tt, two-run form at ss and ff |
| F | `python3 bench/flow.py` with NUM_CORES=1, commit 31a5610, with the cancellation code registers in the logic (1.228 mW without them, commit 9576d2e) |
| B | `signoff sim signoff/mastip.toml bias_startup -j 6`, commit 7e0a983 |

The bias cell's start-up was mended after the runs P, M and L. Its working currents and hold
voltages moved by under 0.001 % at the three corners (`bias_startup` deck, commits ef98d9e and
9557a18), so those figures stand.

## Hops

![Hops between the scaling points](plots/hops.png)

Every ordered hop between the eight scaling points was run at each corner with the logic (the RTL
in Icarus around the logic bench's plant, fed with the band table that the corner's blocks
measured) and the phase-domain model (`make hops`, commit bdf7707, blocks measured on the
schematic cells with the extracted pfd_cp). The whole table, hop by hop, is in
[hops.md](hops.md). A hop whose target lies in the usable range of the band in use is taken with
the loop closed and clk_en high, so the tile sees its transient. Any other hop gates clk_en,
searches, calibrates and raises clk_en at lock. These runs predate the pipelined modulator and
band choice (commit 6d5136f), which add one div_out cycle before the new ratio and one reference
cycle before an in-band hop is taken. The table was not run again on that logic.

| | tt | ss | ff |
|---|---|---|---|
| Hops taken in band, of 56 | 17 | 12 | 21 |
| In-band hops settling within 3 µs (model) | 3 | 1 | 6 |
| Worst in-band settling with a figure (model) | 5.92 µs | 5.70 µs | 5.97 µs |
| In-band hops with no settling figure (pulse model stopped, or still outside 0.1 % at 6 µs) | 7 | 3 | 12 |
| Worst in-band overshoot past the target, seen by the tile (model) | 1.63 % | 1.54 % | 2.15 % |
| Worst in-band phase error of the linear loop (model) | 27.1 ns | 30.3 ns | 33.8 ns |
| clk_en low for a searched hop (logic, plant's lock wait) | 419.4 to 419.5 µs | 413.9 to 419.5 µs | 419.4 to 419.5 µs |

Settling counts from the first divider cycle at the new ratio. Before that, an in-band hop waits
151 to 427 reference cycles (3.0 to 8.5 µs at tt) from the CTRL write: up to one lock window for
the window in progress to end, 144 cycles for the damping code's divisions, and about 10 for the
hand-over to the modulator. For a searched hop, clk_en stays low through GATE_OFF, the search of
17,744 cycles, the calibration of 2,219 cycles and the lock wait. The lock wait comes from the
plant, a first-order lag, so it is an estimate of the logic's timing, not of the loop.

Note that the in-band rule takes steps of up to about 30 % of the band's centre. The linear
loop's phase error grows by 1.3 to 1.5 ns per percent of step, so on ten in-band hops (for
example 480 to 400 MHz at tt and 600 to 480 MHz at ff) it passes a whole reference period, and
the detector is expected to slip cycles while the tile's clock runs. Until the logic sends such
steps through a search, keep each in-band step under about 10 % of the target (through
intermediate settings if needed), or clear start and set it again for a larger step.

## Power

The analog core draws 3.77 mW at 600 MHz at tt, the mean supply power of every transistor block
from lock to the end of the whole transistor loop run (`loop`, tt, commit a4ce9f1, schematic with
the extracted pfd_cp). The plan's budget per block is 3.5 mW for the vco with its level shifter,
1.8 mW for div2 and its buffer into 200 fF, 1.0 mW for mmd and 0.65 mW for pfd_cp, damp and
bias. Only the total is measured. At ss and ff the loop runs in the two-run form, whose settling
run has a behavioural oscillator, so no power figure is made there.

The control logic draws 1.267 mW at typical in the 504 MHz lock case with cancel_en set, over
its 1 mW row (`python3 bench/flow.py`, commit 31a5610; 1.228 mW before the code registers, commit 6d5136f, the stock OpenROAD flow on sky130_fd_sc_hd with
typical Liberty, each register's toggle rate taken from the logic bench's lock case). Clock gates
stop the banks that hold still in lock. Before the code registers, of what was left, the clock
network drew 0.617 mW, the registers 0.354 mW and the logic between them 0.257 mW. With the analog core that makes about
5.0 mW at 600 MHz against the specification's 11 mW.

The same run gives the logic's timing at the kit's slow (ss, 100 °C, 1.60 V) and fast
(ff, −40 °C, 1.95 V) Liberty with a 5 % derate, ref_in at 50 MHz and div_out at its shortest
period of 6.33 ns (the top band at 1.2 V at ff, 789.7 MHz, over the smallest ratio of 5).

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Worst setup slack | 0.376 ns | 3.174 ns | ≥ 0 |
| Worst hold slack | 0.365 ns | 0.132 ns | ≥ 0 |
| Detailed-route violations | 0 | | 0 |

The modulator's second accumulator adds the registered first one, so its ratio sequence comes
one div_out cycle later than a single-cycle MASH 1-1 would give it, and the band choice tests a
band in three registered stages. The flow takes about 20 minutes and is built as `make logic-layout`, which CI starts beside the tests and sign-off, so that the flow bench of sign-off finds the routed database finished.

## Jitter and phase noise

![Phase noise by source](plots/phase_noise.png)

The plot shows the phase noise at clk_out by source at 504 MHz fractional at tt (`python3
bench/model.py --plot doc/plots/phase_noise.png`, commit 62debb7, model estimate from measured
sources, with the pump then simulated from its schematic; the extracted pfd_cp gives the same
43.73 ps at tt in commit a4ce9f1). The
integrated jitter from 100 kHz to 25 MHz at tt splits as below (run C, model estimate). With
the cancellation on, the pole node's current noise sets the jitter.

| Source | Jitter at 504 MHz, tt (ps rms), cancellation on | off |
|---|---|---|
| MASH 1-1 quantisation, dither on | 3.9 | 35.3 |
| current noise into the pole node (V-I converter, its fixed sink, bias) | 25.6 | 25.6 |
| ring oscillator | 3.7 | 3.7 |
| charge pump | 0.25 | 0.25 |
| total, root sum of squares | 26.2 | 43.8 |

The MASH term grows as 1/f_out, so the fractional settings below about 400 MHz take the lower
crossover target of 1.0 MHz. The worst fractional setting gives 28.0 ps at tt, 24.3 ps at ss and
32.3 ps at ff with the cancellation on (run C), and 64.1, 60.0 and 71.4 ps with it off.

## Area

`pfd_cp` is the one drawn block. Its extracted layout measures 184.2 × 125.0 µm (23,038 µm²,
`signoff run signoff/pfd_cp.toml`, commit 709927d, the cell of this revision). The other cells
are schematics, so their area is the sum of their device areas: MOSFET gate width times gate
length plus 1 µm of source and drain, the MIM plates (a stacked pair counted once) and the
resistor bodies, with no wiring, wells or spacing (`make area`, this revision). That sum is a
lower bound. The drawn pfd_cp is 5.2 times its own device sum of 4,470 µm².

| Cell | Devices | Area (µm²) | Source |
|---|---|---|---|
| pfd_cp | 208 | 23,038 | extracted layout |
| lf (C1, 106 pF) | 60 | 26,108 | device sum, schematic |
| vco | 83 | 17,443 | device sum, schematic |
| bias | 46 | 1,251 | device sum, schematic |
| damp | 52 | 1,143 | device sum, schematic |
| mmd | 184 | 135 | device sum, schematic |
| div2 | 92 | 125 | device sum, schematic |
| analog cells, total | | 69,243 | |
| control logic (cells, flow) | | 105,460 | placed cells, die 480 × 480 µm, commit 6d5136f |

The MIM capacitors of lf and vco take 42,400 µm², most of the device sum.

## Crossings of the corners

Each block's shortest bench was run once, outside sign-off, at four crossings of the
specification's ranges that the sign-off corners don't cover: ss at −40 °C and 1.71 V, ff at
125 °C and 1.71 V, and tt at 27 °C and 1.80 V with the resistors and capacitors at each extreme
(`make crossings`, commits 169e6f8 and f52155b, and the ss corner at −40 °C again with the mended
bias, commit 67bb948; the pump holds the extracted pfd_cp, every other block is a schematic). The whole table is in [crossings.md](crossings.md).

| Figure | ss, −40 °C, 1.71 V | ff, 125 °C, 1.71 V | tt, passives high | tt, passives low | Limit |
|---|---|---|---|---|---|
| Lowest output frequency covered | 128.7 MHz | **359.5 MHz** | 184.7 MHz | 288.5 MHz | ≤ 300 MHz |
| Highest output frequency covered | **530.9 MHz** | 889.9 MHz | 645.9 MHz | 808.4 MHz | ≥ 600 MHz |
| Overlap of adjacent bands | 76.2 % | 63.2 % | 65.3 % | 73.4 % | ≥ 10 % |
| Divider miscounts | 0 | 0 | 0 | 0 | 0 |
| UP/DOWN mismatch | 0.56 % | 1.25 % | 0.67 % | 0.59 % | ≤ 4 % |
| Output duty cycle, 600 MHz | 50.10 % | 49.83 % | 50.04 % | 50.04 % | 48 to 52 % |
| Damping DAC, UP against DN charge | **−111 %** | **−14.84 %** | 1.50 % | −1.77 % | 2 % (plan) |

The passives alone move nothing out of range. The crossings of temperature with process do:

- The bias cell had a second stable state carrying about 0.2 µA, and a supply ramp ended in it at
  ss and tt at −40 °C and 1.71 V, and at ss at −40 °C and 1.80 V. Its start-up device now injects
  from the supply into the NMOS diode instead of joining the two bias lines, and the cell starts
  from ramps of 10 ns and 20 µs at nine corners, with its working currents unchanged within
  0.001 % (`bias_startup` deck, commit 9557a18, schematic). Sign-off keeps the case as two rows
  of its own: the ramp at each corner, and the ramp at −40 °C and 1.71 V with each corner's
  process. The ss figures at −40 °C in the table come from runs with the mended bias. There the
  damping DAC bench gives DN charge 3.5 times its UP charge, with its steady current per code at
  a quarter of its value at the other corners. Its cause is not traced yet.
- The oscillator's frequency rises steeply with temperature, because the bias current doubles
  from ss cold (7.15 µA) to ff hot (14.50 µA) and the ring's fixed pole current follows it. At
  ff, 125 °C and 1.71 V band 0 starts at 359.5 MHz. Band 0 also starts above 300 MHz at ff,
  125 °C and 1.89 V with the resistors and capacitors low, a crossing that these benches don't
  run (seen on the oscillator with div2 driving 200 fF and the mmd as its load, vctrl held at
  0.6 V), so the bottom of the range is not covered fast and hot at either supply. At ss and
  −40 °C band 7 reaches only 530.9 MHz, so neither end of 300 to 600 MHz is covered at every
  crossing.
  A bias with a flatter temperature coefficient for the ring, or more bands, is needed.
- At ff and 125 °C the damping DAC's DN pulses carry 14.8 % more charge than its UP pulses. About
  0.9 µA leaks through the three switched-off PMOS steering devices, and the rest is not traced
  yet.

Notes on each: doc/notes/bias-start-up-cold.md, doc/notes/vco-range-at-crossings.md and
doc/notes/damp-balance-fast-hot.md.

## Limits not met

These figures miss the specification's limits or the plan's budgets today. Each stands in
`signoff/pending`, which CI prints, with its reason.

| Row | Best figure | Limit | Cause |
|---|---|---|---|
| Static phase error, stretch | 127.7 ps at ss (charge balance, schematic, commit c88dc07) | ≤ 50 ps (stretch) | not traced; the behavioural settling run implies about 20 ps, so the transistor divider and detector at 125 °C and 1.71 V set it |
| Logic power | 1.267 mW (flow, with cancel_en set) | ≤ 1 mW | the modulator, the div_out cycle counter and its Gray copy, the window timer and the read port run in lock, with their clock trees |
| Cancel charge per code, mismatch | 33 of 60 samples over 10 %, worst 38.1 % at ss (CI run of commit 869a721) | ≤ 10 % | the code register settles after the window opens, so a source code after a sink code loses part of its window to the wrong array |
| Cancel cell power | 77 to 135 µW (schematic, commit ae2851d) | 50 µW (plan) | standing current of about 36 µW, and the window flop at the clk_fb rate |
| Range at ss, −40 °C, 1.71 V | top band 530.9 MHz | ≥ 600 MHz | the ring's current falls and its inverters slow down at cold |
| Range at ff, 125 °C, 1.71 V and 1.89 V | band 0 from 359.5 MHz at 1.71 V; above 300 MHz at 1.89 V too, with no figure from the crossing benches | ≤ 300 MHz | the bias current and the fixed pole current double from cold to hot |
| Damping DAC balance at the crossings | −14.84 % (ff, 125 °C, 1.71 V), −111 % (ss, −40 °C, 1.71 V) | 2 % (plan) | at ff hot, leakage of the switched-off steering devices in part; at ss cold, not traced |
| In-band hops of large steps | phase error up to 33.8 ns (ff), linear model | under one reference period (20 ns) | the in-band rule takes steps of up to about 30 % with clk_en high |
