# Pump charge read wrongly by integrating a source current

## Failure
The pump deck's net charge per cycle, read with `meas integ` of the current in the ideal source
that holds vctrl, came out wrong by up to 1 fC against a 0.5 fC budget.

## Cause
The trapezoidal integration rings on an ideal voltage source's current at switching edges.

## Fix
The source current is fed into a 1 pF charge meter, and the charge is read as that capacitor's
voltage.
