# Fractional step error timed from the modulator's sequence

## Failure
The fractional run's `step_error_pct` compared the model's response to the 2 ns step with the
run from about eight cycles after the step.

## Cause
The bench compared the phase error less the modulator's own phase, which is defined only from
the edge where the presented ratios start to follow the modulator's sequence from reset. The
logic shows N_INT until it has taken its first word, so that edge comes some cycles into the
run. The agreement dropped the cycles before it and counted time from the first cycle left, so
the model started its 2 ns step at that later cycle, while the run had taken the step and the
N_INT cycles before it.

## Fix
The agreement now takes every paired edge from the step's own cycle. In the fractional setting
the model divides by the ratios that the run presented from the step's div_out edge, with its
oscillator locked at N · f_ref, and the raw phase errors are compared, the modulator's included.
A unit test takes the model itself as the run, with N_INT for eight cycles before the sequence,
and reads 0 %; the same run read from eight cycles late reads over 20 %.
