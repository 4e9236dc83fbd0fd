Design review
=============

The plan of Mastip was reviewed before any circuit was drawn, by reading and arithmetic, and the
plan was changed where a finding held. A second reading of the plan added the cases R1 to R5. Each
row gives the failing case, how bad it is, the fix, and the test or run that covers it now. Where
nothing covers a finding yet, the row says so, and the item stands in ``signoff/pending``. The
review of the first transistor loop added B1 to B10, and a review of the revised plan D1 to D5.
The review of the calibrated loop and of the cancellation plan added E1 to E14 and G1 to G5, of
which E1 to E5, G1 and G4 are built so far, and the review of the cancellation H1 to H14 and
J1 to J4, of which H6, H7 and J4 are built. The rest come with the changes that build them.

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
     - Model bench ``bw_mhz`` at every scaling point and corner; unit test of the −3 dB point
       of a second-order loop (2.058 · ω_n at ζ = 0.707) in ``tests/test_model.py``.
   * - F2
     - MASH noise integrated with the pole inside the loop came to about 71 to 78 ps at 504 MHz.
     - breaks the jitter row
     - Low crossover, zero at a fifth of it, pole at 2.5 to 3 MHz on a scaled mirror node.
     - Model bench ``jitter_ps`` and ``jitter_worst_ps``; unit tests of the jitter integral and
       of the bit-exact MASH spectrum against its closed form.
   * - F3
     - The eight-cycle frequency ripple with the MASH running never stayed inside 0.1 % after
       the 480 to 504 MHz hop, and fixed damping codes can't hold the crossover window.
     - breaks the settling row
     - Retargeted loop; the damping code of the chosen band set from a gain measured in the
       band search (see R2 for the measurement itself).
     - Model bench ``settle_us`` over 100 seeds; logic bench damping cases. The settling row is
       not met (see D1).
   * - F4
     - During band search the detector kept driving the damping path, which pulled the count.
     - breaks lock
     - Hold forces the detector into reset, so neither pump nor damping acts; hold voltages are
       buffered in ``bias``.
     - Pump deck figures ``hold_up_max_v`` and ``hold_dn_max_v``. No transistor band-search run
       with the control block in d_cosim has been made; the logic bench covers the sequence.
   * - F5
     - div_out counted on the reference clock aliases near 50 MHz and sits on the reference's
       edges in lock, so the count is random.
     - breaks band search and lock detection
     - Count on div_out, read in Gray code through a synchronizer.
     - Logic bench case with div_out from 0.5 to 1.5 · f_ref and aligned to ref within
       ±100 ps; reset test with div_out stopped and running.
   * - F6
     - One held voltage per band can't tell whether a hop fits in the chosen band.
     - breaks lock after a hop
     - Each band counted at 0.7 and 1.1 V and its range stored.
     - Logic bench cases at band edges, the 480 to 504 MHz hop, out-of-band hops and an
       unreachable target, with the tt, ss and ff band tables.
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
       N = 6.1 and 7.2 at the top of the fastest band, and ratio 15 at the slowest clk_fb.
   * - F11
     - A loop run preset to vctrl = 0.9 V started up to 11 % off frequency.
     - serious risk to model agreement and run time
     - The loop bench measures the tuning point at the corner and starts from it.
     - Loop bench ``initial_freq_error_pct``, taken from the run's own deck (see B2).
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
     - Logic bench: clk_en low through every search and during an out-of-band hop, and the
       tile's clock never above its target. Divider bench runs with the gate in the path.
   * - R2
     - The band search measures df/dV, which holds g_vi as well as K_cco. Two legal dies with
       equal crossover but 1.35× and 1.5× tuning get codes 1.35× apart, and the second misses
       bandwidth and peaking.
     - breaks bandwidth and peaking
     - damp gets a calibration input that turns its current on steadily during hold. The code
       comes from the count difference with it on and off.
     - Logic bench damping calibration over a ±35 % spread of K_cco and g_vi (crossover within
       0.95 to 1.2 MHz); the model bench runs with the codes that ``mastip/calibration.py`` finds.
   * - R3
     - With 1.35× bands and uneven binary steps, targets such as 560 MHz lie in no band with a
       5 % margin on both sides at 0.7 and 1.1 V, so cal_fail is set for a legal frequency.
     - false cal_fail
     - The search extrapolates each band to 0.6 and 1.2 V before it applies the margin, and
       adjacent bands step by at most 1.22×.
     - Logic bench target sweep from 300 to 600 MHz with the tt, ss and ff band tables; the
       tuning bench prints the largest step between band centres (``band_step_max``).
   * - R4
     - The settling row is judged on one MASH sequence, yet the ripple leaves only 2.7 sigma to
       the tolerance, so about one hop in eight settles late.
     - breaks the settling row in use
     - Run the hop from at least 100 fixed accumulator states and dither seeds at each corner
       and report the longest settling.
     - Model bench ``settle_us``, the longest over 100 accumulator states and dither seeds.
   * - R5
     - div_out runs at up to 132 MHz during a search at 300 MHz, but a flow constrained at
       50 MHz may leave 15 ns paths and still show positive slack.
     - wrong counts and ratios
     - Constrain div_out at its shortest period over every search and hop, taken from the
       tuning bench at the fast corner, including the ratio path to the divider's register.
     - ``flow/mastip_ctrl.sdc`` times div_out at its shortest period, with the ratio and cancel
       code outputs constrained to the mmd's and the cancel cell's capture; the flow bench's
       setup and hold rows at the slow and fast corners.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - 21.5 µA into 59.9 pF put the zero at f_c/3.6, and 16.6 pF on the pole node put the pole at
       2.1 MHz at ss with the MIM's spread. The loop equation gave up to 2.9 dB of peaking.
     - breaks the peaking row
     - C1 is 30 stacked pairs (106 pF) and the pole MIM six units (12.3 pF), so f_p is 2.76 MHz
       or more at every corner and scaling point. f_z ≤ f_c/5 holds at tt and ss and at ff except
       band 0 at 300 MHz (f_c/4.2, 1.56 dB of peaking). The larger C1 lets more MASH ripple
       through (see D1).
     - Model bench ``peaking_db`` and ``bw_mhz`` at every scaling point and corner; the planted
       ``pole_capacitor`` fault, which the peaking row catches.
   * - B2
     - The tuning point's frequency was taken during start-up while its voltages came from a
       later window, so the preset ran 0.16 to 0.21 % fast.
     - corrupts the preset and the fitted models
     - Frequency, pole voltage and replica current from one late window; a point fails when the
       window's halves differ by more than 0.01 %. The band search and slope use a short window.
     - ``tests/test_measure.py`` (settled frequency); loop bench ``initial_freq_error_pct`` from
       the run's own deck.
   * - B3
     - The short transistor runs started beyond the lock window and passed any positive
       correction, so a pump at half current passed; the fitted pole capacitor was fixed.
     - lock rows at ss and ff could pass a broken pump
     - Short runs from the settling run's end state at ±0.3 ns, reltol 1e-4; the charge must
       match the measured pump current within ±20 % plus 5 fC; pole capacitance and divider
       delays fitted per corner; an unmatched fitted name fails.
     - ``tests/test_loop.py`` (half current, swapped sign, unmatched name); loop bench at ss and ff.
   * - B4
     - The fractional phase window of ±6.45 ns let a steady 4 ns offset pass as lock.
     - fractional lock meant frequency lock only
     - The modulator's phase, summed from the presented ratios, is subtracted and the rest judged
       at ±0.5 ns.
     - ``tests/test_loop.py`` (4 ns offset fails); loop_frac at every corner.
   * - B5
     - The static phase error was read while still drifting, and a figure came from no bench.
     - misreported a row
     - Read only once the last two 20-cycle means differ by under 5 ps, otherwise no figure.
       README figures name their runs. With f_z near f_c/8 the step settles only after about
       4 µs, longer than a transistor run can take in CI, so the row stands in
       ``signoff/pending``.
     - ``tests/test_measure.py`` (settled and drifting cases); loop bench.
   * - B6
     - The damping DAC's DN side delivered 5.8 % less charge than UP on 300 ps pulses.
     - asymmetric proportional path
     - Self-cascoded follower and PMOS UP steering, then a small skewed inverter on each switch
       gate so that each steering pair makes before it breaks, the UP path's always-on device
       above its switch, W 2 switches and a W 16 L 0.5 follower pair. UP and DN charge now agree
       within −0.13 % (tt), −0.96 % (ss) and −0.93 % (ff), and the pulsed current per code is
       within 2.4 % of the steady current that the calibration counts. Codes other than 8 and
       device mismatch are not simulated.
     - Model bench ``damp_mismatch_pct`` at every corner (printed; the 2 % is a plan budget
       with no row).
   * - B7
     - The ÷2's slave was clocked by ckb one inverter ahead of ck, so the duty moved with the
       corner (52.83 % with mismatch at ss).
     - breaks the duty rows
     - ck and ckb both one stage after one node, an even number of stages to clk_out.
     - Divider bench ``duty_pct``, nominal and 20 mismatch samples at every corner.
   * - B8
     - The pump's worst mismatch sample is 4.2 to 4.6 %, its overlap 510 ps at ss.
     - breaks the pump mismatch row
     - Resized with the layout: PMOS units W 48 µm, NMOS units W 12 µm by L 0.6 µm (the
       follower's tails too), a two-inverter reset delay, and the detector and drivers sized on
       the extracted wiring. On the extracted block the worst of 20 samples is 1.96 % (tt),
       1.83 % (ss) and 2.15 % (ff), and the overlap 281, 365 and 206 ps.
     - ``pump_mismatch_mc`` and ``pump_mismatch`` in ``signoff/mastip.toml``, and
       ``pump_mismatch`` on pfd_cp alone in ``signoff/pfd_cp.toml``; the pump bench's
       ``overlap_ps`` and ``detector_gain`` (printed).
   * - B9
     - The code that decides the loop rows had no tests.
     - a wrong verdict would go unseen
     - Known-answer tests with synthetic edges, half current, a swapped sign and bands out of
       order.
     - ``tests/test_loop.py``, ``tests/test_measure.py``, ``tests/test_tuning.py``.
   * - B10
     - The ratio wrapped modulo 16, a hop could apply a half-updated setting, the ratio register
       reset to 8, and the div_out domain's reset released asynchronously.
     - wrong frequency or a phase kick
     - Clamp to 4 to 15 and flag bad settings, a shadow word crossing by toggle handshake,
       N_INT loaded before release, a reset synchronizer in each domain.
     - Logic bench cases for bad values and a write during a hop; reset test; ``tests/test_mash.py``.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With 0.031 % rms of eight-cycle ripple, ±0.1 % is under 3σ, so the longest settling over
       100 seeds reads 5 to 6 µs for a loop whose transient settles in 2 µs.
     - breaks the settling row
     - The model prints the ripple's peak and the transient's own settling beside the row's
       figure. The loop as sized does not hold the ripple's peak under 0.1 % (0.131 to 0.153 %
       with the six-unit pole MIM and the mended DAC), and the model puts it near 0.09 to 0.1 %
       even at the best loop that the zero and peaking rules allow. The same ripple holds the
       transistor fractional run outside the bench's ±0.1 % frequency window.
     - Model bench ``ripple_peak_pct`` and ``transient_settle_us``. Without the cancellation the
       peak stayed near 0.1 % (attempts in the settling design note); with it the peak is
       0.014 % at tt (see E1).
   * - D2
     - Calibrating at a hold voltage applies f_hold in place of f_target.
     - breaks bandwidth and peaking
     - The code comes from the relative cal step at both hold voltages, interpolated to the
       target, over windows of 1024 reference cycles.
     - Logic bench cases with the target at each margin of a band.
   * - D3
     - MASH jitter grows as 1/f_out, so settings below about 400 MHz miss 60 ps.
     - breaks jitter at settings the product offers
     - The crossover target falls to 1.0 MHz below 400 MHz in the fractional setting. The
       rounded code is raised by one where it would set a crossover under 0.97 MHz, which keeps
       the window's 0.95 MHz edge with the counts' ±2 %, so the lower target gains at most about
       half a code.
     - Model bench ``jitter_worst_ps`` (a stretch row); logic bench sweep below 400 MHz at
       every corner (crossover within 0.95 to 1.2 MHz); ``tests/test_calibration.py``.
   * - D4
     - A hop after cal_fail, between the cal counts or during the search corrupts the code or
       the counts.
     - breaks bandwidth, peaking and jitter in use
     - Hops only in lock or lock wait with calibration done, otherwise latched; after cal_fail a
       full search; the ratio frozen while a window is open.
     - Logic bench cases: hop during the search, during the calibration and after cal_fail.
   * - D5
     - Started in lock, the short runs saw 0.16 mV of vctrl change, below the simulator's
       tolerance.
     - the every-corner lock check had no signal
     - ±0.3 ns offsets at reltol 1e-4, with the charge held to the prediction.
     - Loop bench at ss and ff; ``tests/test_loop.py``.

