# Ten transistor cycles from reset carry almost no cancel code

## Failure
The first `loop_cancel` run at tt (ten reference cycles on transistors from the end of the
settling run, modulator in d_cosim) saw the codes 0, 0, 0, 0, 0, 0, 0, 0, −1, −3, −4 at its eleven
div_out edges. Only two cycles carried a charge, and the joint fit on lags −1, 0 and +1 was solved
exactly by those two, with a condition index of 22.6 that the collinearity guard let through.

## Cause
Every transistor run starts the modulator from reset. Its reset, its word load and cancel_en each
pass a two-flop synchronizer on div_out, so it presents code 0 for its first eight div_out edges,
the start that the tuning bench leaves out of its own fit (its eight skipped edges).

## Fix
The bench clocks the modulator with a burst of twelve pulses, 150 ps apart, from 1.1 ns, after its
reset and before the first div_out edge (7.3 ns at tt), and with div_out after that, so every
cycle of the run carries a live code. The fit also refuses a run in which fewer than six of the
cycles fitted have a code other than zero at lag 0.
