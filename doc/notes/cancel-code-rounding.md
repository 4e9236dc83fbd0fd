# Cancellation code rounding was off by a factor

## Failure
The unit test of `cancel_code` read 1 for an edge error of 2048/65536 periods, where
round(16 φ) with ties towards minus gives 0, and 1 for −2048/65536 where −1 is expected.
The model's own codes still agreed with the RTL's model run, since both used the same function.

## Cause
The half that sets the rounding point was written as 4096/131072 (1/32) instead of 1/2 in units
of the code.

## Fix
The code is ceil(16 φ − 1/2), computed as −((4096 − 2 u) // 8192) for an error of u/65536.
The RTL rounds the same way from acc1[15:11] alone, since ties towards minus need no lower bits:
c = 16 · carry2 − ((acc1 + 2048) >> 12). The tests now check ties, both clamps and the RTL
against codes computed from its own ratio sequence rather than against the model alone.
