# First runs of the charge-balance bench

## Failure
The first typical loop bench with the charge balance (commit c88dc07) stopped with
`KeyError: 'band'` after its whole transistor run of 2,465 CPU seconds, and printed no figure.
An earlier trial stopped with `AttributeError` after its first balance run.

## Cause
The whole run's end state held vctrl, the pole node and the bias filter but not the tuning
point's band, which the short runs' deck needs. The trial took the divider's counts as an array,
but `divider_counts` returns a list.

## Fix
The end state is merged into the tuning point before the short runs start (commit a47d615), and
the counts are checked as a list (commit c88dc07). Unit tests now run the bench's charge balance,
the whole run's charge checks and the two-run form's start on synthetic tables. The typical figures
come from a rerun at commit 4d01881 that reused the finished ngspice runs of that bench, since
their decks were identical.
