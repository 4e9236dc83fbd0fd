# Bias cell stays off at low temperature and low supply

## Failure
At ss, −40 °C and 1.71 V the bias cell has a second stable state in which it carries almost no
current. In the tuning bench at that corner, every point at vctrl 1.2 V started from an operating
point in that state: the VCO's bias diode carried 0.19 µA instead of 7.15 µA, the fixed pole
current fell from 27.9 to 0.8 µA and the bleed from 176 to 5.6 µA, and the replica current
(5.8 µA at 1.2 V against 7.6 µA at 0.6 V) confirms that the transient ran in it. Started in
the working state by a `.nodeset`, band 7 at 1.2 V runs at 530.8 MHz instead of 342.1 MHz. The damping DAC
bench at the same corner read a replica current of 3.2 µA at vctrl 0.9 V, where the live bias
gives about 10 µA, so its pulse charges (0.42 fC) come from the same state.

## Cause
In the stuck state the start-up device `MSTI` is fully on (its gate `start` at 1.63 V) and ties
`pbias` to `nbias`, both at 0.57 V. The core then reduces to the PMOS diode `MPDIODE` over the
NMOS diodes, whose thresholds add up to the supply: `MPDIODE` shows |Vt| of 1.145 V at a Vsg of
1.138 V. The loop carries about 0.2 µA, and `MSTN` (gate at `nbias`) just balances the L = 16 µm
pull-up `MSTP` on `start`, so nothing moves. The start-up injects current only while `pbias`
stands above `nbias`, and here it has pulled them together.

A supply ramp from 0 V with every node at zero (the bias cell with a diode load on each output,
`tran ... uic`, 60 µs) ends in the stuck state at ss −40 °C for ramps of 10 ns, 1 µs and 20 µs.
With a 1 µs ramp it also sticks at ss −40 °C 1.80 V, at tt −40 °C 1.71 V and at ss −40 °C 1.71 V
with typical resistors, and it starts at ss −40 °C 1.89 V, ss 27 °C 1.71 V, ss 125 °C 1.71 V and
ff −40 °C 1.89 V. The three sign-off corners therefore never show it.

## Fix
None made. The start-up must leave the core a working path while it injects, for example by
pulling `nbias` up through a device from `vdd` instead of tying it to `pbias`, and it needs a
supply-ramp bench at the cold, low-supply corners. The crossing results at ss −40 °C (tuning and
damping DAC) should be read again once the bias starts there.
