# PMOS too weak at twice minimum length

## Failure
Diode-connected `pfet_01v8` devices at L = 0.3 µm and longer sat far from their expected bias
points. A 4/1 µm diode carrying 60 µA settled at 0.14 V on its gate, and the V-I mirror and ring
heads could not carry their currents within the headroom.

## Cause
In this kit `pfet_01v8` has |Vt| of about 0.9 to 1.0 V at L of 0.3 µm and above (about 0.54 V at
0.15 µm).

## Fix
The pole diode, the ring head and the bias diodes use `pfet_01v8_lvt` at L = 1 to 2 µm. The ring
inverters use `pfet_01v8` at L = 0.15 µm with NMOS at 0.3 µm. The damping DAC's mirror uses
`pfet_01v8_lvt` units.
