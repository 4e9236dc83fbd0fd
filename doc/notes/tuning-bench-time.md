# Tuning bench stopped by sign-off's time limit

## Failure
The tuning bench at tt ran past sign-off's default 30 minutes and was stopped while it counted
the divider at ratio 15 in band 0 at 0.6 V, so it printed no figure.

## Cause
The band table's 16 runs now wait 130 ns for the pole node to settle and cost 1,341 CPU s
together, against about 3 minutes before. The new count at the slowest clk_fb (228 MHz) runs
about 1 µs of the oscillator and both dividers on transistors. Other benches shared the cores.

## Fix
The tuning bench needs `minutes = 60` in its sign-off entry. Not yet made, since that file
belongs to the project's sign-off configuration.
