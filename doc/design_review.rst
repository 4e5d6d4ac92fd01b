Design review
=============

Each finding of the design review is listed below with its failing case, the fix that went into the plan, and the test or run that covers it in this project. R1 to R12 come from the first round and S1 to S12 from the second. Issue 9 raised S1 to S5 again, and each of those cases was worked through once more here. Findings whose part is not built yet say so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A plain log-space fit from nine training corners missed held-out tt_n40C_1v20 by 11 to 15% (inv_1 cell_rise at the fastest entry, o2bb2ai_1 cell_fall at 1.5 ns and 0.076 pF).
     - high
     - Lowest training supply at 1.10 V, fit on relative error refined on the worst error, overdrive below 0.1 V outside the model's domain.
     - Not built yet (the fit). The two cases go into ``tests/cases`` with the fit.
   * - R2
     - Delay is negative at large input slew and small load, so a pure power law and its logarithm fail. Disable delays are negative in the kit's tables.
     - high
     - Input-slope term beside the load term, linear per entry. Disable and scalar tables stay direct at every corner.
     - Not built yet (the fit, ebufn_8). The direct tables keep negative values, because no measure is clipped (``tests/select.test``: entry-negative).
   * - R3
     - ngspice 45's ``reset`` discards an earlier ``option temp`` and ``alter``, so every corner silently runs at 27 C.
     - high
     - The loop never calls ``reset``. Each transient alters the ramp, load, supplies and high side inputs, then sets ``option temp``, runs ``tran``, its measures and ``destroy all``. Every transient prints ``temper`` and the measured supply, and the run fails on a mismatch.
     - ``tests/characterise.test``: corner-two-temperatures (25 C and 100 C give different delays), deck-has-no-reset, corner-temperature-lost (a ``reset`` planted after ``option temp`` prints 27 C and the run fails). ``tests/deck.test``: mismatch-temperature, mismatch-supply.
   * - R4
     - Both planted faults aimed at a corner where arcs may be left out, and zeroing k_T shrank the error at tt_n40C_1v20.
     - high
     - Fault 1 targets the direct tt_n40C_1v10 library. Fault 2 is caught by ``actis validate`` at tt_100C_1v80 and tt_125C_1v20.
     - Not built yet (both faults). The direct tt_n40C_1v10 library that fault 1 targets is built in CI.
   * - R5
     - CI at 4 cells, 12 corners and 2 netlists was about 48 minutes on 2 cores before signoff.
     - high
     - The fit runs on the extracted netlist only, the kit netlist runs at two corners, and window and step come from each point's own time constant.
     - ``actis characterise`` prints its transient count, ngspice CPU time and peak memory per netlist, and ``.ci/run`` prints its wall time. On a clean clone of commit 36d7587 under ``taskset -c 0,1``, ``.ci/run`` took 2,041 s (README, cost of the ci plan).
   * - R6
     - The ebufn_8 disable delay against a pull resistor cannot be measured at 1.00 V and -40 C, and a large resistor makes the delay a property of the resistor.
     - high
     - Z held by a source 10% inside the rail, delay to the driver current falling to 10%, direct at every corner.
     - Not built yet (ebufn_8). Three-state outputs are refused by ``actis characterise`` until then.
   * - R7
     - One unmeasurable point failed the whole deck, and three doublings of stop time cover 8 times while one grid point spans about 57 times.
     - medium
     - Window from each point's own time constant, retries at four times the window at most three times, per-point results, and the stage fails at the end naming every failed point.
     - ``tests/characterise.test``: point-never-crosses (a window far too short fails after three retries while the other point of the deck keeps its result), after-failed-transient (the point after it gives the values it gives alone), point-too-many-steps.
   * - R8
     - The flat-derate base was the nearest shipped corner, which for some held-out corners is tt_100C_1v80, a validation run.
     - medium
     - Base restricted to shipped training corners (tt_025C_1v80).
     - Not built yet (flat-derate libraries).
   * - R9
     - A session of 588 transients keeps every plot, about 1.7 GB a process.
     - medium
     - ``destroy all`` after each transient.
     - ``destroy all`` ends every block of ``templates/arc_point.sp``. The pool reads each run's peak memory from ``time``, and ``actis characterise`` prints the largest: 79 MB for decks of up to 600 transients in the run of commit 36d7587.
   * - R10
     - The signoff budget was extrapolated from one 6 s run of 2 cells at one corner.
     - medium
     - Faults only in the extracted configuration.
     - ``make test`` runs ``ci_kit`` and ``ci_extracted`` whole, the latter at all twelve corners, and the timed CI run in the closing note covers both. No fault is planted yet.
   * - R11
     - A left-out arc listed under a row that names ``actis validate`` would fail CI on every landing.
     - medium
     - Rows name the left-out part, and ``actis validate`` fails only on a miss in a written library, an unlisted miss or a stale row.
     - ``tools/pending.tcl`` refuses rows against the kit median, a delay or slew of ``arcs`` and ``actis validate`` (``tests/pending.test``). The validate tests come with ``actis validate``.
   * - R12
     - The release plan was counted at 10 cells in 3 hours on 8 cores, but is 8 to 17 hours on 2 cores.
     - low
     - Budget restated, and the release runs one cell at a time and resumes from the cache.
     - Not built yet (the release plan). The per-point cache that a resumed run relies on is tested in ``tests/deck.test`` (cache-hit, cache-corrupt, cache-failed-point).
   * - S1
     - Fit error and interpolation error add up: a fitted entry 4.9% low beside an interval that interpolation reads 2.5% low is about 7.4% off between entries while every entry passes (issue 9, case 1, a worked case).
     - high
     - Grids refined until interpolation of the direct tables misses no interval centre by half the bound. Validation reads the library by bilinear interpolation at every entry and interval centre. ``make release`` runs ``signoff`` on the release libraries.
     - The grid study on the extracted CI sample (``reports/grid_study_extracted.md``). Validation and the release are not built yet and stand in ``signoff/pending`` with this rule.
   * - S2
     - tt_100C_1v80 is shipped and held out, so a direct library 12% slow and a fit 4% low give a fitted library 7.5% off the kit that passes the 10% kit median (issue 9, case 2, a worked case).
     - high
     - A held-out shipped corner gets a direct library in ``lib/`` held to the kit median and a fitted one in ``fitted/`` held to the direct runs.
     - The direct library at tt_100C_1v80 is built in CI and judged by ``signoff``'s kit median. The fitted one is not built yet.
   * - S3
     - The crossover depends on the entry. With the guide's toy parameters an entry with S = 0 crosses at 0.61 V and one with S = 105 ps and K = 10 ps at 0.90 V, so at 0.80 V their slower extremes are 125 C and -40 C (issue 9, case 3, recomputed here as 0.608 V and 0.900 V).
     - medium
     - Crossover and extreme temperatures at five named entries and as a range over the table, the bisection at the centre entry.
     - Not built yet (the model and its report). A test on the two toy entries comes with the model.
   * - S4
     - A residual interpolated between training corners hides a missing V_T temperature term from ``check-trend`` and from the held-out comparison (issue 9, case 4, a worked case).
     - high
     - ``check-trend`` and the k_T fault's held-out comparison read the alpha-power part alone.
     - Not built yet (the fit and the fault).
   * - S5
     - A miss key without netlist and sense names two xor3_1 groups and both netlists, so no pending list can pass when one misses and the other passes (issue 9, case 5).
     - medium
     - Key ``fit:NETLIST/CELL/PIN-RELATED/TIMING_TYPE/SENSE/TABLE/CORNER``, one row to one table.
     - Not built yet (``actis validate``).
   * - S6
     - The kit's 7 by 7 grids miss by up to 20% between entries, and refined grids of about 2.5 times the points would take CI past 60 minutes on 2 cores at the first runs' rate.
     - high
     - No ``reset`` in the loop, window and step from each point's own time constant with the step from a halving test, and side states kept per input edge.
     - ``tests/step.test``, ``tests/select.test`` (select-per-edge), the three rounds of the grid study (``reports/grid_study_extracted.md``), and ``.ci/run`` on the refined grids in 2,041 s under ``taskset -c 0,1``.
   * - S7
     - When leave-one-out picks the residual variant, the alpha-power part can miss held-out corners while the written table passes, and the k_T fault then goes through.
     - high
     - Alpha-power held-out errors are a figure of their own under ``alpha:`` keys, which never cut a table and fail ``actis validate`` when unlisted or stale.
     - Not built yet (the fit and validation).
   * - S8
     - The kit's three-state Z tables count Z's own capacitance in their load index, and OpenSTA adds the pin capacitance to the net, so simulating the index value as the external load made ebufn_8 A to Z 10 to 22% slow.
     - high
     - External load is the index less the Z capacitance measured with the driver off; ``signoff``'s Z items stand under a ``tool:`` row with ACTIS's own check in their place.
     - Not built yet (ebufn_8).
   * - S9
     - Entries and interval centres within the bound do not bound the points between them (+4.9% and 0% entries beside a 2% centre give 5.2% a fifth of the way across).
     - medium
     - An interval passes when its largest entry error plus the direct table's interpolation error at its centre stays within the bound at its smallest value.
     - Not built yet (``actis validate``).
   * - S10
     - The release budget counted about 3,000 transients a corner, while refined grids, probes and interval centres at 33 held-out corners make about 1.3 million in all.
     - medium
     - Budget as a count times a rate measured on a release cell; the release resumes per cell from the cache.
     - Not built yet (the release plan).
   * - S11
     - One path for the direct and the fitted library at tt_100C_1v80 let one overwrite the other.
     - low
     - Direct, fitted and flat libraries in ``lib/``, ``fitted/`` and ``flat/``.
     - Not built yet (fitted and flat libraries). Direct libraries are written to ``lib/`` only.
   * - S12
     - The fit's own cost was not budgeted: a cold search of every refined entry, variant and fold would take about 9 CPU hours.
     - high
     - The variant study runs outside CI on 7 by 7 entries; CI refits the chosen variant warm-started from each entry's neighbour with at most 300 evaluations.
     - Not built yet (the fit).
