# Mastip

Mastip is a fractional-N clock synthesizer for SKY130 at 1.8 V ±5 % and −40 to 125 °C. It
multiplies a 50 MHz reference to a tile clock of 300 to 600 MHz and hops between frequencies for
voltage and frequency scaling. Its loop filter has no resistor. A MIM capacitor integrates the
charge-pump current, and a damping DAC injects a current proportional to each UP and DOWN pulse
straight into the oscillator's V-I mirror node, which takes the place of the series resistor.

```
 ref_in 50 MHz ─────────────┐
                            ▼
 div_out ──────────────►┌────────┐ up,upb,dn,dnb ┌──────┐ idamp (pulses)
    ▲                   │ pfd_cp │──────────────►│ damp │─────────────┐
    │                   └───┬────┘               └──▲───┘             ▼
    │                       │ 20 µA          ireplica│       ┌───────────────────────┐ vco_out ┌──────┐ clk_out
    │                       ▼                        └───────│ vco: V-I, pole node,  │────────►│ div2 │──────► tile
    │                     vctrl ─────────────────────────────►│ 3-stage ring, bands,  │600-1200 └──┬───┘ 300-600 MHz
    │                   ┌───┴───┐                             │ level shifter         │           │ clk_fb
    │                   │ lf    │ 60 pF MIM                   └───────────────────────┘           ▼
    │                   └───────┘                                                           ┌─────┐
    └───────────────────────────────────────────────────────────────────────────────────────│ mmd │ ratio 4..15
                                                                                            └─────┘
 bias: beta multiplier with start-up, 10 µA to pfd_cp and vco, buffered hold voltages 0.70 and 1.10 V
 MASH 1-1 (rtl/mastip_mash.sv), clocked by div_out, drives ratio[3:0] through kit buffers
```

## Results

Each figure names the run that made it. All come from schematics (xschem netlists with junction
areas and estimated wire loads) simulated in ngspice; nothing here is extracted from a layout, and
the phase-domain model is not built yet.

RESULTS_TABLE

Rows that are not met, or whose benches are not built yet, stand in `signoff/pending` with their
reasons.

## Use

You need the tools of this machine (ngspice 45, xschem, Verilator with ngspice's `vlnggen`,
Python 3.11) and the sign-off command `signoff`, which judges every figure against the
specification. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure stands on the pending list.

| command | what it does |
|---|---|
| `make loop` | builds everything and runs the closed loop on transistors at the typical corner, integer (N = 12) and fractional (N = 10.08), writing `doc/plots/lock_integer.png` and `doc/plots/lock_fractional.png` |
| `make test` | builds everything and runs the unit tests (`python3 -m pytest -q tests`) |
| `make tuning` | runs the tuning bench at typical and writes `doc/plots/tuning.png` |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

A whole transistor loop run takes long (see Run time), so start `make loop` in the background.
`.ci/run` installs the Python packages of `requirements.txt` in `.venv`, builds, tests and signs off.

## Ports

`spice/mastip_core.spice` instantiates the cells. Bus bits are separate pins, bit 0 the LSB.

| Pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % |
| en | in | enables bias and oscillator |
| ref_in | in | 50 MHz reference, CMOS levels |
| hold, vsel | in | hold forces the detector into reset and ties vctrl to 1.10 V (vsel = 1) or 0.70 V (vsel = 0) |
| band0..band2 | in | oscillator band, 7 the fastest |
| damp0..damp3 | in | damping code, I_d = I_rep · code / 16 |
| ratio0..ratio3 | in | divider ratio 4 to 15, from the modulator in the div_out domain |
| clk_out | out | tile clock, f_vco / 2, into 200 fF |
| div_out | out | divided clock, rising edge compared at the detector |

| Cell | Ports (in order) | Contents |
|---|---|---|
| bias | vdd vss en ibias_cp ibias_vco vhold_lo vhold_hi | beta multiplier with start-up, two 10 µA sinks, resistor divider and two followers |
| pfd_cp | vdd vss ref div ibias_cp hold vsel vhold_lo vhold_hi vctrl up upb dn dnb | NOR tri-state PFD with reset delay, steering pump with stacked mirrors, vctrl-following dummy node, hold switches |
| damp | vdd vss up upb dn dnb damp0 damp1 damp2 damp3 ireplica idamp | 4-bit steering current DAC from the V-I replica |
| lf | vctrl vss | 60 pF stacked MIM |
| vco | vdd vss en ibias_vco vctrl idamp band0 band1 band2 ireplica vco_out | V-I converter, 1:16 pole node with 16 pF, 3-stage starved ring, MIM bands, level shifter |
| div2 | vdd vss vco_out clk_out clk_fb | master-slave ÷2, buffers to the tile and to mmd |
| mmd | vdd vss clk_fb ratio0 ratio1 ratio2 ratio3 div_out | three TSPC 2/3 cells with range extension, ratio register loaded once a cycle |

A ratio that arrives after div_out rising edge k sets the interval from edge k + 1 to edge k + 2.

## Closed-loop benches

The `loop` and `loop_frac` benches (`bench/loop.py`) first measure, at the corner, the
oscillator chain (bias, vco, the idle damping DAC and div2) at a control voltage of 0.9 V, bisecting
for the band whose centre is nearest the target, then at 0.75 and 1.05 V and twice more to put
the oscillator on its target. The loop then starts from that band, with vctrl and the pole node
preset to the measured voltages, damping code 8, and the first reference edge 2 ns ahead of the
first div_out edge. The reference comes from a pulse with 100 ps edges through 50 Ω, clk_out
drives 200 fF, and in the fractional setting the modulator runs in d_cosim with its outputs through
kit buffers.

The loop is `locked` when, from some reference cycle to the end of the run and for at least the
last 20 reference cycles, every phase error at the detector inputs (div_out edge minus ref_in
edge) is within ±0.5 ns and every eight-cycle average output frequency is within 0.1 % of
N · 50 MHz. In the fractional setting the phase window widens by three output periods, which
covers the modulator's swing. The lock time is the time of that first cycle. The static phase
error is the magnitude of the mean phase error over the last 20 reference cycles, and power is
the mean supply power of the core from the lock time to the end.

## Run time

RUN_TIME

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | the analog leaf cells |
| spice/ | the hand-written core above them |
| rtl/ | the MASH 1-1 modulator and its d_cosim wrapper |
| bench/ | bench scripts and decks, and behavioural models of every cell for bench use only |
| mastip/ | measurement code, deck builders and the netlist check |
| tests/ | unit tests, with inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, design notes and plots |

The specification names only packages that this machine or its registries serve, so nothing
stands in for one.