Review of the calibrated loop and the cancellation
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The proportional path turns each detector pulse straight into a frequency kick, so the
       MASH's edge error reaches the oscillator almost unfiltered. After the 480 to 504 MHz hop
       the eight-cycle average frequency rippled by 0.134, 0.153 and 0.130 % at its peak in the
       model (tt, ss, ff), and by −0.107 % in the whole transistor run at tt, against 0.1 %.
     - breaks the settling row and both fractional lock rows
     - The cancel cell puts −I_d · φ · T_out into the pole node at each divider edge, from the
       modulator's code c = round(16 · φ), through a window of one clk_fb period opened by
       div_out.
     - Cancel bench rows ``cancel_gain``, ``cancel_gain_mc`` and ``cancel_centroid``; model
       bench ``settle_us`` and the ripple with the cancellation on and off; ``loop_frac`` on
       transistors with the cancel cell and the modulator's code in d_cosim
       (``ripple_peak_pct``); the planted fault ``cancel_sign``.
   * - E2
     - With a ripple above 0.1 %, ``settle_us`` was the ripple's last excursion before the run's
       end and grew with the run's length.
     - misreports the settling row
     - A last exit in the second half of the window prints as not settled, with the number of
       seeds that exit there.
     - ``tests/test_model.py``: a rippling loop prints not settled at 6, 9 and 12 µs, and a late
       exit prints not settled.
   * - E3
     - The ripple's peak and rms held the hop transient's tail, and the pump's flicker was scaled
       by the duty instead of its square, with a fixed duty.
     - misleads loop sizing
     - Each seed's mean-ratio transient is subtracted before the ripple is taken. Flicker scales
       with the duty squared, and the duty comes from the phase errors of a locked run.
     - ``tests/test_model.py``: the ripple metric on a synthetic transient with a known ripple,
       and the pump duty and its scaling.
   * - G1
     - If the code were presented with the ratio it belongs to, it would meet the edge before its
       own, since the mmd's register takes the ratio one clk_fb cycle before div_out rises and
       that ratio governs the next cycle. The ripple would then stay near 0.08 %.
     - breaks the settling row
     - The code passes one more register than the ratio, so the code that the cancel cell takes
       at div_out edge k is that of edge k.
     - Logic bench code checks over at least 10,000 edges at N = 6.1, 9.6 and 10.08 with dither
       on and off; ``tests/test_logic.py`` applies a patch that bypasses the extra register and
       checks that the comparison catches it; the tuning bench's MASH runs fit each cycle's
       measured edge error jointly on the codes at lags −1, 0 and +1 (weights 0.005, 1.025 and
       0.006 at tt, schematic, commit 5631a39; project rows ``code_alignment*``).
   * - E4
     - The static phase error printed no figure at any corner: the 1.2 µs runs ended before the
       mean phase error stopped moving by 5 ps, and the ±0.5 ns lock window would accept 3.3 times
       the row's limit.
     - the row had no figure
     - Charge balance: three six-cycle transistor runs from the settled state with the reference
       shifted by −100, 0 and +100 ps, each kept cycle's charge into C1 read through a 0 V probe,
       the fit Q = G · Δt + Q0, and the static phase error −Q0/G. The fit refuses a slope more
       than 20 % off the pump's current or known to worse than 10 %.
     - Loop bench ``static_phase_error_ps`` at every corner: 43.0 ps (tt), 127.7 ps (ss) and
       3.0 ps (ff), commit 3bbd627 at tt and ff and c88dc07 at ss (schematic, extracted pfd_cp);
       ``tests/test_charge_balance.py``: a known offset, a dead pump and noise alone refused.
   * - E5
     - With a dead pump the damping path alone removes the 2 ns step and holds about 20 ps of
       steady error, inside both lock windows, so the whole typical run never checked the
       integral path.
     - a broken pump passed the typical lock rows
     - C1's charge over the whole run, through the same probe, is held to the charge that the
       pump currents predict from the run's phase errors within ±20 % plus 5 fC, and ``locked``
       needs the match. The phase errors are taken from the static phase error, since a settled
       loop holds that offset at the detector with no net charge.
     - Loop bench at tt: 115.2 fC against 101.3 fC predicted (commit 3bbd627);
       ``tests/test_charge_balance.py``: the pump charge zeroed, half the pump and a missing probe
       fail.
   * - G4
     - Fitted against the applied reference shift, the charge balance reads about zero whatever
       the pump does, since the settled state already holds the offset; against the divider edge
       with a frequency mismatch at the hand-off it puts −81 to −297 ps into the intercept.
     - misreports the static phase error row
     - Each kept cycle's charge is fitted against its measured div_out less ref_in time at the
       detector's pins, never the applied shift.
     - Loop bench ``balance_gain_to_pump``: 1.046 (tt), 1.093 (ss) and 1.052 (ff);
       ``tests/test_charge_balance.py``: a loop drifting ±0.3 % in frequency gives the offset
       within 5 ps, and a phase error doubled, halved or reversed is caught.

