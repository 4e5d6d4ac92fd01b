Method
======

ACTIS tests one claim: that the alpha-power delay model, fitted to a few direct ngspice runs, gives Liberty tables at corners the kit does not ship that agree with direct simulation. We characterise the training corners that the training study chooses (twelve in the ci plan) directly, fit the model to every table entry, write the fitted tables at the held-out corners, and then simulate those corners directly as well to see how far the fit is off. Beside each fitted library we write the flat-derate library that the group builds today, so both methods are judged on the same points.

Why temperature is hard
-----------------------

When a transistor heats up, its mobility falls and its threshold voltage falls too. The first makes a cell slower and the second makes it faster. Which one wins depends on the gate overdrive: at a high supply mobility wins and hot is slow, close to threshold the falling threshold wins and cold is slow. Between the two lies a supply where delay hardly depends on temperature and can even have its extreme between -40 C and 125 C. This is explained in "Temperature inversion (inverted temperature dependence) in static timing analysis, a guide", section "Two effects that compete", and its "Worked example 1: one cell at three supply voltages (illustrative)" shows the flat, non-monotonic curve near the crossover. The same guide, section "What temperature inversion does to STA corners", warns against deriving one corner from another with a flat derate, because a scaled library can point the wrong way. The flat-derate library in our report is exactly that practice, judged on the same points as the fit.

The model
---------

Every table entry (i, j) of every timing group is fitted on its own. With V the supply and T the temperature,

.. code-block:: text

    V_T(T)   = V_T0 + k_T (T - 25)
    sigma    = 1/2 - (1 - V_T(T) / V) / (1 + alpha)
    g        = V (T_K / 298.15)^m / (V - V_T(T))^alpha
    y_ij     = S_ij sigma + K_ij g

The load term K g is Sakurai and Newton's alpha-power current turned into a delay. The slope term S sigma carries the input ramp, which makes delay negative at large slew and small load and lets it change sign with supply. For given alpha, V_T0, k_T and m, S and K follow by weighted least squares, each training corner weighted by one over its arc bound max(5% of the value, 2 ps). Nelder-Mead searches the four parameters, first on the sum of squares and then on the worst error, from fixed starts and with counted evaluations. The variant of each arc class (rise delay, fall delay, transition) was chosen by ``actis fit-study`` on the training corners alone, leaving one corner out at a time. It chose ``threshold+residual`` in every class, the switching-threshold form below with the fit's residual at the training corners interpolated between them.

Slope term at large input slew
------------------------------

Sakurai and Newton derive the slope term for an input ramp that is fast next to the output. A slow ramp into a small load is the other limit. The output then follows the input through the stage's gain and crosses its 50% point when the input reaches the stage's switching threshold V_S, where pull-up and pull-down carry equal current. The delay is the time the ramp takes from its own 50% point to V_S, and V_S is set by both devices, so it moves with supply and temperature in its own way. S sigma instead ties the ramp part of every entry to the one V_T(T) of the load term.

We looked at this on the twelve training corners alone with ``tools/large_slew_study.tcl`` (report in ``reports/large_slew_extracted.md``). It takes every table at its two largest slews and two smallest loads, 128 entries, and fits each cold on all training corners without a residual. The present form misses its own training corners at 20 of 32 rise, 27 of 32 fall and 49 of 64 transition entries. Its mean error also changes sign with supply in an order that differs between -40 C and 125 C. For fall delays it runs +0.63, +0.73, -0.25 and -1.04 bounds from 1.10 V to 1.80 V at -40 C and -0.99, -0.10, +1.07 and -0.32 at 125 C, which is what a threshold with a temperature slope of its own leaves behind.

The ``threshold`` variants give each entry its own switching threshold:

.. code-block:: text

    V_S(T)   = V_S0 + k_S (T - 25)
    y_ij     = S_ij (V_S(T) / V - 1/2) + K_ij g

