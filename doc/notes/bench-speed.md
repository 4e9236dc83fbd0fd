# Benches far slower than planned

## Failure
The first tuning-point deck, with every cell of the loop in it, ran at about 1,070 CPU seconds per
simulated microsecond, so the band search alone took 11 minutes.

## Cause
Every kit transistor is evaluated at every time step, and the time step is set by the
oscillator (50 steps a cycle). The detector, pump and multi-modulus divider added about 400
transistors that do not load the oscillator, and repeated parallel unit devices in the damping
DAC and the bias cell added about 80 more.

## Fix
The tuning-point deck keeps only the oscillator's neighbours (bias, the idle damping DAC, the ÷2
and a capacitive stand-in for the divider's clock pin). The band is found by bisection at
0.9 V in place of a scan of all eight bands. Parallel unit devices of equal size and nets are
one kit instance with `mult`, which the kit's models scale, mismatch included.
