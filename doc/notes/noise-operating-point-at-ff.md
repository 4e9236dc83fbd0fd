# Pole-node noise deck without an operating point at ff

## Failure
In a whole `.ci/run` the model bench at ff_m40C_1v89 stopped on `pole_noise`: its transient
operating point ended in NaN on every bias node under the kit's compatibility mode, so ngspice
exited 1 and the bandwidth, peaking and jitter rows at ff had no figure.

## Cause
At −40 °C with the ring's nodes held mid-swing, gmin and source stepping fail and the deck relies
on the transient operating point (`optran`). With the vco's new bias filter and start-up bypass,
that 10 µs pseudo-transient from a step supply ended in NaN at band 5 and 0.903 V. Standalone
runs of the failed deck showed that it converges without the kit's compatibility mode. In that
mode, 10 and 20 ns steps and a 20 µs pseudo-transient also ended in NaN, and a 1 µs supply ramp
converged.

## Fix
`mastip/noise.py` runs the pole and ring noise decks again from the ramped operating point when
the first run fails, and says so in its output. The ramped point gives 3.5e-12 A/√Hz at 1 MHz
on that deck, next to 3.8e-12 from the unfiltered-mode run with the same ramp.

The ramped point is not above doubt. In the model bench at ff (`signoff sim signoff/mastip.toml
model --corner ff_m40C_1v89`, band 5 at 0.903 V) it gave 8.6e-24 A²/Hz white and 4.0e-18 A²
flicker into the pole node, about half of what the unramped point gave at band 7 and 0.912 V,
and almost no noise of the pole node on its own (2.8e-29 A²/Hz), which the unramped point puts
near 1.5e-23. The ff jitter figure may therefore read low until the operating point of that deck
is found without the ramp.
