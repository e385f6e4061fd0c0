Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan and who worked concrete failing cases through it. A second
review of the plan and the specification added four cases (C1 to C4 below). Each row
gives the failing case, its severity, what we changed, and the test or run that covers
it today. Where that test does not exist yet the row says so, and the item is on the
pending list (``signoff/pending``) under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ratio was worded as an integer of 25 or 26 plus a fraction of 0 to 0.60.
       That leaves 3.84 to 3.90 GHz unreachable (3.87 GHz needs N = 25.8) and accepts
       25.0 to 25.33, which is below the output range.
     - high
     - N is one 5.24 fixed-point word, valid from 25.334 to 26.600, with the fraction
       running to 1 - 2^-24. The modulator takes the word as it is.
     - ``tests/rtl/run_mash111.sh`` runs the modulator at N = 25.334, 25.9, 26.6,
       25.9999 and the largest fraction. The range check and error flag belong to the
       register block, which is not built yet (pending ``logic_registers``).
   * - R2
     - Counting the 150 MHz divider output during a 10 us search resolves 0.4 %, about
       two bank steps.
     - high
     - A gated prescaler counts the first TSPC cell's input with the MMD held at 16,
       and the search ends with a comparison of the two nearest bands.
     - The ``mmd`` level brings that node out as ``ftap``. The counter and the search
       are not built yet (pending ``fast_counter``, ``logic_band_search``).
   * - R3
     - A plain binary search can end a whole step off target, and heating from -40 to
       125 C moves the lock point by about 0.11 V, so vtune drifts out of range.
     - high
     - Nearest-band search, lock window of 0.4 to 0.8 V, K_VCO of 60 MHz/V or more,
       and a vtune monitor at 0.35 and 0.85 V that makes the logic step the band.
     - The ``vco`` bench measures K_VCO at every code and corner. The monitor, the
       logic case and the drift figure are not built yet (pending ``vtune_monitor``,
       ``logic_band_search``, ``vco_drift``).
   * - R4
     - With C1/C2 = 25 and R3 C3 at 7 times the bandwidth the margin falls to 48 to
       50 degrees at slow, and the bandwidth to 0.98 MHz at low K_VCO.
     - high
     - C1/C2 = 45, R3 C3 at 12 times the bandwidth with C3 near C2/8, K_VCO held to 60
       to 85 MHz/V.
     - ``cells/loop_filter.spice`` carries these values. The model rows for bandwidth
       and margin are pending (``sawquell:spec:loop_bw_low`` and the rows after it).
   * - R5
     - Modulator noise folds into the band through up/down mismatch when the pump
       works across zero phase error.
     - high
     - The pump sinks an offset of about 10 % of Icp, so it always works on the up
       side, and a replica loop matches up to down.
     - ``tb_pump`` (up and down from 0.15 to 1.05 V at each corner). The jitter row
       and the reference spur with the offset are pending (``sawquell:spec:jitter``,
       ``sawquell:spec:ref_spur``).
   * - R6
     - The modulator swings the pump node by about 0.14 V around vtune, so the up
       current sags near the top of the range at slow.
     - medium
     - Lock window of 0.4 to 0.8 V, and a pump that holds its current within 10 % and
       up within 3 % of down from 0.25 to 0.95 V at slow.
     - ``tb_pump`` at slow gives 4.4 % and 0.66 %. The bench with a modulator-like
       pattern is part of the pump bench, not built yet (pending ``bench_pump``).
   * - R7
     - With the three varactor cells 0.6 V apart the sum is not linear over the
       window, so the slope at the lock point differs from the mean slope.
     - medium
     - The ``vco`` bench reports local K_VCO at 0.35, 0.6 and 0.85 V beside the mean
       slope, and the datasheet states what 1.2 V does to the technique.
     - ``vco`` bench figures ``kvco_local_*``, and the tuning-curve plot.
   * - R8
     - At slow the top code reaches 7.99 GHz only near the end of the range, so a
       search for 3.99 GHz ends at code 63, and a rule that refuses to close there
       reports a failure although lock is possible.
     - medium
     - The loop closes at code 0 or 63 anyway. Failure is reported only on a lock
       time-out or when the monitor trips at the end code.
     - Logic bench cases, not built yet (pending ``logic_band_search``).
   * - R9
     - A whole-loop transistor run is 1 to 1.5 million steps, 40 to 100 minutes a
       corner.
     - high
     - The measured run decides. Above 30 minutes CI runs the settling run with the
       oscillator and dividers fitted at the corner plus ten reference cycles on
       transistors, and the whole run is a make target with a recorded result.
     - ``loop`` bench (``tools/bench_loop``), 30 to 34 minutes a corner on one
       thread (``runs/loop/CORNER``), of which 15 are the fitted settling run and 11
       to 15 the ten transistor cycles. The whole transistor run takes about 18 ms a
       2.5 ps step, and is ``make loop-whole``. Its first run of 1.5 us had not
       finished after 4 hours, so ``runs/loop-whole/typical`` holds no record yet.
   * - R10
     - The MIM spread between bcs and wcs is 20 %, not 10 %.
     - low
     - The bank covers about 7.25 to 8.35 GHz at typical, so both edges keep margin.
     - ``vco`` rows ``vco_low_edge`` and ``vco_high_edge`` at slow and fast.
   * - C1
     - The counter was placed on the first TSPC cell's output, which runs at a quarter
       of the core clock with the MMD at 16. Over 256 reference cycles it would count
       64 N instead of 128 N, so every decision reads the VCO as slow.
     - high
     - The counter input is the first TSPC cell's input (``ftap``, the
       ``cml_to_cmos`` output), half the core clock with the MMD at 16, so the
       expected count over 256 reference cycles is 128 N.
     - ``tb_mmd`` measures ``ftap`` with the MMD at 16 on transistors: its period is
       2.00 input periods (``ftap_period_16``, 1.9985 at typical), so 256 reference
       cycles hold 128 N ``ftap`` edges. The counter and the search are pending
       (``fast_counter``, ``logic_band_search``).
   * - C2
     - No bench starts the bias generator or the VCO from zero, yet the sequencer
       assumes 2 us.
     - high
     - ``tb_bias`` ramps the supply from zero and raises ``en`` at each corner. The
       sequencer's wait must exceed the worst measured start-up with margin.
     - ``tb_bias`` settles 0.44 to 0.55 us after ``en`` and 1.18 to 1.45 us after
       the supply starts, with no zero-current state at any corner.
       ``benches/blocks/vco_start.sp`` starts the bias generator and the VCO (code 0,
       divide-by-2 load) from zero supply, run by hand under ``signoff sim``. With
       ``en`` rising with the supply, the amplitude is within 5 % of final after
       1.54, 1.67 and 1.17 us at typical, slow and fast, and the VCO current within
       1 % after 2.14, 2.18 and 1.70 us. At slow and -40 C they are 2.45 and
       2.86 us, so the case holds: the plan's 2 us is too short. The deck is not a
       sign-off bench yet (pending ``bench_vco_start``).
       The sequencer and its wait are not built yet (pending ``logic_sequencer``).
   * - C3
     - The offset current's pulse and the modulator together take the pump node
       about 0.25 V from vtune, beyond the range that the pump bench checks.
     - medium
     - The pump is measured out to 0.15 and 1.05 V. The model must take pump current
       as a function of node voltage.
     - ``tb_pump`` at 0.15 and 1.05 V. The model is pending (``model``).
   * - C4
     - The edge rows can pass with the edge frequencies reached only outside the
       monitor's 0.35 to 0.85 V, so a required frequency trips the monitor at the end
       code.
     - medium
     - Two rows of our own hold 7.60 GHz reachable at 0.5 V and 7.98 GHz at 0.7 V,
       the monitor window less 0.15 V of drift. The model's cold start at N = 25.334
       and 26.600 follows with the model.
     - ``vco`` rows ``vco_low_edge_inner`` and ``vco_high_edge_inner``. The cold
       start cases are pending (``model``).
