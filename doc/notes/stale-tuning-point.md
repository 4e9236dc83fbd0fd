# First integer loop run started 4 % off frequency

## Failure
The first whole transistor run at N = 12 started about 4 % fast. The phase error swung to
−6.4 ns before the loop locked at 1.6 µs, and vctrl settled 66 mV below its preset.

## Cause
The cell netlists were rebuilt while that run measured its tuning point (the damping DAC's
parallel units were merged and the bias cell changed), so the preset came from other cells than
the loop. With the cells as they are, the tuning deck gives 1197.8 MHz at the vctrl where that
loop locked, within 0.2 % of its target.

## Fix
None in the circuit. Under sign-off each bench works from its own copy of the netlists, made when
the run starts. A local run includes `build/xschem` directly, so the netlists must not be rebuilt
while it runs.
