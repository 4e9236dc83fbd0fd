# VCO tuned too little per band

## Failure
The first ring, fed only by the V-I mirror, tuned each band about 1.25 times over a control
voltage of 0.6 to 1.2 V, short of the 1.35 times that band overlap and the one-band hop need.

## Cause
The ring's frequency grows slower than its current (d ln f / d ln I of 0.72 to 0.77), because the
swing on the ring's supply node rises with current. The V-I slope can't simply be raised, since
g_vi / I_node also sets the loop's zero.

## Fix
A fixed NMOS bleed of about 240 µA (24 units of 10 µA from the bias mirror) on the ring's supply
node. The ring then sees a larger share of the tuned current, d ln f / d ln I_node comes to about
1.05, and each band tunes 1.46 times with g_vi / I_node unchanged at 0.61 /V. It costs about
0.43 mW. Figures from the vco cell's own bench at tt, schematic, in ngspice's default mode (see
the note on the kit's ngspice settings).
