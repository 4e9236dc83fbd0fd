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

Still to do:

- shorten the reset delay from `both` to `rst` and size the drivers against the extracted loads
  of attempt 3, together with the stack and delay changes that are under way for the mismatch row
- match the set paths of UP and DOWN on the extracted block, since the net charge at 0.9 and
  1.2 V swings by more than 1 fC between placements whose reset timing barely differs
- raise the wire-load estimates of the cells still drawn only as schematics, since the
  extracted nets here carry five to ten times the estimate
