# Damping DAC charge unequal between UP and DN

## Failure
On 300 ps pulses at code 8 the first damping DAC gave UP and DN charges that differ by far more
than 2 %. Driven like the pump drives it, `measure_damp` read 1.55 fC for UP and 2.21 fC for DN
at tt (−35 %), 1.13 and 2.55 fC at ss (−77 %) and 1.67 and 1.73 fC at ff (−4.0 %). Its
off-branch follower sat 1.89 mV (tt), 1.56 mV (ss) and 0.70 mV (ff) below idamp at idle, and
its 3.4 µA tail could not take the 6.9 µA of a pulse at code 8.

## Cause
Three things add up. The follower's mirror pair saw unequal drain voltages and its tail was a
quarter of the replica current, so the dummy node stood off idamp and slewed during each pulse.
The UP on-switch was an NMOS gated by up, which the pump drives through its pass gate, while the
DN on-switch is a PMOS gated by dnb from the pump's inverter. On a 300 ps pulse the slower up
edge leaves the NMOS half on, so nsum sags by up to 0.1 V and the sink draws on nsum instead of
idamp. The cal series switch on the dummy path also moved nsum by its own drop at each steering
edge.

## Fix
Made in part. The follower now has a self-cascoded PMOS load (W 8 L 2 under W 16 L 0.5), so both
mirror devices see the same drain voltage, a W 32 L 4 input pair and a 32-unit tail of twice the
replica current, which is twice the largest DAC current. At idle with code 8 it holds dummy within
−0.13 mV (tt), −0.32 mV (ss) and +0.44 mV (ff) of idamp (operating point of the cell alone,
idamp held at 0.94 V). The UP steering pair is now PMOS, its on-switch gated by upb like the DN
on-switch by dnb, with an always-on device in the idamp path that matches the cal switch in the
dummy path.

| Corner | UP charge (fC) | DN charge (fC) | Mismatch | cal current (µA) | DAC per code / replica |
|---|---|---|---|---|---|
| tt_27C_1v80 | 2.21 | 2.16 | +2.6 % | 6.76 | 0.0613 |
| ss_125C_1v71 | 2.22 | 2.43 | −9.3 % | 7.79 | 0.0607 |
| ff_m40C_1v89 | 1.95 | 1.71 | +13.0 % | 5.88 | 0.0622 |

Figures from `mastip.damp.measure_damp(setup, 8)` with the cells as landed, schematic, local
corner runs. The 2 % goal is not met at ss and ff, and ff is worse than the first cut's −4.0 %.
Each pulse's edges still move 0.05 to 0.3 fC through the switches' channel charge and the sum
nodes' swing, which is 2 to 15 % of a 300 ps pulse, and its balance shifts with the corner. The
next step is a switch arrangement whose UP and DN edges carry the same charge by construction.

## Second cut
The steering pairs on each side were PMOS driven by complementary rail-to-rail edges. The sum
nodes sit near 0.95 V, so a PMOS switch there conducts only with its gate below about 0.5 V, and
each pair broke before it made. In the gap psum rose by up to 100 mV, and the sources' drain
nodes then discharged into idamp with a time constant near the pulse width, which lifted the
pulsed charge per code above the steady current. On the UP side usw rested at the nsum level
and jumped towards idamp in each pulse, taking extra charge from idamp. The follower's W 32 L 4
input device coupled the dummy node's swing into idamp through its gate capacitance, and that
charge returned over more than 10 ns.

Each switch gate now has its own small inverter (W 0.42 L 0.16 over W 1 L 0.15) with a quick
fall and a slow rise, so each pair makes before it breaks and the sum nodes stay within a few
millivolts. The UP path puts the always-on device above the switch, so usw rests at idamp. The
switches are W 2, and the follower's input pair W 16 L 0.5, which cuts the tail after a pulse
from 0.25 to 0.54 fC to 0.03 to 0.05 fC.

| Corner | UP charge (fC) | DN charge (fC) | Mismatch | steady per code | pulse per code |
|---|---|---|---|---|---|
| tt_27C_1v80 | 2.005 | 2.008 | −0.15 % | 0.0625 | 0.0633 |
| ss_125C_1v71 | 2.009 | 2.029 | −0.95 % | 0.0623 | 0.0638 |
| ff_m40C_1v89 | 2.084 | 2.104 | −0.98 % | 0.0628 | 0.0629 |

Figures from `mastip.damp.measure_damp(setup, 8)`, schematic, one local run a corner. The pulsed
current per code is now within 0.2 to 2.4 % of the steady current that the calibration counts,
against 4 to 19 % before. Codes other than 8 and device mismatch were not simulated. The
balance moves by about 1.9 points per mV of offset between the dummy node and idamp, and the
smaller input pair has about four times the random offset of the old one, so the mismatch budget
rests on the follower's matching. It also depends on the drivers' pull-up length (L 0.15, 0.16
and 0.20 gave −0.8, +0.2 and +4.3 % at tt in runs of the cell alone).