S is the full-swing time of the ramp's part, and S_ij, S_ij V_S0 and S_ij k_S enter linearly on the columns -1/2, 1/V and (T - 25) / V. Sakurai and Newton's sigma is itself a combination of these three columns for any alpha and V_T(T), so the new form contains S sigma and can only fit the training corners as well or better at the same alpha, V_T0, k_T and m. The three columns do not depend on the searched parameters, so their normal equations are solved once an entry, and an evaluation only adds the load column to them. This keeps the cost of an evaluation close to that of ``entry``. The solve is held well posed as before. Each of the four terms (S / 2, S V_S0 / V, S k_S (T - 25) / V and K g) must stay within ten times the entry's largest training value at every training corner, and a free solution past that is replaced by the exact least squares on that box. With the two extra terms the same 128 entries miss their training corners at 0 of 32 rise, 1 of 32 fall and 31 of 64 transition entries. At a slow ramp the output transition is the ramp divided by the stage's gain near V_S, and the gain brings a temperature dependence of its own that this form follows only in part. We have not built a separate gain form.

The fit study judged the two new variants beside the seven others on the inner folds, exactly as before, and the older seven gave the same figures as in the study before them. ``threshold+residual`` won every class: 35 of 64 passing arc and fold pairs on rise delay against 31 for ``smooth+residual``, 46 of 64 on fall delay against 43 for ``threshold`` and 37 for ``entry``, and 62 of 128 on transitions against 52 for ``threshold`` and 48 for ``shared+residual``. The residual still helps, because the transitions near threshold at 1.10 V and -40 C are not all ramp and load. All four held-out corners had been read in earlier runs before this form was written, and the analysis that pointed at the slope term judged misses there, so they do not judge the choice as unseen corners would. At the held-out corners the fit now keeps every table at tt_125C_1v20, where the first fitted library is written, and most rise and fall tables elsewhere, while transitions at the two cold 1.20 V corners still miss (worst 3.45 bounds at tt_n40C_1v20). The README's Validation section gives the figures.

An entry is inside the model's domain where V - V_T(T) is at least 0.1 V. The derived figures come from the alpha-power part alone: the crossover supply, where -40 C and 125 C give equal delay, and at each supply the temperatures of least and greatest delay from a 1 C scan.

The data and enable arcs of a three-state cell are fitted like any other arc. Its disable arcs end at high impedance, do not depend on the load and can be negative, so they are never fitted. Every library takes them from the direct run at its own corner.

How the fit is judged
---------------------

At each held-out corner every fitted table is compared with direct runs at every entry and at the centre of every interval, the library being read by bilinear interpolation as STA reads it. An interval passes when its largest entry error plus the direct table's own interpolation error at its centre stays within the bound at its smallest direct value. A timing group with a table that misses is left out with its cell, and the miss is listed by name in ``signoff/pending``. The alpha-power part is judged the same way as a figure of its own, because it is the claim under test. ``actis check-trend`` asks whether the fit gets the sign of y(125 C) - y(-40 C) right at every training supply, and ``actis check-crossover`` finds the crossover again in direct runs for two tables of every cell.

What the report shows
---------------------

``actis report`` writes ``build/PLAN/report/report.md`` with its pictures, and ``make report`` copies them to ``reports/ci/``. Each figure names the run that made it: the plan, the netlist, the date, the commit and the ngspice version.

- At each held-out corner, the errors of the fitted tables, of their alpha-power part and of the flat-derate library, in bounds (1.00 is 5% or 2 ps), as a table of median, 95th percentile and worst, and a histogram of the fitted and flat errors side by side.
- At each shipped corner, the direct tables against the kit, read from signoff's reference file of its last run. The medians there must equal the kit medians that signoff reports, to the hundredth.
- For every delay table, at the centre of its grid, the fitted parameters, the crossover supply and the temperatures of least and greatest delay at each supply. A star marks an extreme between -40 C and 125 C, an x a supply below the lowest training supply, and the crossovers that ``actis check-crossover`` judged say whether the direct runs confirmed them.

A histogram whose fitted bars sit left of 1.00 and whose flat bars sit right of it would support the claim. In the CI sample the fit is far better than the flat derate at every held-out corner. It keeps all eight timing groups at tt_125C_1v20 and five at tt_100C_1v80, but two at tt_000C_1v20 and none at tt_n40C_1v20, where the hvt pull-up is barely on and rise transitions miss by up to 3.45 bounds.
