# Initial frequency error at ss and ff came from the short runs' deck

## Failure
The two-run form printed as `initial_freq_error_pct` the frequency of the transistor deck that
starts the short runs from the settling run's end state, which is near lock by construction.
The settling run, which takes the step, starts from the preset.

## Cause
Both the settling deck and the short runs' deck have a run with the reference copying div_out
to find their first divider edge, and the two-run form kept the later one's frequency.

## Fix
The figure now comes from the settling deck's run, from the preset, as the model's start does.