Review of the cancellation
--------------------------

The loop with the cancel cell in it was reviewed by reading the cells, benches, model and RTL,
and by simulation. Its findings H6, H7 and J4 are built. The range bit, the capture on the
divider's load signal, the cancel cell's redrawing and the crossings come with later changes, and
their rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H6
     - In the two-run form at ss and ff the behavioural mmd's start pulse loaded its register at
       10 to 40 ps, while the co-simulated modulator's pins read 0000 until about 1.5 ns, so its
       first cycle counted 12 where 10 was presented and added about 4 ns to the intended 2 ns
       step. The ripple printed there was the tail of that step.
     - misreported ripple and lock margin at ss and ff
     - The behavioural mmd holds its counter until the modulator has left reset (2.2 ns) and
       takes its first ratio from its pins at the next clk_fb edge. Every loop run counts from its
       first cycle and is not locked on a miscount. The ripple is taken after the transient's
       mean path is subtracted, the step error is counted from the step's cycle, and the initial
       frequency error at ss and ff comes from the settling run's start.
     - ``loop_frac`` at ss and ff, commit fc04966: 0 miscounts in the settling run and both short
       runs, first phase error 2002 and 1993 ps, ripple 0.017 and 0.011 % peak;
       ``tests/test_loop.py``: a first cycle of 12 where 10 is presented fails, and the ripple
       metric on a decaying tail with a known ripple.
   * - H7
     - No loop figure saw the cancel cell. The code's correlation with the raw edge error read
       −0.998 at a cancellation gain of 1, 0 or 0.5, the fractional lock test passed with the cell
       off in 77, 94 and 48 % of modulator states, and a miswired cancel instance passed every row.
     - the cancellation could be dead in the loop while every row passed
     - A 0 V probe in series with the cancel output in the core. The ``loop_cancel`` bench fits
       each transistor cycle's cancel charge jointly on the codes at lags −1, 0 and +1 against
       −c · I_d · T_out/16 and prints the gain, sign and centroid. The planted fault
       ``cancel_output_open`` leaves the cancel output open in the core.
     - ``make loop-cancel``, outside sign-off in this revision for CI's time (its rows and the
       fault stand in ``signoff/pending``): gain 1.031 (tt), 1.073 (ss), 1.014
       (ff), sign +1, latest centroid 2.25, 2.53 and 2.11 ns (commit a469de2 at tt and ss, cdb7ab5
       at ff); the fault read gain 0 and sign 0 on a patched copy at tt; ``tests/test_code_fit.py`` and
       ``tests/test_loop_cancel.py``.
   * - J4
     - A separate 16-cycle transistor core run at every corner, with a planted fault that reruns
       it, costs 3.6 to 16 minutes a corner at 669 to 3,026 CPU seconds per simulated µs, on a CI
       whose clean-clone runs took 4,284 and 7,083 s of their 7,200.
     - CI could overrun and the work not land
     - ``loop_cancel`` runs ten transistor cycles a corner from the end of a behavioural
       settling run, no bench adds a whole loop run, and the cancel deck integrates in the
       circuit at a coarser step.
     - ``.ci/run``'s printed length and its CPU table. The bench cost 27 to 38 CPU minutes a
       corner as first built, and 16 to 17 with a 0.5 µs settling run and its cycles at the usual
       reltol (978 and 1,036 CPU s at ss and tt, commit a469de2), still well over the plan's 5 minutes
       (design note "The in-loop cancel bench costs far more than the plan's five minutes").
