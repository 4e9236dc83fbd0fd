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
| 5 | attempt 4's cells with the cancellation in the model, gain 1 and centroid T_out/2 + 0.3 ns given by hand (the plan's values, since the cancel cell is not measured yet), tt only | 2.38 µs; without the cancellation not settled (36 of 100 seeds last leave 0.1 % after 3 µs) | 0.013 % (0.0035 % rms); 0.097 % (0.033 % rms) without | 2.33 µs | jitter 26.2 ps at 504 MHz (43.8 ps without), worst 27.9 ps (64.1 ps), worst spur −45.6 dBc (−22.9 dBc) |

Attempt 3 comes from `signoff sim signoff/mastip.toml model --corner NAME` on the schematic, before
the vco's bias filter was added, which leaves the loop's parameters unchanged.
Attempt 4 comes from the same command on the cells of this revision, one run a corner.
Up to attempt 4 the ripple column includes the tail of the hop's own transient, and a last exit
after 3 µs still printed as a settling time. Attempt 5 comes from `python3 bench/model_cancel_sweep.py`
on commits a355ffe and 1c1cf2d (the same figures), with the blocks measured at tt on the schematic cells and the extracted pfd_cp. From that commit on, the ripple
is taken after each seed's mean-ratio transient is subtracted, and a last exit in the second half
of the run prints as not settled with the number of seeds that exit there.

The same run moved the cancel charge's centroid with the gain held at 1:

| Centroid | settle_us | Ripple peak | Ripple rms | jitter_ps | jitter_worst_ps | spur_dbc |
|---|---|---|---|---|---|---|
| 1.3 ns | 2.38 µs | 0.013 % | 0.0035 % | 26.15 | 27.82 | −45.6 |
| 2.2 ns | 2.42 µs | 0.014 % | 0.0038 % | 26.21 | 27.97 | −44.5 |
| 3 ns | 2.42 µs | 0.015 % | 0.0042 % | 26.32 | 28.21 | −41.7 |
| 5 ns | 2.48 µs | 0.021 % | 0.0059 % | 26.76 | 29.19 | −37.1 |

## Cause
The settling figure is set by the stationary MASH ripple of the eight-cycle average, not by the
loop's transient, which settles in about 2 µs. The ripple grows with the crossover and with the
pole, and falls as the zero rises towards f_c/4 (model sweep at f_c 0.9 to 1.05 MHz, f_z from
f_c/4 to f_c/7, f_p 2.2 to 3 MHz: peak 0.08 to 0.135 %). Up to attempt 3 the damping DAC's
pulsed current per code was 4 to 18 % above the steady current that the calibration counts, so
the crossover landed at 1.12 to 1.30 MHz against a 1.05 MHz target. The oscillator's relative tuning slope varies about twofold over the corners, so a C1
that keeps f_z ≤ f_c/5 at ff puts it near f_c/9 at ss, where the ripple is largest.

## Fix
The cancellation of the modulator's phase error (attempt 5) takes the ripple peak from 0.097 % to
0.013 % at tt in the model, so the figure is the transient's own settling again, 2.38 µs against
the 3 µs limit. The row needs the cancel cell's measured gain and centroid at every corner before
it can pass.

Before the cancellation there was no fix within the loop. Attempt 4 brings the crossover to the calibration's target (the
DAC's pulsed current now matches the steady current that the count reads) and the pole down to
2.6 to 4.8 MHz, which lowers the ripple peak by about 0.02 % at each corner. Within the bandwidth
and peaking rows the model points further to a zero near f_c/4 to f_c/5 at every corner (for
example a pump current trimmed with the band's measured slope) and f_p near 2.5 MHz, where its
ripple peak is still about 0.09 to 0.1 % (see the note on fractional lock and the ripple). The
row stays in `signoff/pending` with its figures.
