# Control logic misses timing and power in the stock flow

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
flow bench then in the configuration. That bench is kept out of sign-off for now, because its
run of 42 minutes on three threads would not fit beside the analog benches in CI's time.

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

## Attempts
| Attempt | Change | Worst setup slack, slow |
|---|---|---|
| 1 | stock adders (the kit's full adders), state machines re-encoded by Yosys | −5.72 ns after clock tree repair |
| 2 | adders left to Kogge-Stone trees and ABC (no adder map) | −8.54 ns in placement repair, so dropped |
| 3 | ABC given the 6.33 ns period as its delay target | the same netlist as attempt 1 |
| 4 | attempt 1 with state registers kept as written (for the activity map) | −5.17 ns after clock tree repair, −5.135 ns routed |

Attempt 4 is the configuration that is committed. No constraint was eased. Each of the three
failures needs a change of the RTL, which is not made here:

- a modulator whose second accumulator adds the registered first accumulator, with the first
  carry delayed one cycle to match, which gives the same ratio sequence one div_out cycle later
  and leaves one 16-bit add a cycle, with carry-select or prefix adders in both accumulators;
- a pipeline register between a band's scaled counts and the margin test in the band choice;
- clock gating of the registers that hold still in lock (RANGE, CAL, the damping divider and
  the search state), which are most of the flip-flops.

The rows of the flow stay open with these figures.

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
