# The in-loop cancel bench costs far more than the plan's five minutes

## Failure
The plan gives `loop_cancel` 5 minutes a corner. Its first run at tt cost 2,290 CPU s in its
ngspice runs: 309 s for the tuning point, 1,280 s for the behavioural settling run of 1.2 µs with
its 80 ns quiet run, 21 s for the damping DAC and 680 s for the ten transistor cycles with their
40 ns first-edge run, on a machine that other benches shared.

## Cause
The behavioural settling run keeps bias, detector, pump, damping DAC, cancel cell and C1 on
transistors and the modulator in d_cosim, and cost 1,113 CPU s for 1.2 µs; its quiet run cost 90 s
for 80 ns. The transistor runs cost about 2,700 CPU s per simulated µs at reltol 1e-4 with the
machine loaded.

## Fix
The settling run stops at 0.7 µs instead of 1.2 µs: at tt the 1.2 µs run entered the lock window
at 0.54 µs, and after that its slow tail moved vctrl by about 0.5 mV every 0.1 µs, which the cancel
charge does not depend on. Both first-edge runs stop at 20 ns, since the first div_out edge comes
at 3 ns (behavioural) and 7 ns (transistors, tt). With that, ss cost 232 + 775 + 22 + 614 s and ff
269 + 790 + 27 + 928 s (tuning point, settling, damping DAC, transistor cycles), about 27 and
34 CPU minutes, with other benches on the machine. The tuning point and the settling run are still two thirds of
the bench; sharing the tuning point with `loop_frac`, which finds the same one, is not done.

## Second fix
With the behavioural divider taking its first ratio from its pins, its first div_out edge comes
one whole count after it arms at 2.2 ns, about 24 ns at N = 10, so the 20 ns first-edge run found
no edge and the bench stopped. Both first-edge runs now stop at 40 ns. The settling run stops at
0.5 µs, since with that start it enters the lock window at 0.32 to 0.36 µs at ss and ff, and the
ten transistor cycles run at the usual reltol, since the cancel charge is read through its own
probe and not from vctrl. At commit a469de2 the bench cost 248 + 365 + 18 + 405 s at tt and
235 + 377 + 17 + 350 s at ss (tuning point, settling, damping DAC, transistor cycles), 17 and 16
CPU minutes, with its figures within 0.002 of the first runs' (gain 1.031 at tt against 1.033,
1.073 at ss against 1.073).
