# Overlap and net charge of the extracted detector

## Failure
The pump bench at tt on the extracted `pfd_cp` (with the schematic `bias`) gave an UP/DOWN
overlap and a net charge per reference cycle far outside the plan's targets, while the current
mismatch stayed within its row.

| Netlist of pfd_cp | Overlap | Net charge at 0.6, 0.9, 1.2 V | Mismatch, nominal | Wiring |
|---|---|---|---|---|
| schematic with cw_* estimates | 362 ps | 0.07, −0.18, −0.02 fC | 0.69 % | about 200 fF estimated |
| first layout, every spine right of the rows | 3,516 ps | −24.5, −20.5, −24.2 fC | 1.01 % | 2,860 fF |
| spines at the median of their pins | 849 ps | −12.0, −10.1, −9.5 fC | 0.86 % | 1,739 fF |
| switch drivers and cascodes under the pump's switches | 759 ps | −1.58, −0.18, −0.26 fC | 0.85 % | 1,662 fF |
| attempt 1, latch output stages beside the drivers | 808 ps | 0.07, 1.44, 1.30 fC | 0.84 % | 1,668 fF |
| attempt 2, reset chain lined up across the rows | 784 ps | −0.09, 1.32, 1.34 fC | 0.84 % | 1,673 fF |
| attempt 3, short logic nets on the nearest tracks | 757 ps | −1.26, 0.27, 0.31 fC | 0.84 % | 1,673 fF |

The targets are an overlap of 150 to 400 ps and at most 0.5 fC a cycle.

## Cause
The layout script wires every net that spans rows through a channel track and a metal3 spine.
The detector's latch, reset and switch-drive nets therefore carry 20 to 32 fF each in the
extracted netlist (`rst` 32 fF, `qup` 25 fF, `up`, `upb`, `dn` and `dnb` 26 to 29 fF, `nup` 28 fF,
`ndn` 32 fF), where the schematic estimates 1 to 4 fF. The reset path and the UP and DOWN
drivers were sized for the estimates, so the reset pulse widens and the UP and DOWN edges part.
In the first layout every spine stood right of the rows, and each such net ran the width of
the block twice.

## Fix
Spines now stand at the median of their net's pins, which cut the wiring from 2,860 fF to
1,739 fF and the overlap from 3.5 ns to 849 ps. The UP and DOWN drivers then moved to the start
of the detector's rows, right under the pump's switches and the output cascodes, which brought
`up`, `upb`, `dn` and `dnb` to 12 to 18 fF, `nup` and `ndn` to 18 fF, and the net charge to
within 0.5 fC at 0.9 and 1.2 V. The net charge at 0.6 V (−1.58 fC) and the overlap (759 ps)
still miss their targets. `rst` still carries 30 fF and `qup` and `qdn` 21 and 24 fF.

## Reset chain beside the latches
Three placements of the detector's rows followed, without any change of size or schematic. The
figures come from `signoff sim signoff/pfd_cp.toml pump --corner CORNER` on the layout of each
attempt (extracted `pfd_cp`, schematic `bias`), and the wiring from `signoff run
signoff/pfd_cp.toml --only drc,lvs,pex`. "Before" is the layout with the drivers under the pump's
switches.

1. The output stages of both latches (MRN/MRP6, 7, 11 and 12) follow the switch drivers, then
   come the reset chain (the `both` gate, the four delay inverters, MRN/MRP18 and MIN/MIP19) and
   last the arm and set stages of both latches, interleaved so that `uset` and `dset` are wired
   alike.
2. As attempt 1, with MRN3a and MRN8a, the NMOS reset devices of the arm stages, moved ahead of
   the reset chain. Each chain stage then has its NMOS right under its PMOS.
3. As attempt 2, with the tracks of the two logic channels given out shortest span first, so that
   the chain's nets take the tracks nearest their rows. The pump and mirror channels keep left
   edge first.

