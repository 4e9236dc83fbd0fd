# Control logic in the stock flow: timing, power and run time

## Failure
The control logic was taken through the stock OpenROAD flow on sky130_fd_sc_hd with the SDC in
`flow/mastip_ctrl.sdc` (`python3 bench/flow.py`, or `make flow`). It routes, but it misses setup
at the slow corner in both clock domains and draws about four times its 1 mW budget in lock.
The figures below come from the routed database with its extracted parasitics, each corner
timed in its own OpenSTA session, from one run of `python3 bench/flow.py --out build/flow` on the
flow configuration, SDC and RTL of commit 843e014.
That run took 80 minutes and 144 CPU minutes with two threads on a 480 × 480 µm die, most of it
in timing repair and in detailed routing (5489 violations in the first pass, none after the
ninth). The run time and its attempts are under Run time below.

| Figure | Commit 843e014, die 480 µm | Commit 3c5dbb3, die 560 µm | Limit |
|---|---|---|---|
| Setup slack, slow corner | −5.135 ns | −4.934 ns | ≥ 0 |
| Hold slack, slow corner | 0.323 ns | 0.254 ns | ≥ 0 |
| Setup slack, fast corner | 2.491 ns | 2.632 ns | ≥ 0 |
| Hold slack, fast corner | 0.117 ns | 0.088 ns | ≥ 0 |
| Detailed-route violations | 0 | 0 | 0 |
| Power in lock at 504 MHz, typical | 4.59 mW | 4.546 mW | ≤ 1 mW |
| Cell area | 134 209 µm² | 131 230 µm² | none |

The second column comes from `signoff sim signoff/mastip.toml flow` on commit 3c5dbb3, with the
flow bench then in the configuration. The bench was later taken out of sign-off for CI's time,
and it is back now that `make logic-layout` builds the routed database beside the tests and
sign-off (see Run time).

## Cause
Two paths are longer than their clock at the slow corner (ss, 100 °C, 1.60 V, with the 5 %
derate).

- div_out, 6.33 ns: the modulator forms the next ratio from both accumulators in one cycle, so
  the first accumulator's 16-bit sum feeds the second's, and its carry then passes the ratio's
  add and clamp. The kit's full adders ripple at about 0.75 ns a bit at this corner, so a single
  16-bit sum already takes most of the period. The path ends on `modulator.ratio` (−5.135 ns).
- ref_in, 20 ns: the band choice reads a stored count, scales it by its ratio, and tests both
  margins (36-bit products) within one reference cycle before it steers the sequencer's timer.
  That path takes about 26 ns (−4.973 ns, from `band_use`).

The power is set by the clock, not by switching. About 950 flip-flops take every edge of a
50 MHz clock (the RANGE and CAL words, the damping divider and the modulator among them), and
their clock pins (1.95 mW) and the clock tree (2.14 mW) draw most of the 4.59 mW at the typical
corner, while the logic between them draws 0.49 mW in lock. The activity of every register comes
from the logic bench's fractional lock at 504 MHz, 100 µs after lock.

## Fix
Each path was shortened in the RTL and the registers that hold still in lock were given gated
clocks. No constraint of the SDC was changed.

- The modulator's second accumulator adds the registered first one, and the first carry is
  delayed a cycle to match, so the ratio sequence is that of the plain cascade one div_out edge
  later, after one edge at N_INT. Both accumulators are Sklansky prefix adders whose levels are
  kept as nets, because Yosys and ABC otherwise fold them back into a chain of the kit's full
  adders (about 1 ns a bit at the slow corner). The four clamped outcomes of the ratio come from
  the word alone, the registered carries pick two and the late carry picks one.
  `mastip/mash.py` and the batch modulator in `mastip/model.py` follow the new sequence.
- The band choice reads one band at a time through three registered stages (scaled counts,
  margins, test). It takes four reference cycles a band, and a hop in lock waits one cycle after
  the word is written, until its test has passed the last stage. The damping code's product takes
  its operands from registers a cycle ahead.
