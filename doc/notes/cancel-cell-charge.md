# Cancel cell charge per code

The cancel cell injects I_d · T_out · c/16 into the pole node for one clk_fb period after div_out
rises. Its bench (`bench/decks/cancel.sp`) drives it from a real divider at 300 and 600 MHz, reads
I_d from damp's steady cal current in the same run and integrates the cell's current through a
0 V probe over each div_out cycle. Every figure below is from the schematic.

## Failures met while designing

| Failure | Cause | Fix |
|---|---|---|
| The cell drew 208 µA at the operating point | The sink-side dummy switch's gate net was named `gnd`, which ngspice takes as ground, so its driver shorted the supply | Gate nets renamed `gsa` and `gsd` |
| The captured code came out inverted | The slave latch's input inverter drove the net named qb, so q and qb were swapped against the enables | Slave input drives q, as in the mmd's ratio register |
| Code 1 gave about 1.3 LSB and the errors did not scale with the code | Disabled units were switched off, so their drains charged to vdd and emptied into psum when a bit was enabled 0.2 ns before the window opened | Every unit flows at all times, into psum when enabled and into the dummy node when not |
| A fixed 0.3 to 0.5 fC reached idamp every cycle, code 0 included | Skewed drivers turned each idamp switch on fast and off slowly, so its channel charge left by a different path than it came | Every switch edge is fast; make-before-break comes from a two-inverter delay (the idamp switch turns off one delay late, the dummy switch one delay early) |
| Minimum-size PMOS steering (W 0.42 L 0.35) lost 16 % at code 15 | 50 kΩ of switch resistance, 0.5 V of drop at 9.7 µA | W 1 L 0.35 |
| The source array read about 5 % low and the sink array 5 % high (15.3 % gain error at tt) | The code register takes the new code 0.2 ns before the window opens, so the number of units in the shared psum and nsum nodes changed as they were switched to idamp, and the sum node's new drop was taken from the window | Each bit has its own steering pair into idamp or dummy, driven from its own gate of the window and its captured bit, so no node carries a changing number of units |
| The mean gain rose with the frequency (1.034 at 300 MHz and 1.047 at 600 MHz at tt, 1.048 and 1.085 at ss), as for a fixed extra time per window | The idamp switch turned on as the window opened and off one delay after it closed, so the current flowed for T_out plus a delay | Both edges of the idamp switch come through the same two-inverter delay d, and the dummy switch turns off at the window delayed by 2d and back on as the window closes, so each edge still makes before it breaks |
| Matched delay lines of L 0.2 in place of L 0.3, to take back the centroid, gave a mean gain of 0.86 to 0.95 at tt and 7.96 % of residue at code 0 at ss | Probably the window opened before the captured code had settled (not checked in the waveforms) | Taken back, the lines stay at L 0.3 |

## Figures

Schematic, commit ae2851d, `signoff sim signoff/mastip.toml cancel --corner NAME --samples 0` with the
bench's step at a 200th of a clk_fb period and the codes 0, ±1, ±2, ±4, ±8 and ±15. I_d is read from
damp code 8 with the bias cell's two 10 µA sinks as the replica current. The ff row comes from a
scratch copy whose schematic, netlist and deck were compared equal to that commit.

| Corner | gain_error_pct | step_error_lsb | centroid_ns | zero_charge_pct | gain_300 | gain_600 | centroid_300_ns | centroid_600_ns | idref_error_pct | power_300_uw | power_600_uw | Run time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 8.22 | 0.38 | 2.88 | 0.014 | 0.994 | 1.012 | 2.63 | 1.76 | 0.33 | 79.0 | 125.4 | 182 s |
| ss_125C_1v71 | 9.63 | 0.70 | 3.01 | 0.011 | 1.016 | 1.026 | 2.90 | 2.06 | 0.49 | 77.2 | 121.0 | 169 s |
| ff_m40C_1v89 | 8.20 | 0.46 | 2.54 | 0.021 | 1.002 | 0.994 | 2.40 | 1.57 | 0.31 | 84.4 | 135.0 | 196 s |

The run times are on one thread with three of these runs and other ngspice jobs on the machine.

The mean gain no longer climbs with the frequency. What is left is a split between the two arrays:
source codes mostly read a few percent low and sink codes as much high, by a charge that scales
with the code and hardly with T_out (at code ±8 about 60 ps of current either way at tt and about
130 ps at ss). Code +1 sets or ties the worst code at every corner. The cause of the split was not
traced. An ideal source holding dummy at idamp, tried to rule out the follower, stopped the run on
a time step too small and gave no figure.

