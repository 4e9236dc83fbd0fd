# Fractional lock held by the modulator's ripple

## Failure
The whole transistor loop at tt in the fractional setting (N = 10.08) keeps its phase error less
the modulator's own phase within ±0.2 ns after lock, but its eight-cycle average output
frequency leaves the ±0.1 % window within the last 20 reference cycles, so `loop_frac.locked`
reads 0.

## Attempts
Each is a whole transistor run of `signoff sim signoff/mastip.toml loop_frac --corner
tt_27C_1v80`, schematic, 1.6 µs unless said otherwise, judged by the bench's own functions.
Attempt 4 is the cells of this revision.

| Attempt | Loop | Largest eight-cycle frequency error after 1.0 µs | rms after 1.0 µs | Phase less the modulator after 1.0 µs | Locked |
|---|---|---|---|---|---|
| 1 | first cut, C1 60 pF, pole MIM 16.4 pF | within 0.1 % (first CI run) | | | yes, at 1.09 µs; the cut broke the peaking row at ff (3.4 dB) |
| 2 | C1 106 pF, pole MIM 10.3 pF, before the vco's bias filter, 2.2 µs | −0.109 % | | within 0.2 ns | no |
| 3 | pole MIM 12.3 pF (six units), first damping DAC | −0.107 % | 0.044 % | within 0.18 ns | no |
| 4 | pole MIM 12.3 pF, damping DAC with make-before-break drivers (crossover 1.05 MHz at the tuning point) | −0.103 % | 0.042 % | within 0.18 ns | no |

## Cause
The eight-cycle average of the output frequency carries the MASH 1-1 ripple that the loop passes
to the oscillator. On transistors it is about 0.04 % rms, so its peaks reach the 0.1 % window
within a few hundred nanoseconds. The phase-domain model shows the same: over the sizes that the
peaking and zero rules allow, its ripple peak over 100 accumulator states and dither seeds stays
at or above about 0.09 % (a sweep of f_c from 0.95 to 1.15 MHz, f_z from f_c/8 to f_c/4 and f_p
from 2.5 to 4 MHz with the tt gains of band 6, `mastip.model.settling`), and only f_z near f_c/4
with f_p at 2.5 MHz gets there, which the zero rule (f_z ≤ f_c/5) and the peaking at ff exclude.
The present cells put f_z at f_c/6.6 to f_c/10 at tt and ss because the oscillator's relative
tuning slope changes about twofold over the corners, so a C1 that keeps f_z ≤ f_c/5 at ff leaves
the zero low elsewhere.

## Fix
The ripple is the modulator's edge error passed through the proportional path, and that error is
known to the logic. The cancel cell puts −I_d · φ · T_out into the pole node in the same reference
cycle, from the code c = round(16 · φ) that the modulator presents with each ratio (design notes
"Cancel cell charge per code" and "Settling after the 480 to 504 MHz hop, three attempts",
attempt 5). No change of the loop's shape was needed.

## Results
In the CI run of commit 869a721 the whole transistor run at tt (`loop_frac`, schematic with the
extracted pfd_cp, cancellation on) locked at 0.325 µs, with an eight-cycle ripple in the run's
second half of 0.0225 % peak and 0.0125 % rms. The two-run form at ss and ff locked as well. The
model puts the ripple peak after the 480 to 504 MHz hop at 0.014 % (tt) with the cancellation and
0.097 % without it.
