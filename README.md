# ACTIS

ACTIS characterises sky130_fd_sc_hd standard cells over supply and temperature with ngspice 45 and writes Liberty. It is written in Tcl 8.6 on tcllib. The aim is to test whether the alpha-power delay model, fitted to a few direct runs, gives trustworthy tables at corners the kit does not ship. Today it characterises the mapping base (inv_1, buf_1, nand2_1) and o2bb2ai_1 directly, from the kit's SPICE netlist at tt_025C_1v80 and tt_100C_1v80, and from netlists that Magic extracts from the kit layouts at the twelve corners of the ci plan. What is not built yet is listed in `signoff/pending`.

## Commands

    make run     # extract, characterise the ci plan and write its libraries
    make test    # unit tests, the ci plan, the Yosys mapping check and signoff

Both install what they use on a fresh machine (`tools/setup.sh` installs the Debian packages tcl8.6, tcllib and time when they are missing). ngspice 45, Yosys, OpenSTA and the PDK under `$PDK_ROOT` come with the machine image and are checked, not installed, because Debian's ngspice is version 44.

An error of `bin/actis` prints its message, and with `ACTIS_TRACE` set in the environment the Tcl stack as well.

## Sign-off

The project needs the `signoff` command installed on the machine. `make test` runs `signoff run signoff/ci_kit.toml` and `signoff run signoff/ci_extracted.toml` whole on the libraries it has just built. The extracted configuration points signoff at the same extracted netlists that ACTIS characterised. Only SIGNOFF PASS on its last line is signed off. The files `signoff/*.limits.toml` are the locked specification and are never edited.

## How a run works

A plan (`plans/ci.tcl`) names the process, supplies, temperatures, cells and netlists. It is read in a safe interpreter, so it can only call the plan commands. The thresholds, slew derate, units, driver waveform and index grids are read from the kit's Liberty header at the nominal corner. Table values of the kit's Liberty are never read.

Arcs come from each output's Boolean function. Every assignment of the other inputs under which the output depends on a pin is a side state. Every side state is simulated at the centre of the grid and its four corners, both input edges, at each corner of the plan. A state is kept for one input edge when it comes within 1% of the slowest state at any of those probes, on either table of the output edge it drives (cell_fall and fall_transition for the rising input of an inverting arc). Kept states are simulated over the whole grid for that edge, and each table entry takes the slowest of them. The margin of every dropped state goes to `probes.tsv`.