- Seven clock gates (the flow's OPENROAD_CLKGATE, the kit's sky130_fd_sc_hd__dlclkp_1) clock the
  host registers, the sequencer with its band store, the divider, the two count captures, the
  Gray synchronizer and the modulator's word only on the cycles that can change them. The
  sequencer sleeps while a lock window counts. In lock 66 reference and 117 div_out sinks stay on
  the free-running clocks, against about 950 before.

Detailed routing had over 5000 violations in its first pass because global routing put nearly
half of the wiring on met1 (146 000 of 315 000 µm in attempt 5), where it crowds the vias from
the cells' li1 pins between the rails. 2862 of the 5129 violations were met1 shorts and 922 met1
spacing. Global routing now keeps 90 % of met1 back (`flow/fastroute.tcl`), and detailed placement
leaves a site beside each cell. That moved the wiring to met2 and met3, cut the first pass to
2154 violations (240 met1 shorts), and cut each pin-access pass from about 4 minutes to 1.5.

## Attempts
| Attempt | Change | Worst setup slack, slow |
|---|---|---|
| 1 | stock adders (the kit's full adders), state machines re-encoded by Yosys | −5.72 ns after clock tree repair |
| 2 | adders left to Kogge-Stone trees and ABC (no adder map) | −8.54 ns in placement repair, so dropped |
| 3 | ABC given the 6.33 ns period as its delay target | the same netlist as attempt 1 |
| 4 | attempt 1 with state registers kept as written (for the activity map) | −5.17 ns after clock tree repair, −5.135 ns routed |
| 5 | pipelined modulator and band choice, clock gates, die 480 µm, density 0.5 (commit b5ad618) | −0.577 ns after clock tree repair, on `modulator.ratio`; stopped in detailed routing |
| 6 | prefix adders and a late-carry select in the modulator, met1 kept for pin access, one site of padding (commit bb134be) | +0.017 ns after global routing repair, on `band_fits`; stopped after the second routing pass |
| 7 | band margins registered ahead of their test, Gray synchronizer and modulator word gated, three threads (commit 6d5136f) | see below |

Attempts 5 and 6 were stopped by hand to start the next one, so they have no routed figures.
Attempt 7 is the configuration that is committed.

## Figures after the fix
The figures come from `python3 bench/flow.py --out build/flow` on commit 6d5136f (attempt 7),
from the routed database with its extracted parasitics, each corner timed in its own OpenSTA
session, with the power at the typical corner from the logic bench's lock case.

| Figure | Attempt 7, commit 6d5136f | Limit |
|---|---|---|
| Setup slack, slow corner | 0.376 ns | ≥ 0 |
| Hold slack, slow corner | 0.365 ns | ≥ 0 |
| Setup slack, fast corner | 3.174 ns | ≥ 0 |
| Hold slack, fast corner | 0.132 ns | ≥ 0 |
| Detailed-route violations | 0 | 0 |
| Power in lock at 504 MHz, typical | 1.228 mW | ≤ 1 mW |
| Cell area | 105 460 µm² | none |
| Die | 480 × 480 µm | none |

Timing and routing now meet. Power still misses by 0.23 mW. Of the 1.228 mW, the clock network
draws 0.617 mW, the registers 0.354 mW and the logic between them 0.257 mW. What is left runs
in lock by design: the modulator's accumulators and dither source, the div_out cycle counter
and its Gray copy, the window timer and the read port, and the clock trees to them over a die
of 480 µm. A smaller die and fewer free-running registers (the read port, the binary copy of the
cycle counter) are the next steps; neither was tried here, so the power row stays open.

## Run time
CI gives the flow bench about 20 minutes beside the analog benches, so the flow's own effort was
bounded without touching the SDC, the derate, the corners or the checks. Synthesis was not the
slow step. With `-noabc` only Yosys's generic ABC pass inside `synth` is skipped, and the flow's
own ABC pass with its speed script still maps the netlist to the kit's cells, in about a minute
with `TMPDIR=/tmp` (bench/flow.py sets it). The synthesized netlist has 103 654 µm² of cells,
23 556 µm² of them sequential, and synthesis takes about a minute, so its options were left as
they were.

| Run | Configuration | Wall | CPU |
|---|---|---|---|
| 1 (commit 843e014) | die 480 × 480 µm (about 60 % used), two threads, stock repair effort | 80 min | 144 min |
| 2 (commit 3c5dbb3) | die 560 × 560 µm (36 % after synthesis, 42 % after placement repair), three threads, `TNS_END_PERCENT = 5`, `SKIP_LAST_GASP = 1` | 41.8 min | 106.3 min |
| 3 (commit 6d5136f, attempt 7) | die 480 × 480 µm, density 0.5, one site of padding, met1 kept for pin access, three threads, `SKIP_LAST_GASP = 1` | 19.1 min (19.6 min for the whole bench) | 44.2 min (44.7 min for the whole bench) |

Run 2, started by `signoff sim signoff/mastip.toml flow`, spent its time per stage as follows.

| Stage | Wall | CPU |
|---|---|---|
| Synthesis | 1.2 min | 1.2 min |
| Floorplan | 1.0 min | 2.1 min |
| Placement | 3.0 min | 4.7 min |
| Clock tree and its repair | 1.8 min | 4.5 min |
| Global routing and its repair | 7.9 min | 19.8 min |
| Detailed routing | 25.2 min | 71.8 min |

Global routing is slow for two steps, pin access (208 s) and setup repair on the 6 worst of 135
failing endpoints (172 s, from −5.66 ns to −5.45 ns). Detailed routing then took
1155 s in the router alone and over 65 CPU minutes in its stage, with 5660, 2722, 2529, 2 and 0 violations after its five passes.
The first pass found as many violations as on the smaller die, so the die's size does not set
them, and routing now holds the flow well above 20 minutes. Bounding setup repair saved little,
because the time goes to pin access and to the router.

Run 3 spent its time per stage as follows, from the flow's own logs.

| Stage | Wall |
|---|---|
| Synthesis | 0.9 min |
| Floorplan | 0.3 min |
| Placement | 1.7 min |
| Clock tree and its repair | 0.5 min |
| Global routing and its repair | 2.6 min |
| Detailed routing | 11.7 min |
| Fill and final report | 0.9 min |

Detailed routing took 476 s with 2248, 232, 183 and 0 violations after its four passes, and
then about 4 minutes more, because one antenna violation sent it through antenna repair and a
second routing run. Each pin-access pass now takes about 1.5 minutes instead of 4. The whole
bench still takes about 20 minutes on three threads, so the target of 15 minutes is missed.

The flow is therefore built ahead of the bench. `make logic-layout` runs it alone
(`bench/flow.py --flow-only`), and CI starts that target in the background right after `make
all`. The bench holds a lock beside the run folder while it checks the inputs' digests, builds
and stamps the run, so a bench started during the build waits and then takes the finished
database. On commit 9576d2e, with the inputs of attempt 7, the build took 19.5 minutes and
45.0 CPU minutes on a machine that other jobs shared, and gave the same six figures. Its stages
took the following times, from the flow's own logs.

| Stage | Wall |
|---|---|
| Synthesis | 1.1 min |
| Floorplan | 0.3 min |
| Placement | 1.9 min |
| Clock tree and its repair | 0.6 min |
| Global routing and its repair | 2.7 min |
| Detailed routing | 11.4 min |
| Fill and final report | 0.9 min |

On the finished database the bench took 27 s, for the lock case and the three OpenSTA sessions,
and `signoff sim signoff/mastip.toml flow` took 22 s.
