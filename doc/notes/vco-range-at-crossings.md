# Oscillator range shifts out of 300 to 600 MHz at the temperature crossings

## Failure
The tuning bench (schematic) covers 184.6 to 645.9 MHz with tt transistors and high resistors
and capacitors, and 288.5 to 808.4 MHz with low ones, inside the specification's 300 to 600 MHz.
At the crossings of temperature with process it does not:

| Corner | Band 0 at 0.6 V | Band 7 at 1.2 V | Worst overlap | Rows missed |
|---|---|---|---|---|
| ss, −40 °C, 1.71 V | 128.7 MHz | 342.1 MHz | −32.6 % | range_high, band_overlap |
| ff, 125 °C, 1.71 V | 359.5 MHz | 889.9 MHz | 63.2 % | range_low |

At tt_27C_1v80 the same bench gives 227.8 to 714.8 MHz. The divider counted right at both
corners.

## Cause
At ss, −40 °C every point at 1.2 V ran with the bias cell in its off state (see the note on the
bias cell at low temperature), which explains the negative overlap. The eight points at 1.2 V
were run again from the tuning deck with a `.nodeset` that puts the bias cell in its working
state (60 ns transient, frequency over ten cycles of `vco_out`). Band 7 at 0.6 V, run the same
way as a check, gives 300.9 MHz as in the bench.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| f_out at 0.6 V, bench (MHz) | 128.7 | 140.0 | 154.2 | 170.5 | 192.6 | 218.4 | 254.4 | 300.9 |
| f_out at 1.2 V, bias working (MHz) | 228.8 | 248.7 | 273.8 | 302.5 | 341.4 | 386.7 | 449.7 | 530.8 |

With the bias working the bands overlap widely, but the top reaches only 530.8 MHz, so
range_high still misses at this corner. Once the bias start-up was mended (see that note), the tuning bench itself
gave 128.7 to 530.9 MHz with 76.2 % overlap at this corner (`python3 bench/crossings.py --bench
tuning damp pump --corner ss_m40C_1v71`, commit 67bb948), so only range_high misses there.

The rest is the oscillator's steep rise of frequency with temperature, which the sign-off
corners (ss at 125 °C, ff at −40 °C) partly cancel and the crossings add up. Operating points of
the tuning deck (ring at its metastable point, so only the bias and pole branches are
representative) give:

| Corner | VCO bias | Fixed pole current | V-I current at 0.6 / 1.2 V | V-I device Vt at 0.6 V |
|---|---|---|---|---|
| tt, 27 °C, 1.80 V | 10.15 µA | 40.1 µA | 4.95 / 26.0 µA | 0.505 V |
| ss, −40 °C, 1.71 V | 7.15 µA | 27.9 µA | 2.80 / 22.4 µA | 0.576 V |
| ff, 125 °C, 1.71 V | 14.50 µA | 54.8 µA | 7.76 / 30.1 µA | 0.409 V |

The bias cell's current doubles from ss cold to ff hot, and the fixed pole current and the bleed
follow it, so the bottom of every band moves with it. At ff hot band 0 starts at 359.5 MHz at
1.71 V, and above 300 MHz at 1.89 V as well (resistors and capacitors low; a crossing that the
crossing benches don't run, seen on the oscillator with div2 driving 200 fF and the mmd as its
load, vctrl held at 0.6 V), so the bottom of the range is not covered fast and hot at either
supply. At ss cold the ring's regular-Vt inverters are slow as well, and band 7 spans 300.9 to
530.8 MHz.

## Fix
None made. The band plan needs a VCO bias that is flatter over temperature (or a ring current set
from a temperature-compensated reference), or more bands, before these rows can hold at the
crossings.
