# Integral path judged from phase errors taken from zero

## Failure
The whole typical integer run (`python3 bench/loop.py integer --out build/loop_tt`, schematic with
the extracted pfd_cp, tt, commit 4d01881) put 115.2 fC into C1 through its probe over the run,
while the pump currents measured at tt (UP 19.865 µA, DN 19.782 µA) predicted 50.2 fC from the
run's phase errors. The check of ±20 % plus 5 fC would have failed a working loop.

## Cause
A settled loop still holds its static phase error at the detector, where the pump's net charge
per cycle is zero, and the run's last 20 cycles were about −243 ps off and still moving by about
4 ps a cycle, so the loop had not settled. An ideal pump driven by the raw phase errors adds
I_cp · e_s to every one of the run's 60 cycles, about −51 fC for the −43 ps that the charge
balance measured. The run's net charge is the small difference of about 316 fC taken in during
the step's pull-in and what flowed out after it. A few percent of error in either part is
therefore a large share of the net.

## Fix
The bench takes the phase errors from the static phase error of the charge balance before it
predicts the pump's charge: 101.3 fC predicted against 115.2 fC measured, inside the band. It
prints the prediction from zero beside it, and the charge up to the end of the step's pull-in
(315.9 fC measured against 294.8 fC predicted). The margin is small: an offset 8 ps nearer zero
would put the net check outside its band. A check over the pull-in alone would be better
conditioned, and it is not in use yet.
