# Short transistor runs drift off together at ss

## Failure
In the two-run form at ss, both ten-cycle transistor runs started from the settling run's end
state counted right and corrected in the right direction, but both drifted the same way. After
the third cycle the divider edge moved about 400 ps earlier each cycle, to −2.34 ns (reference
ahead) and −2.53 ns (reference behind) by the tenth, well outside the lock window. The same deck
with the reference copying div_out ran only 0.026 % fast over 80 ns.

## Cause
Not found. The drift is common to both runs, so the charge check, which takes their difference,
does not see it. The netlists were those from before the loop was resized.

## Fix
None yet. The next run to look at is the same short run on the resized netlists, with the pole
node and the damping DAC's output recorded, to see whether the transistor core's pole node
leaves the level that the fitted oscillator held it at.
