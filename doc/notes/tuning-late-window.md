# Tuning frequencies read while the pole node was still moving

## Failure
The tuning deck timed the oscillator over cycles 4 to 20 of a 60 ns run while it averaged the
pole node over the last 30 ns. The frequency came out 0.16 to 0.21 % fast, and the loop's preset
and the fitted models inherited that error. With the frequency taken over 100 to 200 ns instead,
band 3 at 0.9 V (tt) still moved by −0.017 % between the two halves of that window.

## Cause
Each run starts from the DC operating point, where the pole node sits about 0.2 mV away from its
level in oscillation. The node settles through the pole capacitance and conductance with a time
constant near 60 ns, and the header's gain turns that 0.2 mV into about 0.1 % of frequency.
Measured 25 ns at a time, band 3 ran at 733.98, 733.86, 733.65, 733.50, 733.40, 733.34 and
733.30 MHz.

## Fix
Frequency, pole voltage and replica current are now all taken over the same window from 130 to
180 ns, and a run whose frequency differs by more than 0.01 % between the two halves of that
window fails. Each point costs about three times the old run time.

With the vco's bias filter in place the ring's start also kicks the filtered bias gate, and at ss
a preset read from 130 to 180 ns moved by 0.0104 % between the halves of its window
(`signoff sim signoff/mastip.toml loop --corner ss_125C_1v71`, schematic). The window now runs
from 250 to 300 ns.
