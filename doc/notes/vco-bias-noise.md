# Bias noise on the oscillator's pole node

## Failure
At tt, band 7 and 0.912 V on vctrl, `noise.noise_sources` put 7.0e-22 A²/Hz of white and
9.8e-17/f A²/Hz of flicker current noise into the pole node. The pole diode's own thermal noise
is about 3e-24 A²/Hz there. In the phase-domain model at 504 MHz this source alone gave 139 ps of
jitter from 100 kHz to 25 MHz, against the 60 ps limit.

## Cause
A `.noise` run of the pole node with one summary per device (ring held at its supply level, as in
`noise.pole_deck`) shows where it came from. Devices ahead of the vco's nbias diode gave 94 % of the
noise at 100 kHz and 93 % at 1 MHz. The bias cell's beta-multiplier diode alone gave 55 to 61 %,
and its mirrors, MNbias, MPbias and MPcopy the rest of that share. nbias drove MNfix (four units
into idamp) and MNbleed (24 units on the ring supply) directly, so the bias current's relative
noise reached the ring current unfiltered up to about 1 MHz. MNfix's own noise was 4 to 7 % and
the pole diode's about 1 %.

## Fix
MNfix, MNbleed and MNfixrep now take their gates from nbias_filtered. Two xhigh_po resistors of
L = 100 µm (1.47 MΩ in all) feed it from nbias, and a 4.1 pF MIM holds it to vss, which puts the
corner at 26 kHz. No DC current flows in the resistors, so the mirror ratios and the operating
point are unchanged. MNfixrep moved with MNfix so that the damping DAC's replica keeps the same
gate.

The enable path has three additions. With en low, MNfilteroff pulls nbias_filtered to vss. The
filter's time constant is about 6 µs, longer than the sequencer's wait, so a transmission gate
(MNbypass, MPbypass) shorts the resistors during start-up. MPstartup holds the startup node at
vdd while en is low. Once en rises, MNstartup (1/19 of MNbias) discharges Cstartup (1.2 pF) at
about 0.4 V/µs, and an inverter with L = 1 µm devices opens the bypass when the ramp crosses its
threshold, about 3.3 µs after en at tt. The two bypass devices have the same width so that their
gate kicks cancel.

With the bias noise filtered, MNfix gives 76 % of the remaining pole noise at 1 MHz and the pole
diode 19 %. Scaling all four NMOS mirror devices to L = 4 µm at twice the width would cut MNfix's
flicker by about four. That was not done, because the change of channel-length modulation moves
the mirror currents and so the tuning point.

## Results
All runs below are schematic runs of the oscillator chain at band 7 and 0.912 V. Jitter is
`model.jitter_s` at 504 MHz (N = 10 + 5243/65536, MASH with dither) from `model.noise_by_source`,
with pump, ring and MASH noise included. The loop uses K_cco 2.34e13 Hz/A, g_vi 34 µS, f_p
3.68 MHz, 20 µA of pump current, 105.7 pF and the damping current that puts f_c at 1.05 MHz.

| Figure at tt_27C_1v80 | Before | After |
|---|---|---|
| Pole white noise (A²/Hz) | 7.04e-22 | 1.83e-23 |
| Pole flicker coefficient (A²) | 9.78e-17 | 1.64e-17 |
| Pole fit band and worst deviation | 1 kHz to 1 MHz, 26.6 % | 200 kHz to 10 MHz, 8.4 % |
| Jitter from the pole node, fitted (ps) | 139.4 | 30.7 |
| Jitter from the pole node, measured spectrum (ps) | 123.6 | 30.9 |
| Total model jitter, fitted (ps) | 144.1 | 47.6 |
| f_vco (MHz) | 1202.11 | 1203.25 |
| f_vco with the bypass released 0.5 µs into the run (MHz) | not run | 1201.71 |
| Node gain (Hz/A) | 2.1924e13 | 2.1934e13 |
| Pole conductance (mS) | 0.30698 | 0.30683 |
| Tuning slope (MHz/V) | 799.7 | 800.0 |
| idamp within 0.1 mV of its final value after en (µs) | 0.72 | 1.62 |