### Before the idamp switch's edges were matched

Schematic, commit 0bb2911, on the earlier bench (a 200th of a period, codes up to ±15 with ±7 among
them). Each run took 178 to 190 s with three runs on the machine at once.

| Corner | gain_error_pct | step_error_lsb | centroid_ns | zero_charge_pct | gain_300 | gain_600 | centroid_300_ns | centroid_600_ns | idref_error_pct | power_300_uw | power_600_uw |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 9.64 | 0.51 | 2.77 | 0.015 | 1.034 | 1.047 | 2.59 | 1.76 | 0.33 | 79.8 | 126.8 |
| ss_125C_1v71 | 15.89 | 1.10 | 3.00 | 0.012 | 1.048 | 1.085 | 2.88 | 2.05 | 0.48 | 78.0 | 122.3 |
| ff_m40C_1v89 | 12.32 | 0.53 | 2.69 | 0.022 | 1.028 | 1.021 | 2.40 | 1.56 | 0.32 | 85.5 | 136.4 |

The residue at code 0 is under 0.03 % of I_d · T_out, since no switch moves at code 0. The
mean gain was 2 to 9 % high and set the worst code at ss. The power is over the plan's 0.05 mW:
about 36 µW is the standing current of the reference, the arrays and the follower, and the rest is
the window flop at clk_fb rate and the gates, drivers and register at div_out rate.

### Before each bit had its own steering pair

The figures below are from the revision with shared psum and nsum nodes (commit 1972775, `signoff
sim signoff/mastip.toml cancel --corner NAME --samples 0`).

| Corner | gain_error_pct | step_error_lsb | centroid_ns | zero_charge_pct | gain_300 | gain_600 | centroid_300_ns | centroid_600_ns | idref_error_pct | power_300_uw | power_600_uw |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 15.27 | 2.54 | 3.23 | 2.66 | 0.997 | 0.992 | 2.56 | 1.73 | 0.33 | 75.2 | 115.4 |
| ss_125C_1v71 | 17.61 | 2.78 | 3.38 | 3.11 | 1.002 | 1.003 | 2.80 | 1.97 | 0.50 | 73.4 | 111.3 |
| ff_m40C_1v89 | 16.41 | 2.29 | 3.33 | 2.30 | 0.995 | 0.982 | 2.40 | 1.60 | 0.31 | 80.3 | 124.1 |

Two mismatch samples of that revision at tt (`--samples 2`) read gain_error_pct 15.41 and 16.15 %,
centroid_ns 3.28 and 3.29 ns and idref_error_pct 0.43 and 0.46 %. No mismatch sample of the present
revision had been run then.

Two mismatch samples of commit 0bb2911 at tt (`signoff sim signoff/mastip.toml cancel
--corner tt_27C_1v80 --samples 2`) read gain_error_pct 8.75 and 11.08 %, step_error_lsb 0.34 and
0.37, centroid_ns 2.72 in both and idref_error_pct 0.43 and 0.46 %, and the nominal run through
sign-off matched its table (9.64 %, 2.77 ns).

A follower tail of 6 units with 3.2 pF on dummy, in place of 2 units and 1.8 pF, changed no code
by more than 0.02 fC at tt; it is kept because it holds dummy closer after a full-scale window.
Break-before-make steering, with each bit's dummy switch turning off one delay before its idamp
switch turns on, was tried so that the charge would be set by the two turn-off edges alone. It
failed at every corner (gain_error_pct 645 % at tt, 570 % at ss and 1364 % at ff) and was taken
back; the cause was not traced in the time available.
Steering pairs of W 2 and W 0.84 raised the residue at code 0 to 0.55 fC and the gain error to
25 % at tt, and were left out.

The bench's step (a 200th of a clk_fb period, 8.3 ps at 600 MHz) was checked on the shared-node
revision only. A 2 ps run at 600 MHz (tt) read 15.09 fC at code 15 against the bench's 13.65 fC,
−17.56 against −17.60 fC at −15, 1.32 against 0.98 fC at 1 and −0.94 against −1.09 fC at −1, so
the step moved single codes by up to 1.4 fC there. A finer step lengthens the run, which is
already over 2 minutes a corner, so the code list and the ratio must be trimmed before the step
is refined.

## Switch timing attempts

