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
the pulse width. Neither has been traced at the switch gates yet.

## Fix
Not done. The resized cell, its layout and the wired schematic stay on the branch `pfd-drawn`
(commit 94d8e35), and the cell in the project keeps its earlier sizes, with which the two-run form
passes at ss and ff. Next:
- trace `up`, `upb`, `dn`, `dnb`, `nup` and `ndn` in the ss short runs, and compare the charge per
  cycle against the pulse widths at the switch gates
- size the drivers symmetrically again and set the overlap by the reset delay alone, then
  balance the net charge at the switches (make-before-break) rather than in the drivers
- add a pump bench run with a fixed phase offset (±0.3 ns), which measures the charge per phase
  error directly, so that this shows up before the loop benches
