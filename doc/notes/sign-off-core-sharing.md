# Sign-off within seconds of CI's limit

## Failure
The CI run of commit 8c4df95 passed in 7,083 s of its 7,200. In the local run of the same
commit (clean clone, empty HOME) the spec phase of `signoff/mastip.toml` took 5,291 s and its
faults 1,064 s. The typical whole loop runs ended last, after about 81 minutes, and the integer
one took 3,631 s for its 1.2 µs, where the same deck alone runs at about 1,400 s.

## Cause
The simulations far outnumbered the cores. Sign-off runs eight benches at once, and the loop,
model and tuning benches each ran several decks side by side, so that up to 17 ngspice runs
shared the eight cores. The wall times of all the runs of the spec phase add up to about
62,000 s, 11.7 runs at once on average. A run slows down 1.7 times from alone to eight at once,
since the runs share the caches and memory, and the machine's throughput falls by another 17 %
from eight to sixteen (band 3's quick run: 18.6 s alone, 31.5 s eight at once, 75 s for sixteen
at once). The loop benches, which set the length of the run, got no more of the machine than
the block benches beside them.

The faults took 17 minutes because the model bench ran its band table in two steps, cal off
and then cal on, each waiting for the first, and sign-off ran its model bench at ff only after
the other two had ended. The logic bench, dispatched after every other bench by the order of
the rows, ran alone for about 280 s at the end of the spec phase.

Some runs also did more work than their figures need. Every tuning run stepped for 1.68 GHz
whatever its band, the
tuning bench's band table used a longer window than the model bench's, and the fractional
loop runs stepped at 50 a cycle of a 1.2 GHz oscillator that runs at 1.008 GHz.

## Fix
- The block benches' runs (model, tuning and every other bench that runs through
  `mastip/spice.py`) start only while fewer of the benches' own ngspice runs than cores are going
  on the machine. The loop benches' runs start at once.
- The model bench measures its whole band table (cal off and on, a deck for each pair of bands)
  at once, beside the damping DAC, the pump and C1, and starts its noise runs as soon as the
  band table is in, while the damping DAC, its longest run, goes on. The tuning bench takes its band table from
  the same helper, over the model bench's short window, each run stepped for its band's ceiling.
- The tuning point's runs near the target step for 1.2 times the target, and its band search and
  slope for the band's ceiling. The fractional loop steps at 50 a cycle of its own oscillator.
  A check over the short window was tried as well, but it left the fractional preset at tt
  0.117 % off its target (0.0002 % with the late window), since the ring's start still moves the
  frequency then, so the check keeps the late window.
- The logic bench runs its cocotb tests as four Icarus processes.

On the machine alone, the model bench at tt took 6.2 minutes (10.9 minutes in the CI run of
8c4df95) and printed the same figures to the fourth digit. Its band table moved by at most 0.01 %
in the cal steps, since the cal-on runs now step for the band's ceiling. The tuning bench's
band table at tt moved by at most 0.06 % against the CI run of 8c4df95. The logic bench took
112 s against 313 s, with the same 207 cases.

The fractional whole run at tt, with its oscillator stepped at 50 a cycle of 1.008 GHz, took
61,755 time points and 1,614 s with one to eight other simulations beside it (72,942 points and
3,804 s in the CI run of 8c4df95, where up to 16 ran at once). It still did not lock, through the
MASH ripple, as before (`python3 bench/loop.py fractional`, tt, commit 985e8dc).

## The first whole CI run with these changes
A local `.ci/run` of commit 589642a (fresh clone, empty HOME) took 6,638 s after its package
install, about as long as the run of 8c4df95, although its benches did less work and the flow was built beside them (45 CPU
minutes). Its spec phase took 5,376 s and its faults 1,024 s. The loop benches were done after
62 minutes (81 before), but the block benches' runs had waited for them, so that the tuning
benches, the pump and divider samples and the rest ran in the last 28 minutes. The machine was
busy throughout, so the order of the runs moved no time. Two waits were mended after it. The
tuning bench at ff ran its five divider count cases one at a time, because each waited behind
sign-off's own deck samples, which held seven of the eight cores, and the faults ran the model
bench twice in turn (tt and ss, then ff), each time ending with its noise runs after its damping
DAC. The block benches now count only their own runs, and the model bench starts its noise runs
beside the damping DAC. Less work is the remaining way to a shorter CI run: the loop benches' runs
took 26,700 s of the 38,600 s that the loop, model and tuning benches simulated in that run.
