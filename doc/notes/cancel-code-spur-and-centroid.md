# Cancel code's spur and the centroid's weight in the model

## Failure
With the cancellation on at tt (gain 1 and centroid T_out/2 + 0.3 ns given by hand), the worst
fractional spur in the model is −45.6 dBc at 504 MHz (N = 10.08), where the loop without the
cancellation has −53.7 dBc. Every other setting improves, and the worst spur over all settings falls
from −22.9 to −45.6 dBc, so the row (−35 dBc) holds. Moving the centroid from 1.3 to 5 ns raises
the worst spur to −37.1 dBc at 325 MHz, which leaves 2 dB to the limit.

The ripple of the eight-cycle average, on the other hand, depends on the centroid less than the
plan states. The plan gives 0.07 to 0.10 % of ripple peak for a 5 ns centroid, with the hop's own
tail left in the window. This model gives 0.021 % at 5 ns against 0.013 % at 1.3 ns once each
seed's mean-ratio transient is subtracted, and 0.062 % against 0.052 % with the tail left in (the
tail alone is 0.046 % at 3 µs, since f_z sits near f_c/6.7 with the present 106 pF). A code moved
one edge early or late gives 0.064 to 0.072 % with the plan's typical loop, which agrees with the
design review's 0.083 % for that case.

All figures come from `python3 bench/model_cancel_sweep.py` on commits a355ffe and 1c1cf2d (model,
blocks measured at tt on the schematic cells with pfd_cp extracted, the same figures from both), from the same blocks run
through `mastip.model.hop` for the figures with the tail, and from the unit tests of the model.

## Cause
The code is c = round(16 φ), so the proportional path still sees the rounding residual φ − c/16.
Without dither that residual is periodic. With the code left unrounded the spur at 10.08 falls to
−68 dBc in the plan's typical loop (against −45.7 dBc rounded and −53.3 dBc without the
cancellation), so the rounding sets it.
A delayed centroid leaves a residual that grows with frequency, which lifts the spurs near the
loop's bandwidth first. In the ripple the delay acts against a pole time constant of about 40 ns,
so a few nanoseconds move the eight-cycle average little. The model places the cancel charge as
one impulse at its centroid, while the cell spreads it over M clk_fb periods.

## Fix
None needed for the rows at tt with the plan's figures. Keep the centroid within the plan's 3 ns
for the spur's sake, since the ripple leaves more room than the plan's figure suggests.
