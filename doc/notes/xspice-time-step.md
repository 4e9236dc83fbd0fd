# XSPICE decks stepped at a fifth of the oscillator's step

## Failure
The CI runs of commits a9f37a9 and 3deae9f overran their two hours. In the local run of
3deae9f (clean clone, empty HOME) the spec phase of `signoff/mastip.toml` took 7,418 s, and the
fractional loop bench at ff reached its 100-minute time-out in its short transistor runs. Every
deck with the modulator or the behavioural oscillator in it ran two to three times slower per
simulated nanosecond than the integer transistor deck at the same corner: the 80 ns quiet run
took 875 s at ff in the fractional bench against 459 s in the integer bench, and the
behavioural settling runs took 1,740 to 1,850 s for 1.2 µs, with 92,010 time points where the
whole transistor run at tt took 72,949.

## Cause
ngspice lowers trtol, the factor on its local truncation error estimate, from 7 to 1 for the
whole circuit as soon as a deck holds any XSPICE 'A' device, and prints "Reducing trtol to 1
for xspice 'A' devices"; an `.option trtol` does not undo it, only `set xtrtol` does. The
fractional decks hold the modulator's d_cosim and its bridges, and the behavioural oscillator
and dividers are d_osc, d_dff and bridge devices, so their analog parts (pump, loop filter,
damping DAC, V-I converter) were stepped at about 5 ps where the transistor decks take 12 to
17 ps. Runs on decks of the local CI run of 3deae9f, seven at once on the eight cores, first 20
or 80 ns:

| deck (ff_m40C_1v89) | time points | analysis time |
|---|---|---|
| fractional quiet run, reltol 1e-4, 20 ns, ratio pins on DC sources | 1,721 | 54 s |
| the same with one adc_bridge on a DC node | 3,561 | 98 s |
| fractional quiet run, reltol 1e-4, 80 ns | 14,762 | 396 s |
| the same with `set xtrtol=7` | 7,020 | 170 s |
| integer settling run (behavioural), 80 ns | 5,925 | 82 s |
| the same with `set xtrtol=7` | 3,443 | 36 s |

A single adc_bridge on a DC node doubles the steps, so the cause is the trtol rule and not the
modulator's activity. Raising the largest step from 16.7 to 33.3 ps changed either count by under 5 %, so the
largest step was not what set them.

## Fix
Every deck that the project writes sets `xtrtol=7` in its control block (`mastip/spice.py`,
`control`), so the decks with XSPICE devices keep ngspice's usual trtol of 7, the value under
which the integer transistor runs and the block benches have always run. The reltol of 1e-4 of
the two-run form's short runs and the 50 steps a cycle of the oscillator as the largest step
are unchanged.
