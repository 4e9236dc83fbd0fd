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
1,739 fF and the overlap from 3.5 ns to 849 ps. That is not enough. Still to do:

- place each UP and DOWN driver beside the switches it drives, and the reset chain beside the
  latches, so that these nets stay within one channel
- size the reset delay and the drivers against the extracted loads, together with the stack
  and delay changes that are under way for the mismatch row
- raise the wire-load estimates of the cells still drawn only as schematics, since the
  extracted nets here carry five to ten times the estimate
