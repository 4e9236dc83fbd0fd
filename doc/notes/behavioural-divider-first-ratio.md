# Behavioural divider counted a reset ratio in its first cycle

## Failure
In the two-run form at ss and ff, the settling run's first div_out cycle counted 12 clk_fb
edges where the modulator presented 10. The extra 4 ns added to the intended 2 ns phase step,
the first phase error printed 1998 ps, and the ripple and lock margins printed at those corners
were the tail of that step. No check compared the counts with the ratios presented, so the run
passed.

## Cause
A start pulse at 10 to 40 ps loaded the behavioural divider's ratio register while the
co-simulated modulator's pins still read 0000. They show N_INT from about 1.2 ns. With a ratio
of 0 the counter gave its first div_out edge at the next clock, and the register took 10 only
mmd_tsample later, so the first whole cycle counted 12. The transistor divider loads its
register on the rise of mod1, a clock or two before its first div_out edge (7.6 ns into a count
run at ss, with the pins already valid), so it counts right from the first cycle.

A first fix that loaded the register at the first clk_fb edge still read 0000 at ss. The
behavioural oscillator gives its first clk_fb edge 1.09 ns into the run, before the modulator
leaves reset, while the ring on transistors starts after about 4 ns.

## Fix
The behavioural divider waits at a count of zero until `mmd_tstart`, which the loop decks set
to 2.2 ns (the modulator's reset ends at 1.02 ns and d_cosim's outputs follow 1 ns later). It
arms on the next clk_fb edge, where the counter and the register both take the ratio on the
pins, so the first div_out edge closes a whole cycle of that ratio. The settling deck's run with
the reference copying div_out at ss then counted 10 and 10 against 10 presented, where it had
counted 12 and 10.

Every loop run now counts clk_fb between div_out edges, the first cycle included. A settling or
whole run whose counts differ from the ratios presented prints `locked = 0` with a note naming
the first wrong cycle, and a short run that miscounts fails the two-run verdict. Each run prints
its miscount figure.
