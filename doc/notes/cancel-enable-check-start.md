# Logic bench judged the cancel_en writes from the middle of a run

## Failure
The first version of the logic bench case that clears and sets cancel_en while locked reported
995 wrong codes before the clearing write, although the same codes passed the edge-by-edge case
a moment earlier.

## Cause
The case started a fresh record of div_out cycles after lock. The expected codes are a running
sum from the first fractional cycle, where the accumulators are clear, so a record that begins
later carries an unknown offset.

## Fix
The case takes over the record that began at reset, so every code is judged from the start of
the fractional run.
