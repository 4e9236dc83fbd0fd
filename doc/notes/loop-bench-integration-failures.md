# Loop bench failures met while joining the charge balance, the count checks and loop_cancel

## Failures
- The fractional whole run at tt ran the charge balance and the integral-path check meant for
  the integer setting, and printed `locked = 0`: C1 took 50.6 fC against 1.4 fC predicted from
  phase errors that carry the modulator's own phase (`python3 bench/loop.py fractional`, tt,
  commit 3bbd627).
- `loop_cancel` stopped twice at tt: its first-edge run of 20 ns found no div_out edge once the
  behavioural divider took its first ratio from its pins, and its deck then recorded the cancel
  and damping probes twice, once from the loop deck and once from its own list, which the table
  reader refuses (commits 5b06fa4 and 3bbd627).
- The CPU table at the end of `.ci/run` listed every command bench as unread: it looked for
  run.log, while sign-off writes a command bench's output to command.log (read on the run folders
  of the clean-clone run of commit f4ca0a6).

## Causes
Each piece was written and tested on its own branch, and the pieces first met on main. The
charge-balance calls had no setting guard, the behavioural divider's later start moved the first
div_out edge from about 3 ns to about 24 ns, the loop deck gained the probe currents that
`loop_cancel` had added for itself, and the table's test cases named command benches' logs as
run.log.

## Fixes
The charge balance and the integral path run in the integer setting only (commit 15aeaa2). Both
first-edge runs of `loop_cancel` stop at 40 ns, and its deck records the loop deck's list once,
with a unit test that no vector is recorded twice (commit a469de2). The table reads command.log
where there is no run.log, and its test cases use command.log for command benches (commit
a5f6ede).
