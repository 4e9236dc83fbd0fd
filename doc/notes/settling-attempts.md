# Settling after the 480 to 504 MHz hop, three attempts

## Failure
The settling row asks for the eight-cycle average frequency to stay within 0.1 % from 3 µs after
a hop from 480 to 504 MHz in one band, with the MASH running. No sizing tried so far meets it at
every corner in the phase-domain model.

## Attempts
All come from `mastip/model.py`, settling over 100 accumulator states and dither seeds
unless said otherwise.

| Attempt | Loop | settle_us | Ripple peak, 3 to 6 µs | Transient alone | Other rows |
|---|---|---|---|---|---|
| 1 | the plan's typical point, f_c 1.05 MHz, f_z = f_c/5, f_p 2.5 to 3 MHz (parameters, not measured blocks) | 2.79 to 3.22 µs | 0.098 to 0.105 % | 1.8 µs | peaking 1.55 to 1.73 dB |
| 2 | first-cut cells, C1 59.9 pF, pole MIM 16.4 pF, band 7 parameters from tuning runs, 10 seeds | 1.2 to 2.3 µs | 0.08 to 0.09 % | | peaking up to 3.4 dB at ff, over 2.5 dB |
| 3 | present cells, C1 106 pF, pole MIM 10.3 pF, model bench with measured blocks | 5.87 µs (tt), not within 6 µs (ss, ff) | 0.158 %, 0.175 %, 0.144 % | 2.34, 2.42, 1.95 µs | peaking 0.63 to 1.43 dB |
| 4 | C1 106 pF, pole MIM 12.3 pF, damping DAC with make-before-break drivers (pulsed current within 2.4 % of the steady one), model bench with measured blocks | 5.08 µs (tt), 5.36 µs (ss), 5.97 µs (ff) | 0.135 %, 0.153 %, 0.131 % | 2.34, 2.53, 1.93 µs | peaking 0.82 to 1.56 dB, bandwidth 1.59 to 1.78 MHz |

Attempt 3 comes from `signoff sim signoff/mastip.toml model --corner NAME` on the schematic, before
the vco's bias filter was added, which leaves the loop's parameters unchanged.
Attempt 4 comes from the same command on the cells of this revision, one run a corner.

## Cause
The settling figure is set by the stationary MASH ripple of the eight-cycle average, not by the
loop's transient, which settles in about 2 µs. The ripple grows with the crossover and with the
pole, and falls as the zero rises towards f_c/4 (model sweep at f_c 0.9 to 1.05 MHz, f_z from
f_c/4 to f_c/7, f_p 2.2 to 3 MHz: peak 0.08 to 0.135 %). Up to attempt 3 the damping DAC's
pulsed current per code was 4 to 18 % above the steady current that the calibration counts, so
the crossover landed at 1.12 to 1.30 MHz against a 1.05 MHz target. The oscillator's relative tuning slope varies about twofold over the corners, so a C1
that keeps f_z ≤ f_c/5 at ff puts it near f_c/9 at ss, where the ripple is largest.

## Fix
None within the present loop. Attempt 4 brings the crossover to the calibration's target (the
DAC's pulsed current now matches the steady current that the count reads) and the pole down to
2.6 to 4.8 MHz, which lowers the ripple peak by about 0.02 % at each corner. Within the bandwidth
and peaking rows the model points further to a zero near f_c/4 to f_c/5 at every corner (for
example a pump current trimmed with the band's measured slope) and f_p near 2.5 MHz, where its
ripple peak is still about 0.09 to 0.1 % (see the note on fractional lock and the ripple). The
row stays in `signoff/pending` with its figures.