Each attempt below is on the schematic, at the three corners' models, through `signoff sim
signoff/mastip.toml cancel --corner NAME --samples 0`.

| Attempt | Commit | Step | gain_error_pct tt / ss / ff | Mean gain at 300 / 600 MHz, tt | centroid_ns at ss | Kept |
|---|---|---|---|---|---|---|
| idamp switch on at the window, off one delay after it | 0bb2911 | a 200th | 9.64 / 15.89 / 12.32 | 1.034 / 1.047 | 3.00 | no |
| idamp switch on the window delayed by d on both edges, dummy off at 2d | e3b6933 | a 100th | 9.63 / 11.76 / 32.56 | 1.007 / 1.007 | 2.99 | yes |
| the same | ae2851d | a 200th | 8.22 / 9.63 / 8.20 | 0.994 / 1.012 | 3.01 | yes |
| dummy switch off one gate after the idamp switch turns on (d on both edges, the sink's idamp gate straight from d) | not committed | a 100th | 8.06 / 11.65 / 41.29 | 1.014 / 1.023 | 2.96 | no |
| the kept timing with the matched delay lines at L 0.2 | not committed | a 200th | 26.94 / 45.05 / 20.62 | 0.947 / 0.864 | 3.19 | no |

The attempt that shortens each overlap of the two switches to one gate has a mean gain that climbs with
the frequency again (1.028 and 1.046 at ss), and was left out.

## Bench step and run time

The bench now runs the codes 0, ±1, ±2, ±4, ±8 and ±15 with a zero code after the last, 74.65 clk_fb
periods at each frequency. A reference run at a 2 ps step (tt, commit e3b6933, the same schematic as
ae2851d) took 16 min 28 s and is compared below with the two coarse steps.

| Step | gain_error_pct | gain_300 | gain_600 | centroid_ns | Code +1 at 600 MHz | Code +2 at 600 MHz | Run time |
|---|---|---|---|---|---|---|---|
| 2 ps | 8.00 | 1.0087 | 1.0096 | 2.74 | 1.080 | 0.969 | 988 s |
| a 100th of a period | 9.63 | 1.0073 | 1.0073 | 2.73 | 1.096 | 0.930 | 152 s |
| a 200th of a period | 8.22 | 0.9941 | 1.0119 | 2.88 | 1.082 | 0.973 | 182 s |

At a 100th the mean gains agree with the 2 ps run within 0.14 and 0.23 %, but single codes move by
up to 4 % of their gain, and at ff code +1 at 300 MHz read 0.674 against 0.918 at a 200th. At a
200th the mean gain at 300 MHz is 1.5 % off the 2 ps run and the centroid 0.14 ns late. Neither
coarse step holds the figures within 0.3 % of gain, so the bench keeps a 200th, the step that it
had. The step accounts for about 20 % of the run time only, because ngspice's own error control
shortens the steps around the edges, and the run stays near 3 minutes a corner against the
90 s that was aimed at.

The idref port added to damp leaves its balance as it was: UP 2.006 fC, DN 2.009 fC, −0.141 %
at code 8 against −0.134 % before (`bench/damp.py` at tt, schematic).

Four mismatch samples of commit ae2851d at tt (`signoff sim signoff/mastip.toml cancel --corner
tt_27C_1v80 --samples 4 -j 2`) read as follows, and the nominal run in the same call matches the
table above (8.22 %, 2.88 ns).

| Sample | gain_error_pct | step_error_lsb | centroid_ns | idref_error_pct |
|---|---|---|---|---|
| 1 | 8.50 | 0.34 | 2.64 | 0.43 |
| 2 | 7.29 | 0.43 | 2.80 | 0.46 |
| 3 | 10.08 | 0.47 | 2.74 | 0.54 |
| 4 | 9.62 | 0.28 | 2.78 | 0.55 |

The planted sign fault, applied to a scratch copy of commit ae2851d and netlisted with `make
netlist`, reads 206.6 % at tt (gain_300 −1.012, gain_600 −1.011), 209.5 % at ss and 206.0 % at ff on
cancel_gain, against 8.22, 9.63 and 8.20 % without it, so the row catches it at every corner.

## Open

cancel_gain is met at every corner (8.22, 9.63 and 8.20 %), with the bench's step worth about 1.5
points of it. cancel_gain_mc is missed in one of four samples at tt (10.08 %). cancel_centroid is
missed at ss by 13 ps (3.01 ns). At tt the 2 ps run puts the centroid 0.14 ns earlier than the
bench's step does, so the miss may be the step's, but no 2 ps run was made at ss. The split between the source and sink arrays is the next thing to trace, and a bench that
holds its figures within 0.3 % at a step near a 100th of a period is still to be found. The power
and the bench's run time are over their budgets.
