# Damping DAC charge unequal at ff, 125 °C

## Failure
At ff, 125 °C and 1.71 V the damping DAC bench (schematic, code 8, vctrl 0.9 V) reads 2.644 fC for
UP and 3.068 fC for DN on a 300 ps pulse, a mismatch of −14.8 % against the plan's 2 % budget. At
tt with high and with low resistors and capacitors it stays within 1.8 %.

## Cause
The DN side (source into `idamp` through `MPSA`) carries the leakage of the switched-off units.
With the steering held static in an operating point of the tuning deck at vctrl 0.9 V, the sink
on UP carries 9.29 µA and the source on DN 10.11 µA (+8.8 %). The enabled unit `MP3_0` gives
9.20 µA, so about 0.91 µA reaches `psum` through the three switched-off steering devices
`MPE0` to `MPE2` (`pfet_01v8_lvt`, L = 0.35 µm, gate at vdd, about 0.67 V across each). The NMOS
side has no such path, and at tt the same operating point gives 6.88 against 6.91 µA. The rest of
the pulsed mismatch was not traced; switch charge at the fast edges is the likely share.

At ss, −40 °C the bench read −2.38 %, but with the bias cell in its off state (see the note on
the bias cell at low temperature), so that figure does not describe the DAC.

## Fix
None made. Longer or regular-Vt steering devices on the PMOS side, or steering the off units'
current into a dump node so that no switch stands off the full drop to `psum`, would cut the
leakage.

## At ss, −40 °C, 1.71 V with the bias running
With the bias start-up mended, the damping DAC bench at ss, −40 °C and 1.71 V gives UP 0.408 fC
and DN 1.428 fC per pulse (−111 %), with a steady current per code of 0.0153 of the replica
against about 0.063 at every other corner (`python3 bench/crossings.py --bench tuning damp pump
--corner ss_m40C_1v71`, commit 67bb948). The cause is not traced yet.
