# Edge error of the modulator read a constant offset

## Failure
The first version of `edge_error_units` in `mastip/mash.py` gave edge errors from −1.52 to
+0.40 output periods at N = 9.6, outside the ±1 that e2[k−1] − e2[k] allows, and none of its
rounded codes matched the codes formed from the second accumulator.

## Cause
The running sum subtracted frac + dither for the first fractional ratio as well. The registered
carries reach the ratio one edge late, so the first ratio after the accumulators clear is N_INT
and pairs with no input, and every later ratio pairs with the input of the cycle before it.
Subtracting frac on the first one shifts every error by frac / 65536.

## Fix
The sum starts with no input on the first ratio and takes the frac and dither bit of the
previous cycle for each later one. The unit test compares the sum with e2 before less e2 after
from a separate run of the cascade, at six settings with and without dither.
