# Cancel bench time and its charge integral

## Failure
The cancel deck (`bench/decks/cancel.sp`) was the largest single item of CI. One run took about
6 CPU minutes at tt (366.6 s here, commit ca4d06c, beside other runs), and CI runs it about 72
times: at three corners, 20 mismatch samples at each, inside the model bench and its
pole_capacitor fault at each corner, and in the cancel_sign fault. A coarser step had moved code
1's charge, so the step had stayed at a 200th of a clk_fb period.

## Cause
The deck integrated the charge and its moment with `meas integ`, which weighs the saved points
as Simpson's rule does. On the trapezoidal solution's ringing this misreads the charge by up to
3 % (review of the cancellation, H11), and the misreading depends on where the points fall, so
every change of step moved the figures. Against a run at a fixed 2 ps step, the old deck read
the worst gain error 0.23 points high at tt and the centroid 0.14 ns late at tt and 0.03 ns late
at ss, where it gave 3.013 ns against 2.979 ns.

## Fix
The deck integrates in the circuit. A current-controlled source copies the cancel current into a
10 fF capacitor, and a B source of time · current (time in ns) feeds a 1 pF capacitor, so both
nodes hold the simulator's own trapezoidal sums, which are read with `find` at each cycle's
boundaries. The damping DAC's output, the idref copy and the cancel cell's supply current are
integrated the same way in place of `meas avg`. The step is at most a 100th of a period, with
the truncation error tolerance trtol at 1 in place of ngspice's 7, so the switch edges still get
fine steps. The option is set before each pass, because `reset` drops it.

A run is judged against a run of the same deck at a fixed 2 ps step at the same corner. Every
printed figure must stay within these bounds of it:

| Figure | Bound |
|---|---|
| gain_error_pct | 0.1 point |
| step_error_lsb | 0.02 LSB |
| centroid_ns, centroid_300_ns, centroid_600_ns | 0.015 ns |
| gain_300, gain_600 | 0.002 |
| zero_charge_pct | 0.002 point |
| idref_error_pct | 0.01 point |
| power_300_uw, power_600_uw | 0.5 % |
| id_300_ua, id_600_ua | 0.1 % |

Steps tried at tt (schematic, commit ca4d06c with the new deck, one run a setting, CPU times
with other runs on the machine):

| Largest step | trtol | CPU s | gain_error_pct | centroid_ns | gain_300 | Within the bounds |
|---|---|---|---|---|---|---|
| 2 ps (reference) | 7 | 1,465.5 | 7.996 | 2.740 | 1.0087 | |
| period/150 | 7 | 262.2 | 7.927 | 2.749 | 1.0091 | yes |
| period/100 | 7 | 153.4 | 8.000 | 2.761 | 1.0063 | no (centroid 0.021 ns, gain_300 0.0024 off) |
| period/100 | 1 | 188.6 | 7.908 | 2.750 | 1.0087 | yes |
| period/75 | 1 | 153.9 | 7.846 | 2.748 | 1.0087 | no (gain error 0.15 off; within at ss) |
| period/50 | 7 | 89.9 | 7.477 | 2.829 | 1.0077 | no |
| period/50 | 1 | 143.8 | 8.143 | 2.750 | 1.0073 | no (gain error 0.15 off) |
| period/25 | 7 | 85.2 | 6.232 | 2.886 | 1.0392 | no |

The small codes set the bounds: code 1 at 600 MHz carries about 1.1 fC, so a change of 0.001 LSB
in its charge moves gain_error_pct by 0.1 point.

## Figures before and after
Schematic, one run a corner of the deck as the model bench runs it (`bench/model.py` wraps the
deck in the local corner header of `mastip/spice.py`), with other simulations on the machine.
"Before" is the deck of commit ca4d06c, "2 ps" the new deck at a fixed 2 ps step, and "after" the
new deck as committed. At tt, `signoff sim signoff/mastip.toml cancel --corner tt_27C_1v80
--samples 0` gave the "after" figures to every printed digit.

