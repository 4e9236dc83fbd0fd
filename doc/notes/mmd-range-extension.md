# Multi-modulus divider miscounted when leaving the extended range

## Failure
In the cycle model of the divider chain, a switch from a ratio of 4 to 7 into one of 8 to 15
miscounted.

## Cause
For ratios 4 to 7 the extension bypasses the last 2/3 cell, which was left free to run. On the
switch back it started from an arbitrary state.

## Fix
While the extension is active, the bypassed cell is held at q = 0 and mod = 1. The transistor
cell then counted every static ratio from 4 to 15 and changing sequences between 5 and 14 at
700 MHz at tt.
