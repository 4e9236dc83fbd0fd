# Block benches ran without the kit's ngspice settings

## Failure
The oscillator's band table from sign-off came out 4 to 7 % slower than the same deck run by
hand (band 0 at 0.6 V: 455.8 against 488.7 MHz at tt), with the same header and netlists.

## Cause
Sign-off starts ngspice with the kit's settings (`set ngbehavior=hsa`, `set ng_nomodcheck`, from
the kit's `spinit`). The hand runs, and the cells' own block benches during design, had no
`.spiceinit` and parsed the kit's models in ngspice's default mode.

## Fix
Bench runs outside sign-off write the kit's `spinit` into their run folder as `.spiceinit`. Every
figure in the README comes from sign-off runs. The block-bench figures in the cells' design (for
example the oscillator's band table while it was sized) are from the default mode and are not
quoted as results.
