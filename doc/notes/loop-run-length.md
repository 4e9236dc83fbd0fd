# Whole transistor loop run too long for its time limit

## Failure
The integer loop bench at tt, with its run lengthened to 4 µs so that the static phase error
could settle by the 5 ps criterion, was stopped by sign-off's 100-minute limit
(`signoff sim signoff/mastip.toml loop --corner tt_27C_1v80`, schematic, with eight other
simulations sharing the machine's eight cores). It printed no figure.

Later, with the runs at 1.6 µs, the fractional loop bench at tt was stopped by the same limit in
the project's CI run of commit 25a98f7, and that CI run passed its two hours.

## Cause
The transistor loop ran at about 1,100 to 1,400 CPU seconds per simulated microsecond on the
loaded machine, against 693 in the first CI run. The resized loop (f_z near f_c/8 at tt) leaves a
slow tail after the 2 ns step: the phase-domain model with the bench's measured parameters puts
the drift between 20-cycle means under 5 ps only at 3.8 to 4.2 µs.

In commit 25a98f7 the loop, model and tuning benches each ran a second ngspice beside their
main one. Up to 11 simulations then shared the eight cores, and the fractional run at tt got
about 2,340 CPU seconds per simulated microsecond.

## Fix
The integer and fractional runs stop at 1.2 µs. The integer loop locked at 0.50 to 0.54 µs at
every corner, and the lock criterion's 20 held cycles end by about 0.95 µs. Each bench runs one
ngspice at a time again. The static phase error is printed only where the run has settled, so
its row stands in `signoff/pending` until the run can last about 4 µs or the loop's zero moves
up towards f_c/5.
