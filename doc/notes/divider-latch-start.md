# Divide-by-two latch stuck mid-rail at the operating point

## Failure
With vco_out high at the DC operating point, the ÷2 master latch settled with both nodes near
0.88 V, so the first output edges of a transient depended on numerical noise.

## Cause
A static latch has a metastable balance point, which the operating-point solver can find.

## Fix
Benches set the latch nodes (`m`, `mb`, `s`, `sb`) with `.ic`, without `uic`.
