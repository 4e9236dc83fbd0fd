# Settling after the 480 to 504 MHz hop is held by the MASH ripple

## Failure
At the typical loop point (f_c 1.05 MHz, f_z = f_c / 5, f_p 2.5 to 3 MHz, 50 MHz reference), the
phase-domain model gives a settling figure of 2.8 to 3.2 µs over 100 accumulator states and dither
seeds, against the specification's 3 µs. With the mean ratio in place of the MASH the same hop
settles in 1.8 µs.

| f_p (MHz) | settle_us, 100 seeds | ripple peak, 3 to 6 µs (%) | ripple rms (%) | transient alone (µs) |
|---|---|---|---|---|
| 2.5 | 2.79 | 0.098 | 0.030 | 1.81 |
| 2.75 | 3.18 | 0.102 | 0.032 | 1.82 |
| 3.0 | 3.22 | 0.105 | 0.033 | 1.83 |

At f_c 1.2 MHz, the top of the crossover window, the figure reads about 6 µs.

## Cause
The eight-cycle average frequency carries 0.030 to 0.033 % rms of MASH ripple, so its peak over
the seeds and the window from 3 to 6 µs reaches the ±0.1 % band. The last exit is then set by the
rarest ripple peak, not by the loop's transient.

## Fix
None yet. The ripple peak must be held well under 0.1 % at every corner and crossover in the
window. The figures come from the model alone, from the plan's loop targets, not from measured
block parameters.