| Layout | Corner | Overlap | Net charge at 0.6, 0.9, 1.2 V | Mismatch, nominal |
|---|---|---|---|---|
| before | tt_27C_1v80 | 759 ps | −1.58, −0.18, −0.26 fC | 0.85 % |
| before | ss_125C_1v71 | 1,038 ps | −1.15, 0.81, −3.49 fC | 1.42 % |
| before | ff_m40C_1v89 | 588 ps | −2.17, −0.70, 0.90 fC | 0.66 % |
| attempt 1 | tt_27C_1v80 | 808 ps | 0.07, 1.44, 1.30 fC | 0.84 % |
| attempt 1 | ss_125C_1v71 | 1,101 ps | 1.39, 3.25, −1.04 fC | 1.40 % |
| attempt 1 | ff_m40C_1v89 | 632 ps | −0.95, 0.32, 2.19 fC | 0.65 % |
| attempt 2 | tt_27C_1v80 | 784 ps | −0.09, 1.32, 1.34 fC | 0.84 % |
| attempt 2 | ss_125C_1v71 | 1,070 ps | 1.02, 2.95, −1.29 fC | 1.40 % |
| attempt 2 | ff_m40C_1v89 | 618 ps | −1.12, 0.35, 2.06 fC | 0.65 % |
| attempt 3 | tt_27C_1v80 | 757 ps | −1.26, 0.27, 0.31 fC | 0.84 % |
| attempt 3 | ss_125C_1v71 | 1,011 ps | −0.19, 1.73, −2.34 fC | 1.40 % |
| attempt 3 | ff_m40C_1v89 | 591 ps | −1.71, −0.54, 1.21 fC | 0.65 % |

The extracted capacitance of the detector's main nets, in fF, summed over every capacitor that
touches the net in the pex netlist:

| Net | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| `rst` | 29.6 | 22.8 | 23.8 | 23.9 |
| `qup`, `qdn` | 20.8, 24.1 | 13.8, 14.3 | 13.9, 14.3 | 14.5, 12.4 |
| `qupb`, `qdnb` | 20.6, 12.6 | 17.5, 15.7 | 18.2, 16.4 | 17.7, 14.6 |
| `both` | 8.7 | 10.4 | 9.8 | 8.6 |
| `delay1` to `delay4` | 6.5 to 6.9 | 7.0 to 7.9 | 6.5 to 7.9 | 5.5 to 6.9 |
| `rstb` | 8.3 | 8.8 | 7.7 | 6.5 |
| `uset`, `dset` | 10.5, 8.5 | 21.7, 23.1 | 21.7, 23.0 | 25.5, 24.0 |
| whole block | 1,662 | 1,668 | 1,673 | 1,673 |

Every attempt is clean in Magic's full rules and the kit's KLayout deck, and matches the
schematic netlist without its `cw_*` capacitors (212 devices, 14 ports). Attempt 3 is the one
drawn now. It cuts `rst` by a fifth and `qup` and `qdn` by a third to a half, yet the overlap
moves by less than 30 ps at any corner.

The reason showed in a copy of the bench's 0.9 V lock run at tt that prints the crossing times
of the detector's internal nodes (a diagnostic run, not kept in the project). The overlap is
the reset path less the set path of the later output, and both begin when `qupb` or `qdnb`
falls. A lighter `qup` or `qdn` speeds the set path's rising edge as much as the reset path's
falling edge, so the gain cancels. From `both` rising to `rst` rising the reset delay itself
takes 656 ps before and 659 ps after attempt 2, and that is where the overlap sits. Each chain
net also couples about 1 to 2 fF to the next stage's output, which moves the other way. Placement
can't remove the rest, since a logic net carries 5.5 to 7 fF even when its pins lie one above
the other.

## Resized pump with the reset chain sized on the extracted wiring

This section and its subsections describe the branch `pfd-drawn` (commit 94d8e35), which is not in the
cell yet (see the note on the extracted pump in the loop). The cell and `layout/pfd_cp.tcl` on
`main` are still those of attempt 3 above.


The pump's mirror stacks were then resized for matching (W 48 µm PMOS units, W 12 µm by L 0.6 µm
NMOS units) and the reset delay was cut to two inverters in the schematic. The layout script now
takes one table entry for each mirror stack and expands it into the chain of units. Each W 48 µm
PMOS unit is drawn as two gates of 24 µm, which keeps the PMOS mirror row 24 µm high but makes it
156 µm long, so the block grew from 115 × 106 µm to 184.2 × 118.5 µm (21,841 µm²) and its
wiring from 1,673 fF to 2,974 fF. `signoff run signoff/pfd_cp.toml --only drc,lvs,pex` finds it
clean in Magic's full rules and the kit's KLayout deck, and matching its schematic (208 devices,
14 ports).

