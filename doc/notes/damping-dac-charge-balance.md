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
