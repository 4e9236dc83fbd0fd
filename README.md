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

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Lock, integer N = 12 | locked, lock time 0.83 µs after a 2.00 ns phase step, held to the end of a 2.0 µs run | locks and holds | `loop`, whole transistor loop, tt | schematic |
| Lock, fractional N = 10.08 | locked, lock time 1.09 µs, held to the end of a 2.2 µs run; power 3.24 mW | locks and holds | `loop_frac`, whole transistor loop, tt | schematic |
| Static phase error, integer | 49.8 ps (mean of the last 20 cycles of a 2.0 µs run; 31.1 ps at the end of a 3 µs run) | ≤ 150 ps | `loop`, whole transistor loop, tt | schematic |
| Power at 600 MHz | 3.50 mW | ≤ 11 mW | `loop`, whole transistor loop, tt, from lock to the end | schematic |
| Initial frequency error of the preset | 0.00003 % (N = 12), −0.0005 % (N = 10.08) | none | `loop` and `loop_frac` tuning point, tt | schematic |
| Lock at ss and ff | N = 12 locked at ss (0.58 µs) and ff (0.84 µs); N = 10.08 locked at ss (1.28 µs) and ff (1.26 µs); no miscount in the short runs, vctrl 4.3 to 4.8 mV higher with the reference ahead than behind | locks and holds | `loop` and `loop_frac`, two-run form | schematic and fitted behavioural oscillator and dividers |
| Static phase error at ss and ff | 48.4 ps (ss), 21.7 ps (ff) | ≤ 150 ps | `loop`, two-run form (settling run) | transistor detector and pump, behavioural oscillator |
| Output range covered | 227.9 to 713.6 MHz (tt), 220.3 to 669.6 (ss), 249.6 to 788.4 (ff) | 300 to 600 MHz | `tuning`, each corner | schematic |
| Overlap of adjacent bands, worst pair | 69.7 % (tt), 54.5 % (ss), 78.7 % (ff) | ≥ 10 % | `tuning`, each corner | schematic |
| Largest step between band centres | 1.148 (tt), 1.164 (ss), 1.130 (ff) | ≤ 1.22 (plan, printed, not gated) | `tuning`, each corner | schematic |
| Divider miscounts, ratios 4 and 15 and MASH N = 6.1 and 7.2 | 0 at every corner | 0 | `tuning`, band 7 at 1.2 V | schematic, modulator in d_cosim |
| UP/DOWN mismatch, 0.6 to 1.2 V | 0.69 % (tt), 1.37 % (ss), 0.47 % (ff) | ≤ 4 % | `pump`, each corner | schematic |
| UP/DOWN mismatch, 20 mismatch samples | worst 4.20 % (tt), 4.11 % (ss), 4.57 % (ff) | ≤ 4 % | `pump`, 20 samples a corner | schematic, **not met** |
| Net charge per cycle, equal pulses, at 0.6 / 0.9 / 1.2 V | 0.07 / −0.18 / −0.02 fC (tt), 0.19 / 1.07 / −1.26 fC (ss), −0.09 / −0.62 / 0.60 fC (ff) | 0.5 fC (plan budget) | `pump`, each corner | schematic |
| UP/DOWN overlap | 362 ps (tt), 510 ps (ss), 278 ps (ff) | 150 to 400 ps (plan) | `pump`, each corner | schematic |
| Output duty cycle at 600 MHz | 50.22 % (tt), 51.98 % (ss), 49.11 % (ff) | 48 to 52 % | `divider`, each corner | schematic |
| Output duty cycle, 20 mismatch samples | 49.31 to 50.79 % (tt), 50.73 to 52.83 % (ss), 48.45 to 49.52 % (ff) | 48 to 52 % | `divider`, 20 samples a corner | schematic, **not met** at ss |

The bench runs named here are those of `signoff run signoff/mastip.toml` on this project, which
`.ci/run` repeats. The plots are generated files: `doc/plots/tuning.png` is drawn by
`bench/tuning.py` from its band table at tt (ngspice with the kit's settings), and
`doc/plots/lock_integer.png` and `doc/plots/lock_fractional.png` are the `lock.png` that
`bench/loop.py` writes in the sign-off run's `loop` and `loop_frac` folders at tt. The phase-domain model, the control logic and the pump layout are not built
yet, so the bandwidth, peaking, settling, jitter, agreement, logic and slack rows have no figure.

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

A whole transistor run of the loop simulates about 560 kit transistors at 50 time steps a cycle
of the oscillator. At tt it cost 693 CPU seconds per simulated microsecond in the integer
setting and 870 in the fractional setting in a CI run (978 in the integer setting during an
earlier sign-off run on a busier machine) (`cpu_s_per_us` in the output of `loop` and
`loop_frac`). A run of 2.0 µs (integer) or 2.2 µs (fractional) with its tuning point then takes
40 to 50 minutes, over the 30 minutes a corner that the specification allows, so at the slow and
fast corners the two-run form stands in for the loop rows. The typical rows stay on the whole
transistor loop.

The two-run form at a corner is made of:
1. A settling run in which the oscillator, the ÷2 and the divider are the behavioural models of
   `bench/behavioural`, fitted to that corner's tuning point (band centre, control slope, gain
   and conductance of the pole node, replica current). Bias, detector, pump, damping DAC and C1
   stay transistors. It costs about 300 CPU seconds per simulated microsecond.
2. Two runs of ten reference cycles on transistors alone, started from the preset with the
   reference 1 ns ahead and 1 ns behind. Every divider cycle must count right, and vctrl must
   rise more with the reference ahead.

`locked` at those corners needs all three, and the bench's output says which run made each figure.
Sign-off dispatches its runs in the order of the rows, so the whole typical loop runs start after
the mismatch samples of the pump and divider benches. A whole `.ci/run` took about 55 minutes on
8 cores.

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
