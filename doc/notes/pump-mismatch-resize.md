# Pump mismatch over 20 samples

## Failure
The worst of 20 mismatch samples of the schematic pump was 4.20 % (tt), 4.11 % (ss) and 4.57 %
(ff) against the 4 % row, although the nominal pump stays within 1.4 %. The UP/DOWN overlap was
510 ps at ss, over the 150 to 400 ps that the plan allows.

## Cause
A sensitivity run at tt, which shifts each device of the pump in turn, puts most of the spread in
the mirror stacks: the ten-unit NMOS stacks of W 6 µm (reference and both DOWN halves) and the
PMOS stacks of W 24 µm, whose gate area is too small for the kit's threshold matching at their
overdrive. The cascodes add little. The overlap is set by the four-inverter reset delay.

## Fix, first trial
The trial schematic doubles the NMOS stacks to twenty units of W 12 µm, doubles the PMOS units to
W 48 µm, halves the cascode bias resistor to L 12 µm and drops two inverters of the reset delay.
`signoff sim signoff/mastip.toml pump` on that trial schematic gave:

| Corner | Mismatch, nominal | Worst of 20 samples | Overlap | Net charge at 0.6 / 0.9 / 1.2 V |
|---|---|---|---|---|
| tt | 0.53 % | 2.45 % | 259 ps | −0.11 / −0.29 / 0.39 fC |
| ss | 1.21 % | not finished | 372 ps | 0.00 / 1.61 / −0.81 fC |
| ff | 0.54 % | not run | 186 ps | −0.02 / −1.42 / 0.91 fC |

The trial is not in the cell yet. It quadruples the NMOS mirror area, so it goes in together with
the redrawn layout and a new run of the loop benches. The net charge at 0.9 V (ss and ff) is
still over the plan's 0.5 fC.
