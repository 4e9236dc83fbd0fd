# Bias cell stays off at low temperature and low supply

## Failure
At ss, −40 °C and 1.71 V the bias cell had a second stable state in which it carried almost no
current. In the tuning bench at that corner, every point at vctrl 1.2 V started from an operating
point in that state: the VCO's bias diode carried 0.19 µA instead of 7.15 µA, the fixed pole
current fell from 27.9 to 0.8 µA and the bleed from 176 to 5.6 µA. Started in the working state
by a `.nodeset`, band 7 at 1.2 V ran at 530.8 MHz instead of 342.1 MHz. The damping DAC bench at
the same corner read a replica current of 3.2 µA at vctrl 0.9 V, where the live bias gives about
10 µA, so its pulse charges came from the same state.

## Cause
The start-up device `MSTI` had its drain on `pbias` and its source on `nbias`. In the stuck state
its gate `start` sat at 1.63 V, so it was fully on and tied `pbias` to `nbias`, both at 0.57 V.
The core then reduced to the PMOS diode `MPDIODE` over the NMOS diodes, whose thresholds add up
to the supply when cold (`MPDIODE` showed |Vt| of 1.145 V at a Vsg of 1.138 V). The loop carried
about 0.2 µA, and `MSTN` (gate on `nbias`) just balanced the L = 16 µm pull-up `MSTP` on `start`,
so nothing moved. The start-up injected current only while `pbias` stood above `nbias`, and in
this state it had pulled them together.

## Bench
`bench/decks/bias_startup.sp` ramps vdd and en together from 0 V with every node at zero
(`tran ... uic`, 60 µs) for ramps of 10 ns and 20 µs. The outputs drive copies of the next
stages' inputs: the pump's reference branch and mirror legs on `ibias_cp`, the oscillator's bias
diode and its copy on `ibias_vco`, and the open hold switches on `vhold_lo` and `vhold_hi`. The
working values come from an operating point at full supply steered by a `.nodeset`. The deck
prints `start_ok` as 1 when both output currents end within 10 % of those values for both ramps.
`bench/bias_corners.toml` holds the extra corners, and you run them with

    signoff sim bench/bias_corners.toml bias_startup -j 2

In the project's configuration, the row `bias_startup` runs the deck at −40 °C and 1.71 V at each
corner, and `bias_startup_corners` runs it at each corner's own supply and temperature.

## Fix
`MSTI` now takes its drain from vdd instead of `pbias`. While `start` is high it pulls `nbias` up
from the supply, which turns on `MNK0` and the PMOS mirror, so the core always has a working path
to regenerate from. Once the core runs, `MSTN` holds `start` at 4 to 7 mV at every corner below,
and `MSTI` stands at a Vgs of −0.67 to −0.73 V. No other device changed, and `MSTN` and `MSTP` needed
no resizing. This first attempt was enough.

End of the 10 ns ramp (schematic, `bias_startup` deck, commit ef98d9e before and 9557a18 after;
the 20 µs ramp ends at the same values):

| Corner | ibias_cp before (µA) | ibias_vco before (µA) | start before (V) | ibias_cp after (µA) | ibias_vco after (µA) | start after (V) |
|---|---|---|---|---|---|---|
| tt 27 °C 1.80 V | 9.952 | 10.15 | 0.005 | 9.952 | 10.15 | 0.005 |
| ss 125 °C 1.71 V, rc high | 10.79 | 10.92 | 0.004 | 10.79 | 10.92 | 0.004 |
| ff −40 °C 1.89 V, rc low | 9.772 | 10.06 | 0.007 | 9.772 | 10.06 | 0.007 |
| ss −40 °C 1.71 V, rc high | 0.177 | 0.189 | 1.633 | 6.943 | 7.149 | 0.005 |
| tt −40 °C 1.71 V | 0.254 | 0.273 | 1.603 | 7.887 | 8.143 | 0.005 |
| ss −40 °C 1.80 V, rc high | 0.586 | 0.618 | 1.548 | 7.120 | 7.316 | 0.006 |
| ff 125 °C 1.71 V, rc low | 14.29 | 14.50 | 0.004 | 14.29 | 14.50 | 0.004 |
| ff 125 °C 1.89 V, rc low | 14.77 | 14.94 | 0.006 | 14.77 | 14.94 | 0.006 |
| ss 125 °C 1.89 V, rc high | 11.14 | 11.25 | 0.005 | 11.14 | 11.25 | 0.005 |

A 1 µs ramp, which the crossing run also used, starts at the three cold corners as well.

The working state is unchanged, so no loop figure moves. Operating point at the sign-off corners
(schematic, `bias_startup` deck, same commits):

| Corner | Design | ibias_cp (µA) | ibias_vco (µA) | vhold_lo (V) | vhold_hi (V) |
|---|---|---|---|---|---|
| tt 27 °C 1.80 V | before | 9.95174 | 10.1513 | 0.708906 | 1.09691 |
| tt 27 °C 1.80 V | after | 9.95174 | 10.1513 | 0.708906 | 1.09691 |
| ss 125 °C 1.71 V | before | 10.7906 | 10.9166 | 0.678546 | 1.04076 |
| ss 125 °C 1.71 V | after | 10.7905 | 10.9166 | 0.678546 | 1.04076 |
| ff −40 °C 1.89 V | before | 9.7715 | 10.0638 | 0.741024 | 1.15295 |
| ff −40 °C 1.89 V | after | 9.7715 | 10.0638 | 0.741024 | 1.15295 |

The crossing results at ss −40 °C (tuning and damping DAC) were taken in the stuck state and
must be read again with this bias.
