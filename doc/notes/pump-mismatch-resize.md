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

## First trial
The first trial schematic doubled the NMOS stacks to twenty units of W 12 µm, doubled the PMOS
units to W 48 µm, halved the cascode bias resistor to L 12 µm and dropped two inverters of the
reset delay. `signoff sim signoff/mastip.toml pump` on that schematic, which still held its
`cw_*` wire loads, gave:

| Corner | Mismatch, nominal | Worst of 20 samples | Overlap | Net charge at 0.6 / 0.9 / 1.2 V |
|---|---|---|---|---|
| tt | 0.53 % | 2.45 % | 259 ps | −0.11 / −0.29 / 0.39 fC |
| ss | 1.21 % | 2.84 % | 372 ps | 0.00 / 1.61 / −0.81 fC |
| ff | 0.54 % | 2.86 % | 186 ps | −0.02 / −1.42 / 0.91 fC |

## Second trial, ten longer units
To keep the layout's arrays at ten units a stack, the cell took the same gate area as ten units
of W 12 µm and L 0.6 µm for the reference and both DOWN stacks, with the copy and the NMOS
reference at twice the current and area. `signoff sim signoff/mastip.toml pump --corner
tt_27C_1v80` then gave 4.11 % nominal and a worst sample of 6.31 %.

The DOWN current sagged by 4 % in the middle of the 0.6 to 1.2 V staircase. A copy of the bench
that prints the pump's internal nodes showed why. The follower that holds the dummy node at
vctrl draws its tail current from two more stacks on `ngate`, which kept units of L 0.3 µm. The
longer reference units set `ngate` about 40 mV lower, so those tails carried less than the UP
current that the follower must sink while DOWN is forced on. The dummy node then ran up to
1.66 V, and `ngate` moved with it by 5 mV.

## Fix
The tail stacks take the same unit as the reference (ten units of W 12 µm and L 0.6 µm), so that
their current tracks it. The dummy node then follows vctrl within 0.2 V over the whole staircase,
as before the resize. The schematic without wire loads gives, from `signoff sim
signoff/mastip.toml pump` at each corner (commit d0be77d):

| Corner | Mismatch, nominal | Worst of 20 samples | Overlap | Net charge at 0.6 / 0.9 / 1.2 V |
|---|---|---|---|---|
| tt | 0.41 % | 2.23 % | 211 ps | −0.23 / −0.45 / 0.33 fC |
| ss | 1.05 % | 2.58 % | 306 ps | 0.06 / 1.17 / −0.58 fC |
| ff | 0.43 % | 2.63 % | 139 ps | −0.21 / −1.10 / 0.57 fC |

These schematic figures carry no wiring. The extracted block's figures are in the note on the
extracted detector's timing.

## Not in the cell yet
The resize met the 20-sample row on the extracted block as well (worst 1.60, 1.86 and 1.86 % at
tt, ss and ff). But with the drawn block in the loop, the two-run form at ss failed its charge
check, which the old cell meets (see the note on the extracted pump in the loop). The resize, the
redrawn layout and the wired schematic are kept on the branch `pfd-drawn` (commit 94d8e35) and are
not in the cell that sign-off runs. The cell keeps W 24 µm PMOS units, ten-unit NMOS stacks of
W 6 µm and L 0.3 µm and the four-inverter reset delay, so the row stays unmet.
