Design review
=============

The plan of Mastip was reviewed before any circuit was drawn, by reading and arithmetic, and the
plan was changed where a finding held. A second reading of the plan added the cases R1 to R5. Each
row gives the failing case, how bad it is, the fix, and the test or run that covers it now. Where
nothing covers a finding yet, the row says which later part will, and the item stands in
``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The crossover was budgeted as if it were the closed-loop bandwidth. The −3 dB point of H
       lies near 1.6 times the crossover, so a 1.8 MHz crossover gives about 2.9 MHz.
     - breaks the bandwidth row
     - Crossover set to 1.05 MHz (0.95 to 1.2 MHz), and the bandwidth row read from |H|.
     - Nothing yet. The model bench (next part) prints the −3 dB bandwidth of H.
   * - F2
     - MASH noise integrated with the pole inside the loop came to about 71 to 78 ps at 504 MHz.
     - breaks the jitter row
     - Low crossover, zero at a fifth of it, pole at 2.5 to 3 MHz on a scaled mirror node.
     - Nothing yet. The model bench's jitter figure (next part).
   * - F3
     - The eight-cycle frequency ripple with the MASH running never stayed inside 0.1 % after
       the 480 to 504 MHz hop, and fixed damping codes can't hold the crossover window.
     - breaks the settling row
     - Retargeted loop; the damping code of the chosen band set from a gain measured in the
       band search (see R2 for the measurement itself).
     - Nothing yet. Model settling figure and the logic bench (next part).
   * - F4
     - During band search the detector kept driving the damping path, which pulled the count.
     - breaks lock
     - Hold forces the detector into reset, so neither pump nor damping acts; hold voltages are
       buffered in ``bias``.
     - Pump deck figures ``hold_up_max_v`` and ``hold_dn_max_v``. The transistor band-search
       run comes with the logic.
   * - F5
     - div_out counted on the reference clock aliases near 50 MHz and sits on the reference's
       edges in lock, so the count is random.
     - breaks band search and lock detection
     - Count on div_out, read in Gray code through a synchronizer.
     - Nothing yet. Logic bench and reset test (next part).
   * - F6
     - One held voltage per band can't tell whether a hop fits in the chosen band.
     - breaks lock after a hop
     - Each band counted at 0.7 and 1.1 V and its range stored.
     - Nothing yet. Logic bench (next part).
   * - F7
     - Pump mirrors at L = 0.30 µm mismatch by about 5 to 6 % per device whatever the width.
     - breaks the pump mismatch row
     - Mirror sources are series stacks of L = 0.30 µm units.
     - Pump deck ``mismatch_pct`` and the 20-sample row at every corner.
   * - F8
     - A drain-switched pump dumps about 8 fC a cycle into vctrl at fast-cold and 0.6 V, which
       is 316 ps of static phase error.
     - breaks the static phase error row
     - Current steering, the off branch into a node held at vctrl by a unity-gain buffer.
     - Pump deck ``net_charge_fc_*`` at 0.6, 0.9 and 1.2 V; loop ``static_phase_error_ps``.
   * - F9
     - The zero ties per-band tuning to the loop parts, and the first sizes tuned only 1.1×.
     - breaks range and overlap rows
     - C1 / I_cp of 3 pF/µA (60 pF, 20 µA), at least 1.35× per band.
     - Tuning bench ``overlap_pct``, ``f_low_mhz`` and ``f_high_mhz``.
   * - F10
     - The ratio update from the MASH to the divider was verified nowhere.
     - serious risk to fractional lock
     - The divider takes its ratio into a local register on a fixed phase of its own cycle.
     - Tuning bench ``count_error`` over static ratios 4 and 15 and MASH sequences for
       N = 6.1 and 7.2 at the top of the fastest band. Its planted fault comes with the logic.
   * - F11
     - A loop run preset to vctrl = 0.9 V started up to 11 % off frequency.
     - serious risk to model agreement and run time
     - The loop bench measures the tuning point at the corner and starts from it.
     - Loop bench ``initial_freq_error_pct``.
   * - F12
     - The whole transistor loop may take more than 30 minutes a corner.
     - serious risk to CI and the lock rows' form
     - Run time measured at typical, and the two-run form chosen where needed.
     - Loop bench ``cpu_s_per_us``; the figures in the README.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A hop from 300 to 450 MHz falls outside the stored range. The search then counts the top
       band at 1.1 V, and the tile gets about 660 MHz from the ungated ÷2 for a whole window.
     - corrupts the tile's state
     - A glitch-free gate on clk_out, closed by the sequencer from before hold until lock.
       clk_fb keeps running.
     - Not built. It comes with the sequencer, and the logic bench checks clk_out during an
       out-of-band hop.
   * - R2
     - The band search measures df/dV, which holds g_vi as well as K_cco. Two legal dies with
       equal crossover but 1.35× and 1.5× tuning get codes 1.35× apart, and the second misses
       bandwidth and peaking.
     - breaks bandwidth and peaking
     - damp gets a calibration input that turns its current on steadily during hold. The code
       comes from the count difference with it on and off.
     - Not built. It comes with the band search, and the model rows run with the codes it finds.
   * - R3
     - With 1.35× bands and uneven binary steps, targets such as 560 MHz lie in no band with a
       5 % margin on both sides at 0.7 and 1.1 V, so cal_fail is set for a legal frequency.
     - false cal_fail
     - The search extrapolates each band to 0.6 and 1.2 V before it applies the margin, and
       adjacent bands step by at most 1.22×.
     - The tuning bench prints the largest step between band centres (``band_step_max``), which
       no row gates yet. The extrapolation comes with the band search, with a target sweep in
       the logic bench.
   * - R4
     - The settling row is judged on one MASH sequence, yet the ripple leaves only 2.7 sigma to
       the tolerance, so about one hop in eight settles late.
     - breaks the settling row in use
     - Run the hop from at least 100 fixed accumulator states and dither seeds at each corner
       and report the longest settling.
     - Not built. It comes with the model bench.
   * - R5
     - div_out runs at up to 132 MHz during a search at 300 MHz, but a flow constrained at
       50 MHz may leave 15 ns paths and still show positive slack.
     - wrong counts and ratios
     - Constrain div_out at its shortest period over every search and hop, taken from the
       tuning bench at the fast corner, including the ratio path to the divider's register.
     - Not built. It comes with the flow script.
