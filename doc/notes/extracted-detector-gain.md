# Detector gain of the extracted pfd_cp

## Failure
With the drawn pfd_cp in the loop (commit 55e2227), the short transistor runs of the two-run form
moved vctrl by 139.6 fC against 74.2 fC predicted at ss, and by 81.4 against 50.8 fC at ff (the
note on the extracted pump in the loop). A trace of the ss short runs showed that the pulse widths
at the latches did not follow the phase error at the detector's inputs.

## How it was measured
A copy of the pump bench's lock run (a diagnostic deck, not kept) drove `ref` and `div` through
the same kit inverters with `div` delayed by a fixed phase φ. It held vctrl at 0.9 V and printed
the following:
- the widths of `qup`, `qdn`, `up` and `dn` at vdd/2 in the last cycle
- the charge a cycle from the bench's charge meter

It ran with the kit's spinit as `.spiceinit`. The pump bench itself now has the same case at
φ = +0.3 and −0.3 ns. It prints `detector_gain`: the charge of the two runs' difference, divided
by the held-on current at 0.9 V (the mean of UP and DN) times the phase difference. The gain is 1
when the pulses widen by exactly the phase error and the pump delivers its held-on current while
on.

## Cause
There were two causes.

1. **The detector's gates were too small for their wiring.** Its NOR gates had 2 µm series PMOS
   and 0.5 µm NMOS, which were sized for a schematic without wiring. Their nets carry 15 to 30 fF
   each in the extracted netlist. At ss and φ = 0, from `ref` rising, `uset` crossed vdd/2 after
   541 ps and `qup` after 1,314 ps (341 and 747 ps in attempt C). The latches were slow and
   unequal:
   - at φ = 0, `qdn` was 122 ps wider than `qup`
   - from φ = −300 to +300 ps, the width difference grew 1.2 to 1.4 times as fast as φ

   The UP driver's skew (fast rise, slow fall) had been set to hide the 122 ps at φ = 0. It then
   added 100 to 150 ps to every UP pulse.
2. **The charge was not linear in the pulse width.** With the latches mended (attempt E), the
   width difference at the switch gates followed φ within about 2 %. But the charge a cycle still
   grew faster than the held-on current near φ = 0. In F at ff, the charge rose by 2.77 fC while
   the width difference went from −8 to +77 ps (φ from 0 to +98 ps). That is 32.6 µA, against
   the 19.5 µA held on. Beyond ±600 ps the charge rose at the held-on current: in E at ss, 21.4
   to 21.7 µA between 600 and 1,500 ps, against 21.5 µA held on. So a pulse as short as the
   overlap delivers less than its share. That share depends on how quickly the switch gates
   swing, against an overlap of 200 ps at ff.
   The gain therefore fell when the switch drivers were made faster, or when the overlap was made
   longer.

## Attempts
The sizes are W in µm at L 0.15 µm. Each attempt was drawn and extracted (`make layout extract`),
and the layout script's own Magic DRC count was 0 for each. The kit's KLayout deck, Magic's full
rules and LVS ran on J only (`signoff run signoff/pfd_cp.toml`, SIGNOFF PASS).
- "dq at φ = 0" (`qup` less `qdn`) and the widths of A to D come from the diagnostic deck.
- The other figures come from `signoff sim signoff/mastip.toml pump --samples 0 -j 3` on the
  extracted pfd_cp with the schematic bias.

