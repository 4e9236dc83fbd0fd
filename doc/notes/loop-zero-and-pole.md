# Loop zero too high and pole too low in the first cut

## Failure
The first cut put 19.8 to 21.4 µA of pump current into 59.9 pF, which gives a zero at f_c/3.4
(tt) to f_c/2.4 (ff) at the bottom of band 7. Its 16.4 pF of pole MIM with 0.27 to 0.29 mS of
pole conductance gives f_p 2.10 MHz at ss once the MIM's 12 % rise there is counted. The loop
equation then gives up to 3.4 dB of peaking at ff.

## Cause
The zero follows the oscillator's relative tuning slope, f_z = (K_vco / f_vco) · I_cp · f_ref /
(4π² · C1 · f_c), since the damping code holds f_c = K_cco · I_d / (4π N) at 1.05 MHz. The ring
tunes much more steeply at ff than the first cut assumed, and the pole MIM was sized without its
spread over the corners.

## Fix
C1 is now 30 stacked pairs, 105.7 pF nominal, and the pole MIM is five 32 µm units, 10.25 pF
nominal (three m3_1 under two m3_2). The table gives each corner's arithmetic. K_cco, g_vi and the
pole conductance come from three 60 ns tuning transients of band 7 at 0.7 V, 1.1 V and 0.7 V
with 4 µA drawn from the pole node (`decks.measure_points`, schematic, corner models without the
MIM's spread, which is applied by hand). I_cp is the forced UP current of the `pump` bench. The
pole node is counted with 2 pF of gate load besides the MIM.

| Quantity | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| Band 7 at 0.7 / 1.1 V (MHz) | 1034 / 1352 | 1147 / 1400 | 929 / 1294 |
| K_vco / f_vco at 0.7 V, at 1.1 V (1/V) | 0.77, 0.59 | 0.55, 0.45 | 0.98, 0.71 |
| K_cco (Hz/A) | 2.34e13 | 1.98e13 | 2.64e13 |
| g_vi (µS) | 34.0 | 32.0 | 34.6 |
| Pole conductance (mS) | 0.283 | 0.269 | 0.286 |
| I_cp (µA) | 19.8 | 21.4 | 19.4 |
| C1 with the MIM's spread (pF) | 105.7 | 118.4 | 93.0 |
| f_z / f_c at 0.7 V, at 1.1 V | 1/6.1, 1/7.9 | 1/8.7, 1/10.7 | 1/4.2, 1/5.9 |
| Pole capacitance with the spread (pF) | 12.25 | 13.48 | 11.02 |
| f_p (MHz) | 3.68 | 3.18 | 4.14 |
| Peaking, loop equation, 0.7 V (dB) | 1.19 | 0.88 | 1.61 |

The peaking is that of `model.peaking_db` with these parameters, not a bench figure. At ff the
zero stays above f_c/5 below about 0.9 V in band 7. Meeting f_c/5 there down to 0.7 V would
take about 36 pairs. The model's settling figure argues against going further, as below.

The model's settling estimate (`model.settling`, 10 seeds, band 7 parameters, 480 to 504 MHz)
worsens with these sizes. Its eight-cycle ripple peak rises from 0.08 to 0.09 % with the first
cut to 0.12 to 0.16 %, and its settling time from 1.2 to 2.3 µs to 3.5 to 5.9 µs. A larger C1
and a higher f_p both let more modulator ripple through. The first cut's sizes meet that figure
but break the 2.5 dB peaking row at ff, so the crossover target and the settling row have to be
weighed with the model bench's own figures.

## Second resize of the pole node
The five-unit pole MIM left f_p at 4.0 MHz (tt) and 5.1 to 5.5 MHz (ff), well above the plan's
2.5 to 3 MHz, and the MASH ripple of the eight-cycle average frequency was too large for the
fractional lock window (see the note on fractional lock and the ripple). The pole MIM is now six
32 µm units, three m3_2 over three m3_1, 12.3 pF nominal. The model bench with the measured blocks
(`signoff sim signoff/mastip.toml model --corner NAME`, schematic, one run a corner, with the
first damping DAC, before its second cut) gives:

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| f_p at the scaling points (MHz), five units | 4.03 to 4.22 | 3.09 to 3.30 | 5.07 to 5.50 |
| f_p at the scaling points (MHz), six units | 3.44 to 3.59 | 2.63 to 2.81 | 4.29 to 4.69 |
| f_z / f_c, worst scaling point | 1/7.9 | 1/12.6 | 1/4.6 (300 MHz, band 0) |
| bandwidth (MHz) | 1.77 to 1.88 | 1.87 to 2.04 | 1.54 to 1.82 |
| peaking (dB) | 0.92 to 0.95 | 0.68 to 0.79 | 1.16 to 1.47 |
| eight-cycle ripple peak, 3 to 6 µs (%) | 0.150 (0.158 before) | 0.167 (0.175) | 0.137 (0.144) |
| jitter at 504 MHz (ps, estimate) | 45.7 (47.8) | 42.2 (44.5) | 48.8 |

The ss corner, with the MIM's spread in its corner models, keeps f_p above 2.5 MHz with 5 %
margin, so a seventh unit (about 2.3 MHz at ss) is out. At ff the zero stays above f_c/5 in band 0
at 300 MHz, where the peaking is 1.47 dB. With the damping DAC's second cut the crossover falls to
the calibration's target, and the same bench gives f_p of 3.5 to 3.6 MHz (tt), 2.76 to 2.90 MHz
(ss) and 4.42 to 4.78 MHz (ff), f_z / f_c of 1/6.6 to 1/6.8 (tt), 1/9.6 to 1/10.0 (ss) and 1/4.2 (ff, band 0 at
300 MHz, 1.56 dB of peaking), and the figures in the README's results.
