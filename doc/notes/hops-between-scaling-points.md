# Hops between the scaling points

## Failure
`make hops` on commit bdf7707 ran every ordered hop between the eight scaling points at tt, ss
and ff (doc/hops.md). The logic takes 17 (tt), 12 (ss) and 21 (ff) of the 56 hops in band, with
clk_en high. Of those, 3, 1 and 6 settle within 3 µs in the model. The others exceed 3 µs, stay
outside 0.1 % at 6 µs, or stop the pulse model because the phase error at the detector reaches
half a reference period. On ten in-band hops the linear loop's phase error passes a whole
reference period (22 to 34 ns), so the detector is expected to slip cycles while the tile's clock
runs. Examples are 480 to 400 MHz at tt, 540 to 450 MHz at tt and ss, and 600 to 480 MHz at ff.

An in-band hop also waits 151 to 427 reference cycles (3.0 to 8.5 µs) from the CTRL write to the
first cycle at the new ratio, before any settling starts.

## Cause
The in-band rule accepts any target inside the usable range of the band in use, and a band spans
up to about 30 % of its centre. The linear loop's peak phase error is 1.3 to 1.5 ns per percent of
step (relative to the new target) at every corner, so it passes half a reference period near a
7 % step and a whole period near 14 %. The settling of the small fractional hops is set by the
MASH ripple of the eight-cycle average (peaks of up to 0.24 %), as in the note on the settling
attempts. The logic recomputes the damping code for the new target. At tt that gives code 9 for 504 MHz where the model bench
keeps the code 8 chosen at 480 MHz, and the hop settles in 5.86 µs against the bench's 5.08 µs.

The latency comes from two parts of the sequencer. A hop is taken only when a lock window has
ended, which costs up to one window period (279 cycles with the reset LOCKCFG). The damping
code's three serial divisions and trial loop then take 144 cycles before the word is sent.

## Attempts
None. The hops were characterised on the present design, which was not changed.

## Fix
Not made. The figures point to three changes for a later revision: send a large step through
GATE_OFF and a search (or split it into steps under about 5 %) so that the detector stays in
range with clk_en high, end the current lock window at a hop request instead of waiting for it,
and send the new ratio before the code is recomputed or compute the code without the serial
divider.