The fitted figures come from `noise.noise_sources`. The second row of jitter instead weights the
measured pole spectrum point by point with the model's transfer to the output, which needs no fit.
With its former fit band of 1 kHz to 1 MHz, `noise_sources` stopped on the filtered cell with "the
spectrum has no white floor". The form white + flicker / f can't follow a spectrum that falls as
1/f³ between the filter corner and the point where MNfix's own flicker takes over. The figures
after the fix come from the same function with the pole fitted over 200 kHz to 10 MHz, set in the
run script at the time and now the module's own `POLE_FIT_BAND`. The fit there agrees with the
measured spectrum to within 0.3 ps of jitter.

The tuning point is `decks.measure_points` (130 ns settle, 50 ns window), with the slope taken
between 0.862 and 0.962 V. Every figure moved by less than 0.1 %. At tt the operating point
with the ring held is the same to 1 µV on idamp, nbias and vring. The small rise of f_vco comes from the
start of the run. The ring's supply steps when it starts to oscillate, MNbleed's gate capacitance
carries the step onto nbias_filtered, and the filter holds it for its 6 µs time constant, well
past the window. In the product the ring starts while the bypass is still closed. A third run
held the bypass closed for the first 0.5 µs and measured from 630 to 680 ns. It put f_vco 0.033 %
below the unfiltered cell, against 0.095 % above it when the bypass is open from the start. Short
benches that start from the operating point will see an offset of this size.

The start-up figures come from an enable step through 500 Ω with the ring held still, which
leaves idamp and the bleed current to follow the bias alone. The ring's own start-up with the
filter was not simulated. The table gives idamp against the unfiltered cell's operating point,
at the sequencer's first count 5.12 µs after en and at the end of its wait 6.4 µs after en.

| Start-up figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| Bypass opens after en (µs) | 3.3 | 2.7 | 3.4 |
| idamp error at 5.12 µs (mV) | +0.028 | +0.033 | +0.054 |
| idamp error at 6.4 µs (mV) | +0.025 | +0.030 | +0.047 |
| nbias_filtered minus nbias at 5.12 µs (mV) | -0.009 | -0.013 | -0.035 |

At ff the error left by the bypass's release is about 0.04 % of f_vco and decays with the
filter's time constant. When en falls, nbias_filtered is at 0 V within 0.1 µs at tt.

At −40 °C Newton's operating point fails on the oscillator chain and `noise.OPERATING_POINT`
falls back to a 10 µs pseudo-transient. That is too short for the filter to settle. At
ff_m40C_1v89 it leaves nbias_filtered 0.2 mV above nbias and idamp 0.5 mV below the unfiltered
cell's value, about 0.3 % of the pole current, and a transient from that point drifts back with
the 6 µs time constant. The ff noise runs above start from such a point. A current error of this
size changes the noise figures far less than the fits' own spread, but a tuning bench that starts
this way at −40 °C would see it.

## Corners
The same runs at ss and ff use the cell as landed. Each corner's loop takes K_cco, g_vi and f_p
from the band 7 figures that sized the loop (the note on the loop's zero and pole). The figures
before the fix come from the earlier `noise_sources` runs of the unfiltered cell at band 7 and
0.912 V, fitted as the module fits them. Pump, ring and MASH noise are those of the runs after
the fix.

| Figure | ss_125C_1v71 before | ss_125C_1v71 after | ff_m40C_1v89 before | ff_m40C_1v89 after |
|---|---|---|---|---|
| Pole white noise (A²/Hz) | 6.12e-22 | 2.26e-23 | 5.85e-22 | 1.48e-23 |
| Pole flicker coefficient (A²) | 7.08e-17 | 1.39e-17 | 9.53e-17 | 1.61e-17 |
| Worst deviation of the fit | 26.4 % | 11.4 % | 27.2 % | 6.9 % |
| Jitter from the pole node, fitted (ps) | 108.5 | 26.5 | 145.2 | 32.6 |
| Jitter from the pole node, measured spectrum (ps) | 96.8 | 26.6 | 128.3 | 32.8 |
| Total model jitter, fitted (ps) | 113.7 | 43.1 | 150.1 | 50.3 |

At both corners the former fit band failed on the filtered spectrum in the same way as at tt, and
the figures after the fix use the 200 kHz to 10 MHz band. Ring phase noise at 1 MHz
was −97.7 dBc/Hz at ss (f_vco 1281 MHz) and −97.7 dBc/Hz at ff (1121 MHz). The MASH noise, 34 to
38 ps, is now the largest single term at every corner.
