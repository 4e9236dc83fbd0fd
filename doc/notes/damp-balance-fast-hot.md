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
