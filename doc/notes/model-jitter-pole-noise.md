# Model jitter held by the pole-node noise

## Failure
The model bench gives 95 to 121 ps of integrated jitter at 504 MHz, fractional, against the
specification's 60 ps. Most of it comes from the current noise into the pole node.

| Source, jitter at 504 MHz (ps rms) | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| current noise into the pole node | 112.1 | 86.2 | 112.9 |
| MASH 1-1 quantisation | 40.9 | 39.7 | 44.3 |
| ring oscillator | 3.5 | 3.5 | 3.3 |
| pump | 0.2 | 0.2 | 0.3 |
| total (jitter_ps) | 119.4 | 95.0 | 121.3 |
| worst fractional setting (jitter_worst_ps) | 129.6 | 113.3 | 147.8 |

Figures from `signoff sim signoff/mastip.toml model --corner NAME` with the cells as landed,
schematic. They are estimates from simulated sensitivities and device noise, with the
reference taken as clean.

## Cause
`noise_sources` reports 7.06e-22 A²/Hz of white current noise into the pole node (band 6,
vctrl 0.855 V), with K_cco 1.97e13 Hz/A at that point. The node's own diode, at about 0.3 mS,
gives about 5e-24 A²/Hz of thermal noise, so the reported figure is some 140 times larger. The
figure is the ring's supply-current noise referred back to the pole node. Whether the 1:16
mirror ratio between the pole node and the ring is taken out twice, once, or not at all in that
referral has not been checked, so the cause is not settled.

## Fix
The referral was right, and the noise came from the bias ahead of the vco's nbias diode, which
reached the fixed sink on the pole node unfiltered. The sink's gate now comes through an RC
filter at 26 kHz with a start-up bypass (design note "Bias noise on the oscillator's pole node").

## Results
In the CI run of commit 869a721 (model bench, extracted pfd_cp with the other cells' schematics,
model estimates) the jitter at 504 MHz with the cancellation on is 26.2 ps (tt), 21.6 ps (ss) and
26.3 ps (ff), against 119.4, 95.0 and 121.3 ps above. At tt the pole node gives 25.6 ps of it, the
MASH 3.9 ps, the ring 3.7 ps and the pump 0.25 ps. The pole node is still the largest source. Most
of what is left is the flicker of the fixed sink MNfix, which the plan budgets at 15 ps.
