# Mastip

Mastip is a fractional-N clock synthesizer for SKY130 at 1.8 V ±5 % and −40 to 125 °C. It
multiplies a 50 MHz reference to a tile clock of 300 to 600 MHz and hops between frequencies for
voltage and frequency scaling. Its loop filter has no resistor. A MIM capacitor integrates the
charge-pump current, and a damping DAC injects a current proportional to each UP and DOWN pulse
straight into the oscillator's V-I mirror node, which takes the place of the series resistor.
A control block calibrates the loop by itself: it searches the oscillator's bands, sets the
damping code from a measured gain step, detects lock and gates the tile's clock until lock.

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

If you integrate Mastip, start with the datasheet, [doc/datasheet.md](doc/datasheet.md). It gives the
pins, registers, programming, electrical characteristics over the corners, hops, power, jitter
and area, each figure with the run that made it. This README is for work on the IP itself.

## Set-up

The project builds and tests on a Debian machine of the `chip` kind, which carries the tools below.
Two commands do all the set-up on a fresh machine: `make loop` runs the main job and `make test`
runs the unit tests, and each first creates `.venv` and installs `requirements.txt` into it.

| What | Where it comes from |
|---|---|
| ngspice 45 with XSPICE and `vlnggen`, Verilator, xschem, Yosys, Magic, netgen | the machine's image (`/usr/local/bin`) |
| OpenROAD-flow-scripts with OpenROAD, and KLayout | the machine's image (`FLOW_HOME`, `/opt/orfs/flow`; `/usr/local/bin`) |
| SKY130A kit | `PDK_ROOT`, `/opt/pdk` by default (`make PDK_ROOT=...` to change it) |
| make, g++, rsync, python3-venv, iverilog (Icarus Verilog) | Debian packages: `apt-get install make g++ rsync python3-venv iverilog` |
| NumPy, SciPy, matplotlib, pytest, cocotb 2.1 | PyPI, pinned in `requirements.txt`, installed into `.venv` by make |
| `signoff` | the machine's sign-off command (`/opt/signoff`, on the PATH); see below |

