Design review
=============

Each finding of the plan's design review is listed below with its failing case, the fix that went into the plan, and the test or run that covers it in this project. Findings whose part is not built yet say so, and the part stands in ``signoff/pending``.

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
     - Not built yet (the fit, ebufn_8). The direct tables already keep negative values, because no measure is clipped.
   * - R3
     - ngspice 45's ``reset`` discards an earlier ``option temp`` and ``alter``, so every corner silently runs at 27 C.
     - high
     - Fixed order in ``templates/arc_point.sp``: ``alterparam``, ``reset``, ``alter`` and ``option temp``, ``tran``, measures, ``destroy all``. Every point prints ``temper`` and the measured supply, and the run fails on a mismatch.
     - ``tests/characterise.test``: corner-two-temperatures (25 C and 100 C give different delays) and corner-temperature-lost (``option temp`` moved ahead of ``reset`` prints 27 C and the run fails). ``tests/deck.test``: mismatch-temperature, mismatch-supply.
   * - R4
     - Both planted faults aimed at a corner where arcs may be left out, and zeroing k_T shrank the error at tt_n40C_1v20.
     - high
     - Fault 1 targets the direct tt_n40C_1v10 library. Fault 2 is caught by ``actis validate`` at tt_100C_1v80 and tt_125C_1v20.
     - Not built yet (both faults and the extracted corners).
   * - R5
     - CI at 4 cells, 12 corners and 2 netlists was about 48 minutes on 2 cores before signoff.
     - high
     - The fit runs on the extracted netlist only, the kit netlist runs at two corners, step and stop time per corner come from the centre probe.
     - Step and window come from the centre probe, scaled by each point's load. ``actis characterise`` prints its transient count, ngspice CPU time and peak memory per netlist, and ``.ci/run`` prints its wall time. The timed runs under ``taskset -c 0,1`` are given in the issues' closing note.
   * - R6
     - The ebufn_8 disable delay against a pull resistor cannot be measured at 1.00 V and -40 C, and a large resistor makes the delay a property of the resistor.
     - high
     - Z held by a source 10% inside the rail, delay to the driver current falling to 10%, direct at every corner.
     - Not built yet (ebufn_8). Three-state outputs are refused by ``actis characterise`` until then.
   * - R7
     - One unmeasurable point failed the whole deck, and three doublings of stop time cover 8 times while one grid point spans about 57 times.
     - medium
     - Stop time per corner from its probe, retries at four times the window at most three times, per-point results, and the stage fails at the end naming every failed point.
     - ``tests/characterise.test``: point-never-crosses (a window far too short fails after three retries while the other point of the same deck keeps its result).
   * - R8
     - The flat-derate base was the nearest shipped corner, which for some held-out corners is tt_100C_1v80, a validation run.
     - medium
     - Base restricted to shipped training corners (tt_025C_1v80).
     - Not built yet (flat-derate libraries).
   * - R9
     - A session of 588 transients keeps every plot, about 1.7 GB a process.
     - medium
     - ``destroy all`` after each point.
     - ``destroy all`` ends every point block. The pool reads each run's peak memory from ``time``, and ``actis characterise`` prints the largest.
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
