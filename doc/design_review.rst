Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan and who worked concrete failing cases through it. A second
review of the plan and the specification added four cases (C1 to C4 below), and a
review of the first loop added R11 to R18, and a review of the logic, the model and the
corners added R19 to R29. F1 came later, from the loads on the loop filter. Each row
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
       25.9999 and the largest fraction. The register block refuses a word outside
       0x19558107 to 0x1A999999, keeps the old one and sets ``ratio_err``: logic
       bench cases ``ratio_refused_25p2``, ``ratio_refused_26p7`` and
       ``ratio_accepted_25p8``, and the planted fault ``logic_ratio_fields.patch``.
   * - R2
     - Counting the 150 MHz divider output during a 10 us search resolves 0.4 %, about
       two bank steps.
     - high
     - A gated prescaler counts the first TSPC cell's input with the MMD held at 16,
       and the search ends with a comparison of the two nearest bands.
     - The ``mmd`` level brings that node out as ``ftap``. ``tb_counter`` and
       ``tb_counter_rate`` (row ``counter_rate``) run the transistor counter, and the
       logic bench checks the count register within 1 % of 128 N at every cold
       start, and the same band with 1 ns more divider delay (``divider_delay_1ns``).
   * - R3
     - A plain binary search can end a whole step off target, and heating from -40 to
       125 C moves the lock point by about 0.11 V, so vtune drifts out of range.
     - high
     - Nearest-band search, lock window of 0.4 to 0.8 V, K_VCO of 60 MHz/V or more,
       and a vtune monitor at 0.35 and 0.85 V that makes the logic step the band.
     - The ``vco`` bench measures K_VCO at every code and corner and the drift at a
       fixed code (row ``vco_drift``, see R12). ``tb_monitor`` runs the monitor at
       every corner. The logic bench locks cold and heats (``hot_relock`` at typical
       process, ``hot_relock_slow`` at slow process).
   * - R4
     - With C1/C2 = 25 and R3 C3 at 7 times the bandwidth the margin falls to 48 to
       50 degrees at slow, and the bandwidth to 0.98 MHz at low K_VCO.
     - high
     - C1/C2 = 45, R3 C3 at 12 times the bandwidth with C3 near C2/8, K_VCO held to 60
       to 85 MHz/V.
     - ``cells/loop_filter.spice`` carries these values. The model bench judges
       bandwidth and margin at every band and corner (see R11).
   * - R5
     - Modulator noise folds into the band through up/down mismatch when the pump
       works across zero phase error.
     - high
     - The pump sinks an offset of about 10 % of Icp, so it always works on the up
       side, and a replica loop matches up to down.
     - ``tb_pump`` (up and down from 0.15 to 1.05 V at each corner), and the ``pump``
       bench's reference spur with the offset (``ref_spur``, ``ref_spur_mismatch``).
       The jitter row waits for the device-noise estimate (pending
       ``sawquell:spec:jitter``).
   * - R6
     - The modulator swings the pump node by about 0.14 V around vtune, so the up
       current sags near the top of the range at slow.
     - medium
     - Lock window of 0.4 to 0.8 V, and a pump that holds its current within 10 % and
       up within 3 % of down from 0.25 to 0.95 V at slow.
     - ``tb_pump`` at slow gives 4.4 % and 0.66 %. The ``pump`` bench runs a
       modulator-like pattern (see R13 and R14).
   * - R7
     - With the three varactor cells 0.6 V apart the sum is not linear over the
       window, so the slope at the lock point differs from the mean slope.
     - medium
     - The ``vco`` bench reports local K_VCO at 0.35, 0.6 and 0.85 V beside the mean
       slope, and the datasheet states what 1.2 V does to the technique.
     - ``vco`` bench figures ``kvco_local_*`` at five points (see R11), and the
       tuning-curve plot.
   * - R8
     - At slow the top code reaches 7.99 GHz only near the end of the range, so a
       search for 3.99 GHz ends at code 63, and a rule that refuses to close there
       reports a failure although lock is possible.
     - medium
     - The loop closes at code 0 or 63 anyway. Failure is reported only on a lock
       time-out or when the monitor trips at the end code.
     - Logic bench cases ``edge_top``, ``edge_bottom`` and ``out_of_reach``.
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
       2.5 ps step, and is ``make loop-whole`` (see R17).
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
       cycles hold 128 N ``ftap`` edges. ``tb_counter_rate`` runs the VCO, the
       divide-by-2, the MMD at 16 and the counter on transistors for 8 reference
       cycles and holds the count to 128 N within one count (row ``counter_rate``).
       The logic bench checks the count register at every cold start.
   * - C2
     - No bench starts the bias generator or the VCO from zero, yet the sequencer
       assumes 2 us.
     - high
     - ``tb_bias`` ramps the supply from zero and raises ``en`` at each corner. The
       sequencer's wait must exceed the worst measured start-up with margin.
     - ``tb_bias`` settles 0.44 to 0.55 us after ``en`` and 1.18 to 1.45 us after
       the supply starts, with no zero-current state at any corner.
       The ``model`` bench starts the bias generator and the VCO (code 0,
       divide-by-2 load) from zero supply at every corner and the model applies it
       (row ``vco_start``, at most 3.5 us, the sequencer's 525-cycle bias wait).
       At typical it settles 2.15 us after ``en`` (``runs/model/typical``). By hand
       at slow and -40 C the same deck gave 2.86 us, the worst seen, under the
       sequencer's 3.5 us.
   * - C3
     - The offset current's pulse and the modulator together take the pump node
       about 0.25 V from vtune, beyond the range that the pump bench checks.
     - medium
     - The pump is measured out to 0.15 and 1.05 V. The model must take pump current
       as a function of node voltage.
     - ``tb_pump`` at 0.15 and 1.05 V, the ``pump`` bench's node extremes at 0.35,
       0.4, 0.8 and 0.85 V, and the model's pump curves against the node voltage.
   * - C4
     - The edge rows can pass with the edge frequencies reached only outside the
       monitor's 0.35 to 0.85 V, so a required frequency trips the monitor at the end
       code.
     - medium
     - Two rows of our own hold 7.60 GHz reachable at 0.5 V and 7.98 GHz at 0.7 V,
       the monitor window less 0.15 V of drift. The model's cold start at N = 25.334
       and 26.600 follows with the model.
     - ``vco`` rows ``vco_low_edge_inner`` and ``vco_high_edge_inner``, the model's
       cold start at N = 25.334 and 26.6, and the logic bench's cold starts at both
       ratios at every corner.
   * - R11
     - Local K_VCO between 0.4 and 0.8 V ran 48 to 102 MHz/V across the corners, so
       the bandwidth would run from 0.96 to 2.0 MHz.
     - high
     - Three attempts at the varactor blocks (failure note "Local K_VCO outside 58 to
       88 MHz/V"); none raised the lowest slope at every corner, and the first
       blocks are kept. The bench measures the local gain at 0.35, 0.45, 0.6, 0.75
       and 0.85 V as slopes over ±50 mV between measured points, and the model judges
       every band at those points.
     - Rows ``kvco_local_min`` and ``kvco_local_max``: 49.9 to 94.4 MHz/V at typical with 0.6 ns of settling a
       point (``runs/vco/typical``; 57.9 to 90.3 with 2 ns), 57.4 to 94.4 at slow and
       50.3 to 77.2 at fast with 2 ns (``runs/vco/CORNER``). Both rows stay pending
       with these best figures. With the loop filter's impedance raised by 1.18 to
       centre the bandwidth on that spread, the model's bandwidth runs 1.175 to
       1.949 MHz at typical, 0.992 to 1.954 MHz at slow and 0.9987 to 1.828 MHz at
       fast (``runs/model/CORNER``), so ``loop_bw_low`` misses at slow and fast by
       under 1 % (failure note "Loop bandwidth below 1.0 MHz at the low bands").
       A scan of the loop gain on the recorded tables (``runs/model/bw_scan.md``)
       leaves at most 0.63 % of room at slow at any gain, so the row waits on a
       flatter local gain.
   * - R12
     - At a fixed code vtune had to move 0.33 to 0.43 V from -40 to 125 C.
     - high
     - One third of the VCO current is PTAT (94, 102 and 113 uA at -40, 25 and 125 C).
       Two further attempts, a tail current that holds the swing and a bias share
       taken through an NMOS at a fixed gate, were run on the drift decks and not
       kept (``make drift``).
     - Row ``vco_drift``: 0.105 V at typical, 0.67 V at slow and 0.58 V at fast
       (``runs/vco/CORNER``), so it is met at typical only and stays pending
       (failure note "Frequency drift with temperature at a fixed code"). The
       logic bench heats a locked loop at typical and at slow process.
   * - R13
     - The offset current's pulse and the modulator take the pump node 0.2 to 0.3 V
       from vtune, where long pulses lose charge.
     - high
     - The ``pump`` bench drives detector, pump and filter through kit buffers with a
       modulator-like pattern at 0.35, 0.4, 0.8 and 0.85 V and reads the node's
       extremes. The fixed-width offset pulse was built and not kept. The pump now
       has a cascode after each steering switch, so the switch nodes no longer
       follow the pump node, and its dump node is held at half the supply (failure
       note "Pump charge gain off the design gain under the modulator pattern").
     - ``ref_spur`` and ``ref_spur_mismatch``: the worst of the four points is -54.5 dBc at
       typical, -58.7 dBc at slow and -50.5 dBc at fast against at most -40 dBc
       (``runs/pump/CORNER``). A mismatch sample runs the pattern once at the
       balanced lag, at 0.40 and 0.80 V only, and judges the spur alone.
   * - R14
     - In the ten transistor cycles the integrating node moved 0.6 of the charge
       predicted over C1 + C2.
     - high
     - The prediction now carries each cycle's charge through the filter. The pump
       bench measures the delivered charge per picosecond against the design gain,
       and the model uses the measured figure. Three attempts are recorded in the
       failure note; the third is the cascoded pump.
     - Row ``pump_charge_gain``: 0.977 to 1.005 of the design gain at typical, 0.958
       to 0.975 at fast, and 0.889 to 0.985 at slow (``runs/pump/CORNER``), against
       0.93 to 1.11. Only slow at 0.85 V misses, where the up cascode has about
       0.12 V left at the node's peaks, and the row stays pending with that figure.
   * - R15
     - p[3:0] must settle at the MMD within 0.68 ns of the fdiv edge at slow.
     - medium
     - p[3:0] comes straight from flip-flops. A kit register with about 100 um of
       route gets p to the MMD's input buffer 348 ps after the fdiv edge at slow
       (``runs/loop/p_register``), and the transistor loop uses 350 ps.
     - ``loop`` count figure; the flow's setup row when the logic goes through the
       flow (pending ``sawquell:spec:flow_setup``).
   * - R16
     - The ten transistor cycles did not start at fast, because the operating point
       did not converge at the settled filter voltages.
     - medium
     - The operating point is solved at the probe's filter voltages, and hold
       sources take the filter nodes to the settled state before the first reference
       edge; the detector starts cleared. No circuit was changed.
     - ``lock_corners``: met at every corner (``runs/loop/CORNER``, settling run
       at each corner). The ten cycles ran at fast and slow in earlier records
       (10 of 10 moduli at slow with abstol at 100 pA). After the filter impedance
       was raised, the probe found its operating point at fast only once the
       latch states and the TSPC cells' output stages were held through it
       (failure note "Transistor loop operating point at the fast corner"); the
       ten cycles at slow and fast were not rerun since, because CI runs them at
       typical alone.
   * - R17
     - The whole transistor loop run had no recorded result.
     - low
     - One whole run at typical, started early on one core.
     - ``runs/loop-whole/typical`` keeps two such runs, each stopped by hand before
       its end (2 h 40 min and 1 h 36 min of wall time beside other runs), so
       neither gave a lock figure (``stopped.md`` there). A run on an idle core is
       still to be recorded.
   * - R18
     - The modulator's noise through the loop reaches 0.87 to 1.12 ps at the top of
       the local-gain window and with bcs passives.
     - medium
     - The model prints the modulator's share at every corner over every band.
     - 0.886 ps at typical, 0.730 ps at slow and 1.010 ps at fast, worst band
       (``runs/model/CORNER``), up from 0.646 ps at typical since the filter's
       impedance was raised to centre the bandwidth. The jitter row waits for the
       device-noise estimate (pending ``sawquell:spec:jitter``).
   * - R19
     - The model judged bandwidth and margin at five ±50 mV spans a band, never on
       the 0.50 to 0.55 V and 0.65 to 0.70 V segments, and with the charge gain of
       0.6 V at every vtune; the tables under CI also carried settling error large
       enough to set both bandwidth rows.
     - high
     - The tables are settled first (R29). The model evaluates every measured
       segment of all 64 bands inside the monitor's window (seven segments), each
       with its own local gain and the charge gain interpolated from the ``model``
       bench's three charge decks (the corner's two measured monitor thresholds and
       0.6 V). All 64 bands stay in ``loop_bw_low``, ``loop_bw_high`` and
       ``phase_margin``; the segments whose frequency lies in 7.60 to 7.98 GHz are
       printed as information (``bw_lockable_*``, ``pm_lockable_min_deg``).
     - ``tests/model/test_model_analysis.cpp`` has a made-up table steepest on
       0.50 to 0.55 V (and one steep on 0.65 to 0.70 V) and must report that
       segment. ``runs/model/CORNER``: at typical 1.244 to 1.822 MHz and 61.5°
       (lockable 1.312 to 1.822 MHz), at fast 1.159 to 1.730 MHz and 63.4°; at slow
       1.155 to 1.886 MHz and 58.4°. The spread is under 2:1 at every corner, so
       Icp R1 was not centred again.
   * - R20
     - Benches shared results through a store keyed by a hash of the deck.
     - high
     - No store. The ``model`` bench runs the 64-code sweep, the conventional
       sweep, the drift decks and its short block decks, and prints the VCO rows;
       the ``loop`` bench runs its own short decks in its own folder. No ``vco``
       bench is in the configuration (``make vco`` runs the sweep alone).
     - ``signoff run`` under CI; ``tools/bench_model`` and ``tools/bench_loop``
       read only files in their own run folders.
   * - R21
     - The sign-off spent about 570 processor minutes and CI came within minutes
       of its limit.
     - high
     - Cuts, each with an A/B run at one corner: the pump bench starts from its
       corner's balance lag and the mismatch samples run a short steady pattern
       (``runs/pump/ab-cuts``), the start-up run stops simulating the tank where a
       bound allows (``runs/model/ab-start``), the conventional sweep drops 0.6 V
       (same ``kvco_ratio_conventional`` to the last digit on the recorded table).
       The settling run's divider-edge oscillator was built in a helper's branch
       and measured (settling run 26.9 to 20.7 processor minutes at typical, every
       figure within its noise) but that branch was lost before it was merged, so
       it is not in. Two shorter timelines for the sweep missed 100 ppm and were not
       kept (``runs/vco-settling/ab-timeline``). Every ngspice run is timed under
       CI (``tools/ngspice_timed``) and the breakdown is printed.
     - CI's printed breakdown; the README's section on processor time.
   * - R22
     - Drift figures at slow and fast were extrapolated beyond the hot sweep.
     - medium
     - The hot decks cover 0 to 1.2 V and then the two 0.1 V points around each
       code's holding vtune; a hot curve that misses its cold frequency leaves the
       figure unprinted, so the row fails as not measured.
     - ``tests/tools/test_drift_decks.sh`` (a code beyond the sweep fails the
       measurement); ``vco_drift`` at every corner (``runs/model/CORNER``: 0.213 V at
       fast; at typical and slow code 0's hot curve misses its cold frequency,
       so no figure), pending.
   * - R23
     - The lock detector sampled the down pulse on the reference edge, so the
       logic's clock skew decided lock.
     - high
     - ``lock_window``: seven kit delay cells and a kit flip-flop a side time the
       difference of up and down and latch it with the pulses themselves; a cycle
       is out of window above 1.84 ns at typical (2.64 at slow, 1.35 at fast). The
       logic reads the two flags, and its lock wait's time-out counts unlocked
       cycles since the loop closed. The model can delay the logic's clock and
       reads the measured window.
     - ``tb_lock_window`` (``runs/tb_lock_window/CORNER``); logic bench cases
       ``clock_delay_*`` (0.5 ns, must lock) and ``dead_pump`` (must end in
       ``cal_fail``).
   * - R24
     - ``divider_delay_1ns`` could not fail, and the monitor's band step was
       reached only by a listed miss.
     - medium
     - Cases added as written: the count enable 1 ns late, one count added to a
       decision, a target half a count from the midpoint of two bands (with and
       without the extra count), the model's monitor with the measured release
       thresholds, band steps whose shift is derived from the table (one step in
       both directions and a two-step case), and a cold start at N = 26.497 at
       slow. The case of a step that lands between the release and the trip
       threshold, which needs a second step, was not added.
     - logic bench (``tools/bench_logic``); failing cases are listed in
       ``tests/cases/logic_misses``.
   * - R25
     - The ten cycles' correction moved the integrating node 4.28 times the
       prediction at typical.
     - medium
     - The correction counts only the reference edges after the hold on the filter
       nodes ends (``sqmeasure correction --from``); the clearing edge inside the
       hold had been counted with -951 ps of error that never reached the filter
       (failure note "Ten-cycle correction counted the clearing edge"). The ratio is
       printed beside the sign.
     - ``tests/measure/test_pump.cpp`` (a clearing edge before the hold's end);
       ``correction_ratio`` in ``runs/loop/CORNER``: 0.83 at typical, 0.93 at slow and 0.92 at fast (predicted 17.4, 4.85 and 20.7 mV, measured 14.5, 4.50 and 19.0); 0.67, 0.93 and 0.76 in the CI run of commit 77f4778.
   * - R26
     - No circuit fault was shown to move a model row.
     - medium
     - The pump fault stays caught on its short bench (``tb_pump``), and a
       ``model`` run at typical on a copy with the fault applied is recorded.
     - ``runs/faults/pump_up_fingers``: the charge gain falls 7 to 8 %, the
       bandwidth 6.7 % at its lowest (1.244 to 1.161 MHz) and 7.4 % at its highest,
       the margin rises 1.1°; no row fails, so the fault stays caught by
       ``tb_pump``.
   * - R27
     - Records and the README disagreed with the code and with each other.
     - low
     - The model, loop and VCO-settling records were made again on committed code,
       and the README's table was rewritten from them.
     - the first line of each ``figures.txt``.
   * - R28
     - ``lock_corners`` at slow and fast rested on the behavioural settling run.
     - high
     - The ten transistor cycles run at every corner under CI, and ``locked`` is 1
       only where the settling run meets the lock rule and the cycles show the right
       count and a correction of the right sign.
     - ``lock_corners`` (``runs/loop/CORNER``): 1 at every corner, each with 10 of 10 moduli and a correction of the right sign, the settling runs within 0.54, 1.40 and 0.47 ppm at typical, slow and fast.
   * - R29
     - Every tuning table described the VCO a few ns after it started, about
       1500 ppm slower than the settled VCO in the loop.
     - high
     - The sweep holds the slow bias nodes at their operating point while the tank
       starts and lets them go before the window (failure note "VCO tuning tables
       described a VCO that had not settled"). The whole transistor run of at least
       2.5 µs (``make loop-whole``, now its default) could not be recorded: it needs
       about five hours of one core, longer than a working session, and the two
       started were stopped.
     - ``runs/vco-settling/CORNER``: 31.3, 16.2 and 61.5 ppm and 0.26, 0.21 and
       0.91 % of local gain at worst at typical, slow and fast, against 100 ppm and
       2 %. ``runs/loop-whole/typical`` still holds only the stopped runs; pending
       ``loop_whole``.
   * - F1
     - The pump's and the monitor's loads on the filter, which no model figure
       held, gave 53.4° and 0.964 MHz at slow.
     - medium
     - Model carries the loads; lighter sense low-passes, R3 cut to 28.7 kOhm
       (failure note on the filter's loads).
     - ``filter_model_error``, ``phase_margin``, ``loop_bw_low`` at every corner.
