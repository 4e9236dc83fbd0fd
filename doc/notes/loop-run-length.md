# Whole transistor loop run too long for its time limit

## Failure
The integer loop bench at tt, with its run lengthened to 4 µs so that the static phase error
could settle by the 5 ps criterion, was stopped by sign-off's 100-minute limit
(`signoff sim signoff/mastip.toml loop --corner tt_27C_1v80`, schematic, with eight other
simulations sharing the machine's eight cores). It printed no figure.

## Cause
The transistor loop ran at about 1,100 to 1,400 CPU seconds per simulated microsecond on the
loaded machine, against 693 in the first CI run. The resized loop (f_z near f_c/8 at tt) leaves a
slow tail after the 2 ns step: the phase-domain model with the bench's measured parameters puts
the drift between 20-cycle means under 5 ps only at 3.8 to 4.2 µs.

## Fix
The integer and fractional runs stop at 1.6 µs, about 1 µs after lock, which keeps a whole CI
run within its two hours at about 2,000 CPU seconds per simulated microsecond. The static
phase error is printed only where the run has settled, so its row stands in `signoff/pending`
until the run can last about 4 µs or the loop's zero moves up towards f_c/5.