The figures below come from `signoff sim signoff/pfd_cp.toml pump --corner CORNER` on the
extracted `pfd_cp` of each attempt, with the schematic `bias`. The overlap is read in the 0.9 V
lock run.

| Attempt | Corner | Overlap | Net charge at 0.6, 0.9, 1.2 V | Mismatch, nominal |
|---|---|---|---|---|
| 0 | tt_27C_1v80 | 484 ps | −2.89, −1.68, −0.26 fC | 4.26 % |
| 0 | ss_125C_1v71 | 686 ps | −2.41, 0.53, −3.02 fC | 3.11 % |
| 0 | ff_m40C_1v89 | 368 ps | −3.37, −2.88, 0.65 fC | 5.54 % |
| 1 | tt_27C_1v80 | 286 ps | −1.24, −0.18, 1.07 fC | 4.26 % |
| 1 | ss_125C_1v71 | 413 ps | −0.94, 1.94, −0.53 fC | 3.11 % |
| 1 | ff_m40C_1v89 | 208 ps | −1.03, −0.78, 1.74 fC | 5.54 % |
| 2 | tt_27C_1v80 | 263 ps | −1.73, −0.24, 0.80 fC | 4.26 % |
| 2 | ss_125C_1v71 | 373 ps | −1.25, 1.91, −0.56 fC | 3.11 % |
| 2 | ff_m40C_1v89 | 181 ps | −1.43, −1.25, 1.59 fC | 5.53 % |
| 3 | tt_27C_1v80 | 228 ps | −1.90, 0.65, 0.52 fC | 4.33 % |
| 3 | ss_125C_1v71 | 348 ps | −1.54, 2.67, −1.20 fC | 3.16 % |
| 3 | ff_m40C_1v89 | 142 ps | −2.00, −0.21, 0.71 fC | 5.60 % |

Attempts 0 to 2 differ only in the sizes of the reset chain and the drivers (W in µm, L 0.15 µm):

| Devices | Attempt 0 | Attempt 1 | Attempt 2 |
|---|---|---|---|
| `both` gate PMOS (MRP13a to d) | 1 | 2.5 | 2.75 |
| NOR input MRN18a | 0.5 | 1 | 1 |
| `rst` driver MIP19, MIN19 | 2, 1 | 5, 3 | 6, 3 |
| UP first stage MIP20, MIN20 | 2, 1 | 3, 3 | 3, 3 |
| UP second stage MIP21, MIN21 | 3, 1.5 | 8, 2 | 8, 2 |
| DOWN first stage MIP23, MIN23 | 2, 1 | 4, 2 | 4, 2 |
| DOWN second stage MIP24, MIN24 | 3, 1.5 | 6, 3 | 6, 3 |
| switch inverters MIP22, MIN22, MIP25, MIN25 | 3, 1.5 | 6, 3 | 6, 3 |
| pass gates MTUPn, MTUPp, MTDNn, MTDNp | 1, 2 | 2, 4 | 2, 4 |

