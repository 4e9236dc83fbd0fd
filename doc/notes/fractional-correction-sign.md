# Fractional short run showed the wrong correction sign

## Failure
In the two-run form at ss, ten reference cycles of the fractional loop on transistors, started
with the reference 1 ns ahead, moved vctrl down by 7.7 mV, so the bench reported no lock
although the divider counted every cycle right and the settling run locked.

## Cause
The modulator's own phase swing (−1 to +2 output periods a cycle), and the first cycle that the
divider counts at the register's reset ratio of 8, put far more charge on C1 than the 1 ns offset.

## Fix
The bench runs the ten cycles twice, with the reference 1 ns ahead and 1 ns behind, and judges
the difference in vctrl, which holds only the loop's response to the offset. At ss the two runs
moved vctrl by −10.3 and −15.0 mV, a correction of +4.8 mV in the right direction.
