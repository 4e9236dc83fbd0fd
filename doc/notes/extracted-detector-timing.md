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
still miss their targets. `rst` still carries 30 fF and `qup` and `qdn` 21 and 24 fF. Still to do:

- place the reset chain beside the latches, so that `rst` and the latch nets stay within one
  channel
- size the reset delay and the drivers against the extracted loads, together with the stack
  and delay changes that are under way for the mismatch row
- raise the wire-load estimates of the cells still drawn only as schematics, since the
  extracted nets here carry five to ten times the estimate
