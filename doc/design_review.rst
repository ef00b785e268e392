Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
specification and the plan. They worked concrete cases through it and reported eleven faults (R1 to R11). A second
reading of the plan and the specification gave five more cases (C1 to C5), which were checked against the first
circuits. Each row names the test or run that covers it. Where that test belongs to a part not built yet, the row
says so and the part stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - R = 20 kOhm, C1 = 25 pF, C2 = 0.7 pF at 49 uA and 200 MHz/V reaches 3.37 MHz once the half-period sampling
       delay and the Cp2 pole are in, above the 3.3 MHz limit at tt with no trim error.
     - high
     - Crossover 1.47 MHz with C1 = 32 pF, C2 = 0.9 pF and about 38 uA. Gain spread held to 0.78 to 1.25.
       Bandwidth taken from the same closed-loop model as phase margin.
     - ``model/size_loop.py`` sizes the loop from the Kvco that the tuning bench measures, and
       ``tests/test_loop.py`` reproduces both cases. The model rows bandwidth_min, bandwidth_max and phase_margin
       come with the model bench (pending).
   * - R2
     - Two bands count 135 and 127 against 128 at V_mid. A plain binary search keeps the farther one, which needs
       -5.2 % with only 5 % of span.
     - high
     - One more count of the neighbouring band, keeping the nearer.
     - Logic bench case with the target just past a band edge, and the cold_lock row. Not built yet (pending).
   * - R3
     - Range, overlap and phase spacing judged on the schematic ring, so a layout fault moves no figure.
     - high
     - The drawn ring's layout key goes into ``ankiro.toml`` and ``signoff/ring.toml`` judges DRC, LVS and a ring row.
     - Layout fault (widened ring-node wire) against the phases row. Not built yet (pending).
   * - R4
     - Mapping code k to band 15 - k leaves the set of bands unchanged, so such a fault moves no row.
     - medium
     - The planted fault inverts bit 0 alone, so codes 1 and 2 select bands 0 and 3 and the overlap turns negative.
     - Fault entry against band_overlap, to be added once that row is met at every corner (pending).
   * - R5
     - With body effect the follower needs 0.63 V and the window at ss, -40 C, 1.71 V shrinks to 0.23 V, under one
       band step.
     - high
     - Follower in deep n-well with body on source, lvt offset diode, 0.25 V pump headroom, band span at least
       1.25 times the largest bank step at the narrowest window.
     - The tuning bench prints the window floor, ceiling and width at every corner. The ss, -40 C, 1.71 V run is
       ``make crossings`` outside CI, recorded in ``doc/notes/atten.md``.
   * - R6
     - Calibration taps that follow VDD read Kvco at half its value at ss, -40 C, 1.71 V and double Icp. The
       constant-gm current and res_high_po move the loop gain outside 0.78 to 1.25.
     - high
     - Taps on a replica of the window floor, stepped by the unit current through res_high_po, so the trim holds
       Kvco x Icp x R / N.
     - ``calforce`` is built that way (``bench/blocks/calforce.sp``). The model rows at every corner and the
       cal_fail case of the logic bench come later (pending).
   * - R7
     - The reference runs through standby while the divider is gated, so UP is set and stays set, and the first
       comparison on exit reports a 19 ns lag.
     - high
     - The PFD has a clear held in standby and released with the divider reset on one reference edge. The swallow
       counter restarts synchronously.
     - ``pfd`` has the clr input and ``swallow`` a synchronous rst (their block benches). The loop bench holds the
       clear until it lets exactly one reference edge through. The standby bench and the relock row come later
       (pending).
   * - R8
     - 30 mV of droop in 100 us on 33 pF allows 8 nA. At ff, 125 C, 1.71 V the switches leak about nine times more
       than at the corner first budgeted.
     - high
     - Droop budget at ff, 125 C, 1.71 V. T-switches on vf with their middle nodes held at vdum by cpamp, which
       stays on in standby.
     - ``cp`` and ``calforce`` use T-switches. Their block benches report the leakage onto vf at ff -40 C,
       ss 125 C and ff 125 C 1.71 V. The hold bench and its row come later (pending).
   * - R9
     - Lock at N = 15 in a band that tops out at 797 MHz, then write N = 16. Seven windows in eight still read 32
       and lost is never set.
     - medium
     - Window differences accumulate while locked and lost is set at two counts. Lost and a write to N restart the
       band search.
     - Logic bench case with a railed loop after a change of N. Not built yet (pending).
   * - R10
     - With 2.67 ps random sigma a spacing and 3 ps systematic, a fixed seed misses 12 ps in about 11 % of draws.
     - medium
     - Random sigma at most 2.4 ps a spacing.
     - The phase_spacing row with its 20 samples. Not built yet (pending).
   * - R11
     - 3 us at 50 steps a cycle is 120,000 time points with about 600 devices, so the loop bench alone can pass the
       30-minute CI target.
     - medium
     - Record the loop bench CPU time at every corner and move to the two-run form where it passes 20 minutes.
     - The loop bench prints ``loop_cpu_s`` and ``preset_cpu_s``. The figure at tt is recorded in the README and
       ``doc/notes/loop.md``.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Taps that reach vf through switches alone move 33 pF by 0.19 V at 1 uA in over 6 us, while the Kvco slot
       leaves 0.34 us after counting.
     - high
     - calforce drives vf from the selected tap through a unity-gain buffer of 80 uA tail that slews the filter.
     - ``bench/blocks/calforce.sp`` (lumped 34 pF, settled within 2 mV in 0.38 us at tt) and
       ``bench/blocks/calforce_lpf.sp`` (real filter, 1.32 us at tt because C1 charges through R). The calibration
       slot and the model's use of that settling come with the model (pending).
   * - C2
     - A part locked at 27 C, 1.8 V, half a band step above V_mid, cools to -40 C at 1.71 V. The ceiling falls and
       the floor rises until V_F rails, and the search that follows stops every lane.
     - high
     - Size the band span for one step plus the V_F drift of a locked band over temperature and supply, and add a
       row that locks at one extreme and moves to the other.
     - Not built yet (pending as case-locked-band-drift).
   * - C3
     - The prescaler has no reset, so on standby exit the swallow release lands anywhere in one prescaler period,
       up to 3.3 ns of phase error against a 2 ns budget.
     - high
     - Reset the prescaler too, release it and swallow together through a synchroniser clocked by phase 0, and take
       relock as the worst over restart phases.
     - Still open (pending as case-prescaler-reset). The prescaler has no reset input yet.
   * - C4
     - The lock detector samples the div_clk count on the reference edges that a locked loop aligns div_clk to, so
       windows read 31, 32 and 33, and a binary count caught in transition can set lost on a healthy loop.
     - high
     - Gray-code the div_clk counter and capture it on the falling reference edge. Sweep the div_clk delay with
       jitter in the logic bench.
     - Not built yet (pending as case-lock-detector-sampling). The rule is in the control logic description of
       the README.
   * - C5
     - Trimmed at -40 C and warmed to 125 C, the constant-gm pump current rises about 1.7 times while Kvco does not
       fall with it, so the bandwidth passes 3.3 MHz.
     - high
     - Add post-trim drift to the gain budget and compensate the unit current against the measured Kvco drift.
       Check bandwidth and phase margin with codes trimmed at the opposite temperature.
     - Not built yet (pending as case-trim-drift). The bias bench records the current against temperature.
