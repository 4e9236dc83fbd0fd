# No cycles to time the oscillator before the first divider edge

## Failure
A two-run check at ss stopped in its first transistor run: the loop bench found no clk_out edge
before the first div_out edge to time the oscillator's starting frequency. On clk_fb, which is
never gated, there were three edges, and the first of them was still part of the ring's start.

## Cause
The ring starts about 3 ns into the run, the divide-by-two holds clk_out low until clk_en has
passed its two-flop synchroniser, and the multi-modulus divider gives its first edge after about
two clk_fb cycles, 6.9 ns into the run. The reference then comes 2 ns earlier still, so the pump
acts before the oscillator has run a single steady cycle.

## Fix
The run that finds the first divider edge now drives the reference as a copy of div_out through
the same 50 Ω. The detector then sees no phase error, the pump's net charge stays near zero,
and the oscillator is timed on clk_fb from the first divider edge to the end of the 80 ns run.
The tuning deck's settled figure for the same preset is printed beside it as
`preset_freq_error_pct`.
