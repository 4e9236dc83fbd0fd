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

## Figures at this commit

Schematic, `signoff sim signoff/mastip.toml cancel --corner NAME --samples 0`, I_d from damp
code 8 with the bias cell's two 10 µA sinks as the replica current.

| Corner | gain_error_pct | step_error_lsb | centroid_ns | zero_charge_pct | gain_300 | gain_600 | centroid_300_ns | centroid_600_ns | idref_error_pct | power_300_uw | power_600_uw |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 15.27 | 2.54 | 3.23 | 2.66 | 0.997 | 0.992 | 2.56 | 1.73 | 0.33 | 75.2 | 115.4 |
| ss_125C_1v71 | 17.61 | 2.78 | 3.38 | 3.11 | 1.002 | 1.003 | 2.80 | 1.97 | 0.50 | 73.4 | 111.3 |
| ff_m40C_1v89 | 16.41 | 2.29 | 3.33 | 2.30 | 0.995 | 0.982 | 2.40 | 1.60 | 0.31 | 80.3 | 124.1 |

Two mismatch samples at tt (`--samples 2`) read gain_error_pct 15.41 and 16.15 %, centroid_ns
3.28 and 3.29 ns, idref_error_pct 0.43 and 0.46 %, gain_300 0.978 and 0.993 and gain_600 0.960
and 0.990.

The mean gains are within 2 %, but the source array reads about 5 % low and the sink array about
5 % high at every code, and each cycle carries a switching residue of up to 0.5 fC. At 600 MHz one
LSB is only 1.07 fC, so codes ±1 set the worst gain error and the worst centroid. The power is
also over the plan's 0.05 mW: about 36 µW is the standing current of the reference, the arrays
and the follower, and the rest is the window flop at clk_fb rate and the gates and register at
div_out rate.

A 2 ps run at 600 MHz (tt) shows where the charge goes. At code 15 the current into idamp takes
about 0.7 ns to reach its 9.6 µA, while psum climbs from 0.973 V to 0.998 V, and the 25 mV on
about 40 fF of psum is the 1 fC that code 15 lacks. psum stays near 0.996 V after the window and
is back at 0.973 V by the next one, although the same 15 units flow through a switch of the same
size in both states. At code −15 the sink current jumps to 10.9 µA and stays above the 9.7 µA of
its units while the dummy node rises by 5 mV. Neither effect has been traced to its cause yet.
A follower tail of 6 units with 3.2 pF on dummy, in place of 2 units and 1.8 pF, changed no code
by more than 0.02 fC at tt; it is kept because it holds dummy closer after a full-scale window.
Steering pairs of W 2 and W 0.84 raised the residue at code 0 to 0.55 fC and the gain error to
25 % at tt, and were left out.

The idref port added to damp leaves its balance as it was: UP 2.006 fC, DN 2.009 fC, −0.141 %
at code 8 against −0.134 % before (`bench/damp.py` at tt, schematic).

The bench's own step (a 200th of a clk_fb period, 8.3 ps at 600 MHz) is not fine enough for these
charges. The 2 ps run at 600 MHz (tt) reads 15.09 fC at code 15 against the bench's 13.65 fC,
−17.56 against −17.60 fC at −15, 1.32 against 0.98 fC at 1, −0.94 against −1.09 fC at −1 and
0.37 against 0.13 fC at 0, so its errors at 600 MHz are −6.3 %, +9.0 %, +22.9 %, −12.6 % and
2.1 % of I_d · T_out. Both runs miss the 10 % row. A finer step doubles the bench's run time,
which is already 2.1 to 2.3 minutes a corner, so the code list and the ratio must be trimmed
before the step is.

A likely cause of the source array's shortfall is the code register itself. It takes the new code
at div_out's rise, 0.2 ns before the window opens, so the number of units in psum changes just as
psum is switched to idamp. psum then has to settle to a new drop across its switch (25 mV for the
seven units added between −8 and 15) and takes that charge from the window. In the bench's code
order every positive code follows a negative one of another magnitude, while every negative code
follows the positive code of the same magnitude, which fits the source side's larger errors
(−6.3 % at 15 after −8, +4.1 % at 8 after −7, where one unit is added). The sink side's excess is
not explained by it. Steering each bit's units straight into idamp or dummy, with no shared sum
node, would remove the dependence and is the next change to try.

## Open

The cancel_gain and cancel_centroid rows are missed at every corner, and cancel_gain_mc in both
samples that were run. The planted sign fault reads 215 % at tt (gain_300 −1.02), but it can't show a catch
while the design fails the same row.
