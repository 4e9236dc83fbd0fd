# Pump net charge over its budget at ss and ff

## Failure
With equal UP and DN pulses, the pump deck gives a net charge per cycle of 1.07 fC at ss
(vctrl 0.9 V) and −1.26 fC at ss (1.2 V), and −0.62 and 0.60 fC at ff, against the plan's budget
of 0.5 fC. At tt it stays within 0.18 fC. The UP/DN overlap also reaches 510 ps at ss, over the
planned 150 to 400 ps.

## Cause
The residue is switch channel charge, whose balance was tuned by sweeps at tt only, and the
overlap comes from an inverter delay chain that slows at ss.

## Fix
None yet. The loop's static phase error stays at 27 ps (ss) and 25 ps (ff) in the two-run form,
against 150 ps, so the row holds. The pump is revisited with its layout, where the switch sizes
and the reset delay are set against all three corners.
