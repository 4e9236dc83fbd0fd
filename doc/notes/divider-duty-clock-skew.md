# Divide-by-two duty drifting with the corner

## Failure
The first divide-by-two gave a duty cycle of 50.22 % at tt but 51.98 % at ss and 49.11 % at ff.
With mismatch, 20 samples at ss reached 52.83 %, over the 52 % limit.

## Cause
The slave latch's pull-up was clocked by ckb, one inverter ahead of ck, which clocked its
pull-down, so the output rose one inverter delay earlier than it fell. A wider PMOS in the first
output inverter cancelled that skew at tt only. The output chain after the slave also had an odd
number of stages, so its rising and falling edges passed through different mixes of PMOS and
NMOS pull-ups.

## Fix
Both latch clocks now come one stage after the same node. The input inverter drives `ckx`, an
inverter makes ck from it and a pass gate makes ckb from it, sized so that the two switch
together. The output gate's NOR takes `sb`, so each clk_out edge passes through two PMOS and two
NMOS transitions after the clock. clk_fb is taken from `s` and keeps the same phase as clk_out.

| Corner | Duty, nominal | Duty, 20 mismatch samples |
|---|---|---|
| tt_27C_1v80 | 50.04 % | 49.35 to 50.92 % |
| ss_125C_1v71 | 49.72 % | 48.70 to 50.93 % |
| ff_m40C_1v89 | 49.82 % | 49.34 to 50.45 % |

Figures from `signoff sim signoff/mastip.toml divider --corner NAME --samples 20`, schematic,
with the clk_en gate in the path and clk_en high.

The divider deck also starts the gate's synchroniser and latch and the multi-modulus divider's
dynamic nodes with `.ic`. Before, its operating point at ss failed both gmin stepping methods
and was reached only by source stepping. Now it converges directly at tt and ss, and at ff
through ngspice's dynamic gmin stepping.