| Attempt | Change | dq at φ = 0, ss / tt / ff | Overlap, tt / ss / ff | Detector gain, tt / ss / ff |
|---|---|---|---|---|
| before | attempt 2 of the note on the detector's timing (commit 55e2227) | −122 ps at ss | 259 / 371 / 185 ps | not measured |
| A | every NOR 4 / 1, input inverters 2 / 1, `both` NMOS 1, UP driver as DOWN (4 / 2, 6 / 3) | −31 / −24 / −19 ps | UP and DN 410 / 442 ps wide at ss | not measured |
| B | A, with MRN18a 2 and MIN14 3 for a shorter reset, and only the UP latch's MRN7a 1.3 and MRP6a/b 5 | +66 / +47 / +35 ps | UP and DN 414 / 326 ps wide at ss | not measured |
| C | B with the UP latch as the DOWN latch again | −36 / −27 / −21 ps | UP and DN 315 / 355 ps wide at ss | not measured |
| D | C, both latches' set NMOS (MRN7a, MRN12a) 2 and output PMOS (MRP6, MRP11) 6 | −13 / −11 / −9 ps | UP and DN 429 / 440 ps wide at ss | not measured |
| E | D, both latches' reset NMOS (MRN6a, MRN11a) 2 | −14.5 / −11.5 / −9.2 ps | 250 / 322 / 202 ps | 1.239 / 1.155 / 1.277 |
| F | E, steering switches four times wider (NMOS 2, PMOS 4) | not run | 248 / 321 / 201 ps | 1.215 / 1.156 / 1.200 |
| H | E, switch drivers twice as wide (MIP21/22/24/25 12, MIN21/22/24/25 6, pass gates 4 / 8) | not run | 308 / 403 / 231 ps | 1.101 / 1.054 / 1.059 |
| I | H, reset chain faster (MIN14 5, MIP15 6, MRN18a 3, MIP19 9) | not run | 246 / 307 / 181 ps | 1.147 / 1.110 / 1.149 |
| J | H with MIP19 9 only | not run | 281 / 365 / 206 ps | 1.123 / 1.066 / 1.088 |

F made the net charge worse (−3.0 to −3.7 fC at 0.6 V) and was not kept. H overran 400 ps at ss,
and I gave back most of H's gain. J is drawn now. Its net charge at 0.6, 0.9 and 1.2 V:

| Corner | Net charge | Mismatch, nominal | Worst of 20 samples |
|---|---|---|---|
| tt_27C_1v80 | −0.70, 0.08, 0.38 fC | 0.56 % | 1.96 % |
| ss_125C_1v71 | −0.66, 1.24, −0.79 fC | 0.98 % | 1.83 % |
| ff_m40C_1v89 | −0.26, −0.63, 0.77 fC | 0.60 % | 2.15 % |

That is closer to the plan's 0.5 fC than before, but ss at 0.9 V and ff at 1.2 V still miss it.
The worst of 20 comes from `signoff sim signoff/mastip.toml pump -j 3`, with 20 samples at each
corner.

## The loop on E and J
`signoff sim signoff/mastip.toml loop -j 3` was run on E and on J:

| Attempt | Corner | Result |
|---|---|---|
| E | tt | locked at 0.504 µs, model agreement 7.53 %, 3.73 mW |
| E | ss | two-run form, 111.1 against 93.6 fC: within ±20 % plus 5 fC, met |
| E | ff | two-run form, 94.6 against 71.8 fC: outside, not locked |
| J | tt | locked at 0.524 µs, model agreement 7.54 %, 3.77 mW |
| J | ss | two-run form, 102.6 against 94.4 fC: met, locked at 0.559 µs |
| J | ff | two-run form, 84.9 against 73.1 fC: met, locked at 0.519 µs |

The loop's ratio was 0.03 to 0.04 above the pump bench's detector gain for E, and 0.02 and 0.07
for J at ss and ff. It is likely higher because the short runs' phase error falls towards zero,
where the charge is steepest.

## Fix
J is the fix.
- The detector's gates are twice their first size.
- The latches' set and reset devices are larger still.
- The UP and DOWN drivers are alike, with 12 / 6 µm stages and 4 / 8 µm pass gates.
- The `rst` driver's PMOS is 9 µm.

The block is 184.2 × 125.0 µm. The overlap stays within 150 to 400 ps at every corner. The pump
bench prints the detector's gain at every corner, so a change of the switch edges or of the
overlap shows there first, before the loop's two-run form, which takes 50 minutes.