`signoff` is the project's sign-off, and the project needs it to sign off a release. It runs every
bench of `signoff/*.toml` at the typical, slow and fast corners and holds each figure to the
specification's locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure stands on the pending list, `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make loop` | builds everything and runs the closed loop on transistors at the typical corner, integer (N = 12) and fractional (N = 10.08), writing `doc/plots/lock_integer.png` and `doc/plots/lock_fractional.png` |
| `make test` | builds everything and runs the unit tests (`python3 -m pytest -q tests`) |
| `make loop-cancel` | runs the in-loop cancellation bench `bench/loop_cancel.py` at tt, ss and ff, about 17 CPU minutes a corner |
| `make tuning` | runs the tuning bench at typical and writes `doc/plots/tuning.png` |
| `make logic`, `make reset` | run the logic bench and the reset test in Icarus |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | draws `pfd_cp` with Magic from `layout/pfd_cp.tcl` into `build/layout/` (`.mag` files and `pfd_cp.gds`); `make all` includes it |
| `make extract` | extracts the drawn `pfd_cp` into `build/extracted/pfd_cp.spice` with `signoff extract`, which local bench runs use; `make all` includes it |
| `make layout-plot` | redraws `doc/plots/pfd_cp_layout.png` from the GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make logic-layout` | takes the control logic through the stock OpenROAD flow into `build/flow/orfs`, the routed database that the flow bench reads (`bench/flow.py --flow-only`) |
| `make flow` | runs the flow bench: builds that database unless a finished one with the same inputs is there, then prints the logic's slack, routing, power and area |
| `make hops` | runs every hop between the scaling points at tt, ss and ff with the logic and the model, and writes `doc/hops.md` and `doc/plots/hops.png` |
| `make crossings` | runs the block benches at the crossing corners (`bench/crossings.toml`) and writes `doc/crossings.md` |
| `make area` | sums the device areas of the schematic cells |
| `make programming` | prints the register settings and expected bands of the tile's scaling points |

`make loop` runs the two whole transistor loop runs one after the other, about 50 minutes on an
idle machine (see Run time), so start it in the background. `python3 bench/model.py --plot
doc/plots/phase_noise.png` runs the model bench at typical and draws the phase noise by source.
`.ci/run` installs the packages, builds, starts `make logic-layout` in the background (log in
`build/logic-layout.log`), tests and signs off, and then waits for the logic layout and fails if
it failed.

## Ports

`spice/mastip_core.spice` instantiates the cells. Bus bits are separate pins, bit 0 the LSB.

| Pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % |
| en | in | enables bias and oscillator |
| ref_in | in | 50 MHz reference, CMOS levels |
| hold, vsel | in | hold forces the detector into reset and ties vctrl to 1.10 V (vsel = 1) or 0.70 V (vsel = 0) |
| band0..band2 | in | oscillator band, 7 the fastest |
| damp0..damp3 | in | damping code, I_d = I_rep · code / 16 |
| cal | in | steers the damping DAC's UP current steadily into the pole node, for the gain count |
| clk_en | in | low holds clk_out low, glitch-free; synchronized in the output domain inside div2 |
| ratio0..ratio3 | in | divider ratio 4 to 15, from the modulator in the div_out domain |
| cancel0..cancel4 | in | cancel code c = round(16 φ) of the next divider edge, captured at div_out's rise, sign and magnitude (cancel4 set for c < 0), from the modulator in the div_out domain; zero in the integer setting |
| clk_out | out | tile clock, f_vco / 2, into 200 fF |
| div_out | out | divided clock, rising edge compared at the detector |

| Cell | Ports (in order) | Contents |
|---|---|---|
| bias | vdd vss en ibias_cp ibias_vco vhold_lo vhold_hi | beta multiplier with start-up, two 10 µA sinks, resistor divider and two followers |
| pfd_cp | vdd vss ref div ibias_cp hold vsel vhold_lo vhold_hi vctrl up upb dn dnb | NOR tri-state PFD with reset delay, steering pump with stacked mirrors, vctrl-following dummy node, hold switches |
| damp | vdd vss up upb dn dnb damp0 damp1 damp2 damp3 cal ireplica idamp idref | 4-bit steering current DAC from the V-I replica, make-before-break switch drivers, off branch held at idamp by a follower, cal steering, and a steady copy of half the DAC current sunk on idref |
| cancel | vdd vss idref cancel0 cancel1 cancel2 cancel3 cancel4 div_out clk_fb idamp | sign-magnitude 4-bit DAC of I_d/16 units mirrored from idref, steered into idamp for one clk_fb period from div_out's rise; the window closes through a copy of the mmd's output flop, and the code is held in a register clocked by div_out |
| lf | vctrl vss | 106 pF of stacked MIM (30 pairs) |
| vco | vdd vss en ibias_vco vctrl idamp band0 band1 band2 ireplica vco_out | V-I converter, 1:16 pole node with 12.3 pF of MIM, bias filter at 26 kHz with a start-up bypass, 3-stage starved ring, MIM bands, level shifter |
| div2 | vdd vss vco_out clk_en clk_out clk_fb | master-slave ÷2 clocked from one edge, two-flop clk_en synchronizer and gate latch, buffers to the tile and to mmd |
| mmd | vdd vss clk_fb ratio0 ratio1 ratio2 ratio3 div_out | three TSPC 2/3 cells with range extension, ratio register loaded once a cycle |

A ratio that arrives after div_out rising edge k sets the interval from edge k + 1 to edge k + 2.

## Control logic

`rtl/mastip_ctrl.sv` holds the register block, the sequencer, the band search, the damping
calibration and the lock detector, and it instantiates the modulator `rtl/mastip_mash.sv`. The
registers, sequencer and lock detector run on ref_in. The div_out cycle counter, the modulator and
its ratio register run on div_out. Each domain has its own reset synchronizer, so rst_n asserts
asynchronously and releases on two edges of that domain's clock. The counter is read in Gray code
through two flops, and its window opens and closes through a synchronized enable. The setting
crosses to the div_out domain as one word by a toggle handshake.

With each ratio the modulator gives the cancellation code `cancel` (bit 4 the sign, bits 3:0 the
magnitude). The code is c = round(16 · φ), clamped to ±15 with ties rounded towards minus, where
φ is the divider's edge error in output periods, positive for a late edge. φ is e2 before the
cycle less e2 after it, the second accumulator's state as a fraction, which equals the running
sum of ratio − N_INT − (FRAC + dither) / 65536. The code is zero in the integer setting and while
cancel_en is clear. The mmd takes the ratio presented after div_out edge k − 1 just before edge k,
and that ratio ends edge k + 1, while the cancel cell captures its code at edge k and uses it for
edge k. The code therefore comes one register after its ratio, so the code presented after edge
k − 1 is the error of edge k. cancel_en reaches the div_out domain through a two-flop synchronizer
rather than with the hop word, so a write takes effect at the third div_out edge after it,
between whole codes and without a hop. `mastip/mash.py` gives the same codes (`mash_ratios` with
`codes=True`) and the edge error of any ratio sequence (`edge_errors`, `expected_codes`), which the
logic bench uses to check the RTL edge by edge.

The host port is synchronous to ref_in. A write takes effect on the rising edge where
write_strobe is high. read_data shows the register at `address` one rising edge later.

| Address | Register | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CTRL | 0 start, 1 frac_en, 2 dither_en, 3 auto_band, 4 auto_damp, 5 hop, 6 cancel_en | 0x0058 | Clearing start powers the core down. Writing hop = 1 copies N_INT, FRAC, frac_en and dither_en into the shadow word and requests a hop. Bit 5 reads 1 while a hop is pending. cancel_en enables the cancellation code in the fractional setting and needs no hop. |
| 0x01 | N_INT | 3:0 | 8 | Integer ratio, 6 to 12, or 6 to 11 with frac_en. Other values are clamped and set bad_setting. |
| 0x02 | FRAC | 15:0 | 0 | Fraction in 1/65536. It is ignored when frac_en is clear. |
| 0x03 | BAND | 2:0 band, 3 found (read) | 0 | Writes set the manual band, used when auto_band is clear. Reads give the band in use and whether a search has chosen it. |
| 0x04 | DAMP | 3:0 | 8 | Writes set the manual code, 1 to 15, used when auto_damp is clear. Reads give the code in use. |
| 0x05 | LOCKCFG | 3:0 window, 7:4 tolerance, 11:8 lock windows, 15:12 loss windows | 0x4218 | Lock windows last 2^window reference cycles (4 to 12). A window matches when its div_out count is within the tolerance of its length. Lock is declared after `lock windows` matches in a row, and a new search starts after `loss windows` misses in a row. |
| 0x06 | STATUS | 0 locked, 1 cal_done, 2 cal_fail, 3 lol, 4 bad_setting, 5 hop pending, 11:8 state | 0 | Read only, except that writing 1 to bit 3 or 4 clears lol or bad_setting. |
| 0x08, 0x09 | CAL | 15:12 ratio, 11:0 count | 0 | Counts of the chosen band with cal on, at 0.7 V and 1.1 V. |
| 0x10 to 0x1F | RANGE | 15:12 ratio, 11:0 count | 0 | Count of band b at 0.7 V (0x10 + 2b) and 1.1 V (0x11 + 2b), with the ratio it was taken at. |

Every search and calibration count lasts 1024 reference cycles, after 64 cycles for the oscillator
and hold voltage to settle. The ratio is N_INT with the fraction off during a search, and it is
never changed while a window is open. A band holds a target f when
1.05 · f(0.6 V) ≤ f ≤ f(1.2 V) / 1.05, with f(0.6 V) and f(1.2 V) extrapolated from the two counts.
Of the bands that hold f, the one whose centre is nearest f is chosen. The damping code is
round(8 · 2π · f_c / (f_ref · r)), where r is the relative cal step interpolated in frequency to
f, clamped to 1 to 15, then one code higher (up to 15) where the rounded code's crossover falls
under 0.97 MHz. The target f_c is 1.05 MHz, or 1.0 MHz for a fractional target below 400 MHz. `mastip/calibration.py` is the reference of both rules.

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| IDLE | 0 | en low, hold high, clk_en low | start is set |
| BIAS | 1 | en high, hold high | 128 reference cycles have passed |
| OSC_ON | 2 | oscillator running in hold | 128 reference cycles have passed |
| LOAD | 3 | N_INT sent to the ratio register | the handshake returns, or after 4096 cycles with cal_fail |
| SEARCH | 4 | damp 8, each band counted at vsel 0 and 1 | all bands are counted |
| CHOOSE | 5 | none | the eight bands are compared |
| DAMP_CAL | 6 | cal high in the chosen band, at vsel 0 and 1 | both counts are done, or no band holds the target (cal_fail) |
| DAMP_CODE | 7 | none | the code is computed |
| CLOSE | 8 | the whole setting sent, then hold released | the handshake returns |
| LOCK_WAIT | 9 | loop closed, clk_en low after a search | enough lock windows match, or 32 windows pass without lock |
| LOCKED | 10 | clk_en high, locked high | a hop is taken, or lol lasts `loss windows` |
| GATE_OFF | 11 | clk_en low, hold still low | 8 cycles later, hold rises and a search starts |
| FAIL | 12 | hold high, clk_en low, nearest band parked | a hop is requested |

A hop is taken only in LOCK_WAIT or LOCKED with the calibration done, and only between lock
windows. If the shadow target lies within the chosen band's extrapolated range with its margin,
the damping code is recomputed from the stored counts and the new word is loaded with the loop
closed and clk_en unchanged. Any other target goes through GATE_OFF and a full search. A hop
requested in another state stays pending and restarts the search when the present step ends.
After cal_fail every hop starts a full search. A miss in LOCKED sets lol and clears locked but
keeps clk_en high.

## Results

Each figure names the run that made it and its source: the schematic (xschem netlists with
junction areas and estimated wire loads, simulated in ngspice), the schematic with the fitted
behavioural oscillator of the two-run form, or the phase-domain model fed with block
measurements of the schematic. From commit 55e2227 on, every bench that holds `pfd_cp` simulates
its extracted layout with the other cells' schematics, and such rows say "extracted pfd_cp". "This revision" means the cells as committed with this README. The CI
run of this revision repeats every bench at every corner, and its sign-off report is the
reference.

| Row | Figure | Limit | Run | Source |
|---|---|---|---|---|
| Output range covered | 227.8 to 714.8 MHz (tt), 220.2 to 670.9 MHz (ss), 249.6 to 789.6 MHz (ff) | 300 to 600 MHz | `make tuning` at tt (commit 907eabf), `signoff sim signoff/mastip.toml tuning --corner NAME` at ss and ff (commit 46c328f) | schematic |
| Overlap of adjacent bands, worst pair | 69.7 % (tt), 54.5 % (ss), 78.7 % (ff) | ≥ 10 % | as above | schematic |
| Divider miscounts | 0 at tt, ss and ff for ratio 4, ratio 15 at the top band and at band 0 and 0.6 V, and MASH N = 6.1 and 7.2 | 0 | as above | schematic, modulator in d_cosim |
| Cancellation code alignment | joint least-squares fit of each div_out edge's measured error on the codes at lags −1, 0 and +1 against c/16 output periods, over MASH N = 6.1 and 7.2 (68 edges): weights 0.005, 1.025 and 0.006, where the ratio pins alone give 0.004, 1.025 and 0.007 | lag 0 within 0.9 to 1.1, lags ±1 under a tenth of lag 0's (project rows `code_alignment*`) | `python3 bench/tuning.py --count mash_6p1 --count mash_7p2`, tt, commit 5631a39 | schematic, modulator in d_cosim |
| Cancel charge per code against I_d · T_out · c/16, worst code at 300 and 600 MHz | 7.91 % (tt), 9.91 % (ss), 9.06 % (ff); mean gain 1.009 / 1.010 at tt; charge at c = 0 under 0.03 % of I_d · T_out | ≤ 10 % | `signoff sim signoff/mastip.toml cancel --corner tt_27C_1v80 --samples 0`, and the same deck at ss and ff through the model bench's wrapper, commit be8eefa, charge integrated in the circuit | schematic |
| Cancel charge per code, mismatch samples | 33 of 60 samples over 10 %: 6.7 to 18.4 % (tt), 8.3 to 38.1 % (ss), 6.3 to 17.1 % (ff) | ≤ 10 %, **not met** | CI run of commit 869a721, 20 samples a corner, with the deck's former `meas integ` (not run again with the charge integrated in the circuit) | schematic |
| Cancel charge centroid after div_out's rise | 2.75 ns (tt), 2.99 ns (ss), 2.62 ns (ff) | ≤ 3 ns | as the charge per code, commit be8eefa; the former deck's 3.01 ns at ss was a misreading of `meas integ`, and a run at a fixed 2 ps step gives 2.98 ns | schematic |
| Cancellation in the loop, each cycle's cancel charge through its probe fitted jointly on the codes at lags −1, 0 and +1 against −c · I_d · T_out/16 | weights at lags −1, 0, +1: 0.016, 1.031, 0.000 (tt), 0.044, 1.073, −0.005 (ss), 0.011, 1.014, −0.000 (ff); sign +1 at every corner; latest centroid after div_out's rise 2.25 ns (tt), 2.53 ns (ss), 2.11 ns (ff) | lag 0 0.9 to 1.1, sign +1, lags ±1 under a tenth of lag 0's, centroid ≤ 3 ns (not in sign-off in this revision) | `python3 bench/loop_cancel.py --corner NAME`, commit a469de2 at tt and ss (0.5 µs settling run, ten transistor cycles at the usual reltol); ff from commit cdb7ab5 (0.7 µs settling run, cycles at reltol 1e-4) | schematic, extracted pfd_cp, settling run fitted |
| Output duty cycle at 600 MHz | 50.04 % (tt), 49.72 % (ss), 49.82 % (ff) | 48 to 52 % | `divider`, each corner, previous revision (div2 and mmd unchanged), clk_en gate in the path | schematic |
| Output duty cycle, 20 mismatch samples | 49.35 to 50.92 % (tt), 48.70 to 50.93 % (ss), 49.34 to 50.45 % (ff) | 48 to 52 % | `divider`, 20 samples a corner, previous revision | schematic |
| UP/DOWN mismatch, 0.6 to 1.2 V | 0.56 % (tt), 0.98 % (ss), 0.60 % (ff) | ≤ 4 % | `pump`, each corner, commit a4ce9f1 (`signoff sim signoff/mastip.toml pump -j 3`) | extracted pfd_cp, schematic bias |
| UP/DOWN mismatch, 20 mismatch samples | worst 1.96 % (tt), 1.83 % (ss), 2.15 % (ff) | ≤ 4 % | as above, 20 samples a corner | extracted pfd_cp, schematic bias |
| Detector gain at ±0.3 ns (charge against held-on current) | 1.123 (tt), 1.066 (ss), 1.088 (ff) | none; the two-run form allows ±20 % plus 5 fC | as above | extracted pfd_cp, schematic bias |
| Closed-loop bandwidth, eight scaling points | 1.59 to 1.70 MHz (tt), 1.61 to 1.78 MHz (ss), 1.60 to 1.75 MHz (ff) | 1.5 to 3 MHz | `model` at each corner, commit a4ce9f1 (`signoff sim signoff/mastip.toml model -j 3`) | model, extracted pfd_cp |
| Peaking, eight scaling points | 1.07 to 1.10 dB (tt), 0.83 to 0.86 dB (ss), 1.23 to 1.57 dB (ff) | ≤ 2.5 dB | as above | model, extracted pfd_cp |
| Settling, 480 to 504 MHz in one band | 2.38 µs (tt), 2.60 µs (ss), 1.96 µs (ff) with the cancellation on; ripple peak 0.014 % at tt (0.097 % off), transient alone 2.33 µs at tt; with the cancellation off not settled at tt (36 of 100 seeds leave 0.1 % after 3 µs) | ≤ 3 µs | `signoff sim signoff/mastip.toml model --corner NAME`, one corner a run, commit c92c3c6, with the cancel cell of commit 92e9001 | model, extracted pfd_cp |
| Integrated jitter, 504 MHz fractional | 26.2 ps (tt), 21.6 ps (ss), 26.3 ps (ff) with the cancellation on; at tt pole node 25.6, MASH 3.9, ring 3.7, pump 0.25; 43.8 ps at tt with it off (MASH 35.3) | ≤ 60 ps | as above | model estimate |
| Jitter, worst fractional setting (stretch) | 28.0 ps (tt), 24.3 ps (ss), 32.3 ps (ff) with the cancellation on; 64.1 ps at tt with it off | ≤ 60 ps | as above | model estimate |
| Worst fractional spur, dither off (stretch) | −43.6 dBc (tt), −44.2 dBc (ss), −42.1 dBc (ff) with the cancellation on; −22.9 dBc at tt with it off | ≤ −35 dBc | as above | model |
| Damping DAC, UP and DN charge per 300 ps pulse | −0.13 % (tt), −0.96 % (ss), −0.93 % (ff); pulsed current per code within 2.4 % of the steady one | 2 % (plan budget) | `model` block measurement at each corner, this revision | schematic |
| Bias start-up from a supply ramp of 10 ns and 20 µs | starts at nine corners, among them ss and tt at −40 °C and 1.71 V, where the cell stayed off before its start-up was mended; working currents unchanged within 0.001 % | starts | `signoff sim bench/bias_corners.toml bias_startup -j 2`, commit 9557a18 | schematic |
| Hops between the scaling points | in band 17 (tt), 12 (ss), 21 (ff) of 56; in-band settling within 3 µs on 3, 1 and 6 of them; up to 8.5 µs from the CTRL write to the new ratio; clk_en low 414 to 420 µs for a searched hop | none; settling ≤ 3 µs is held on 480 to 504 MHz only | `make hops`, commit bdf7707, table in `doc/hops.md` | model, and RTL in Icarus around the logic bench's plant |
| Block benches at the crossing corners | range missed at ss −40 °C 1.71 V (top 530.9 MHz) and ff 125 °C 1.71 V (bottom 359.5 MHz), and band 0 also starts above 300 MHz at ff 125 °C 1.89 V, a crossing these benches don't run; damping DAC −111 % at ss −40 °C and −14.8 % at ff 125 °C; every other figure met | the rows of each block | `make crossings`, commits 169e6f8 and f52155b, ss at −40 °C again on commit 67bb948 with the mended bias; table in `doc/crossings.md` | schematic, extracted pfd_cp |
| Logic slack, slow / fast corner, 5 % derate | setup 0.368 / 3.139 ns, hold 0.283 / 0.098 ns | ≥ 0 | `python3 bench/flow.py` with NUM_CORES=1, commit 31a5610 | flow, routed |
| Logic routing | 0 detailed-route violations | 0 | as above | flow |
| Logic power, 504 MHz lock case | 1.267 mW with cancel_en set | ≤ 1 mW | as above, typical Liberty, toggle rates from the logic bench's lock case | flow, **not met** |
| Logic bench | 0 failures in 215 cases | 0 | `python bench/logic.py`, this revision, with this revision's band tables | RTL in Icarus around a Python plant |
| Reset test | 0 unknown outputs | 0 | `reset`, this revision | RTL in Icarus |
| Lock, fractional N = 10.08 | locked at tt at 0.35 µs with the cancellation on; eight-cycle ripple in the run's second half 0.036 % peak, 0.020 % rms; correlation of each edge's correction (−c) with the detector's phase error −0.997 at lag 0, +0.61 and +0.60 at lags −1 and +1 | locks and holds | `python3 bench/loop.py fractional`, tt, commit 367ebb3, whole transistor loop of 1.2 µs with the cancel cell of commit 92e9001 and the modulator's code in d_cosim | schematic, extracted pfd_cp |
| Lock, fractional, two-run form at ss and ff | locked with the cancellation on and the divider's first ratio taken from its pins: settling runs lock at 0.36 µs (ss) and 0.32 µs (ff) with 0 miscounts in every run; eight-cycle ripple in their second half, less the transient's mean path, 0.017 % and 0.011 % peak (0.0079 and 0.0044 % rms); worst eight-cycle error over the last 20 held cycles 0.014 % and 0.017 %, worst residual phase after lock 98 and 178 ps; the short transistor runs correct by 96.1 against 92.8 fC predicted (ss) and 74.8 against 72.3 fC (ff) | locks and holds | `python3 bench/loop.py fractional --corner NAME`, commit fc04966 | fitted, extracted pfd_cp |
| Lock, integer, two-run form at ss and ff | ss: locked at 0.56 µs, short runs 0 miscounts, charge 102.6 fC against 94.4 fC predicted. ff: locked at 0.52 µs, short runs 0 miscounts, charge 84.9 fC against 73.1 fC | locks and holds | `loop` at ss and ff, commit a4ce9f1 (`signoff sim signoff/mastip.toml loop -j 3`, with `loop_frac` at tt and `model` beside it), judged by the bench's own functions | schematic with fitted behavioural oscillator, then transistors with the extracted pfd_cp |
| Lock, integer N = 12, tt | locked at 0.524 µs after the 2 ns step; C1's charge over the run 115.2 fC against 101.3 fC that the pump currents predict from the run's phase errors taken from the static phase error | locks and holds, charge within ±20 % plus 5 fC | `python3 bench/loop.py integer`, tt, commit 3bbd627, whole transistor loop of 1.2 µs (the same figures as commit 4d01881) | schematic, extracted pfd_cp |
| Static phase error, integer, charge balance | 43.0 ps (tt), 127.7 ps (ss), 3.0 ps (ff); fitted slope G 1.046 (tt), 1.093 (ss) and 1.052 (ff) times the pump's mean current; damping DAC's net charge +1.08 fC (tt), +0.68 fC (ss) and +0.94 fC (ff) a cycle | ≤ 150 ps (≤ 50 ps stretch, **not met** at ss) | `python3 bench/loop.py integer --corner NAME`, commit 3bbd627 at tt and ff, commit c88dc07 at ss | schematic, extracted pfd_cp |
| Power at 600 MHz | 3.77 mW from lock to the end of that run | ≤ 11 mW | as above | schematic, extracted pfd_cp |
| Model against transistors, 2 ns phase step | 7.5 % (tt, whole transistor loop), 2.7 % (ss, settling run), 2.0 % (ff, settling run) | ≤ 20 % | `loop` at each corner, commit a4ce9f1 (as above) | model against schematic, extracted pfd_cp |

The loop has C1 106 pF and a pole MIM of 12.3 pF, and the damping DAC's pulsed current matches
the steady current that the calibration counts, so the crossover lands on the calibration's
target. With the cancellation on, the fractional lock rows, the settling row and the spur row
are met (table above). With it off, the MASH ripple still fails the model's settling and spur
(the same rows give both figures).

The plots are generated files, each drawn by a bench's own plot function. `doc/plots/tuning.png`
comes from `bench/tuning.py` at tt (`make tuning`, commit 907eabf), `doc/plots/hops.png` from
`bench/hops.py` (`make hops`, commit bdf7707),
`doc/plots/phase_noise.png` from `bench/model.py --plot` at tt on commit 62debb7 (model estimate,
reference taken as clean), `doc/plots/lock_integer.png` from `bench/loop.py`'s plot of the
whole transistor run of 1.2 µs at tt of commit a4ce9f1, with the extracted pfd_cp (`signoff sim signoff/mastip.toml loop`,
copied from the run's `lock.png`), and `doc/plots/lock_fractional.png` from the same plot of the
fractional run at tt of commit 367ebb3 with the cancellation on, the run of the fractional lock
row above, which locked at 0.35 µs. The lock plots mark the ±0.5 ns and ±0.1 % lock windows and,
where there is one, the lock time.

Rows that are not met, and parts not built yet, stand in `signoff/pending` with their reasons.

## Closed-loop benches

The `loop` and `loop_frac` benches (`bench/loop.py`) first find the tuning point at the corner:
the band whose centre is nearest the target (bisection over short runs of the oscillator chain at
0.9 V), then the control voltage that puts the oscillator on its target, measured over a late
window (250 to 300 ns) in which the frequency, the pole-node voltage and the replica current are
all taken, and which fails when its two halves differ by more than 0.01 %. The loop then starts
from that band with vctrl and the pole node preset, damping code 8, and the first reference edge
2 ns ahead of the first div_out edge. The reference comes from a pulse with 100 ps edges through
50 Ω, clk_out drives 200 fF, and in the fractional setting the modulator runs in d_cosim with its
outputs through kit buffers.

The loop is `locked` when, from some reference cycle to the end of the run and for at least the
last 20 reference cycles, every phase error at the detector inputs (div_out edge minus ref_in
edge) is within ±0.5 ns and every eight-cycle average output frequency is within 0.1 % of
N · 50 MHz. In the fractional setting the modulator's own phase, summed from the ratios presented
to the divider from its known start, is subtracted first, and the rest is judged at the same
±0.5 ns. The lock time is the time of that first cycle. Power is the mean supply power of the core from
the lock time to the end. Every loop run, whole, settling or short, counts clk_fb between
div_out edges from the first cycle on and prints its miscounts, and a run whose counts differ from
the ratios presented is not locked. The ripple is the eight-cycle average over the run's second
half less its mean path, a least-squares quadratic in time, so the tail of the step's transient
is not read as ripple.

The static phase error is the phase error at which the pump's net charge into C1 per reference
cycle is zero, since vctrl stops moving exactly there. The core has 0 V probes in series with
C1 (`vc1`), with the damping DAC's output (`vdamp`) and with the cancel cell's output
(`vcancel`). From the settled state at the corner (the end of the whole run at tt, the end of the
settling run at ss and ff), the integer bench makes three runs of six reference cycles on
transistors at reltol 1e-4, with vctrl, the pole node and the oscillator's bias filter preset
and the reference shifted by −100, 0 and +100 ps from the settled phase error, and drops the
first two cycles of each. For every kept cycle it takes the phase error at the detector's inputs
and the charge into C1 through `vc1` over the reference period centred on that edge, and fits
Q = G · Δt + Q0. `static_phase_error_ps` is the magnitude of −Q0/G and `static_phase_offset_ps`
its sign. No figure is printed unless G is within 20 % of the mean of the pump's UP and DN
currents measured at the corner and known to 10 %, so a dead pump, or a phase error read at twice
its size or reversed, fails the row. G is printed beside the pump currents, and the damping DAC's
net charge per cycle through `vdamp` beside it. At ss and ff the behavioural oscillator has no
bias filter, so the filter starts from its value in the tuning point's late window.

At tt the integer bench's `locked` also needs the integral path. C1's charge over the whole run, read through
`vc1`, must match the charge that the pump currents predict from the run's phase errors, taken
from the static phase error, within ±20 % plus 5 fC. Taken from zero, the prediction would
charge every settled cycle with the detector's own offset (design note "Integral path judged
from phase errors taken from zero").

The same bench then builds the phase-domain model from that corner's measured blocks (pump
current, C1, the damping DAC's pulse current, the oscillator's gain and the pole node at the
tuning point) and starts it from the same state. `step_error_pct` is the largest difference
between the model's and the run's phase-error trajectories after the 2 ns step, as a share of
the step, both counted from the step's own cycle. In the fractional setting the model divides by
the ratios that the run presented from the step's div_out edge, so the raw phase errors are
compared, the modulator's included. At ss and ff the initial frequency error comes from the
settling deck, from the preset.

At ss and ff a whole transistor run would take over the 30 minutes a corner that the
specification allows, so the two-run form stands in for the loop rows there:
1. A settling run in which the oscillator, the ÷2 and the divider are the behavioural models of
   `bench/behavioural`, fitted at that corner (band centre, control slope, gain, conductance and
   capacitance of the pole node, replica current, and the delays of the ÷2 and the divider).
   Bias, detector, pump, damping DAC and C1 stay transistors. A fitted name that matches nothing
   in a model fails the bench.
2. Two runs of ten reference cycles on transistors alone, started from the settling run's end
   state (band, vctrl and pole node) with the reference 0.3 ns ahead and 0.3 ns behind, at
   reltol 1e-4. Both must count every divider cycle right, and the difference of their vctrl
   changes, times C1 at the corner, must match the charge predicted from the pump current
   measured at that corner and the phase errors of the two runs, within ±20 % plus 5 fC.

`locked` at those corners needs all three, and the bench's output says which run made each figure.

The `loop_cancel` bench (`bench/loop_cancel.py`) shows what the cancel cell does inside the loop.
At each corner it finds the tuning point for N = 10.08 and runs a 0.5 µs settling run on the
fitted behavioural oscillator and dividers with the 2 ns step and the cancellation on, whose
counts are checked as in every loop run. It measures the damping DAC's steady current I_d on
transistors at the end state, then runs ten reference cycles on transistors from that state. A
burst of twelve clock pulses into the modulator before the first div_out edge runs its start, so
every cycle carries a live code (design note "Ten transistor cycles from reset carry almost no
cancel code"). Each cycle's charge through `vcancel` is fitted jointly on the codes presented at
lags −1, 0 and +1 against −c · I_d · T_out/16, with T_out each cycle's own clk_fb period. MASH
1-1's edge error is a first difference, so neighbouring codes correlate about −0.5, and a fit at
lag 0 alone would read a code one edge off as a gain of about −0.5, like a reversed sign. The
bench prints the three weights, the sign (0 for a weight at lag 0 under 0.5) and the charge's
centroid after div_out's rise. Its limits are the weight at lag 0 within 0.9 to 1.1, the plan's
±10 % per code, the lags ±1 under a tenth of it, the sign +1 and the centroid within 3 ns. The
planted fault `tests/faults/cancel_output_open.patch` leaves the cancel output open in the core.
In this revision the bench, its rows and the fault are not in sign-off, because the bench runs
last in sign-off's order and a clean-clone `.ci/run` with them was on course to pass CI's
120 minutes. `make loop-cancel` runs it, and `signoff/pending` says so.

The tuning bench judges the code's alignment the same way. Each cycle's measured div_out edge
error in its MASH count cases is fitted on the codes at lags −1, 0 and +1, which gives full weight
at lag 0 within 10 % of T_out/16 per code step and under a tenth of it at lags ±1 when the code
meets its own edge. No plain correlation can show that, since each code correlates about +0.5
with its neighbours' edge errors whatever the cell does.

## Model bench

The `model` bench (`bench/model.py`, the model in `mastip/model.py`) measures the blocks at its
corner, chooses the band and damping code that the logic would choose at each scaling point
(`mastip/calibration.py`, the reference of the logic's arithmetic), and runs the phase-domain
model. It measures the band table at 0.7 and 1.1 V with cal off and on, the oscillator's gain
into the pole node and the V-I gain at each chosen point, the pole node's conductance and
capacitance, the pump current, C1, the damping DAC's steady and pulsed current per code and its
UP and DN charge per 300 ps pulse, and the noise sources (`mastip/noise.py`): the pump's `.noise`
with UP and DN on, the current noise into the pole node from the bias and the V-I converter, and
the ring's phase noise from 20 charge kicks in one transient (the impulse sensitivity function)
combined with `.noise` at the same instants. Jitter and phase noise are estimates from simulated
sensitivities and device noise, with the reference taken as clean. The MASH term comes from its
bit-exact sequence.

The model runs the cancellation of the modulator's phase error with the gain and centroid that
the cancel bench's deck (`bench/decks/cancel.sp`) measures at 300 and 600 MHz, interpolated in
the output period at each setting. The bench stops before its first run when that deck is
missing. To run the model rows with cancel figures of your own, for example the plan's gain of 1
and centroid of T_out/2 + 0.3 ns, use `python3 bench/model_cancel_sweep.py`, which says on every
case that its figures are given by hand.

It prints `bw_mhz` and `peaking_db` at each of the eight scaling points, `settle_us` (the last
exit of the eight-cycle average frequency from ±0.1 % within 6 µs of a 480 to 504 MHz hop in one
band, the longest over 100 accumulator states and dither seeds) beside the ripple's peak and rms
from 3 to 6 µs after the mean-ratio transient is subtracted and the transient's own settling,
`jitter_ps` at 504 MHz, `jitter_worst_ps` over every fractional setting from 300 to 600 MHz, and
`spur_dbc` with the dither off. A last exit after 3 µs is ripple, so `settle_us` is then not
printed, and the line gives the number of seeds that exit there. Each figure is printed again
with the cancellation off, under the same name ending in `_off`. The pump's noise takes its duty
from the model's locked phase errors at each setting, white noise in proportion to it and
flicker to its square.

## Drawn detector and pump

`pfd_cp` is the one drawn block, and every bench that holds it (pump, model, loop and
loop_frac) simulates its extracted netlist, with capacitance only. Local runs outside sign-off
do the same: `make all` extracts it into `build/extracted/pfd_cp.spice` with `signoff extract`.
Its schematic therefore carries no wire-load estimates.

![pfd_cp layout](doc/plots/pfd_cp_layout.png)

`layout/pfd_cp.tcl` places the kit's Magic generators in six rows, from the bottom: the NMOS
mirror array, the PMOS mirror array, the pump's NMOS and PMOS devices (switches, cascodes,
follower, hold switches and the two high-poly resistors), and the detector's NMOS and PMOS. The
MIM capacitor sits to the right. Each mirror array deals the units of its stacks in blocks of
A B C .. C B A, so every stack's centroid is the array's centre, and ends with two dummies tied
to the rail on each side. Each PMOS mirror unit (W 48 µm) is drawn as two gates of 24 µm. The
detector's rows start with the UP and DOWN drivers under the pump's switches, followed by the
output stages of both latches, the reset chain and last the arm and set stages. Each pin rises on
metal1 to a metal2 track in the channel above its row, and nets that span rows join on a metal3
spine at the median of their pins. Every net is labelled with its schematic name, and the ports
are labelled on metal.

Sizes and connections come from the tables at the top of the script, keyed by schematic instance
name: one row a device, and one row a mirror stack (unit size, count and end nets), which the
script expands into its chain of units. The detector's rows name their instances in order, so a
new or renamed detector device must be added there too, or it lands at the end of its row.
`make layout-plot` redraws the plot above from the GDS.

`signoff run signoff/pfd_cp.toml -j 4` on commit 709927d (the cell of a4ce9f1 with new comments)
ends SIGNOFF PASS:

| Check | Result |
|---|---|
| Magic, full rules | no error |
| Kit's KLayout deck | no violation |
| LVS against `build/xschem/pfd_cp.spice` | match, 208 devices and 14 ports |
| Area (`pfd_cp.area_um2`, extracted) | 184.2 × 125.0 µm (23,038 µm²) |
| UP/DOWN mismatch, 0.6 to 1.2 V, pfd_cp alone | 1.04 % (tt), 1.44 % (ss), 0.64 % (ff), against 4 % |
| Planted fault `layout_missing_via` | caught by LVS |

The pump's row in `signoff/pfd_cp.toml` runs `bench/decks/pump_cell.sp`. That deck holds pfd_cp
alone and feeds it from ideal sources: a 10 µA sink in place of the bias cell, and 0.70 and
1.10 V hold voltages. So sign-off judges the row on the extracted block. The fuller pump bench
of `signoff/mastip.toml` holds the bias cell, which has no layout, and its figures in the
Results section come from that bench.

### Schematic against extracted

The detector, the reset chain and the UP and DOWN drivers were sized on the extracted wiring
(design note "Detector gain of the extracted pfd_cp"). The schematic column is the same cell's
schematic netlist, which carries no wiring at all.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| UP/DOWN overlap | tt / ss / ff | 130 / 175 / 81 ps | 281 / 365 / 206 ps |
| Net charge a cycle, 0.6, 0.9, 1.2 V | tt | −0.35, −0.27, 0.31 fC | −0.70, 0.08, 0.38 fC |
| | ss | −0.23, 0.82, −0.53 fC | −0.66, 1.24, −0.79 fC |
| | ff | −0.41, −0.66, 0.50 fC | −0.26, −0.63, 0.77 fC |
| UP/DOWN mismatch, nominal | tt / ss / ff | 0.41 / 1.05 / 0.43 % | 0.56 / 0.98 / 0.60 % |
| UP/DOWN mismatch, worst of 20 samples | tt / ss / ff | 2.23 / 2.58 / 2.63 % | 1.96 / 1.83 / 2.15 % |
| Detector gain at ±0.3 ns | tt / ss / ff | 1.116 / 1.097 / 1.100 | 1.123 / 1.066 / 1.088 |
| Closed-loop bandwidth, eight scaling points | tt / ss / ff | 1.594–1.697 / 1.613–1.784 / 1.597–1.753 MHz | 1.594–1.697 / 1.612–1.784 / 1.597–1.753 MHz |
| Peaking, eight scaling points | tt / ss / ff | 1.068–1.098 / 0.827–0.856 / 1.229–1.568 dB | 1.067–1.097 / 0.826–0.855 / 1.228–1.567 dB |
| Jitter at 504 MHz, model estimate | tt / ss / ff | 43.73 / 38.93 / 48.03 ps | 43.73 / 38.93 / 48.03 ps |
| Pump current held on at 0.9 V, UP / DN | tt | 19.87 / 19.81 µA | 19.87 / 19.78 µA |
| Static phase error | tt / ss / ff | not printed by either: the runs stop before the phase error settles by the 5 ps criterion | same |

The pump columns come from `signoff sim signoff/mastip.toml pump -j 3`, and the model rows from
`signoff sim signoff/mastip.toml model -j 3`, each with `--schematic` for the schematic column, on
commit a4ce9f1. The model takes the pump's held-on current and its noise, not the widths of its
pulses, so the two columns agree there; the loop's two-run form checks the pulses. The
schematic's 20 mismatch samples ran on commit d0be77d, whose mirrors and cascodes are the same. The extracted overlap stays within 150 to 400 ps at
every corner, while the schematic's would not, since the sizes were chosen for the wiring. The
net charge misses the plan's 0.5 fC a cycle at ss and ff. It is set during the steering
switches' edges, when both the main and the dummy switch of a side are partly off (design note
on the extracted detector's timing). The pump's rows are met with margin.

The loop was not run with the schematic netlist of this cell. With the extracted cell,
`signoff sim signoff/mastip.toml loop -j 3` on commit a4ce9f1 locks at every corner. The
Results section gives its figures. Earlier sizings of the drawn cell failed the two-run form's
charge check. The first moved vctrl by 139.6 fC against 74.2 fC predicted at ss (commit 55e2227).
Attempt E of the design note moved it by 94.6 fC against 71.8 fC at ff. In both, the detector's
pulses delivered more charge per unit of phase error than the held-on current (design note
"Detector gain of the extracted pfd_cp").

## Run time

A whole transistor run of the loop simulates about 600 kit transistors, and the extracted pfd_cp
with its 1,634 wire capacitors, at 50 time steps a cycle of the oscillator. The integer run at tt
cost 669 CPU seconds per simulated microsecond with four other loop runs beside it (commit
a4ce9f1), and 3,026 in the CI run of commit 8c4df95, where it shared the eight cores with up to
16 other simulations. The
integer and fractional runs last 1.2 µs, about 0.7 µs after lock. With its tuning point, each
typical run takes longer than the 30 minutes a corner that the specification allows, so at ss
and ff the two-run form stands in for the loop rows.

Sign-off runs eight benches at once and dispatches them in the order of the rows, so the loop
benches start first and set the length of a CI run. Their runs start at once. Every other
bench's runs through `mastip/spice.py` start only while fewer of these benches' ngspice runs than
cores are going on the machine, so that the loop runs keep their cores. Sign-off's own deck runs
(the pump and divider samples) are not counted, so that they never hold back the runs of a bench
dispatched before them. A bench
runs its independent decks side by side: the preset and the probed point of a tuning point, the
model loop's block measurements beside a loop bench's long run, the lead and lag short runs of
the two-run form, the model bench's whole band table (a deck for each pair of bands, cal off and
on apart) beside its damping DAC, pump and C1, with its noise runs started as soon as the band
table is in, the tuning bench's four band decks and five
divider count cases, and the logic bench's four Icarus processes. The model bench runs again in
the faults.

A clean-clone `.ci/run` of commit 869a721 took 4,284 s after its package install on one
machine and 5,964 s on another, where the spec phase of `signoff/mastip.toml` kept every core busy
for 5,060 s and its faults took 779 s. The cancel deck was then the largest item: about 5 CPU
minutes a run at tt, 72 runs with its mismatch samples, its planted fault and the model bench's
runs of it at each corner and in the pole-capacitor fault. It now integrates its charge in the
circuit and steps at a 100th of a clk_fb period with trtol 1, and run beside the former deck it
took 190 against 270 CPU seconds at tt and 233 against 319 at ff (commit be8eefa, design note
"Cancel bench time and its charge integral"). The loop bench's charge-balance runs add about
800 to 950 CPU seconds a corner (three six-cycle runs and their quiet run). `loop_cancel` costs
a tuning point, a 0.5 µs settling run and ten transistor cycles at every corner, 16 to 17 CPU
minutes, and its fault as much again (design note "The in-loop cancel bench costs far more than
the plan's five minutes"). A clean-clone `.ci/run` of commit f4ca0a6, which held them, had spent
54 minutes of its 120 before its cancel samples started, and was on course to end at or past
its limit, so this revision leaves `loop_cancel` and its fault out of sign-off.

`.ci/run` ends with a table of the CPU minutes of every bench and fault at each corner
(`bench/cpu_table.py`). Deck benches print their ngspice process's own CPU time
(`bench/ngspice_cpu.sh`, called from their `.control` blocks), since ngspice's `rusage` gives
the wall time as analysis time, and command benches print the CPU time of every simulation they
ran as `simulation_cpu_s` when they exit. A run folder whose figure is missing or garbled is
listed as unread, never counted. CI's own length and table are in the closing notes of each
change, not here, since they move with the machine's load.

Earlier CI runs of commits a9f37a9 and 3deae9f overran their 7,200 s and did not land. Every deck
with an XSPICE device in it (the modulator's d_cosim and bridges, the behavioural oscillator and
dividers) had run with ngspice's trtol lowered from 7 to 1, at two to three times the time points
of the transistor decks, and every such deck now keeps trtol at 7 (design note on the XSPICE time
step). The pump deck's forced runs, which each of its 60 mismatch samples makes, let the time step
grow to 0.5 ns between the staircase's edges, where the currents are steady (tt sample 1: 21.8 s
against 71.5 s, mismatch 0.7231 % against 0.7227 %, commit 08ae756).

The logic bench groups its cocotb tests by a fixed table of their seconds in one process, kept in
`bench/logic.py`, and a test missing from that table still runs, in the lightest group. Run on
its own, `python3 bench/logic.py` took 112 s at commit b723860, against 313 s as one process at
commit 8c4df95, with 0 failures in the same 207 cases.

The logic's flow is a build product, so that its 20 minutes are not added to the end of
sign-off. Its rows come last in the locked file, so sign-off dispatches the flow bench after
every other bench. `.ci/run` therefore starts `make logic-layout` right after `make all`, beside
the tests and the analog benches, and the flow bench then takes the finished database. The
bench holds a lock beside `build/flow/orfs` while it checks, builds and stamps the run, so a
bench that starts while the build is still going waits for it. On commit 9576d2e, `make
logic-layout` took 19.5 minutes and 45.0 CPU minutes on three threads, 11.4 of them in detailed
routing, on a machine that other jobs shared. Run again on the finished database, `python3
bench/flow.py` took 27 s: about 7 s for the lock case in Icarus and its activity, and about 7 s
for each of the three OpenSTA sessions at slow, fast and typical. The bench's 60 minutes in
`signoff/mastip.toml` cover its wait, or a whole build where none was started beforehand.

The block benches at the crossing corners and the hops are make targets outside CI: `make
crossings` takes about an hour on three cores, most of it the tuning bench at each corner, and
`make hops` about 15 minutes a corner to measure the blocks and 7 minutes for the table.

## Logic flow

`make logic-layout` takes `rtl/mastip_ctrl.sv` and `rtl/mastip_mash.sv` through the
stock OpenROAD-flow-scripts flow at `$FLOW_HOME` on sky130_fd_sc_hd, with `flow/config.mk` and
`flow/mastip_ctrl.sdc`, into `build/flow/orfs`. The flow bench (`make flow`, `bench/flow.py`, the
bench `flow` of sign-off) takes that database while the RTL, the SDC and the flow configuration
keep the digests stamped in `build/flow/orfs/inputs.txt`, and builds it afresh otherwise. It
times the routed database at the kit's slow and fast Liberty with a
5 % derate, each corner in its own OpenSTA session (`flow/report.tcl`), and estimates power at
typical with each register's toggle rate from the logic bench's lock case. ref_in is clocked at
50 MHz and div_out at 6.33 ns, its shortest period over every search and hop (the top band at
1.2 V at ff over the smallest ratio the modulator gives). Every crossing between the two domains
is bounded by one destination period, the ratio outputs carry the mmd register's capture
as an output delay, and the cancel outputs the cancel cell's capture on the next div_out edge.

The flow takes about 20 minutes on three threads, 11 to 12 of them in detailed routing of about
105,000 µm² of cells. With NUM_CORES=1 in the environment it runs on one thread, which took
19.8 minutes for commit 31a5610. The bench itself takes under half a minute on a finished database, and
`.ci/run` builds that database in the background (see Run time). The modulator's second accumulator
adds the registered first one, so the ratio sequence comes one div_out cycle later, and the band
choice tests a band in three registered stages. Clock gates hold the banks that stay still in
lock. Timing and routing meet, and power misses at 1.267 mW. The causes and the attempts are in
the note "Control logic misses timing and power in the stock flow".

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | the analog leaf cells; `mmd.sch` is drawn by `xschem/draw_mmd.py`, so change it there |
| spice/ | the hand-written core above them |
| layout/ | the Magic script that draws pfd_cp, and the script that plots it |
| rtl/ | the control block, the MASH 1-1 modulator and its d_cosim wrapper |
| bench/ | bench scripts and decks, the logic bench (bench/logic/), and behavioural models of every cell for bench use only |
| mastip/ | measurement code, deck builders, the calibration reference, the phase-domain model and the netlist check |
| tests/ | unit tests, with inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| flow/ | the OpenROAD-flow-scripts configuration and SDC of the control logic, and its report script |
| doc/ | the datasheet, the hop and crossing tables, the design review, design notes and plots |

The specification names only packages that this machine or its registries serve, so nothing
stands in for one.
