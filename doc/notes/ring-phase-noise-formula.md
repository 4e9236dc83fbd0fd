# Ring phase noise read 13 dB high

## Failure
The first estimate of the ring's phase noise from its impulse sensitivity function used
L(Δf) = Γ_rms² · (i_n²/Δf) / (4 · q_max² · Δf²), as written in the machine's working notes. It
put the ring about 13 dB above what a direct random-walk simulation of the same white current
noise gives.

## Cause
That form mixes angular and ordinary frequency. With Δω = 2π · Δf, the white-noise result of the
impulse sensitivity function is Γ_rms² · (i_n²/Δf) / (2 · q_max² · Δω²), which is
Γ_rms² · (i_n²/Δf) / (8π² · q_max² · Δf²). The two differ by 2π², about 13 dB.

## Fix
`mastip/noise.py` uses the second form. A unit test in `tests/test_noise.py` checks it against a
random-walk simulation of phase driven by white current noise through a known Γ. The flicker
term is summed device by device, since the PMOS and NMOS flicker of one stage are independent
and a lumped node spectrum let them cancel.
