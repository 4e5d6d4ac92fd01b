Design review
=============

Each finding of the design review is listed below with its failing case, the fix that went into the plan, and the test or run that covers it in this project. R1 to R12 come from the first round and S1 to S12 from the second. Issue 9 raised S1 to S5 again, and each of those cases was worked through once more here. Findings whose part is not built yet say so, and the part stands in ``signoff/pending``. The revised fit (error in units of the bound, the variant chosen by left-out points within the bound, the residual, and the warm start with four extra starts) was read against the requirements and the plan by one reviewer who saw nothing else. Its findings are rows F1 to F6. The fitted libraries and their validation were read the same way, by one reviewer who saw only the requirements, the plan and a description of what was built. Its findings are rows V1 to V10. The flat-derate baseline, the two checks of the fit and the planted faults were read the same way, and that reviewer's findings are rows W1 to W12. The three-state cell ebufn_8 (its arcs, decks, Z capacitance and load convention, ``actis check-tristate`` and its place in CI) was read the same way, by one reviewer who saw only the requirements, the plan and a description of what was built. Its findings are rows X1 to X12. The third round of the review (U1 to U4 and T1 to T5) follows them, each row added with the work that covers it.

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
     - The fit weights each corner by one over the arc bound and refines on the worst error (``lib/actis/fit.tcl``). ``build/ci/extracted/fit/overdrive.tsv`` gives V - V_T at every training and held-out corner. The fit study (``reports/fit_study_extracted.md``) kept 1.10 V as the lowest training supply. The two cases are in ``tests/cases/heldout`` (``tests/validate.test``: trial-inv_1-fastest, trial-o2bb2ai_1-slowest). Fitted cold with the chosen variant ``entry`` they still miss tt_n40C_1v20, by -6.0% and +6.1%, and stand in ``signoff/pending`` as listed misses.
   * - R2
     - Delay is negative at large input slew and small load, so a pure power law and its logarithm fail. Disable delays are negative in the kit's tables.
     - high
     - Input-slope term beside the load term, linear per entry. Disable and scalar tables stay direct at every corner.
     - ``tests/fit.test``: sign-change-full (an entry negative at 1.80 V and positive at 1.10 V is fitted within 0.05 of the bound) and sign-change-plain (the plain form misses it). The direct tables keep negative values, because no measure is clipped (``tests/select.test``: entry-negative). Disable arcs are not built yet (ebufn_8).
   * - R3
     - ngspice 45's ``reset`` discards an earlier ``option temp`` and ``alter``, so every corner silently runs at 27 C.
     - high
     - The loop never calls ``reset``. Each transient alters the ramp, load, supplies and high side inputs, then sets ``option temp``, runs ``tran``, its measures and ``destroy all``. Every transient prints ``temper`` and the measured supply, and the run fails on a mismatch.
     - ``tests/characterise.test``: corner-two-temperatures (25 C and 100 C give different delays), deck-has-no-reset, corner-temperature-lost (a ``reset`` planted after ``option temp`` prints 27 C and the run fails). ``tests/deck.test``: mismatch-temperature, mismatch-supply.
   * - R4
     - Both planted faults aimed at a corner where arcs may be left out, and zeroing k_T shrank the error at tt_n40C_1v20.
     - high
     - Fault 1 targets the direct tt_n40C_1v10 library. Fault 2 is caught by ``actis validate`` at tt_100C_1v80 and tt_125C_1v20.
     - Both faults are ``[[fault]]`` entries of ``signoff/ci_extracted.toml`` (``tests/faults/table_swap.patch``, ``fails = "arcs"``, and ``tests/faults/zero_temperature_term.patch``, whose command is ``actis validate``). Most alpha-power parts already miss and stand on the list, so ``actis validate`` also fails when a listed figure differs from its row (V2, W7), and the fault's ``says`` is the growth message. In a trial run the k_T fault raised the worst rise table at tt_100C_1v80 from 2.33 to 6.64 bounds. ``tests/built/fault_targets.test`` shows after ``make run`` that the groups fault 1 targets are in the direct tt_n40C_1v10 library and that inv_1 cell_rise differs there from tt_125C_1v10 beyond the bound (1,139 ps against 335 ps).
   * - R5
     - CI at 4 cells, 12 corners and 2 netlists was about 48 minutes on 2 cores before signoff.
     - high
     - The fit runs on the extracted netlist only, the kit netlist runs at two corners, and window and step come from each point's own time constant.
     - ``actis characterise`` prints its transient count, ngspice CPU time and peak memory per netlist, and ``.ci/run`` prints its wall time. On a clean clone of commit 36d7587 under ``taskset -c 0,1``, ``.ci/run`` took 2,041 s (README, cost of the ci plan).
   * - R6
     - The ebufn_8 disable delay against a pull resistor cannot be measured at 1.00 V and -40 C, and a large resistor makes the delay a property of the resistor.
     - high
     - Z held by a source 10% inside the rail, delay to the driver current falling to 10%, direct at every corner. The delay is simulated in the first load column and written along the load axis, never fitted, and taken from the direct validation run in a fitted library.
     - ``tests/three_state.test``: disable-cold (a number at tt_n40C_1v10), disable-second-deck (tt_025C_1v80 against the check's second deck). ``actis check-tristate`` in CI compares one disable entry per corner with a deck that measures it from written waveforms.
   * - R7
     - One unmeasurable point failed the whole deck, and three doublings of stop time cover 8 times while one grid point spans about 57 times.
     - medium
     - Window from each point's own time constant, retries at four times the window at most three times, per-point results, and the stage fails at the end naming every failed point.
     - ``tests/characterise.test``: point-never-crosses (a window far too short fails after three retries while the other point of the deck keeps its result), after-failed-transient (the point after it gives the values it gives alone), point-too-many-steps.
   * - R8
     - The flat-derate base was the nearest shipped corner, which for some held-out corners is tt_100C_1v80, a validation run.
     - medium
     - Base restricted to shipped training corners (tt_025C_1v80).
     - The flat library takes tt_025C_1v80 with k_volt from tt_025C_1v40 and k_temp from tt_125C_1v80. ``tests/flat.test``: no-held-out-file (writing it opens no file of the validation runs), k-factor-hand and factor-hand (hand calculations), base-corners.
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
     - ``tools/pending.tcl`` refuses rows against the kit median, a delay or slew of ``arcs`` and ``actis validate`` (``tests/pending.test``). ``tests/validate.test``: listed-miss, unlisted-miss, stale-row, miss-in-library, other-netlist-rows.
   * - R12
     - The release plan was counted at 10 cells in 3 hours on 8 cores, but is 8 to 17 hours on 2 cores.
     - low
     - Budget restated, and the release runs one cell at a time and resumes from the cache.
     - Not built yet (the release plan). The per-point cache that a resumed run relies on is tested in ``tests/deck.test`` (cache-hit, cache-corrupt, cache-failed-point).
   * - S1
     - Fit error and interpolation error add up: a fitted entry 4.9% low beside an interval that interpolation reads 2.5% low is about 7.4% off between entries while every entry passes (issue 9, case 1, a worked case).
     - high
     - Grids refined until interpolation of the direct tables misses no interval centre by half the bound. Validation reads the library by bilinear interpolation at every entry and interval centre. ``make release`` runs ``signoff`` on the release libraries.
     - The grid study on the extracted CI sample (``reports/grid_study_ci_extracted.md``). ``actis validate`` judges every entry and interval centre of the fitted tables at the held-out corners (``tests/validate.test``: interval-rule, centre-value-last-interval). No fitted library passes yet, so ``signoff`` has none to read, and its four fitted corners stand in ``signoff/pending``. ``make release`` runs ``signoff`` on ``signoff/release_kit.toml`` and ``signoff/release_extracted.toml``, which ``tools/release_signoff.tcl`` writes from ``plans/release.tcl`` (``tests/plan.test``: plan-release, plan-release-corners, plan-release-extrapolation).
   * - S2
     - tt_100C_1v80 is shipped and held out, so a direct library 12% slow and a fit 4% low give a fitted library 7.5% off the kit that passes the 10% kit median (issue 9, case 2, a worked case).
     - high
     - A held-out shipped corner gets a direct library in ``lib/`` held to the kit median and a fitted one in ``fitted/`` held to the direct runs.
     - The direct library at tt_100C_1v80 is built in CI from its validation run and judged by ``signoff``'s kit median at the corner ``tt_100C_1v80``. The fitted one goes to ``fitted/`` and to the ``signoff`` corner ``tt_100C_1v80_fitted``. Every fitted group misses there today, so it is not written.
   * - S3
     - The crossover depends on the entry. With the guide's toy parameters an entry with S = 0 crosses at 0.61 V and one with S = 105 ps and K = 10 ps at 0.90 V, so at 0.80 V their slower extremes are 125 C and -40 C (issue 9, case 3, recomputed here as 0.608 V and 0.900 V).
     - medium
     - Crossover and extreme temperatures at five named entries and as a range over the table, the bisection at the centre entry.
     - ``tests/alpha.test``: toy-crossover-load-term and toy-crossover-slope-term against hand calculations, toy-slower-end-at-0v80. ``actis fit`` writes the figures at the five named entries and their range over each table. The same test shows that the slope-term entry is slowest at -32 C at 0.80 V, between the ends (toy-slowest-at-0v80). ``actis check-crossover`` scans and bisects the centre entry of the first cell_fall and cell_rise table of every cell: inv_1 cell_fall agrees within 34 mV, nand2_1 cell_fall misses by 60 mV, buf_1 and o2bb2ai_1 cell_rise cross once in the fit and not at all in the direct runs, and the other four cross in neither (``signoff/pending``, ``crossover:`` rows; ``tests/checks.test``: scan-supplies, bracket-nearest, bisect-roots, sign-changes).
   * - S4
     - A residual interpolated between training corners hides a missing V_T temperature term from ``check-trend`` and from the held-out comparison (issue 9, case 4, a worked case).
     - high
     - ``check-trend`` and the k_T fault's held-out comparison read the alpha-power part alone.
     - The fit keeps the alpha-power part apart from the residual (``::actis::fit::alpha_part`` against ``::actis::fit::predict``, ``tests/fit.test``: synthetic-residual). ``actis check-trend`` reads the alpha-power part alone (``tests/checks.test``: trend-both-orders, trend-dead-band, trend-flat-fit), and the k_T fault is judged by ``actis validate`` on the alpha-power part.
   * - S5
     - A miss key without netlist and sense names two xor3_1 groups and both netlists, so no pending list can pass when one misses and the other passes (issue 9, case 5).
     - medium
     - Key ``fit:NETLIST/CELL/PIN-RELATED/TIMING_TYPE/SENSE/TABLE/CORNER``, one row to one table.
     - ``tests/validate.test``: key-format, opposite-senses (two groups of opposite sense on one pin, only the one that misses is left out and listed), heldout-xor3-keys and heldout-xor3-pending (xor3_1's two groups on A, whichever misses, get one row each, and a list naming only the passing one fails).
   * - S6
     - The kit's 7 by 7 grids miss by up to 20% between entries, and refined grids of about 2.5 times the points would take CI past 60 minutes on 2 cores at the first runs' rate.
     - high
     - No ``reset`` in the loop, window and step from each point's own time constant with the step from a halving test, and side states kept per input edge.
     - ``tests/step.test``, ``tests/select.test`` (select-per-edge), the three rounds of the grid study (``reports/grid_study_ci_extracted.md``), and ``.ci/run`` on the refined grids in 2,041 s under ``taskset -c 0,1``.
   * - S7
     - When leave-one-out picks the residual variant, the alpha-power part can miss held-out corners while the written table passes, and the k_T fault then goes through.
     - high
     - Alpha-power held-out errors are a figure of their own under ``alpha:`` keys, which never cut a table and fail ``actis validate`` when unlisted or stale.
     - ``actis validate`` judges the alpha-power part of every table as a method of its own and fails on an unlisted or stale ``alpha:`` row (``tests/validate.test``: alpha-only, grown-row). The k_T ``[[fault]]`` is caught that way.
   * - S8
     - The kit's three-state Z tables count Z's own capacitance in their load index, and OpenSTA adds the pin capacitance to the net, so simulating the index value as the external load made ebufn_8 A to Z 10 to 22% slow.
     - high
     - External load is the index less the Z capacitance measured with the driver off at that corner, and the same capacitance is written on Z. ``signoff``'s arcs deck sets ``cload_z`` to the index value itself, so its Z items stand under a ``tool:`` row that names ``actis check-tristate``, which runs one entry of every Z table at every corner at the external load and compares it with OpenSTA's lookup. On the kit netlist the capacitance at tt_025C_1v80 with A low must lie within 10% of the kit's offset, and the written value, that of A high, is not held to it (X5). The extracted netlist gave 16.6 fF with A low against 9.75 fF, so the limit is applied to the kit netlist only and the find stands in ``signoff/pending``.
     - ``tests/built/three_state.test``: convention (OpenSTA at a port load against a deck at that external load passes, a library indexed by the port load alone misses). ``tests/three_state.test``: zcap-second-deck. ``actis check-tristate`` in CI.
   * - S9
     - Entries and interval centres within the bound do not bound the points between them (+4.9% and 0% entries beside a 2% centre give 5.2% a fifth of the way across).
     - medium
     - An interval passes when its largest entry error plus the direct table's interpolation error at its centre stays within the bound at its smallest value.
     - ``tests/validate.test``: interval-rule (entries at +4.9% and 0% beside a centre that interpolation reads 2% high pass point by point, and the interval misses at 1.399 bounds, a hand calculation), interval-smallest.
   * - S10
     - The release budget counted about 3,000 transients a corner, while refined grids, probes and interval centres at 33 held-out corners make about 1.3 million in all.
     - medium
     - Budget as a count times a rate measured on a release cell; the release resumes per cell from the cache.
     - ``plans/release.tcl`` and ``make release CELLS=...`` (``tests/plan.test``: plan-subset, plan-subset-netlist-gone, plan-subset-unknown, plan-subset-empty). The rate is measured on xor3_1's release run (``reports/release_xor3_1.md``): 95,809 transients on the extracted netlist and 124,636 on the kit one at 52 corners, and from it ``tools/release_projection.tcl`` projects 2.25 million transients and 12.8 hours on 8 cores for the whole release.
   * - S11
     - One path for the direct and the fitted library at tt_100C_1v80 let one overwrite the other.
     - low
     - Direct, fitted and flat libraries in ``lib/``, ``fitted/`` and ``flat/``.
     - Direct libraries go to ``lib/`` and fitted ones to ``fitted/`` (``tests/liberty_write.test``: fitted-header). Flat-derate libraries are not built yet.
   * - S12
     - The fit's own cost was not budgeted: a cold search of every refined entry, variant and fold would take about 9 CPU hours.
     - high
     - The variant study runs outside CI on 7 by 7 entries; CI refits the chosen variant warm-started from each entry's neighbour. Measured here, the neighbour's optimum alone with 300 evaluations left inv_1 cell_rise's worst error 4.6% above a cold search. Each warm entry therefore runs 200 evaluations from the neighbour's optimum and from each of the four fixed starts that score best at their first evaluation, then 500 on the worst error, at most 1,516 evaluations an entry.
     - ``tests/fit.test``: warm-against-cold-inv_1_cell_rise and warm-against-cold-inv_1_cell_fall (the table's worst error within 1% of the cold search), warm-neighbour-only. ``actis fit`` prints its evaluation count and CPU time: 6.4 million evaluations and 208 s of CPU time in ``.ci/run`` on a clean clone of commit 6fde35c under ``taskset -c 0,1`` (README, Fit). The fit study took 45 CPU minutes outside CI.
   * - F1
     - Choosing the variant by left-out points within the bound rewards a variant that misses one entry of every arc over one that misses every entry of two arcs, and a fit error of 0.9 bounds at an entry leaves no room for the interpolation error that validation adds.
     - high
     - The study ranks variants by arc and fold pairs that pass at every entry, then by points within the bound, then by the worst error. The interval rule, which charges the interpolation error, is applied by ``actis validate`` to the written tables, not by the study.
     - ``tests/fit.test``: choose-more-passes, choose-more-within, choose-worst-breaks-tie (each in both orders), choose-full-tie. ``reports/fit_study_extracted.md``.
   * - F2
     - A residual that passes through every training corner can turn a pass into a miss: inv_1 cell_fall at 1.5 ns and 0.5 fF at tt_n40C_1v20 came to -1.12 bounds with the residual and +0.33 with the alpha-power part alone (a trial fit on the kit netlist).
     - medium
     - None yet. ``actis validate`` gives the alpha-power part and the written variant side by side at every entry and centre. In the CI run of a62830e the residual of ``threshold+residual`` turned inv_1 fall_transition at tt_n40C_1v20 from a pass (0.99 bounds) into a miss (1.02), and 13 of 15,408 transition entries and centres from a pass into a miss, all at tt_n40C_1v20, while 507 went the other way. A smoothed residual would be a further variant of the study.
     - ``build/ci/extracted/validate/arcs.tsv`` and ``points.tsv`` of the CI run of a62830e, counted outside the product. The finding stands in ``signoff/pending`` as ``actis:fit:exact_residual``.
   * - F3
     - Without a domain limit the search put V_T within microvolts of the 1.10 V supply and followed the slowdown near threshold with the pole of g (inv_1 rise_transition at 0.28 ns and 1.34 fF in a trial fit). In the first CI-sample fit, 60 of 384 table and corner pairs had an entry below 0.1 V of overdrive at a training corner.
     - high
     - The fit refuses parameters that leave any fitted corner below 0.1 V of overdrive, so every training corner lies inside the domain, and parameters outside physical ranges (alpha 1.0 to 2.5, V_T0 0.1 to 1.2 V, k_T -4 to 0 mV/C, m 0 to 3). No power of a negative overdrive is taken, because the terms are refused first. The crossover is searched from 0.1 V above the higher threshold. In the CI-sample fit no arc lies outside the domain at any training or held-out corner.
     - ``tests/fit.test``: fit-domain, fit-limits. ``tests/alpha.test``: value-below-threshold, crossover-domain-start.
   * - F4
     - The warm-start test was not defined, and per entry 3 of 49 rise and 31 of 49 fall entries of inv_1 end more than 1% above the cold search, which is not a global optimum either.
     - medium
     - The test compares each table's worst error, the figure the gate reads, on one rise and one fall table, and shows that the neighbour's optimum alone with 300 evaluations fails it. Per entry, 5 of 49 rise and 20 of 49 fall entries still end more than 1% above the cold search.
     - ``tests/fit.test``: warm-against-cold-inv_1_cell_rise, warm-against-cold-inv_1_cell_fall, warm-neighbour-only. The per-entry spread is stated in the README.
   * - F5
     - The plan's fit budgets (1 minute in CI, 15 minutes for the study) did not count the warm start's extra starts, the shared variants' cost per evaluation or the refits of the fault builds.
     - low
     - Budgets from measured runs: ``actis fit`` prints its evaluation count and CPU time, and the study report gives its own. The fault builds are not built yet and will be timed when they are.
     - The timed CI run in the closing note, and ``reports/fit_study_extracted.md``.
   * - F6
     - Interpolating the residual in temperature first held a value constant where a left-out corner's own supply row does not bracket it (125 C at 1.40 V left out), although the supply axis did (3.89 bounds against 0.79 in a trial).
     - low
     - Where the temperature-first order holds an end value and the supply-first order does not, the supply-first order is taken. On a full training grid both orders give the same bilinear value.
     - ``tests/fit.test``: residual-hole-edge, residual-hole, residual-first-interval, residual-last-interval.
   * - V1
     - The interval rule ignores where in the interval the error lies. With entries of 40 and 100 ps off by +2 and +4.9 ps on a linear table, every point between them passes (2 + 2.9x against 2 + 3x ps, from the two linear functions), yet the rule gives 2.45 bounds. And where the direct values change sign inside the interval (+200 and -50 ps, both entries 2.4 ps high) the rule took the bound at 50 ps and passed, while at the zero crossing the error is 2.4 ps against 2 ps.
     - high
     - The sign case is fixed: where the direct entries or centre differ in sign, the interval is held to the 2 ps floor. The rule itself is the plan's and is kept. It is conservative, so some listed misses may pass a finer test between entries. A finer test (samples across the interval, each at its own bound) would be a change of the plan.
     - ``tests/validate.test``: sign-change (1.20 bounds, a hand calculation), interval-rule, interval-smallest.
   * - V2
     - A listed miss absorbs any later growth. 89 of 96 alpha-power parts already miss and are listed, so the k_T fault's known effect (about -28% at tt_100C_1v80) would land on listed tables and add no new miss.
     - high
     - ``actis validate`` reads the worst figure from each listed row and fails when the measured one exceeds it by more than the row's rounding (and, since W7, when it falls below it).
     - ``tests/validate.test``: grown-row. The k_T fault itself comes with issue 6.
   * - V3
     - The per-entry least squares for S and K is ill-conditioned where sigma and g hardly change across the training corners. inv_1 fall_transition at 1.5 ns and 3.6 fF got S = -9,285 ns and K = 1,044 ns, which cancel at the training corners and give -174 ps at tt_n40C_1v20 against 230 ps direct.
     - high
     - Fixed with U2: each term within ten times the largest training value, by least squares on the edge of the box. A cap on the summed magnitudes of S sigma and K g at three times the entry's largest training value was tried on the fit study (training corners only, a run outside the committed tree): the leave-one-out figures barely moved (rise 9 of 72 arc and fold pairs passing, fall 15, transition 25, against 9, 17 and 26) and the study took twice the CPU time, so the cap was not adopted. It was tried after the held-out figures had been read.
     - ``tests/fit.test``: solve-ill-posed-free, solve-ill-posed-limited (see U2).
   * - V4
     - Four of the nine leave-one-out folds leave out a corner of the training grid and extrapolate in both axes, which penalises the residual variants, while every held-out corner of the ci plan lies inside the training range.
     - medium
     - Fixed with U1: the fit study chooses on the inner folds and reports the edge folds apart. That rule was set after the held-out figures had been read, and the reports say so.
     - ``reports/fit_study_extracted.md``; ``reports/fit_variants_heldout_extracted.md``, last section.
   * - V5
     - A fitted library that keeps some groups of a cell leaves STA with no path through the pin whose group is missing, and no warning. A library that keeps o2bb2ai_1 but loses inv_1 cannot be mapped by ABC.
     - medium
     - A cell with any group left out is left out whole, and no fitted library is written without every cell of the plan's ``mapping_base``.
     - ``tests/validate.test``: kept-cells. ``tests/liberty_write.test``: fitted-kept-cell, fitted-left-out. ``tests/plan.test``: plan-bad-base.
   * - V6
     - Tables outside the model's domain got no values, so their misses had no measured error.
     - medium
     - The fitted tables keep their values outside the domain wherever the model has them. Such a table is judged, cut, and listed with its overdrive and its error.
     - ``tests/validate.test``: outside-domain, outside-no-value. ``tests/fit.test``: fitted-outside-domain. No table of the CI run is outside the domain.
   * - V7
     - Without the flat-derate library at the held-out corners the two methods cannot be compared.
     - medium
     - The flat library is written at every held-out corner, judged by the same function and never cut.
     - ``actis validate`` prints both methods side by side (README, Flat-derate baseline). ``tests/flat.test``: library-rows.
   * - V8
     - The every-variant report is judged at the kit's entries without the interval rule, so it is kinder than the judgement of the chosen variant.
     - medium
     - ``actis fit-variants`` also fits every variant at every entry of the refined grids and judges it with the function ``actis validate`` uses. Its figures for the chosen variants equal those of ``actis validate``, which is a second calculation of them by another path.
     - ``reports/fit_variants_heldout_extracted.md``. ``tests/variants.test``: judged-summary, judged-part-child.
   * - V9
     - The pin capacitances of the fitted libraries are interpolated and never compared with the capacitance measured at the held-out corner.
     - low
     - ``actis validate`` compares them with the validation runs and prints the largest difference (-0.34% in the CI run, buf_1 A at tt_n40C_1v20). It is a figure, not a gate, because the plan sets no bound on it.
     - ``tests/validate.test``: pin-differences. ``build/ci/extracted/validate/pins.tsv``.
   * - V10
     - The fitted corners stand on the list as whole corners, not cell by cell.
     - low
     - None. With no library written, ``signoff`` reports the corner, and its help gives ``NAME:liberty:CORNER/present`` for a corner whose lib is dropped. Each table stands under its own ``fit:`` row with its figure. A ``fit:`` row that names no table of the plan fails ``actis validate`` as stale.
     - The ``signoff run`` on ``signoff/ci_extracted.toml`` in CI (SIGNOFF OPEN).
   * - W1
     - The crossover check took the first delay table whose fit crosses, so a fit with no crossing anywhere (the k_T fault gives one) would leave it nothing to judge, and a fit that says "none" where the direct runs cross was never tested.
     - high
     - The tables are the first cell_fall and cell_rise of every cell, chosen without regard to the fit. Where the fit has no crossing, the direct runs are scanned from the lowest training supply to 1.95 V and must not cross either. A table missing from the figures fails the check.
     - ``actis check-crossover`` in CI, eight tables. ``tests/checks.test``: sign-changes, times-words.
   * - W2
     - A table entry is the slowest of its side states, and the slowest can change with temperature, so one state's crossover is not the table's.
     - medium
     - None needed. The check runs every side state of the group at each supply and temperature and takes the slowest, as the table does.
     - ``::actis::checks::DirectValues``.
   * - W3
     - The fitted curve can cross twice, and a bisection of the direct crossing nearest the fitted one can then pass a fit with the wrong number of crossings. A row without a figure could also change into one with a figure and pass.
     - medium
     - The fit and the direct runs must change sign equally often over the scan before the nearest crossings are compared. A row whose figure appears or disappears fails as changed.
     - ``tests/checks.test``: sign-changes, reconcile-figure-appears.
   * - W4
     - One k_volt and one k_temp pooled over delays and transitions are not Liberty's per-table k-factors, and at 1.80 V the pooled k_temp (-0.000238 /C) points inv_1 cell_fall the wrong way, so the baseline may be weaker than a careful flat derate.
     - medium
     - None. The plan sets one number each for the whole library, which is the practice the users describe. A flat derate per table kind would be a second baseline, judged the same way.
     - ``tests/flat.test``: flat-values (one entry of the written library against the base times 1.535, a hand calculation), k-factor-hand.
   * - W5
     - The flat factor is fitted on 1.40 to 1.80 V and 25 to 125 C, so tt_n40C_1v20 lies outside its data in both axes, yet no label said so.
     - medium
     - A flat library's header names every axis on which its corner lies outside the factor's data. Fitted crossovers above the highest training supply are not labelled yet.
     - ``tests/flat.test``: flat-extrapolation.
   * - W6
     - check-trend compares the two end temperatures only, so a fastest temperature between -40 and 125 C is never compared with direct runs, and a fit within 5% at both ends can still flip the sign of a difference smaller than the two bounds together.
     - medium
     - None in this tree. The plan defines the dead band as the arc bound, and the derived extreme temperatures have no direct comparison yet. Both stand as findings of the method.
     - ``fit/figures.tsv`` gives the fitted extremes. ``tests/checks.test``: trend-dead-band.
   * - W7
     - Rows that only catch growth let a listed miss change in other ways: a bias that lowers the worst error while adding missing intervals would pass.
     - medium
     - A row states the miss as measured now, and a figure that has grown or fallen by more than its printed rounding fails the check, as does one that appears or goes.
     - ``tests/checks.test``: reconcile-counts, reconcile-rounding, reconcile-figure-appears. ``tests/validate.test``: grown-row.
   * - W8
     - The k_T fault's expected text ``alpha:extracted/`` also matches a row gone stale, so it could be caught for the wrong reason.
     - medium
     - The fault's ``says`` is ``has grown from``, which only a listed figure that grew prints.
     - ``signoff run signoff/ci_extracted.toml`` in CI (``faults``).
   * - W9
     - The table-swap fault was reported through an inv_1 fall delay between points (-8.4%), which does not show that the swapped tables themselves were caught.
     - medium
     - The fault names the item it must fail: inv_1 rise delay at tt_n40C_1v10, which a trial run found 73.4% low.
     - ``signoff run signoff/ci_extracted.toml`` in CI (``faults``).
   * - W10
     - Crossovers and worst temperatures of tables whose check misses could still reach the report.
     - medium
     - The report's inversion table says for every crossover that ``actis check-crossover`` judged whether direct runs confirmed it. Tables under ``trend:`` rows are not marked there yet, and their rows stand in ``signoff/pending``.
     - ``reports/ci/report.md``, inversion table.
   * - W11
     - No fitted library is written in CI, so the fitted writer's output is never read by OpenSTA.
     - low
     - A test writes a fitted library from a fixture and reads it with OpenSTA.
     - ``tests/read_all.test``: read-fitted.
   * - W12
     - ``sta/read_all.tcl`` passed a library in which OpenSTA found no cell.
     - low
     - The script counts the cells OpenSTA loaded and fails on none.
     - ``tests/read_all.test``: judge-warning.
   * - X1
     - A Z table of ebufn_8 fails between entries: at tt_100C_1v80 its three_state_enable cell_rise misses the bound at large input slew, between the 0.65 and 1.5 ns entries (figures in ``actis:grid:ebufn_8``). Nothing in CI sees it: signoff's between-point Z items stand under the ``tool:`` row, ``actis check-tristate`` runs the centre entry of each table only, and ebufn_8 keeps the kit's 7 x 7 grid, which the grid study never refined.
     - high
     - None in this change. The grid study was not run on ebufn_8, and the row ``actis:grid:ebufn_8`` in ``signoff/pending`` lists the miss with its figures until the grid is refined.
     - ``signoff/pending``, whose row names the direct run outside CI that found it.
   * - X2
     - With ebufn_8 on the kit netlist only, CI never compares its extracted tables with the kit, never runs ``actis check-tristate`` on extracted corners, and never writes or reads its fitted and flat libraries.
     - high
     - ``plans/ebufn_extracted.tcl`` runs all of it outside CI (``reports/ebufn_extracted.md``: check-tristate passed at all ten direct corners, OpenSTA read both flat libraries). The row ``actis:netlist:extracted/sky130_fd_sc_hd__ebufn_8`` lists what CI leaves out.
     - ``signoff/pending``; the run of ``reports/ebufn_extracted.md``.
   * - X3
     - On the kit netlist ebufn_8's A to Z tables are about 30% faster than the kit's own (0.82 ns against 1.17 ns at 0.01 ns and 0.39 pF), far beyond what any load convention explains.
     - medium
     - No fix. A second deck written apart from the templates gave the same 0.82 ns, so the difference lies between the kit netlist and the kit's characterisation. signoff's kit median with ebufn_8 stays within its limit (9.36% and 9.63% against 25%) and names ebufn_8 as the furthest cell (31% and 32%).
     - ``signoff run signoff/ci_kit.toml`` (``reference``).
   * - X4
     - ``actis check-tristate`` cannot see a wrong Z capacitance, because it subtracts what OpenSTA adds back, and on the extracted netlist no limit holds it.
     - medium
     - A constant-current deck agrees with the charge over swing on the kit netlist within 5% in CI (``tests/three_state.test``). On the extracted netlist the same deck gave 17.1 fF with A low against 16.6 fF, and 13.8 fF with Magic's capacitors removed, so the 6 fF above the kit netlist splits into the device junctions that the kit netlist lacks and 2.4 fF of wiring on Z, with nothing counted twice.
     - ``tests/three_state.test``: zcap-second-deck. The extracted figures come from a one-off run outside CI and are not repeated in CI.
   * - X5
     - Holding A low for Z's capacitance gives a disabled ebufn_8 13 to 21% less load on a bus than A high does, and it was the state that met the 10% limit.
     - medium
     - The written capacitance, and with it the load convention, is now the largest over A's states (A high, 12.3 fF at tt_025C_1v80 on the kit netlist), because that is the load a disabled driver puts on another driver's net. The 10% limit holds the state with the other inputs low (10.5 fF), whose value the kit's offset matches.
     - ``tests/zcap.test``: states-largest, states-edges-apart, limit-kit. ``tests/three_state.test``: zcap-written.
   * - X6
     - A disable current that dips below a tenth and comes back would give too early a delay, and nothing caps the reruns of a current that never settles.
     - medium
     - It happens, with the other sign: at 1.40 V and 25 C on the extracted netlist the current of 1 to Z falls through a tenth, crosses zero when TE_B's ramp ends and reaches -11.5% of its value before it dies away. That is TE_B coupling into Z, not the driver, so the current is taken with the sign it has while the driver holds Z, and the delay ends at its last fall through a tenth (``fall=LAST`` in the deck, the last crossing in the waveforms of ``actis check-tristate``), which a rebound of the same sign would move. A first version that took the magnitude of the current ended the delay after the coupled pulse and disagreed with the second deck by up to 52 bounds at 1.40 V and 1.10 V. The settling rule keeps the current under 2% at the end, and reruns of an unsettled current are capped at three, after which the point fails by name.
     - ``tests/tristate_check.test``: crossing-rebound. ``tests/zcap.test``: disable-values, disable-no-crossing, disable-settle.
   * - X7
     - A swapped disable table or a flipped enable sense could pass ``actis check-tristate``.
     - medium
     - No change. The check asks OpenSTA for each arc by its input edge and output transition (``TE_B v -> Z Z1`` for an enable to 1), so a flipped sense leaves it without the arc it asks for and fails. The two disable delays at the centre entry differ by a factor of three (92 ps and 29 ps at tt_025C_1v80), so a swap misses the bound.
     - ``actis check-tristate`` in CI.
   * - X8
     - A load index from the largest capacitance of every corner rests on the held-out runs, and a held-out corner with a larger capacitance needs a negative load.
     - low
     - The largest capacitance is taken over the corners that are not held out. A held-out corner with a larger one fails at its first entry, naming the cell and corner. A plan grid for a three-state cell is read as total load.
     - ``tests/zcap.test``: index-held-out, index-largest. ``tests/three_state.test``: zcap-index-below.
   * - X9
     - The Z index sits above the kit's (13.8 fF against 10.2 fF at the first entry on the kit netlist), so signoff's kit comparison pairs entries at a different external load.
     - medium
     - No fix. At equal total index the kit's external load is larger by the difference of the two capacitances, which makes ebufn_8 read fast at light loads in the kit comparison. It is part of the 31% of X3.
     - ``signoff run signoff/ci_kit.toml`` (``reference``).
   * - X10
     - Disable arcs are never fitted and their flat tables are never judged.
     - medium
     - The plan keeps disable arcs direct at every corner, because they are load-independent and can be negative. The flat-derate disable tables are written but not judged, and the row ``actis:netlist:extracted/sky130_fd_sc_hd__ebufn_8`` says so.
     - ``signoff/pending``.
   * - X11
     - TE_B's capacitance takes its rise from the disable transients, with Z held, and its fall from the enable transients, with Z swinging.
     - low
     - No fix. Both are charge over swing of the TE_B source at the centre entry, the largest over A's states, as for every input pin.
     - ``tests/zcap.test``: control-pin-largest.
   * - X12
     - Limits and picks without tests: the 10% stop, the enable start level, the largest capacitance and the TE_B pick in both orders, and a plan without the nominal corner.
     - medium
     - Tests added for each.
     - ``tests/zcap.test``.
   * - U1
     - The fit study ranked variants on all nine leave-one-out folds, four of them at the edge of the training range where the fit extrapolates. It chose ``entry`` for delays, which keeps 0 of 24 rise tables at the three CI held-out corners, where ``entry+residual`` keeps 16.
     - high
     - Variants are chosen on the inner folds (25 C at each training supply and 1.40 V at each training temperature), and the edge folds are reported as extrapolation figures. The study was run again on that rule and chose ``entry``, ``entry`` and ``smooth+residual`` once more. The CI held-out corners had been read before the rule was set, and the study's report and the README say so.
     - ``tests/fit.test``: fold-kind-three-by-three, fold-kind-order, fold-kind-missing-neighbour, fold-kind-unknown, summarise-folds. ``reports/fit_study_extracted.md`` gives inner and edge folds apart. CI's held-out figures per class and corner are in ``actis validate``'s summary and ``reports/ci/report.md``.
   * - U2
     - An ill-posed per-entry solve: inv_1 fall_transition at 1.5 ns and 3.6 fF had S = -9,285 ns and K = 1,044 ns, predicted -174 ps at tt_n40C_1v20 against 230 ps, and set the worst transition at every held-out corner from 1.20 to 1.50 V.
     - high
     - Each term is held within ten times the entry's largest training value at every training corner, by least squares on the edge of that box where the free solution lies outside it. The value comes from the training-only spread of the earlier fit (99.5% of entries below 9.9 times). The named entry now has S = 0.68 ns and K = 0.12 ns and gives 229.3 ps at tt_n40C_1v20 against 229.7 ps. The worst transition at tt_n40C_1v20 went from 42.7 to 12.75 bounds and at tt_125C_1v20 from 36.0 to 1.76.
     - ``tests/fit.test``: solve-ill-posed-free (the entry at the parameters the search reached, free solve: terms over 1,000 times the value and negative values between the corners), solve-ill-posed-limited (bounded within the training range at 1.20 V and -40 C and at 1.25 V and 25 C), solve-limit-edges (just inside and just past the limit), solve-limit-value.
   * - U3
     - Three training supplies cannot follow the cold pull-up, whose centre rise delay more than triples from 1.40 to 1.10 V at -40 C. A fourth supply at 1.25 V brought the worst interval at tt_n40C_1v20 from 4.39 to 2.43 bounds on rise delays and from 42.7 to 5.74 on transitions, and a fifth at 1.60 V moved it no further.
     - high
     - ``actis training-study`` chooses the training supplies on inner supply folds from the plan's candidates, on training data alone, and ``actis verdict`` reports the claim against the number of training corners with the model-free interpolation as a second baseline. On the ci plan the fold at 1.40 V missed by 23.88 bounds with 1.10 and 1.80 V alone, the interval from 1.10 to 1.40 V changed most, and the study added 1.25 V. Both inner folds still miss (7.62 and 7.17 bounds), and the 1.15 V they ask for goes to the release only. The fit study then chose its variants on the twelve corners, and the training study run again with them made the same choice.
     - ``tests/training_study.test``: inner-supplies, split-larger-spread, candidate-nearest-middle, spread-hand, tally-counts, study-adds-candidate, study-rerun, study-limit, study-no-candidate, study-results-missing, verdict-order, verdict-sets, verdict-study-corners. ``tests/step.test``: step-merge. ``reports/training_study_extracted.md`` and ``reports/verdict_extracted.md``. CI runs the study's twelve training corners.
   * - T4
     - The training study could take 1.20 V, the supply of two CI held-out corners, or add supplies past CI's hour.
     - medium
     - A plan whose candidate supply carries a held-out corner is refused when it is read. The study adds at most its ``-limit`` of supplies (1 for the ci plan) and names any further supply it asks for in its report for the release only. The step test moved to a study committed with the plan, and CI checks each divisor at the centre, to make room for the added supply and the held-out corner off every training line.
     - ``tests/training_study.test``: plan-candidate-heldout, ci-candidates, study-limit. ``tests/step.test``: step-check-holds, step-check-fails, step-check-centre, step-check-partial. ``.ci/run`` on a clean clone of 7438400 took 3,769 s on two cores, past the hour, and stands on ``signoff/pending`` as ``actis:ci:two_core_hour`` (README, Cost of the ci plan).
   * - T5
     - The release's 1.00 V corners lie below the lowest training supply, yet the variant was chosen on inner folds only, and the model-free interpolation needs two supplies that bracket the corner.
     - medium
     - The training study fits every variant on the edge fold that leaves out the lowest training supply and writes the best of each class as ``fit_below``, which ``actis fit`` and ``actis liberty`` use for corners below that supply. The interpolation extends the two lowest supplies there. Both are reported as extrapolations. The ci plan has no such corner; the release plan, which does, is not written yet.
     - ``tests/training_study.test``: below-choice, below-without-line. ``tests/interpolate.test``: below-range, above-range. The verdict on the release plan is not run yet and stands in ``signoff/pending`` with the release.
   * - U4
     - The cache key held the checkout's path (the netlist ``.include``), so a copy of a checkout re-ran all 286 transients of the small example, and windows that were too short were simulated again on every run (1,863 transients on a fully cached run of the ci plan).
     - high
     - The preamble is hashed with the netlist's path replaced by a fixed name, and a window that was too short is recorded under its point's key, so that a rerun goes straight to the longer window. The record holds no value, and the last attempt of a point that fails is not recorded.
     - ``tests/cache.test``: two-checkouts (a plan run in one checkout and then in a second one that shares the cache folder, which runs 0 transients and writes the same tables; short-window records are present), short-record, short-record-with-values. The second run of ``plans/ci.tcl`` from a clean clone sharing a built clone's cache, in the closing note of issue 19.
   * - T1
     - Read literally on the kit's index, the Z load rule needs a negative capacitor at 100 C, because Z's capacitance there (10.5 to 10.75 fF) lies above the kit's first index of 10.25 fF, and ngspice 45 aborts such a deck with "Timestep too small".
     - high
     - The Z index is the kit's external loads plus the largest Z capacitance over the netlist's corners that are not held out, and an entry whose external load is not positive stops the run before any deck is written. The extracted netlist is not held to the kit's offset, and its value must not fall below the kit netlist's at the same corner.
     - ``tests/three_state.test``: zcap-index-below (an index below Z's capacitance is refused before a deck is placed). ``tests/zcap.test``: floor-above, floor-equal, floor-below, floor-missing. The CI run characterises ebufn_8 on the kit netlist at tt_100C_1v80 with no failed point.
   * - T2
     - The key held the model file's path, not the text of the files its section loads, so a kit reinstalled in place would serve old results and a host that mounts the kit elsewhere would miss everything.
     - high
     - The key holds the text of every model file that the ``.lib`` section reaches (119 files for ``tt``), each named by its path below the kit root and read once a run, and the decks name the kit root by the link ``actis_kit``, which the pool makes in every run folder.
     - ``tests/cache.test``: kit-elsewhere (a kit at another root made of links hits, a copy with one changed model file misses), model-files, model-missing, model-section-unknown, deck-names-kit-link.
   * - T3
     - A key on the whole deck text would make a corner added to a plan re-simulate every corner.
     - medium
     - A point is keyed on the deck's preamble and its own block only, as built.
     - ``tests/cache.test``: added-corner (a plan with one more corner runs exactly as many transients as that corner alone costs, and the first corner's tables do not change).

Fourth round
------------

The fourth round was found by measuring the landings of 0755318, not by a reviewer, and its four rows follow with the work that covers them. Its rows keep the plan's names with the round before them, because the project's table above already holds rows V1 to V10 of another reviewer. The timed-path gate of 4-V1 changed the architecture (a conditional timing group per side state), so it was read by one fresh reviewer who saw only the requirements, the plan and a description of what was built, and who worked its cases with short OpenSTA, Yosys and ngspice runs. That reviewer's findings are rows P1 to P7. The slope-term variants of 4-V2 were read the same way by another fresh reviewer, whose findings are rows Q1 to Q4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 4-V1
     - Nothing in CI compared a path delay with a simulation. Once it did, OpenSTA on the direct libraries was 12.5% (extracted) and 12.75% (kit) slow on the path from c[0] falling to y[0] at tt_025C_1v80 and 17.55% slow at tt_125C_1v10, through o2bb2ai_1 from A2_N to Y, because each timing group held the slowest side state (B1 or B2 alone high) and the path had both B inputs high.
     - high
     - ``actis check-paths`` in ``make paths`` times 52 sensitised paths of the mapped adder in OpenSTA and ngspice at tt_025C_1v80 on both netlists, tt_n40C_1v10 and tt_125C_1v10 extracted and every fitted library written, and fails above 10%. Every side state of a group with several states is simulated over the whole grid, and the direct libraries carry a conditional group per state (``when`` and ``sdf_cond``) beside the group without ``when``. signoff judges each conditional group at the slowest state its ``when`` allows (192 items of o2bb2ai_1 on ``ci_kit``, all passing).
     - ``tests/paths.test`` (the gate just past 10% both ways, the worst path in both orders, a missing measure, a glitch, a garbled and a missing OpenSTA report, a path added up by hand from the tables within 0.5% of OpenSTA's arrival, and the first stage against a hand calculation). The four CI libraries pass, worst +5.39%, +3.95%, +6.21% and -6.93% in the run of a8b772e. The table_swap patch applied to a copy fails the check at tt_n40C_1v10 on every path (34 miss, worst -74.13%, and 18 find no crossing within four arrivals).
   * - 4-V2
     - The fit's form missed at large input slew: 27% of the entries of a per-entry fit without residual missed a training corner and held 99% of its held-out misses, and fall kept 1 to 5 of 8 tables at every held-out corner. On the twelve training corners alone, S sigma + K g missed its own training corners at 20 of 32 rise, 27 of 32 fall and 49 of 64 transition entries at the two largest slews and smallest loads, and its fall error changed sign with supply in a different order at -40 C and 125 C.
     - high
     - Variants ``threshold`` and ``threshold+residual`` give each entry a switching threshold V_S(T) = V_S0 + k_S (T - 25) of its own for the ramp part, S (V_S(T) / V - 1/2), which contains S sigma. Each term is held within ten times the entry's largest training value. The fit study chose ``threshold+residual`` for all three classes, and the plan takes it. Transitions at the cold 1.20 V corners still miss (worst 3.45 bounds at tt_n40C_1v20), and the gain of a stage at a slow ramp is followed only in part.
     - ``reports/large_slew_extracted.md`` (``tools/large_slew_study.tcl``), ``reports/fit_study_extracted.md`` (code of cc7d4e0). ``tests/slope.test``: toy-recovered, toy-old-form, collinear-limited, file-garbled, file-missing. At the held-out corners the fit keeps every table at tt_125C_1v20, where the first fitted library is written. The verdict was not run again on the new variants and stands on the pending list.
   * - 4-V3
     - The fit study chose fall by 37 against 36 of 64 arc and fold pairs, and the report gave no margin.
     - low
     - The study's report gives the winner and the runner-up of each class with their passing pairs. The new study won rise by 35 against 31 (``smooth+residual``), fall by 46 against 43 (``threshold``) and transitions by 62 against 52 (``threshold``).
     - ``reports/fit_study_extracted.md``, its margin table; ``tests/fit.test``: ranking-runner-up.
   * - Q1
     - The switching-threshold form gives every entry a temperature slope k_S of its own, so zeroing k_T (the planted fault) no longer removes the inversion. Refitted with k_T = 0, buf_1 fall_transition keeps a crossover in 30 of 63 entries (0 of 63 with ``entry``), and the fault's build is caught mainly at tt_n40C_1v20 (rise_transition 1.15 to 10.45 bounds) instead of tt_100C_1v80. Temperature then enters the model by a route that the brief's alpha-power model does not have.
     - high
     - Not fixed in this landing. The fault is still caught (``signoff run signoff/ci_extracted.toml`` on 12dc4bc, faults 2 of 2). The fix is to tie k_S to k_T (the switching threshold moves with the devices' thresholds) and run the fit study again.
     - ``signoff/pending``: actis:fit:threshold_temperature.
   * - Q2
     - With ``threshold+residual``, 58 of 4,200 entries sit at k_T = 0 and 70 cross over twice. inv_1 cell_fall at 0.467 ns and 2.45 fF crosses at 0.527 V and 1.889 V, and the figures report 0.527 V, far below the lowest training supply, without a mark.
     - medium
     - Not fixed. Crossovers outside the training supplies are to be marked, and an entry at a parameter limit flagged.
     - ``signoff/pending``: actis:fit:threshold_crossovers.
   * - Q3
     - S is negative in 2,155 of 4,200 entries and V_S0 spans -6 to 10 V, so the form works as three free linear columns rather than a ramp time and a threshold.
     - low
     - Not fixed. ``doc/method.rst`` describes its origin; the entries do not hold to the physical reading.
     - none
   * - Q4
     - The fit_below line was chosen among the seven older variants, so the release's 1.00 V corners rest on a choice that never compared the threshold forms (one fold of buf_1 gave ``threshold+residual`` worst errors of 13 to 4,262 bounds there).
     - low
     - Not fixed. The training study's below-supply fold is to be run with all nine variants.
     - ``signoff/pending``: actis:fit:threshold_below.
   * - 4-V4
     - CI took 2,799 to 3,196 s on two cores, and the planted faults alone about 440 s, because each fault's build refitted or rewrote every table while its check read one library or the held-out corners.
     - medium
     - ``actis fit -cells`` and ``actis liberty -corners`` remake part of a netlist and keep the rest. table_swap rewrites the tt_n40C_1v10 library alone, and zero_temperature_term refits buf_1 and rewrites the four held-out corners. Both are still caught by the same item and message.
     - Clean clones under two cores with the other cores partly busy: 0755318 passed in 3,132 s with 488 s of faults, dce6b28 (with the timed paths and the state tables) in 3,023 s with 110 s of faults. ``tests/fit.test`` and ``tests/liberty_write.test`` hold the options' tests.
   * - P1
     - OpenSTA writes each IOPATH without COND after the COND entries of the same pins, and its reader then applies it to every arc of those pins, so the SDF read back put the slowest state back (data_c0_fall_y0 +12.47% to +17.54%) while ``read_all.tcl`` saw no warning.
     - high
     - ``check-paths`` moves each unconditional IOPATH ahead of the COND entries and times every path again on the SDF read back, under the same 10% bound.
     - ``tests/paths.test``: sdf-order, sdf-order-garbled, sdf-order-cond-alone. In the run of a8b772e the SDF arrivals equal the Liberty arrivals within 3 fs on all 208 path runs.
   * - P2
     - Fitted and flat-derate libraries carry the groups without ``when`` only. With the conditional groups stripped from the direct libraries (a perfect fit of the default groups), data_c0_fall_y0 is +15.6% at tt_100C_1v80 and +17.1 to +17.5% at 125 C, so the first fitted library that holds o2bb2ai_1 will fail the gate.
     - high
     - Not fixed: the side states would have to be fitted as tables of their own, at about two and a half times the fit's CPU time in CI. No fitted library is written today, so the gate has nothing to miss yet, and when one is written the gate fails CI rather than standing on the list.
     - ``signoff/pending``: actis:liberty:fitted_state_groups.
   * - P3
     - A conditional group whose state lacked the fall tables was written with the rise tables alone, and OpenSTA then lost the fall arc wherever its ``when`` held.
     - medium
     - A conditional group must hold every table of its group, or the writer fails.
     - ``tests/liberty_write.test``: write-states-partial.
   * - P4
     - The state groups had no unit tests.
     - medium
     - Tests of the writer, the ``when`` and ``sdf_cond`` strings, a state given twice, a garbled state name and the reader's ``conditional`` key.
     - ``tests/liberty_write.test``: write-states, write-states-sdf, write-states-twice, write-states-partial, condition-garbled, condition-no-side.
   * - P5
     - Each deck set every output's load from its first path, though the list accepts a load per path.
     - low
     - Each path alters the output loads to its own.
     - The deck of every path holds its ``alter cloadN`` lines (``build/ci/paths/run``).
   * - P6
     - The deck-timing comment of ``paths.tcl`` named a window and step that the code did not use.
     - low
     - The comment states the step of a hundredth of the arrival, the window of four arrivals and what each was measured against (0.15% at tt_025C_1v80 on the kit netlist, 0.38% at tt_n40C_1v10 on the extracted one against a thousandth).
     - none
   * - P7
     - The table_swap fault was shown to fail the path check only on a copy, and the path list times 13 of o2bb2ai_1's 24 conditional tables under constant side inputs, so a swapped ``when`` between two of A1_N's states (3.6% apart) would pass both signoff and the paths.
     - low
     - Not fixed. A second ``[[fault]]`` entry would add about a minute to CI. The untimed states are judged by signoff's arcs items on each conditional group.
     - The run on a copy in 4-V1.

Survivors of the fault draw
---------------------------

A fault draw (seed 1222) changed one operator or constant in a copy of ``lib/actis`` twenty times and ran the unit tests on each copy. Nine copies passed. Three of those changes are equivalent to the original: the first value at ``plan.tcl`` line 48 is always overwritten, ``!$after >= 0`` in ``liberty_read.tcl`` is always true while the brace test decides, and the flag changed in ``grid.tcl`` is only tested for truth. The other six changed behaviour, and each now has a test that fails on it. Each change was applied to a copy of ``lib/actis`` and the test run on the copy, which failed.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Change that survived
     - Where it is now
     - Test that fails on it
   * - The cell taken from element 1 of the group key instead of element 0
     - ``::actis::grid::study``, both places
     - ``tests/grid_study.test``: every test on the first place, study-slew-edge, study-load-edge, study-both-axes, study-figures and report-row on the second
   * - The report's interpolated value divided by 1e12 instead of multiplied
     - ``::actis::grid::study``, the miss rows
     - ``tests/grid_study.test``: study-figures, report-row
   * - Thresholds divided by 100.1 instead of 100
     - ``::actis::characterise::Thresholds``
     - ``tests/deck.test``: thresholds-percent
   * - A comment line recognised by its second character instead of its first
     - ``::actis::extract::Checked``
     - ``tests/extract.test``: check-comment
   * - The sample time of the temperature and supply readings at t1/2.1 instead of t1/2
     - ``::actis::deck::render_point``
     - ``tests/deck.test``: render-sample-time
   * - The character position in the bad-pin-name error off by two
     - ``::actis::arcs`` tokenizer
     - ``tests/arcs.test``: arcs-parse-5

The grid study's main loop had no test before. ``tests/grid_study.test`` runs it on a fixture in place of ngspice, on a 3 x 3 grid whose entries all differ, with one interval bent 2.55% off bilinear (a miss) and one 2.45% (a pass). It checks the miss, the axis that gains a point, the direct and interpolated figures against a hand calculation, and a missing result, which must fail. Changing the half bound from 2.5% to 2.6% or to 2.4% fails it.

A second draw (seed 1223) changed one operator or constant twenty times on the package of commit 036c284. Eleven copies failed the unit tests and nine passed. Three of the nine are equivalent to the original: a match one character long in ``liberty_read.tcl``, a sample time after the precharge has let go either way in ``deck.tcl``, and a sign read from a quotient instead of a product of two non-zero values in ``checks.tcl``. The other six changed behaviour, and each now has a test that fails on it. Each change was applied to a copy of ``lib/actis`` and the test run on the copy, which failed.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Change that survived
     - Where it is now
     - Test that fails on it
   * - The reported peak ngspice memory the least of the runs instead of the greatest
     - ``::actis::pool::Done``
     - ``tests/pool.test``: peak-greatest (two runs in both orders)
   * - The interval count of a table from columns + 1
     - ``::actis::validate::judge_table``
     - ``tests/validate.test``: interval-counts
   * - A check-tristate miss printing the second deck's value divided by 1000 instead of multiplied
     - ``::actis::tristate_check::run``
     - ``tests/tristate_check.test``: run-miss-message
   * - The halving test stopping one divisor pair early
     - ``::actis::characterise::StepStudy``
     - ``tests/step.test``: halving-last-pair (a corner that passes only at 400 and 800 takes 800, one that passes at no pair fails)
   * - The comparison of a written fitted library with its fitted table flagging every numeric value
     - ``::actis::validate::WrittenTables``
     - ``tests/validate.test``: written-library-values
   * - A Tcl error in the main loop of ``actis check-trend``
     - ``::actis::checks::trend``
     - ``tests/checks.test``: trend-run

A garbled usage line from ``time`` was read as no CPU time and no memory. It now fails the pool run with the file's name (``tests/pool.test``: usage-garbled).

A third draw (seed 1224) changed one operator or constant twenty times on the package of commit 0755318. Twelve copies failed the unit tests and eight passed. Three of the eight are equivalent to the original: a loop condition of 1 changed to 2 at ``alpha.tcl`` line 180, ``>`` changed to ``>=`` when taking the largest magnitude at ``fit.tcl`` line 258, and ``> 0`` changed to ``> 1`` on a cache entry's key count at ``points.tcl`` line 340, because an entry that reaches that line is either empty or holds ``temper``, ``supply`` and usually ``transients`` (``cache.tcl`` refuses a short-window record with values, and ``Judge`` refuses a point without a numeric temperature and supply). The other five changed behaviour, and each now has a test that fails on it, applied to a copy of ``lib/actis`` in the same way.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Change that survived
     - Where it is now
     - Test that fails on it
   * - The named-entry table of the report taking the second row of each table instead of the first
     - ``::actis::report::inversion_lines``
     - ``tests/report.test``: inversion-one-supply (a plan of one supply, where each entry has one row)
   * - The flat derate's "has no step" error raised for a step of 1 instead of 0
     - ``::actis::flat::k_factor``
     - ``tests/flat.test``: k-factor-step
   * - An axis of the grid study capped when it holds exactly the largest count of points
     - ``::actis::grid::study``
     - ``tests/grid_study.test``: study-cap-limit (a limit of four keeps four points, a limit of three caps them)
   * - The fit study's "no inner fold" error raised when there are inner folds
     - ``::actis::fit_study::run``
     - ``tests/fit.test``: study-no-inner-fold
   * - The group name of a check-tristate row repeating the pin
     - ``::actis::tristate_check::GroupName``
     - ``tests/tristate_check.test``: group-names