| Corner | Deck | gain_error_pct | step_error_lsb | centroid_ns | zero_charge_pct | gain_300 | gain_600 | centroid_300_ns | centroid_600_ns |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | before | 8.224 | 0.3847 | 2.882 | 0.01353 | 0.9941 | 1.012 | 2.634 | 1.764 |
| tt_27C_1v80 | 2 ps | 7.996 | 0.3152 | 2.74 | 0.01355 | 1.009 | 1.01 | 2.597 | 1.767 |
| tt_27C_1v80 | after | 7.908 | 0.3211 | 2.75 | 0.01349 | 1.009 | 1.01 | 2.608 | 1.772 |
| ss_125C_1v71 | before | 9.63 | 0.6953 | 3.013 | 0.01128 | 1.016 | 1.026 | 2.9 | 2.061 |
| ss_125C_1v71 | 2 ps | 9.987 | 0.6968 | 2.979 | 0.01128 | 1.017 | 1.025 | 2.89 | 2.061 |
| ss_125C_1v71 | after | 9.905 | 0.6804 | 2.986 | 0.01122 | 1.017 | 1.025 | 2.899 | 2.063 |
| ff_m40C_1v89 | before | 8.197 | 0.4594 | 2.539 | 0.02086 | 1.002 | 0.9941 | 2.395 | 1.568 |
| ff_m40C_1v89 | 2 ps | 9.006 | 0.2944 | 2.608 | 0.02093 | 1.004 | 0.9976 | 2.402 | 1.569 |
| ff_m40C_1v89 | after | 9.061 | 0.2866 | 2.619 | 0.02097 | 1.004 | 0.9985 | 2.411 | 1.573 |

| Corner | Deck | idref_error_pct | power_300_uw | power_600_uw | id_300_ua | id_600_ua |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | before | 0.3253 | 78.96 | 125.43 | 10.31 | 10.31 |
| tt_27C_1v80 | 2 ps | 0.3254 | 78.94 | 125.41 | 10.31 | 10.31 |
| tt_27C_1v80 | after | 0.3253 | 78.77 | 125.48 | 10.31 | 10.31 |
| ss_125C_1v71 | before | 0.495 | 77.21 | 121.00 | 11.06 | 11.08 |
| ss_125C_1v71 | 2 ps | 0.495 | 77.20 | 120.99 | 11.06 | 11.08 |
| ss_125C_1v71 | after | 0.4949 | 77.15 | 121.01 | 11.06 | 11.08 |
| ff_m40C_1v89 | before | 0.3075 | 84.41 | 134.96 | 10.26 | 10.27 |
| ff_m40C_1v89 | 2 ps | 0.3076 | 84.52 | 134.94 | 10.26 | 10.27 |
| ff_m40C_1v89 | after | 0.3076 | 84.58 | 134.80 | 10.26 | 10.27 |

The new deck moves two verdicts toward the 2 ps run. The centroid at ss reads 2.986 ns, within
its 3 ns, where the old deck read 3.013 ns (2.979 ns at 2 ps), and the worst gain error at ss
reads 9.905 % against 9.63 % before (9.987 % at 2 ps), 0.1 point from its 10 % limit. At ff the
old deck read the worst gain error 0.81 point low.

## Time
The CPU time of a run depends on what else runs on the machine, so the old and the new deck were
run side by side at the same corner, with `rusage tranpoints` added after each `tran`:

| Corner | Deck | Time points (300 + 600 MHz) | CPU s |
|---|---|---|---|
| tt_27C_1v80 | before | 15,915 + 15,916 | 269.7 |
| tt_27C_1v80 | after | 10,625 + 8,693 | 190.1 |
| ff_m40C_1v89 | before | 15,915 + 15,916 | 319.2 |
| ff_m40C_1v89 | after | 11,731 + 9,329 | 233.0 |

A run takes about 30 % less CPU time. The cancel_sign fault, run once at tt on a patched copy
with the new deck, read gain_error_pct 207.7 %, gain_300 −1.010 and gain_600 −1.011, so the
cancel_gain row still catches it.

The code list was kept. Each of its codes needs a div_out cycle of its own, and the step errors
need every neighbour pair, so no shorter sequence that meets every code was found.