Attempt 2 is the one drawn now, and attempt 3 is described under Net charge. Three earlier tries
gave no UP pulse at all in the 0.9 V lock run at tt (the bench's `tupr` measure found no edge).
One removed both delay inverters and fed `both` straight to the NOR, and two kept them with a
faster chain but the old drivers. The latch's output pulse shrank to 90 and 180 ps in the two that
were traced, shorter than the old drivers' 250 to 285 ps delay.

### Overlap

The overlap is the reset loop (from `qupb` falling through `both`, the delay, the NOR and `rst`
back to `qup` falling) less the set path (from `qupb` falling to `qup` rising), plus the
difference of the drivers' fall and rise delays. The set path runs through the latch's W 0.5 µm
NMOS and series PMOS and stretches less from ff to ss than the reset loop, so the overlap spreads
by about 2:1 between ff and ss (181 and 373 ps in attempt 2). Within 150 to 400 ps that leaves
about 30 ps of margin at each end. A faster chain that brought ss to 355 ps took ff to 171 ps.

The bench samples its 0.9 V lock run at a 0.05 ns step. A copy of the same deck at 0.02 ns read
the overlap 3 to 30 ps lower, so you should allow for that much when comparing figures from other
decks.

### Net charge

The UP latch sets 40 to 80 ps after the DOWN latch, although `uset` and `dset` rise together,
because `qupb` and `uset` carry 4 to 5 fF and 1.6 fF more than `qdnb` and `dset`. The UP driver
now rises quickly and falls slowly to offset this, which brings the UP and DOWN edges within 20 ps
of each other at every corner. The net charge still misses 0.5 fC at most points, and it changes
sign with both the corner and the control voltage. A copy of the 0.9 V lock run at ss that printed
`nup`, `ndn` and the charge meter (a diagnostic run, not kept) showed that the charge settles
within 0.3 ns of the pulses' end and is set during the switch edges. At every edge both the main
and the dummy switch of a side are partly off, because the same gate signal turns the dummy switch
off early in its swing and the main switch on late in it, so `nup` and `ndn` move by 50 to 200 mV.
The idle drop across the dummy switches (`nup` 246 mV above `vctrl` at ss, `ndn` 203 mV below)
adds to it. Make-before-break drivers need separate gate signals for the dummy switches, that is new devices
and nets. A copy of the extracted netlist with two skewed inverters on each side for the dummy
gates (not kept) cut the ss net charge at 0.9 V from 1.91 to 1.45 fC. Attempt 3 drew the same
change on top of attempt 2: `upd` (MIP32 W 1, MIN32 W 2, from `upbuf_b`) and `updb` (MIP33 W 4,
MIN33 W 0.5, from `upbuf`) drive the gates of MTSUPDp and MTSUPDn, and `dnd` and `dndb` (MIP34,
MIN34, MIP35 and MIN35, the same sizes, from `dnbuf_b` and `dnbuf`) those of MTSDNDp and MTSDNDn.
It was clean and matched (216 devices), but the net charge got worse at ss and the overlap fell
below 150 ps at ff, as `up` and `dn` no longer drive the dummy switches' gates. It is not kept,
and the skews of the dummy drivers still have to be sized against those of the main ones.

### Mismatch

The nominal mismatch of attempts 0 to 3 missed 4 % at tt and ff. The DOWN current dipped by up to
5 % between 0.8 and 1.1 V and recovered at 1.2 V (at ff: 19.38, 19.36, 19.03, 18.46, 18.54, 18.91
and 19.21 µA from 0.6 to 1.2 V, while UP stayed at 19.47 to 19.55 µA). The schematic alone showed
the same dip (`signoff sim signoff/pfd_cp.toml pump --corner tt_27C_1v80 --schematic` gave
4.11 %), so it came from the resized schematic, not from the layout. The worst of 20 mismatch
samples, from `signoff sim signoff/pfd_cp.toml pump --corner CORNER --samples 20` on attempt 2,
was:

| Corner | Nominal | Best of 20 | Worst of 20 | σ of 20 |
|---|---|---|---|---|
| tt_27C_1v80 | 4.26 % | 1.74 % | 5.28 % | 0.92 % |
| ss_125C_1v71 | 3.11 % | 1.09 % | 3.99 % | 0.75 % |
| ff_m40C_1v89 | 5.53 % | 2.78 % | 6.94 % | 1.11 % |

The dip came from the follower's tail stacks, which still had the old NMOS unit while the
reference took the new one (the note on the pump's mismatch over 20 samples gives the trace).
With the tail stacks on the same unit as the reference, the drawn block is attempt 2 with that
one change (area 21,749 µm²). `signoff run signoff/pfd_cp.toml -j 6` (commit 55e2227) and
`signoff sim signoff/mastip.toml pump --corner CORNER` on that commit give, on the extracted
`pfd_cp` with the schematic `bias`:

| Corner | Overlap | Net charge at 0.6, 0.9, 1.2 V | Mismatch, nominal | Worst of 20 samples |
|---|---|---|---|---|
| tt_27C_1v80 | 259 ps | −1.64, 0.00, 0.94 fC | 0.56 % | 1.60 % |
| ss_125C_1v71 | 371 ps | −1.04, 2.17, −0.36 fC | 0.98 % | 1.86 % |
| ff_m40C_1v89 | 185 ps | −1.24, −0.94, 1.70 fC | 0.60 % | 1.86 % |

## Still to do

- make the steering switches make before they break, with their own drivers for the dummy
  switches, and then trim the net charge at 0.6, 0.9 and 1.2 V
- draw the PMOS mirror in two rows, or its units as single W 48 µm gates, to bring the block back
  towards a square
- raise the wire-load estimates of the cells still drawn only as schematics, since the extracted
  nets here carry five to ten times the estimate
