# Fractional ripple read the transient's tail

## Failure
At ss and ff the two-run form printed a ripple of 0.054 and 0.081 % peak over the settling run's
second half. With the first cycle miscounted, the loop was still taking up a 6 ns step there,
and the figure held that tail as well as the modulator's ripple.

## Cause
The bench took the peak and rms of the eight-cycle average frequency error itself, with no
transient subtracted. The model takes its ripple after each seed's mean-ratio transient.

## Fix
The bench fits the mean path over the run's second half as the least-squares quadratic in time
and takes the ripple from what is left. The loop's tail decays with a time constant near
1/(2π f_z), about a microsecond, so it is smooth over that half, while the modulator's pattern
repeats every 12 or 13 reference cycles and stays in the ripple. A unit test with a ripple of
0.01 % on a decaying tail, which together read over 0.02 % peak, returns the ripple within
20 %, since the quadratic takes a little of the ripple's slowest part. The frequency window and the lock criterion are unchanged.
