# Hop took registers written after it

## Failure
In the logic bench case write_during_hop, a hop from 504 to 480 MHz was requested in lock and
N_INT and FRAC were then written again without a hop. The loop locked at 550 MHz, the value of
the later writes, and had the later writes come between N_INT and FRAC it would have taken a
half-updated ratio.

## Cause
A hop in lock is taken only between lock windows, up to one window after the request. The
sequencer copied N_INT and FRAC from the host registers when it took the hop, not when the hop
was requested.

## Fix
A CTRL write with hop set copies N_INT, FRAC, frac_en and dither_en into a shadow word in the
same cycle. The sequencer takes every hop from the shadow word, so writes after the request wait
for the next hop.