Each transient gets a window and a step from its own output time constant, the sum of its delay and 20 to 80% transition. Before the probes, the first side state of each timing group is run once at the nine points of a 3 by 3 lattice (the grid's corners, edge midpoints and centre) at a generous first-guess window. The time constant of any other entry is interpolated between these in the logarithms of slew, load and time. The window is the input ramp plus three time constants, and the step is the time constant over a divisor. A single constant per corner was not enough, because a fast edge at the smallest load switches many times faster than the centre, and at 1.10 V and -40 C the rise of o2bb2ai_1 is several times slower than its fall.

The divisor of each cell and corner comes from a halving test on the lattice. The divisor pairs 25 and 50, 50 and 100, and so on up to 400 and 800 are tried in turn. The first pair at which halving the step moves no delay or slew by more than 0.5% or 0.2 ps (a tenth of the arc bound) gives the finer of the two. The lattice does not bound the entries between its points: at the coarser step of the passing pair some of them moved by up to 1%, at the finer one by at most 0.46% against a step of an 800th (four cells at three corners of the extracted netlist). The chosen divisors are written to `steps.tsv`, and a cell and corner that has not passed by 800 fails.

`actis extract` runs Magic on each cell's layout with the kit's magicrc (`templates/extract.tcl`), extracting device junctions and parasitic capacitance but no resistance. It writes `build/netlist/extracted/CELL.spice` in the kit netlist's port order and fails when a port, a device or all capacitance is missing. Its device and capacitance counts beside the kit netlist's go to `build/ci/report/extraction.tsv`.

One deck covers one cell, side state and netlist (`templates/arc.sp` with one `templates/arc_point.sp` block per transient). Each transient starts from its DC operating point, so that internal stack nodes start settled. It alters the input ramp (`alter @vin[pwl]`), the load, the supplies and the side inputs held high, then sets `option temp`, runs `tran`, its measures and `destroy all`. The loop never calls `reset`, because in ngspice 45 `reset` re-reads the circuit and drops an earlier `option temp` and `alter`. Dropping it left every delay and slew of a deck identical to six digits. Every transient prints the simulator's temperature and the measured supply, and the run fails if either is off the corner. A measure that finds no crossing, or an output that has not settled to within 2% of its rail, is rerun with four times the window, at most three times. A transient of more than 200,000 steps is refused before it runs. Failed points get no value and are listed in `build/PLAN/NETLIST/direct/failures.tsv`, and the stage then fails.

Results are cached per point in `build/cache/` under the SHA-256 of the point's deck text, the netlist text, the model path and the ngspice version. Each run uses one ngspice thread in its own folder, and `actis characterise -jobs N` keeps N runs busy (default: the number of cores).

| Output | Contents |
|---|---|
| `build/ci/kit/direct/CORNER.tsv` | every table entry with the side state that set it |
| `build/ci/kit/direct/CORNER.pins.tsv` | pin capacitance, charge over swing at the centre probe |
| `build/ci/kit/direct/probes.tsv` | side states kept per output edge and their margin at the probes |
| `build/ci/kit/direct/steps.tsv` | step divisor of each cell and corner, and the largest change its halving test saw |
| `build/ci/kit/lib/CORNER.lib` | library `actis_kit_CORNER` |
| `build/ci/extracted/validation/CORNER.tsv` | direct runs at held-out corners, kept apart for the fit's validation |

Until fitted libraries are written, every corner of the extracted netlist, held-out ones included, gets a direct library.

`actis grid-study -plan plans/ci.tcl -netlist extracted` simulates the centre of every interval of every table and compares it with bilinear interpolation of the four entries around it. Where that misses half the arc bound (2.5% or 1 ps), it simulates the midpoints of the interval's edges and adds a point on the axis whose edge missed. It writes the refined grids into the plan between marker lines and studies them again, until no interval misses or three rounds have run, with 15 values an axis at most. Its short report goes to `reports/grid_study_extracted.md`. Half the bound is kept for interpolation because a fitted library will carry its fit error on top.

## Fit

Each table of each timing group is fitted on its own as an arc, from the nine training corners of the extracted netlist. We use Sakurai and Newton's alpha-power delay with an input-slope term, because delay at large input slew and small load is negative at 1.80 V and changes sign at lower supplies. The four parameters are alpha, V_T at 25 C (V_T0), its temperature slope k_T and the mobility exponent m:

    V_T(T)  = V_T0 + k_T (T - 25)
    sigma   = 1/2 - (1 - V_T(T) / V) / (1 + alpha)
    g       = V (T_K / 298.15)^m / (V - V_T(T))^alpha
    y_ij    = S_ij sigma + K_ij g

For given parameters the slope weight S_ij and load scale K_ij of an entry come from weighted least squares, each corner weighted by one over the arc bound max(5% of the value, 2 ps). So every error below is in units of that bound, and 1.00 is at the bound. Nelder-Mead (tcllib's `math::optimize`) searches the four parameters, first on the sum of squared errors and then on the worst error. Its limits are counts of evaluations, and the starts are fixed, so a fit is repeatable. Parameters that leave V - V_T(T) below 0.1 V at any fitted corner are refused, so every training corner lies inside the model's domain. So are parameters outside their physical ranges: alpha from 1.0 to 2.5, V_T0 from 0.1 to 1.2 V, k_T from -4 to 0 mV/C (V_T falls with temperature) and m from 0 to 3 (mobility falls as T^-m). Without these limits the search put V_T just below the 1.10 V supply and followed the slowdown near threshold with the pole of g, and shared fits came out with V_T0 of -0.49 V and alpha near 4. The plain form of the brief is the same model with S_ij at zero.

The variants differ in what they share and add. `plain` and `shared` share the four parameters over the whole table, `entry` fits them per entry, and `smooth` does the same with the overdrive V - V_T replaced by 2 n phi_t ln(1 + exp((V - V_T) / (2 n phi_t))), n = 1.5. The `+residual` variants add the fit's residual at the training corners, as a fraction of |S sigma| + |K g|. Between training corners it is interpolated linearly in temperature along each training supply and then in supply, and held constant beyond the training range. Where a corner is left out and its own supply does not bracket it, the supply axis is interpolated first.

`actis fit-study -plan plans/ci.tcl` compares the seven variants on the kit's own 7 x 7 entries of every table. Each is fitted on all nine training corners and once with each corner left out, and judged at the corner left out. Held-out corners are not read. The variant of each arc class (rise delay, fall delay, transition) is the one with the most arc and fold pairs that pass at every entry, then the most points within the bound, then the smaller worst error. The choice goes into the plan between marker lines, with the study's report in `reports/fit_study_extracted.md`. The study whose choice is committed took 53 million evaluations and 45 CPU minutes (7 minutes on 7 cores). It chose `entry` for rise and fall delay and `smooth+residual` for transitions.

`actis fit` (part of `make run`) refits the chosen variant at every entry of the refined grids. A shared variant searches each table's four parameters from 16 fixed starts. A per-entry variant does the same at the centre entry of each table, and starts every other entry from the optimum of its neighbour one step nearer the centre and from the four fixed starts that score best at their first evaluation. The objective has several basins. With the four extra starts both inv_1 delay tables came within 1% of the cold search on their worst error, where the neighbour alone with 300 evaluations was 4.6% above it on cell_rise (`tests/fit.test`). Entry by entry the two searches still end in different basins: 5 of 49 rise entries and 20 of 49 fall entries of inv_1 end more than 1% above the cold search, and some below it. `actis fit` prints its evaluation count and CPU time. In `.ci/run` on a clean clone of commit 6fde35c it took 6.4 million evaluations and 208 s of CPU time in two processes (108 s wall under `taskset -c 0,1`). No arc fell outside the domain at any training or held-out corner.

| Class | Chosen | Passing arc and fold pairs | Median error | Worst error |
|---|---|---|---|---|
| rise delay | `entry` | 9 of 72 | 0.50 | 17.2 (inv_1 cell_rise at 1.5 ns and 0.5 fF, tt_125C_1v80 left out) |
| fall delay | `entry` | 17 of 72 | 0.37 | 20.0 (inv_1 cell_fall at 1.5 ns and 0.5 fF, tt_125C_1v80 left out) |
| transition | `smooth+residual` | 26 of 144 | 0.52 | 15.7 (nand2_1 rise_transition, tt_n40C_1v40 left out) |

These are left-out figures on the training corners only. Most points lie within the bound, but an arc passes a fold only when every entry does, and few do. The worst errors come from corners at the edge of the training range, where the fit extrapolates, and from the entry of largest slew and smallest load, where the delay is small and changes sign. The held-out corners lie inside the training range, and their comparison comes with `actis validate`.


| Output | Contents |
|---|---|
| `build/ci/extracted/fit/CELL.tsv` | variant, parameters, S and K, and training worst error of every entry |
| `build/ci/extracted/fit/residuals.tsv` | residual of the residual variants at each training corner |
| `build/ci/extracted/fit/overdrive.tsv` | least and greatest V - V_T(T) over each table's entries at every training and held-out corner; below 0.1 V the arc is outside the model's domain there |
| `build/ci/extracted/fit/figures.tsv` | per entry, the crossover supply (where -40 C and 125 C give equal delay, searched from 0.1 V above the higher of V_T(-40 C) and V_T(125 C) up to 1.95 V) and, at each supply of the plan, the temperatures of least and greatest delay from a 1 C scan, with the stationary point where the extreme lies between -40 C and 125 C |
| `build/ci/extracted/fit/figures_named.tsv` | the same at the grid centre and its four corners |
| `build/ci/extracted/fit/figures_range.tsv` | the range of those figures over every entry of a table |

Derived figures come from the alpha-power part alone, before any residual. Worst-temperature selection is one function (`::actis::alpha::extremes`). Ties go to the lowest temperature.

## Cost of the ci plan

The figures below come from `.ci/run` on a clean clone of commit 6fde35c, under `taskset -c 0,1` with an empty HOME. Both `signoff run` verdicts were SIGNOFF PASS.

| Stage | Work | CPU time |
|---|---|---|
| characterise, kit netlist, 2 corners | 8,431 transients, peak ngspice memory 79 MB | 687 s of ngspice |
| characterise, extracted netlist, 12 corners | 52,097 transients, peak ngspice memory 79 MB | 2,711 s of ngspice |
| fit, extracted netlist | 6.4 million evaluations | 208 s |

The whole of `.ci/run` took 2,243 s on the two cores. Point keys are hashed by coreutils' `sha256sum` in batches, because tcllib's plain-Tcl SHA-256 took about 4 ms a point and came to minutes a run.

## Layout

| Path | Contents |
|---|---|
| `bin/actis` | command line |
| `lib/actis/` | Tcl package |
| `templates/` | SPICE deck templates |
| `plans/` | corner plans |
| `synth/` | Yosys mapping check (`synth/map.tcl`) and its design |
| `signoff/` | signoff configuration, locked limits and `pending` |
| `tests/` | tcltest files, `tests/cases/` for inputs written here |
| `doc/` | design review table |
| `tools/` | setup, the pending-list check and the generator of the fit test cases |
| `reports/` | short reports of the grid and fit studies |
