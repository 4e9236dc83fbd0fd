# Neighbouring edges of the MASH correlate at about +0.7

## Failure
The plan expects the correlation of each cycle's correction (−c) with the measured div_out edge
error to be near −1 at lag 0 and near 0 at lags ±1. The tuning bench's MASH run at N = 6.1 (tt,
schematic dividers, modulator in d_cosim) reads −0.999 at lag 0 but +0.702 and +0.715 at −1 and +1.
At N = 7.2 the same run reads −1.000, 0.00 and +0.03.

## Cause
The edge error of MASH 1-1 is the first difference of e2, so neighbouring edges are not
independent. The same correlations computed from the ratio pins alone, with no transistor timing
in them, read +0.703 and +0.715. The model gives about +0.5 at N = 9.6 and 10.08 over 5000
edges, and about 0 at N = 7.2. So the lags ±1 measure the modulator's own sequence, and a code one
edge off would show as about −1 at lag −1 or +1 with lag 0 near the neighbour value.

## Fix
No design change. The tuning bench prints the correlations from the run and from the ratio pins
side by side (`cancel_corr_*` and `cancel_corr_*_ratios`). Alignment is shown by lag 0 near −1
and by the run's lags ±1 matching the ratio pins' own.

## Since
A correlation at one lag can't show alignment at all: neighbouring MASH 1-1 codes correlate
about −0.5 with each other, so a code one edge off reads about −0.5 at lag 0, like a reversed
sign, and the code's correlation with the raw edge error reads near −1 whatever the cancel cell
does (design review, H7). The tuning bench now fits each edge's measured error jointly on the
codes at lags −1, 0 and +1 against c/16 output periods, with an offset for each MASH case, and
prints the three weights (`cancel_weight_*`, and `cancel_weight_*_ratios` from the ratio pins).
Alignment is full weight at lag 0 within 10 % and under a tenth of it at lags ±1. The modulator
model itself reads 0.976, 1.067 and 0.987 at lag 0 for N = 6.1, 7.2 and 10.08 over 40 edges: at
7.2 every edge error is a multiple of 0.2 periods, which the code rounds to 3/16.
