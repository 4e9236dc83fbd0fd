# Damping code rounded under the crossover window at ff

## Failure
The logic bench failed 6 of its 207 cases in the whole `.ci/run` of commit a971e09 and again when
run alone (`python bench/logic.py`, Icarus, ff band table of the tuning bench):

- `cold_start_ff_360`, `sweep_ff_330`, `sweep_ff_360`, `sweep_ff_380` and
  `margin_manual_band5_low_382.93`: crossover 0.936 to 0.949 MHz, under the plan's 0.95 MHz edge.
- `write_during_hop`: band 6 kept after the hop from 504 to 480 MHz, where the case expected
  band 5.

## Cause
Below 400 MHz in the fractional setting the calibration aims at 1.0 MHz (plan, Logic; review
item D3). A 4-bit code near 7 moves the crossover about 14 % a code, so rounding to the nearest
code lands anywhere from about 0.93 to 1.07 MHz: the lower target leaves no room for the
rounding under the window's 0.95 MHz edge. The ff table of this revision needs codes 7 to 8 at
those targets, which is where the rounding crossed the edge.

The sixth case was the bench's own error. At tt, band 6 (chosen at 504 MHz) holds 480 MHz with
its margin, so the plan's rule takes the hop in band; the case judged the result against a new
band choice instead of the kept band.

## Fix
The code is rounded to the nearest, and then raised by one where the rounded code sets a
crossover under 0.97 MHz (the 0.95 MHz edge with the counts' ±2 %). The logic
(`rtl/mastip_ctrl.sv`, one more step of the code search) and its Python reference
(`mastip/calibration.round_code`) do the same, with a unit test over code values from 1 to 15.
`write_during_hop` now keeps the band when it holds the new target, as the in-band hop cases do.
The logic bench then reports 0 failures of 207 cases (`python bench/logic.py`, run once after the fix).
