# Behavioural divider gave its first edge at the first clock

## Failure
The first settling run of the two-run form, at ss, saw a div_out edge 0.6 ns into the run. The
reference could not be placed 2 ns ahead of it, so the detector held DN for 18 ns, the damping
DAC pulled the oscillator 6 % slow and the phase error slipped a whole reference period before
the loop recovered.

## Cause
The behavioural multi-modulus divider's counter starts at zero, which it takes as a terminal
count, so it marked a cycle at the first clk_fb edge. The transistor divider gives its first
edge only after a count.

## Fix
The model arms on its first terminal count and gives its first div_out edge one whole cycle
later, as the cell does. The loop bench now also stops with an error when the first div_out edge
leaves no room for the reference edge ahead of it, in place of a negative pulse delay.
