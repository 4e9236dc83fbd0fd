# Crossover above the calibration's target, and settling held by the ripple

## Failure
With the cells as landed, the model bench gives a crossover above the one that the calibration
aims at, and the 480 to 504 MHz hop does not settle within 3 µs over 100 accumulator states and
dither seeds at any corner.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| crossover at the scaling points (MHz) | 1.12 to 1.17 | 1.18 to 1.30 | 0.97 to 1.14 |
| crossover the calibration aims at (MHz) | 1.00 to 1.05 | 1.00 to 1.10 | 0.94 to 1.10 |
| DAC per code, pulse against steady | 0.0684 against 0.0613 | 0.0714 against 0.0604 | 0.0649 against 0.0624 |
| settle_us | 5.87 | beyond 6 | beyond 6 |
| ripple peak, 3 to 6 µs (%) | 0.158 | 0.175 | 0.144 |
| transient alone (µs) | 2.34 | 2.42 | 1.95 |

Figures from `signoff sim signoff/mastip.toml model --corner NAME`, schematic.

## Cause
The calibration counts the DAC's steady cal current, while the loop sees its current during a
pulse. `measure_damp` at code 8 gives the steady current per code and the slope of pulse charge
against pulse width, and the second is 4 to 18 % larger, so the loop's K_cco · I_d is above what
the count reads. Rounding the code adds up to half a code. The ripple's peak grows with the crossover, and at the
plan's 1.05 MHz it already reaches about 0.1 % (see the note on settling at the typical point).

## Fix
None yet. The calibration could aim at the target divided by the DAC's measured pulse-to-steady
ratio, or the DAC's pulse current could be brought to its steady current. Either way the ripple
peak stays near 0.1 % at 1.05 MHz, so the settling row also needs a lower crossover or less
MASH ripple in the eight-cycle average.
