# Extracted pump in the loop

## Failure
On the branch `pfd-drawn` (commit 55e2227), `signoff/mastip.toml` gave pfd_cp its layout key, so
that the loop benches simulate the extracted detector and pump. That block has the resized mirror
stacks and the reset chain and drivers sized on its wiring (the notes on the pump's mismatch and
on the extracted detector's timing). Its pump rows are met at every corner, but the integer loop
failed the two-run form at ss:

| Run (`signoff sim signoff/mastip.toml loop --corner CORNER`) | Result |
|---|---|
| tt, whole transistor loop | locked at 0.424 µs (0.504 µs on the schematic), model agreement 17.3 % (6.1 % on the schematic), 3.71 mW, 1,598 CPU s per simulated µs with up to 14 simulations on eight cores |
| ss, two-run form | settling run locked at 0.479 µs, short runs count right, but their charge is 139.6 fC against 74.2 fC predicted (±20 % plus 5 fC allowed), so not locked |
| ff, two-run form | short runs count right, but their charge is 81.4 fC against 50.8 fC predicted, so not locked |
| tt, whole transistor fractional loop (`loop_frac`) | not locked, as on the schematic, with a model agreement of 97.6 % after the step |

The schematic figures come from the same bench on commit d0be77d, the same resized cell before
the drivers were sized, without wiring.

## What the runs show
At ss the run with the reference 0.3 ns ahead moved vctrl by +0.915 mV (108 fC on 118.4 pF),
while its phase errors (301 ps falling to −56 ps over ten cycles) and the pump's 21.5 µA predict
33 fC. The run 0.3 ns behind moved vctrl by −0.264 mV (−31 fC) against −41 fC predicted. So the
widened UP pulses deliver about two and a half times the pump current, and the widened DOWN
pulses about the right amount. At tt the extracted loop also corrects the 2 ns step faster than
the model built from the measured pump current, which is where the agreement of 17.3 % comes
from.

At ff both runs move vctrl further than predicted: +0.258 mV (24 fC) against about 15 fC ahead,
and −0.615 mV (−57 fC) against about −36 fC behind, so the charge per unit of phase error is about
1.6 times the pump current on both sides.

The pump bench can't see this, because it measures the current with one switch held on and the
net charge with both pulses at the overlap width. The likely cause is the pulse that stays at the
overlap width, which at ss is 371 ps at the detector and is narrowed further by the switch
drivers, whose UP side was skewed (fast rise, slow fall) to balance the net charge at zero phase
error. If that pulse is partly lost at the steering switch, the other side's charge is no longer
cancelled. The excess on both sides at ff also points at charge that the switch and cascode
nodes, with four times the mirror area and the extracted wiring, hand to vctrl in proportion to
the pulse width. The trace below and the note on the detector's gain follow both up.

## Fix
The note on the detector's gain gives the cause and the nine attempts (A to F and H to J). The
detector's gates were too small for their wiring, and the short pulses delivered less than their
share of charge until the switch drivers were made faster. The drawn block (attempt J of that note) gives:

| Run (`signoff sim signoff/mastip.toml loop -j 3`, commit a4ce9f1) | Result |
|---|---|
| tt, whole transistor loop | locked at 0.524 µs, model agreement 7.54 %, 3.77 mW, 669 CPU s per simulated µs |
| ss, two-run form | locked, short runs count right, 102.6 fC against 94.4 fC predicted |
| ff, two-run form | locked, short runs count right, 84.9 fC against 73.1 fC predicted |

## Trace of the ss short runs
Both ss short runs were rerun by hand from their bench folders, with the latch outputs and the
switch gates saved and the kit's spinit as `.spiceinit`. Without it the same deck gives a
different loop. The charge per cycle follows the pulse widths at the switch gates (21.5 µA times
the UP width less the DOWN width, plus 2 to 4 fC). But those widths do not follow the phase error
at the detector inputs. Widths in ps over cycles 0 to 9:

| Run | Phase error | `qup` | `up` | `qdn` | `dn` |
|---|---|---|---|---|---|
| lead | 301 to −56 | 626 to 267 | 776 to 385 | 266 to 395 | 229 to 382 |
| lag | −299 to −116 | 224 to 238 | 326 to 349 | 662 to 451 | 660 to 438 |

The latches stretch the leading side's pulse beyond the overlap plus the phase error, by about
60 ps (UP) and 140 ps (DOWN) at 300 ps. The UP driver, skewed to rise fast and fall slowly, adds
another 100 to 150 ps to every UP pulse, and more to wide ones. The drivers were then made alike
again, the latches' pulse-width error was found, and the pump bench was given a case at ±0.3 ns
phase offset (the note on the detector's gain).
