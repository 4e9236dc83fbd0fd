# Modulator showed its reset ratio for one cycle

## Failure
After the modulator gained its load handshake, the MASH co-simulation deck at N = 10.08 read a
ratio of 8 on one divider cycle after the start, outside the modulator's range of 9 to 12.

## Cause
The d_cosim wrapper presents N_INT until the modulator has taken its first word. The flag it
switched on was set on the edge that took the word, one edge before the ratio register followed
it, so for one cycle the pins showed the register's reset value.

## Fix
The flag is set one edge after the word, together with the first ratio computed from it.
