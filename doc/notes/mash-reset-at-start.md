# Modulator ignored a reset held from the start

## Failure
In d_cosim the modulator's ratio outputs read 0000 until the first div_out edge, although its
reset input was low from time zero, so the divider's first cycles used a ratio outside 4 to 15.

## Cause
d_cosim passes only input events to the Verilated model. A level that never changes produces no
event, so the asynchronous reset never fires.

## Fix
The benches drive the reset as a pulse that falls 10 ps into the run and rises at 1 ns. The
falling edge fires the reset. At first the ratio register then held its reset value until the
first div_out edge. The modulator's interface has since been mended so that the pins present
N_INT until the first word is loaded (see the note on the modulator's reset ratio).
