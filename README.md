# ACTIS

ACTIS characterises sky130_fd_sc_hd standard cells over supply and temperature with ngspice 45 and writes Liberty. It is written in Tcl 8.6 on tcllib. The aim is to test whether the alpha-power delay model, fitted to a few direct runs, gives trustworthy tables at corners the kit does not ship. Today it characterises the mapping base (inv_1, buf_1, nand2_1), o2bb2ai_1 and the three-state ebufn_8 directly from the kit's SPICE netlist at tt_025C_1v80 and tt_100C_1v80, and all but ebufn_8 from netlists that Magic extracts from the kit layouts at the sixteen corners of the ci plan. For the extracted netlist it fits the model at the twelve training corners that the training study chose, writes fitted tables at the four held-out corners and compares them with direct runs there. With the switching-threshold slope form that the fit study chose, every table passes at tt_125C_1v20, where the first fitted library is written (with the mapping base, see Validation), while the other three held-out corners still lose groups of the mapping base and have none. xor3_1 has been run through the release plan on both netlists, and its figures and the projected cost of the whole release are in `reports/release_xor3_1.md` (see Release). What is not built yet, and every table that misses, is listed in `signoff/pending`.

## Commands

    make run     # extract, characterise the ci plan and write its libraries
    make test    # unit tests, the ci plan and its checks, the Yosys mapping, the timed paths, the OpenSTA reading checks, signoff and the report
    make release CELLS="sky130_fd_sc_hd__xor3_1"   # the release plan, or the part of it that holds these cells
    make peer    # CharLib on the cells of plans/peer.tcl beside our direct tables (see CharLib as a peer)

Both install what they use on a fresh machine (`tools/setup.sh` installs the Debian packages tcl8.6, tcllib, time and gnuplot-nox when they are missing). ngspice 45, Yosys, OpenSTA and the PDK under `$PDK_ROOT` come with the machine image and are checked, not installed, because Debian's ngspice is version 44.

An error of `bin/actis` prints its message, and with `ACTIS_TRACE` set in the environment the Tcl stack as well.

## Quick start

A plan is a short Tcl file that names what we characterise and where. This one asks for inv_1 and nand2_1 from the kit's SPICE netlist at the nominal corner and at -40 C and 1.20 V:

    # inv_1 and nand2_1 from the kit netlist, at the nominal corner and a cold low-supply one

    process tt
    kit sky130_fd_sc_hd
    model libs.tech/combined/sky130.lib.spice

    supplies 1.80 1.20
    temperatures -40 25

    cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1

    netlist kit -direct {tt_025C_1v80 tt_n40C_1v20}

Saved as `plans/quick.tcl`, it is run from the top of the checkout, with the PDK at `$PDK_ROOT/$PDK` (`PDK` defaults to sky130A):

    bin/actis characterise -plan plans/quick.tcl -jobs 2
    bin/actis liberty -plan plans/quick.tcl

`actis characterise` simulates every table entry into `build/quick/kit/direct/`, and `actis liberty` writes one library a corner into `build/quick/kit/lib/`, here `tt_025C_1v80.lib` and `tt_n40C_1v20.lib` (libraries `actis_kit_tt_025C_1v80` and `actis_kit_tt_n40C_1v20`). The results and libraries of a plan go below `build/PLAN/NETLIST/`, where PLAN is the name of the plan file without `.tcl`. On an empty cache this plan runs 974 transients and takes 24 s of ngspice CPU time (a run of commit aa3f9d9 on two cores). Fitted libraries need the `extracted` netlist with training and held-out corners, as in `plans/ci.tcl`, which `make run` takes through every stage. `actis liberty -corners "CORNER ..."` writes the libraries of the named corners only and leaves those of the other corners as they are.

## The plan language

A plan is read in a safe interpreter that knows only the commands below. It follows Tcl's syntax (braces around a list, `#` for a comment, a backslash to continue a line) and can run nothing else. Every error names the plan file and the line of its command, and `actis` stops before it simulates anything (`bin/actis characterise -plan tests/cases/plans/supply_below_floor.tcl`):

    actis: plan tests/cases/plans/supply_below_floor.tcl:6: supply 0.95 V lies below 0.96 V, the floor of sky130_fd_sc_hd, which is the threshold of its pfet_01v8_hvt pull-ups at -40 C

| Command | Meaning |
|---|---|
| `process NAME` | section of the model library and first part of every corner name. Only `tt` has a nominal kit header so far. |
| `kit NAME` | standard-cell library below `$PDK_ROOT/$PDK/libs.ref`, so far only `sky130_fd_sc_hd` |
| `model PATH` | device model library below the kit root (`libs.tech/combined/sky130.lib.spice`) |
| `supplies V ...` | supplies in V that corners may use |
| `temperatures T ...` | temperatures in C that corners may use |
| `cells CELL ...` | cells to characterise, by their kit names |
| `mapping_base CELL ...` | cells without which a library cannot map a design. A fitted library that would lack one is not written. |
| `netlist NAME OPTION VALUE ...` | one netlist and its corners, `kit` for the kit's SPICE netlist or `extracted` for the netlists that `actis extract` writes |
| `allow_extrapolation` | accepts corners outside -40 to 125 C, the range of the device models |
| `training NETLIST -supplies {V ...} -temperatures {T ...}` | training corners as every supply at every temperature, in place of the netlist's `-training` (written by `actis training-study`) |
| `fit -rise VARIANT -fall VARIANT -transition VARIANT` | fit variant of each arc class (written by `actis fit-study`) |
| `fit_below NETLIST -rise VARIANT -fall VARIANT -transition VARIANT` | fit variants at corners below the netlist's lowest training supply (written by `actis training-study`) |
| `grid CELL -slew {...} -load {...}` | index grid of one cell in ns and pF, in place of the kit header's (written by `actis grid-study`) |
| `steps NETLIST CELL {CORNER DIVISOR ...}` | step divisor of one cell at each corner (written by `actis step-study`) |

The first six commands and at least one `netlist` line must be given. A fit variant is one of `plain`, `shared`, `entry`, `smooth`, `shared+residual`, `entry+residual` and `smooth+residual` (see Fit). The options of a `netlist` line each take a list:

| Option | Value |
|---|---|
| `-direct` | corners simulated directly, each with a direct library in `lib/` |
| `-training` | corners simulated directly that the fit is trained on, each with a direct library as well |
| `-heldout` | corners simulated directly into `validation/` to judge the fit, each with a fitted and a flat-derate library, and with a direct one where the kit ships the corner |
| `-cells` | cells run on this netlist, out of the plan's cells and including the mapping base (default: all of the plan's cells) |
| `-candidates` | supplies that `actis training-study` may add to the training set. Each must be in `supplies`, and none may carry a held-out corner. |

A corner is named as the kit names its libraries, by process, temperature and supply (`tt_025C_1v80`). The temperature in C has three digits, or below zero an `n` and two digits (`tt_n40C_1v20`), and the supply is written with `v` for the decimal point and two digits after it (`1v20` is 1.20 V). Each corner has exactly one spelling, so `tt_25C_1v80` and `tt_n040C_1v20` are refused. A corner must be of the plan's process, its supply must be listed in `supplies` and its temperature in `temperatures`, and a temperature outside -40 to 125 C needs `allow_extrapolation`.

A supply must be positive and no lower than the kit's floor, which for sky130_fd_sc_hd is 0.96 V. That is the threshold voltage of pfet_01v8_hvt, the pull-up device of every cell in the kit, at -40 C. We ran ngspice 45 on the tt models with a diode-connected device of inv_1's size (W 1.0 um, L 0.15 um) and took the gate voltage at which it conducts 100 nA times W/L, which is 0.957 V at -40 C and 0.817 V at 25 C (`sh tools/threshold.sh`). Below that supply the pull-up of a cold cell conducts only subthreshold current, which the alpha-power model does not describe. The floor holds at every temperature, because a plan's supplies are shared by all its temperatures and a `training` line puts every supply at every one of them.

The studies write their lines into the plan between a pair of comment lines (`# Training corners, written by actis training-study` and `# End of training corners`, as in `plans/ci.tcl`), and on their next run they replace what stands between the two.

## How a run works

A plan (`plans/ci.tcl`) names the process, supplies, temperatures, cells and netlists. It is read in a safe interpreter, so it can only call the plan commands. The thresholds, slew derate, units, driver waveform and index grids are read from the kit's Liberty header at the nominal corner. Table values of the kit's Liberty are never read.

Arcs come from each output's Boolean function. Every assignment of the other inputs under which the output depends on a pin is a side state. Every side state is simulated at the centre of the grid and its four corners, both input edges, at each corner of the plan. A state is kept for one input edge when it comes within 1% of the slowest state at any of those probes, on either table of the output edge it drives (cell_fall and fall_transition for the rising input of an inverting arc). Kept states make the timing group's tables, in which each entry takes the slowest of them. The margin of every dropped state goes to `probes.tsv`.

Where several side states give the same table of a group, every one of them is also simulated over the whole grid and written to `CORNER.states.tsv`, and the direct library carries one conditional timing group per state beside the group's own (`when : "A2_N&!B1&B2"` with its `sdf_cond`). OpenSTA picks the conditional group whose `when` holds under case analysis and the group without `when` otherwise. We added them because the slowest state alone made OpenSTA 12.5 to 17.6% slow on a timed path through o2bb2ai_1 (A2_N to Y falling, with both B inputs high), beyond the path bound (see Timed paths). Of the CI cells only o2bb2ai_1 has such groups, three states on each of its four pins. Fitted and flat-derate libraries carry the groups without `when` only.

Each transient gets a window and a step from its own output time constant, the sum of its delay and 20 to 80% transition. Before the probes, the first side state of each timing group is run once at the nine points of a 3 by 3 lattice (the grid's corners, edge midpoints and centre) at a generous first-guess window. The time constant of any other entry is interpolated between these in the logarithms of slew, load and time. The window is the input ramp plus three time constants, and the step is the time constant over a divisor. A single constant per corner was not enough, because a fast edge at the smallest load switches many times faster than the centre, and at 1.10 V and -40 C the rise of o2bb2ai_1 is several times slower than its fall.

The divisor of each cell and corner comes from a halving test on the lattice. The divisor pairs 25 and 50, 50 and 100, and so on up to 400 and 800 are tried in turn. The first pair at which halving the step moves no delay or slew by more than 0.5% or 0.2 ps (a tenth of the arc bound) gives the finer of the two. The lattice does not bound the entries between its points: at the coarser step of the passing pair some of them moved by up to 1%, at the finer one by at most 0.46% against a step of an 800th (four cells at three corners of the extracted netlist). The chosen divisors are written to `steps.tsv`, and a cell and corner that has not passed by 800 fails.

A plan can carry its divisors instead. `actis step-study -plan FILE` runs the halving test alone at every cell and corner of every netlist and writes the divisors into the plan between marker lines (`steps NETLIST CELL {CORNER DIVISOR ...}`), with its report in `reports/step_study_PLAN.md`. `actis characterise` then takes those divisors and checks each one at the centre of the grid, where the first state of every group, at both output edges, must agree at the divisor and at twice it within a tenth of the arc bound. A divisor that no longer holds fails its cell and corner, and the study must be run again. A cell and corner that the block lacks gets the full halving test.

`actis extract` runs Magic on each cell's layout with the kit's magicrc (`templates/extract.tcl`), extracting device junctions and parasitic capacitance but no resistance. It writes `build/netlist/extracted/CELL.spice` in the kit netlist's port order and fails when a port, a device or all capacitance is missing. Its device and capacitance counts beside the kit netlist's go to `build/ci/report/extraction.tsv`.

One deck covers one cell, side state and netlist (`templates/arc.sp` with one `templates/arc_point.sp` block per transient). Each transient starts from its DC operating point, so that internal stack nodes start settled. It alters the input ramp (`alter @vin[pwl]`), the load, the supplies and the side inputs held high, then sets `option temp`, runs `tran`, its measures and `destroy all`. The loop never calls `reset`, because in ngspice 45 `reset` re-reads the circuit and drops an earlier `option temp` and `alter`. Dropping it left every delay and slew of a deck identical to six digits. Every transient prints the simulator's temperature and the measured supply, and the run fails if either is off the corner. A measure that finds no crossing, or an output that has not settled to within 2% of its rail, is rerun with four times the window, at most three times. A point whose window is a first guess (a lattice point or a Z capacitance ramp) is rerun at most five times, because its window starts at 0.75 ns and may have far to grow. A transient of more than 200,000 steps is refused before it runs. Failed points get no value and are listed in `build/PLAN/NETLIST/direct/failures.tsv`, and the stage then fails.

Results are cached per point in `build/cache/` under the SHA-256 of the deck's preamble, the point's own block of alters, `option`, `tran` and measures, the netlist text, the text of every model file that the `.lib` section reaches and the ngspice version. A corner added to a plan therefore simulates only its own points. Nothing of the checkout's or the kit's location enters the key. The preamble is hashed with the netlist's path replaced by a fixed name (its text is keyed already), and the decks name the kit root as `actis_kit`, a link that the pool makes in every run folder. A deck holds the lines of the plan's model section itself, each `.include` named through that link, where it used to hold `.lib FILE SECTION`: given `.lib`, ngspice 45 reads every section of `sky130.lib.spice` and took 3.2 s of CPU to load the models of a run, against 0.24 s for the `tt` section's own lines, with the same measured values (`tests/cache.test`: section-same-values). The model files are found by following every `.include` and `.lib` from the plan's model file and section (119 files for `tt`), read once a run, and each is keyed by its path below the kit root and its text. So a copy of a checkout, a clean clone elsewhere and a host that mounts the kit at another root all hit, while a kit whose files changed in place misses. A window that was too short is recorded under its point's key, so a rerun goes straight to the longer window. The record holds no value, and the point still needs its successful run. The last attempt of a point that fails is never recorded, and a failed point stores nothing, so it is simulated again on the next run. `tests/cache.test` runs a small plan (`tests/cases/plans/inv_3x3_two.tcl`) in two checkouts that share one cache folder, and the second runs no transient.

The ngspice runs of a checkout go through one run folder, `build/run/worker-N`, whose decks and outputs have fixed names, so only one `bin/actis` command may simulate in a checkout at a time. The pool writes its process id to `build/run/owner.pid` while it runs and refuses a folder that a live process holds, naming it. Two commands at once need two checkouts, which can share `build/cache` by a link as above.

Entries written by commits up to 036c284, before the key took this form, and by commits up to 1f0b797, whose decks still loaded the models by `.lib`, are never read again, because every key changed. The cache is simply rebuilt on the next run, and the old entries can be removed with `rm -rf build/cache`.

Each run uses one ngspice thread in its own folder, and `actis characterise -jobs N` keeps N runs busy (default: the number of cores).

`actis characterise` prints a progress line for each stage of a netlist (lattice, step test at each divisor, probes, tables, interval centres) as its points finish, at each further tenth of the stage's points but no closer than 30 s to the last line, and a final line when the stage ends. A point counts as done when it has a value or has failed, so a point being rerun with a longer window is not done yet. Transients and ngspice CPU time are counted from the start of the netlist's run. These are the lines of `actis characterise -plan tests/cases/plans/inv_two_temperatures.tcl -netlist kit -jobs 4` on an empty cache at commit aa3f9d9, where every stage ended within 30 s of its start:

    actis characterise inv_two_temperatures/kit lattice: 36 of 36 points (100%), 54 transients and 2.1 s ngspice CPU time so far, 0 failed, done
    actis characterise inv_two_temperatures/kit step test at divisor 25: 36 of 36 points (100%), 90 transients and 2.6 s ngspice CPU time so far, 0 failed, done
    actis characterise inv_two_temperatures/kit step test at divisor 50: 36 of 36 points (100%), 126 transients and 3.3 s ngspice CPU time so far, 0 failed, done
    actis characterise inv_two_temperatures/kit probes: 20 of 20 points (100%), 126 transients and 3.3 s ngspice CPU time so far, 0 failed, done
    actis characterise inv_two_temperatures/kit tables: 196 of 196 points (100%), 286 transients and 5.1 s ngspice CPU time so far, 0 failed, done
    actis characterise inv_two_temperatures/kit: 286 transients, 5.1 s ngspice CPU time, peak ngspice memory 25 MB

The same counts go to `build/PLAN/NETLIST/direct/progress.tsv`, a row a line.

| Output | Contents |
|---|---|
| `build/ci/kit/direct/CORNER.tsv` | every table entry with the side state that set it |
| `build/ci/kit/direct/CORNER.pins.tsv` | pin capacitance, charge over swing at the centre probe |
| `build/ci/kit/direct/probes.tsv` | side states kept per output edge and their margin at the probes |
| `build/ci/kit/direct/steps.tsv` | step divisor of each cell and corner, and the largest change its halving test saw |
| `build/ci/kit/direct/progress.tsv` | the progress lines of the last run as rows |
| `build/ci/kit/lib/CORNER.lib` | library `actis_kit_CORNER` |
| `build/ci/extracted/validation/CORNER.tsv` | direct runs at held-out corners, kept apart for the fit's validation |
| `build/ci/extracted/validation/CORNER.centres.tsv` | direct runs at the centre of every interval at held-out corners |

Training corners and shipped corners get a direct library in `lib/`. tt_100C_1v80 is shipped and held out, so it gets a direct library from its validation run, held to the kit by `signoff`, and a fitted one in `fitted/`, held to the direct runs.

`actis grid-study -plan plans/ci.tcl -netlist extracted` simulates the centre of every interval of every table and compares it with bilinear interpolation of the four entries around it. Where that misses half the arc bound (2.5% or 1 ps), it simulates the midpoints of the interval's edges and adds a point on the axis whose edge missed. It writes the refined grids into the plan between marker lines and studies them again, until no interval misses or three rounds have run, with 15 values an axis at most. Its short report goes to `reports/grid_study_ci_extracted.md`. Half the bound is kept for interpolation because a fitted library will carry its fit error on top.

### Pin capacitance

An input pin's capacitance is the charge that flows into it over a whole edge, divided by the supply. At the centre probe of each arc we integrate the input source's current from before the ramp to the end of the window. A rising input gives rise_capacitance and a falling one fall_capacitance, each the largest over side states and arcs, and `capacitance` is their mean.

OpenSTA adds the rise_capacitance of every load pin to a rising net and the fall_capacitance to a falling one, and looks up the driver's tables at that total. We checked this with OpenSTA 3.1.0 on a copy of the tt_025C_1v80 library of `tests/cases/plans/inv_two_temperatures.tcl` in which inv_1 A had its rise_capacitance raised to 10 fF. The driving inverter's output showed a load of 10 fF rising and 2.06 fF falling. The driver's tables were measured into a linear capacitor, which takes C times the supply from the driver over the full swing, so a pin's full-swing charge over the supply is the capacitor that takes the same charge.

That charge is the difference between what the input node holds in its two settled states. It is therefore the same on both edges and does not depend on the input slew or on the gate's own load. Our two values for inv_1 A differ by 0.0005 fF, a residue of the integration window. The kit's two values differ by about 8%. A figure from the input current between the slew thresholds (20 and 80%) differs between the edges as well, because it counts the Miller charge of the gate's own output only when the output switches inside the window, so it moves with the input slew. `tools/pin_charge.tcl` measures both on inv_1 A at tt_025C_1v80 with 5.05 fF on Y, in decks of its own that are not part of the flow:

| Input slew (ns) | Full swing, rise / fall (fF) | 20 to 80%, rise / fall (fF) |
|---|---|---|
| 0.0531 | 2.056 / 2.056 | 1.897 / 1.773 |
| 0.282 | 2.056 / 2.056 | 2.262 / 1.894 |
| 1.5 | 2.057 / 2.056 | 2.275 / 2.266 |

Neither figure makes a capacitor load the driver exactly as gates do. The same script drives four inv_1 (5.05 fF on each Y) from an inv_1 whose input has a slew of 0.282 ns, and then replaces the four by a capacitor of four times each figure at that slew:

| Load on inv_1 Y | Falling net, delay / slew (ps) | Rising net, delay / slew (ps) |
|---|---|---|
| four inv_1 | 92.1 / 84.4 | 193.4 / 123.3 |
| full swing, 8.23 fF | 104.7 / 86.2 (+13.6% delay) | 198.3 / 121.6 (+2.5% delay) |
| 20 to 80%, 7.58 fF falling, 9.05 fF rising | 100.0 / 83.3 (+8.5% delay) | 205.8 / 127.6 (+6.4% delay) |

The thresholds figure would bring the falling net 5 points closer and put the rising net 4 points further off, and it holds only at the slew it was measured at. We keep the full-swing charge, which is one figure for every slew and load.

### Slew limits and header defaults

Every pin of a cell gets `max_transition`, the largest slew index of the cell's tables, so that OpenSTA reports a slew that would be read off the end of a table. Input pins carry it as well as outputs, as in the kit, because OpenSTA 3.1.0 applies `default_max_transition` to output pins only. In two inverters in series read with the tt_025C_1v80 library of `tests/cases/plans/inv_two_temperatures.tcl`, a 2 ns slew on the first A was reported against 1.5 ns with the attribute and not checked at all without it. `default_max_transition` is the least of the cells' limits, so it never lets a pin past its own tables. The other numeric defaults of the kit's header (`default_cell_leakage_power`, `default_fanout_load`, `default_inout_pin_cap`, `default_input_pin_cap`, `default_output_pin_cap` and `default_leakage_power_density`) are copied as they stand. A kit header without one of them stops `actis liberty` with the file's name. We leave out `default_wire_load`, because it names wire-load tables of the kit that our libraries do not carry, and `default_arc_mode` and `default_constraint_arc_mode`, which the kit declares with `define` as attributes of its own and which OpenSTA does not read (its binary holds neither name).

## Three-state cells

ebufn_8 drives Z from A while TE_B is low. Its arcs come from the kit's `function` and `three_state` strings, and a data state is kept only where the driver is on for both levels of the pin.

| Group | Timing type and sense | Transients |
|---|---|---|
| A to Z | combinational, positive_unate | TE_B held low, both edges of A |
| TE_B to Z | three_state_enable, negative_unate | TE_B falls. A high gives cell_rise and rise_transition (Z to 1), A low gives cell_fall and fall_transition (Z to 0). |
| TE_B to Z | three_state_disable, positive_unate | TE_B rises. A high gives cell_fall (1 to Z), A low gives cell_rise (0 to Z). |

An enable transient must start with Z at the other rail. A switch holds Z there through the operating point and opens at 5 ps, before the ramp starts at 20 ps, and the point fails unless Z sits within 2% of the supply of that rail at 10 ps.

A disable delay is measured with Z held by a source 10% of the supply inside the driven rail, from TE_B crossing its threshold to the current into that source falling to 10% of its value before the edge. The current is taken with the sign it has while the driver holds Z, because the end of TE_B's ramp couples a short current of the other sign into Z, and the delay ends at its last fall through 10%. A pull resistor would make the delay a property of the resistor, and at low supply it cannot hold Z near the rail at all. The delay can be negative at large input slews and is kept. The current's fall time from 90% to 10% sets the window and step as a transition would, and a point is rerun with a longer window until the current at the end is within 2% of zero. The delay does not depend on the load, so it is simulated in the first load column and written in every column. Disable delays are direct at every corner and never fitted, and a fitted library takes them from the direct validation run of its corner and says so in its header. Their transition tables are scalar zeros, as in the kit, because OpenSTA warns about a delay without a transition.

Z's own capacitance is measured at every corner with the driver off (TE_B high), at both levels of A. A source ramps Z up and down in 100 ps with no load, and the mean of the two charges over swing is taken in each state. The larger mean, that of A high, is written on Z with `three_state`, because that is the load a disabled driver puts on another driver's net. The kit's Z tables count this capacitance in their load index (their index_2 is the power index_2 plus 9.75 fF), and OpenSTA adds the driver pin's capacitance to the net, so every Z entry is simulated at an external load of the index less the written capacitance at that corner. Without a grid in the plan, the load index is the kit's external loads plus the largest written capacitance over the netlist's corners that are not held out, because the capacitance grows with temperature and the smallest entry must keep a positive external load everywhere. On the kit netlist an A-low value at tt_025C_1v80 more than 10% from the kit's 9.75 fF stops the run. The written A-high value is not held to that offset: in the ci plan's kit-netlist library at tt_025C_1v80 (`.ci/run` on a clean clone of afe8a01) Z carries 12.29 fF, 26% above 9.75 fF, where A low gives 10.49 fF, 7.5% above it. The extracted netlist carries Magic's junction and wiring capacitance and writes 17.86 fF at tt_025C_1v80 (`reports/ebufn_extracted.md`), so it is not held to the kit's offset. Its written value must not fall below the kit netlist's at the same corner. Where a plan runs ebufn_8 on both netlists, `actis characterise` compares the two at every corner they share, prints both and stops the run on an extracted value below the kit's.

`actis check-tristate` runs in `make run` at every corner with a direct library. For the centre entry of every Z table it runs a second deck at the external load, written apart from the product's (the enable precharge by `.ic`, the disable delay from waveforms written by `wrdata` through a 0 V ammeter and read in Tcl), and compares it with OpenSTA's lookup in the ACTIS library at the same port load, within 5% or 2 ps. It also checks that OpenSTA's total load is the port load plus Z's capacitance. signoff's own arcs deck loads Z with the index value itself, so its Z items stand under a `tool:` row that names this check. ebufn_8 runs on the kit netlist only in CI (see Cost of the ci plan), and `plans/ebufn_extracted.tcl` runs it from the extracted netlist through the fit and validation outside CI.

## Fit

Each table of each timing group is fitted on its own as an arc, from the twelve training corners of the extracted netlist. We use Sakurai and Newton's alpha-power delay with an input-slope term, because delay at large input slew and small load is negative at 1.80 V and changes sign at lower supplies. The four parameters are alpha, V_T at 25 C (V_T0), its temperature slope k_T and the mobility exponent m:

    V_T(T)  = V_T0 + k_T (T - 25)
    sigma   = 1/2 - (1 - V_T(T) / V) / (1 + alpha)
    g       = V (T_K / 298.15)^m / (V - V_T(T))^alpha
    y_ij    = S_ij sigma + K_ij g

For given parameters the slope weight S_ij and load scale K_ij of an entry come from weighted least squares, each corner weighted by one over the arc bound max(5% of the value, 2 ps). So every error below is in units of that bound, and 1.00 is at the bound. Nelder-Mead (tcllib's `math::optimize`) searches the four parameters, first on the sum of squared errors and then on the worst error. Its limits are counts of evaluations, and the starts are fixed, so a fit is repeatable. Parameters that leave V - V_T(T) below 0.1 V at any fitted corner are refused, so every training corner lies inside the model's domain. So are parameters outside their physical ranges: alpha from 1.0 to 2.5, V_T0 from 0.1 to 1.2 V, k_T from -4 to 0 mV/C (V_T falls with temperature) and m from 0 to 3 (mobility falls as T^-m). Without these limits the search put V_T just below the 1.10 V supply and followed the slowdown near threshold with the pole of g, and shared fits came out with V_T0 of -0.49 V and alpha near 4. The plain form of the brief is the same model with S_ij at zero.

The solve for S_ij and K_ij is held well posed by a limit on each term. Where sigma and g move almost in proportion over the training corners, free least squares makes both terms huge and of opposite sign. They cancel at the training corners and run wild between them (inv_1 fall_transition at 1.5 ns and 3.6 fF came out at S = -9,285 ns and K = 1,044 ns and gave -174 ps at tt_n40C_1v20 against 230 ps direct). So |S_ij sigma| and |K_ij g| must each stay within ten times the largest |y| of the entry at every training corner, and a free solution past that is replaced by the least squares on the edge of that box. The value ten comes from the fit of the ci plan before the limit, on training corners only: the median entry's larger term was 0.96 times its largest value and 99.5% of the 4,200 entries stayed below 9.9 times, while the rest ran up to 4,500 times. The limit thus leaves the bulk of the entries as they were and stops the cancelling ones. With it, the entry above has S = 0.68 ns and K = 0.12 ns, and its written value at tt_n40C_1v20 is 229.3 ps against 229.7 ps direct. The cost of a fit did not change measurably.

The variants differ in what they share and add. `plain` and `shared` share the four parameters over the whole table, `entry` fits them per entry, and `smooth` does the same with the overdrive V - V_T replaced by 2 n phi_t ln(1 + exp((V - V_T) / (2 n phi_t))), n = 1.5. `threshold` fits per entry as `entry` does, but its ramp part follows the stage's own switching threshold instead of the load term's V_T(T):

    V_S(T)  = V_S0 + k_S (T - 25)
    y_ij    = S_ij (V_S(T) / V - 1/2) + K_ij g

A slow input ramp into a small load makes the output follow the input through the stage's gain, so the delay is the time the ramp takes from its 50% point to V_S, and V_S moves with V and T as both devices set it. The ramp part is linear in S, S V_S0 and S k_S, which the fit file holds as `slope`, `slope_offset` and `slope_drift` (the other variants write zero in the last two, and a reader refuses anything else). It contains S sigma for every alpha and V_T(T). Each of its three terms and K g is held within ten times the entry's largest training value, as below. doc/method.rst gives the study of the training corners that led to it (`reports/large_slew_extracted.md`, by `tclsh tools/large_slew_study.tcl plans/ci.tcl extracted`). The `+residual` variants add the fit's residual at the training corners, as a fraction of |S sigma| + |K g|. Between training corners it is interpolated linearly in temperature along each training supply and then in supply, and held constant beyond the training range. Where a corner is left out and its own supply does not bracket it, the supply axis is interpolated first.

`actis fit-study -plan plans/ci.tcl` compares the nine variants on the kit's own 7 x 7 entries of every table. Each is fitted on all twelve training corners and once with each corner left out, and judged at the corner left out. Held-out corners are not read. Only the inner folds choose. A left-out corner is an inner fold when the remaining corners bracket it in temperature along its own supply or in supply along its own temperature, so that the fit interpolates there as it does at a held-out corner inside the training range. With four supplies at three temperatures these are 25 C at each training supply and 1.25 and 1.40 V at each training temperature, eight folds. The four corners of the training range are edge folds, where the fit extrapolates, and their figures are reported apart from the choice. The held-out corners tt_100C_1v80, tt_n40C_1v20 and tt_125C_1v20 had been read in earlier runs before this rule was set, so they do not judge the rule as unseen corners would. tt_000C_1v20 was named in the plan before any of its results was read. The variant of each arc class (rise delay, fall delay, transition) is the one with the most arc and fold pairs that pass at every entry, then the most points within the bound, then the smaller worst error. The choice goes into the plan between marker lines, with the study's report in `reports/fit_study_extracted.md`. The study whose choice is committed ran on the twelve training corners with the nine variants (`actis fit-study -plan plans/ci.tcl -netlist extracted -jobs 2`, code of commit cc7d4e0, under `taskset -c 4,5`) and took 101.6 million evaluations and 6,282 s of CPU time (3,474 s wall on 2 processes). It chose `threshold+residual` for all three classes. The seven older variants gave exactly the figures of the study before, which had chosen `smooth+residual` for rise delay, `entry` for fall delay and `shared+residual` for transitions. Every held-out corner of the ci plan, tt_000C_1v20 included, had been read in earlier runs before the switching-threshold form was written, and the analysis that pointed at the slope term judged misses there, so these corners do not judge the new variants as unseen corners would. The study itself reads no held-out corner. On the inner folds it gave these arc and fold pairs that pass at every entry and points within the bound:

| Variant | Rise delay | Fall delay | Transition |
|---|---|---|---|
| `plain` | 0 of 64, 1,038 of 3,136 | 0 of 64, 616 of 3,136 | 0 of 128, 1,735 of 6,272 |
| `shared` | 3 of 64, 1,174 | 0 of 64, 1,466 | 1 of 128, 2,284 |
| `entry` | 20 of 64, 2,617 | 37 of 64, 2,888 | 24 of 128, 5,120 |
| `smooth` | 21 of 64, 2,726 | 36 of 64, 2,877 | 25 of 128, 5,379 |
| `shared+residual` | 18 of 64, 2,023 | 25 of 64, 2,513 | 48 of 128, 4,275 |
| `entry+residual` | 30 of 64, 2,711 | 36 of 64, 2,904 | 47 of 128, 5,266 |
| `smooth+residual` | 31 of 64, 2,800 | 36 of 64, 2,892 | 47 of 128, 5,531 |
| `threshold` | 29 of 64, 2,922 | 43 of 64, 2,832 | 52 of 128, 5,551 |
| `threshold+residual` | 35 of 64, 2,940 | 46 of 64, 2,862 | 62 of 128, 5,591 |

The margins are 35 against 31 pairs over `smooth+residual` on rise delay, 46 against 43 over `threshold` on fall delay (and 37 for `entry`, the choice before), and 62 against 52 over `threshold` on transitions (48 for `shared+residual`). The worst inner-fold error went from 3.26 to 2.30 bounds on rise delay and from 11.93 to 8.17 on fall delay, and rose from 10.09 to 10.44 on transitions (nand2_1 B rise_transition at 1.075 ns and 1.3 fF, tt_025C_1v10 left out).

`actis fit` (part of `make run`) refits the chosen variant at every entry of the refined grids. A shared variant searches each table's four parameters from 16 fixed starts. A per-entry variant does the same at the centre entry of each table, and starts every other entry from the optimum of its neighbour one step nearer the centre and from the four fixed starts that score best at their first evaluation. The objective has several basins. With the four extra starts both inv_1 delay tables came within 1% of the cold search on their worst error, where the neighbour alone with 300 evaluations was 4.6% above it on cell_rise (`tests/fit.test`). Entry by entry the two searches still end in different basins: 5 of 49 rise entries and 20 of 49 fall entries of inv_1 end more than 1% above the cold search, and some below it. `actis fit` prints its evaluation count and CPU time. In `.ci/run` on a clean clone of commit 6fde35c it took 6.4 million evaluations and 208 s of CPU time in two processes (108 s wall under `taskset -c 0,1`). On the same machine under `taskset -c 4,5` and with nothing else on those cores, the fit of the variants chosen before (commit a8b772e) took 3.30 million evaluations and 349 s of CPU time (214 s wall), and `threshold+residual` in every class 6.45 million evaluations and 372 s (193 s wall). The switching-threshold form needs more evaluations than `shared+residual`, which it replaces on the transitions, but each costs about as much as one of `entry`, while an evaluation of a shared variant covers a whole table. No arc fell outside the domain at any training or held-out corner. `actis fit -cells "CELL ..."` refits the tables of the named cells only and keeps the fit of the other cells as it stands in `fit/`, so it needs a whole fit first. Each table is fitted on its own, so the files come out as a whole fit writes them: a refit of buf_1 alone on the ci plan left every file of `fit/` the same to the byte.

The edge folds, where the fit extrapolates, are in the study's report. The held-out corners lie inside the training range, and their comparison follows under Validation.


| Output | Contents |
|---|---|
| `build/ci/extracted/fit/CELL.tsv` | variant, parameters, S and K, and training worst error of every entry |
| `build/ci/extracted/fit/residuals.tsv` | residual of the residual variants at each training corner |
| `build/ci/extracted/fit/overdrive.tsv` | least and greatest V - V_T(T) over each table's entries at every training and held-out corner; below 0.1 V the arc is outside the model's domain there |
| `build/ci/extracted/fit/figures.tsv` | per entry, the crossover supply (where -40 C and 125 C give equal delay, searched from 0.1 V above the higher of V_T(-40 C) and V_T(125 C) up to 1.95 V) and, at each supply of the plan, the temperatures of least and greatest delay from a 1 C scan, with the stationary point where the extreme lies between -40 C and 125 C |
| `build/ci/extracted/fit/figures_named.tsv` | the same at the grid centre and its four corners |
| `build/ci/extracted/fit/figures_range.tsv` | the range of those figures over every entry of a table |

Derived figures come from the alpha-power part alone, before any residual. Worst-temperature selection is one function (`::actis::alpha::extremes`). Ties go to the lowest temperature.

## Validation

`actis liberty` writes the fitted tables of every held-out corner to `build/ci/extracted/fitted/CORNER.tsv`, with the alpha-power part and the overdrive of each entry beside the variant's value, and then the fitted library `fitted/CORNER.lib` (`actis_extracted_fitted_CORNER`). Its header names the variants, the plan and the fit run (a SHA-256 of the fit's entry and residual files). Pin capacitances are interpolated between the training corners in the same way as the residual. A table with any entry below 0.1 V of overdrive is outside the model's domain. It keeps the values the model gives there, so that its error is measured, and it is cut.

Each fitted table is compared with the direct validation runs at every entry and at the centre of every interval, where the library is read by bilinear interpolation as STA reads it. A point passes when |model - direct| <= max(5% of |direct|, 2 ps). Points alone do not bound what lies between them, so an interval passes only when the largest error at its four entries plus the direct table's own interpolation error at its centre stays within the bound at the interval's smallest direct value. An interval whose direct values change sign is held to the 2 ps floor, because the table passes through zero inside it. An arc passes when every interval does. A timing group with any table that misses or lies outside the domain is left out, and so is its cell, whole, because STA would otherwise find no path through the pin whose group is missing. No fitted library is written unless it keeps every cell of the plan's `mapping_base` (inv_1, buf_1 and nand2_1 in the ci plan), which Yosys needs to map a design. The alpha-power part of every table is judged the same way as a figure of its own, because it is the claim under test, and never cuts a table.

`actis validate` (part of `make run`) repeats the judgement and compares it with `signoff/pending`. A fitted table that misses must stand there as `fit:NETLIST/CELL/PIN-RELATED/TIMING_TYPE/SENSE/TABLE/CORNER` and an alpha-power part that misses as `alpha:` with the same key. It fails on a miss inside a written library, a kept cell whose tables the library lacks, a library value that differs from the fitted table, a miss without its row, a row whose table now passes and a listed miss whose worst figure differs from the one its row gives. It writes the rows it expects to `validate/rows.txt`, and compares the pin capacitances it interpolated with those of the validation runs (largest difference -0.34%, buf_1 A at tt_n40C_1v20).

| Output | Contents |
|---|---|
| `build/ci/extracted/fitted/CORNER.tsv` | every fitted entry at a held-out corner: the variant's value, the alpha-power part and the overdrive |
| `build/ci/extracted/fitted/CORNER.lib` | the fitted library, less the groups left out (none is written while every group is left out) |
| `build/ci/extracted/validate/arcs.tsv` | per method and table, the verdict, the worst interval in bounds, the worst entry and the counts within the bound |
| `build/ci/extracted/validate/points.tsv` | every entry and interval centre with its model and direct value and its error in bounds |
| `build/ci/extracted/validate/rows.txt` | the pending rows that the misses need |
| `build/ci/extracted/validate/pins.tsv` | interpolated pin capacitances against the validation runs |

Beside the fit and the flat derate, `actis validate` judges a model-free interpolation of the same training corners, so that the model has a baseline that uses exactly its data. Per entry it is quadratic in temperature through the three training temperatures at each training supply, then ln y linear in 1/V between the two training supplies that bracket the corner (y itself where one of the two values is not positive). Below or above the training supplies it extends the two nearest and is reported as an extrapolation. It writes no library and its misses are not listed, because it is a baseline (`tests/interpolate.test` holds one entry against a hand calculation).

With the twelve training corners and `threshold+residual` in every class, the fit, its alpha-power part and the interpolation gave these tables within the bound, out of all, and the worst interval in bounds (`actis fit`, `actis liberty` and `actis validate -plan plans/ci.tcl -netlist extracted` on commit 12e1b8f under `taskset -c 4,5`, from the direct and validation runs of a full CI run of commit a8b772e):

| Class | Method | tt_100C_1v80 | tt_n40C_1v20 | tt_125C_1v20 | tt_000C_1v20 |
|---|---|---|---|---|---|
| rise delay | fitted | 8 of 8, 0.60 | 6 of 8, 1.01 | 8 of 8, 0.37 | 8 of 8, 0.41 |
| rise delay | alpha-power part | 8 of 8, 0.75 | 5 of 8, 1.07 | 8 of 8, 0.58 | 8 of 8, 0.64 |
| rise delay | interpolation | 8 of 8, 0.50 | 0 of 8, 2.24 | 8 of 8, 0.43 | 0 of 8, 3.16 |
| fall delay | fitted | 5 of 8, 1.43 | 7 of 8, 1.04 | 8 of 8, 0.39 | 8 of 8, 0.47 |
| fall delay | alpha-power part | 4 of 8, 1.52 | 6 of 8, 1.33 | 8 of 8, 0.52 | 8 of 8, 0.63 |
| fall delay | interpolation | 4 of 8, 1.60 | 5 of 8, 1.42 | 8 of 8, 0.54 | 5 of 8, 1.47 |
| transition | fitted | 16 of 16, 0.55 | 7 of 16, 3.45 | 16 of 16, 0.71 | 9 of 16, 1.55 |
| transition | alpha-power part | 9 of 16, 3.10 | 5 of 16, 4.87 | 11 of 16, 1.72 | 8 of 16, 2.39 |
| transition | interpolation | 16 of 16, 0.52 | 0 of 16, 5.24 | 14 of 16, 1.10 | 0 of 16, 5.15 |

At tt_125C_1v20 every table passes, so the first fitted library is written there. With all four cells in it, `actis check-paths` found data_c0_fall_y0 (o2bb2ai_1 A2_N to Y) 17.73% slow against ngspice, its only path past 10%, because a fitted library carries only the slowest side state of each group, which had made the direct libraries 12.5 to 17.6% slow on the same path before they got their conditional groups. So a cell whose direct library has conditional groups is left out of the fitted libraries until its side states are fitted too, and o2bb2ai_1 stands on the pending list by name at that corner. The library of the mapping base is read cleanly by OpenSTA and Yosys, signoff's arcs check passes (2,220 of 2,220 items of `signoff run signoff/ci_extracted.toml` on commit 12dc4bc, its corner included), and its 52 timed paths are within 6.21% of ngspice. At tt_100C_1v80 the fall delays of inv_1 and nand2_1 (both pins) miss at the largest slew and smallest load, by 1.24 to 1.43 bounds, and take three of the eight timing groups out, inv_1 among them. At tt_n40C_1v20 every group has a table that misses, most of them rise transitions (worst 3.45 bounds), and at tt_000C_1v20 six groups miss on transitions alone. No fitted library is written at those three corners, and signoff's rows for them stay on the pending list. With the variants chosen before (`smooth+residual`, `entry` and `shared+residual`, `.ci/run` on clean clones of commits 47f038f and 7438400) the fit had kept 2, 1, 3 and 5 of 8 fall tables and 16, 0, 14 and 3 of 16 transition tables at the four corners, with worst intervals of 2.13, 2.09, 1.90 and 1.73 bounds on fall delay, and no fitted library at all. The alpha-power part now keeps every rise table at three corners, where it kept none, and the fit keeps at least as many tables as the model-free interpolation in every class at every corner. The flat derate still keeps no table (worst intervals 6.3 to 34.3 bounds).

`actis fit-variants -plan plans/ci.tcl` fits every variant on all the training corners, first at the kit's 7 x 7 entries with no interval rule and then at every entry of the refined grids, judged by the interval rule exactly as `actis validate` judges the chosen variants. Its report, `reports/fit_variants_heldout_extracted.md`, sets the chosen variants beside the others. The committed report is from the nine training corners and three held-out corners of commit 48c620e and was not run again on the twelve corners, so its figures describe the earlier plan. There `entry+residual` kept all 8 rise tables at tt_100C_1v80 and tt_125C_1v20, where the then chosen `entry` kept none. The choice was made by the fit study on the inner folds of the training corners. No bound, variant or limit was set from the held-out figures.

The design review's two trial cases are in `tests/cases/heldout/`. Fitted cold from the twelve training corners with the chosen variant, inv_1 cell_rise at the fastest entry gives 128.5 ps at tt_n40C_1v20 against 129.8 ps direct (-1.0%, 0.20 bounds) and o2bb2ai_1 A2_N cell_fall at 1.5 ns and 0.076 pF gives 2,417 ps against 2,400 ps (+0.7%, 0.14 bounds). Both pass, so neither stands on the pending list any more. From the nine training corners of the earlier plan they had missed by -6.0% and +6.1%.

## Training corners

The training set is a choice of the method, so it comes from a study on training data alone. A plan names candidate supplies for a netlist (`-candidates`), and `actis training-study -plan FILE -netlist NAME -limit N` characterises every training and candidate supply at the training temperatures directly, with the centre of every interval, into `build/PLAN/NETLIST/study/`. It then leaves out each inner training supply in turn, with all its temperatures, fits the chosen variants on the rest at every entry and judges the supply left out by the interval rule of `actis validate`. A fold passes when every fitted table passes at each of its corners. Where folds miss, the worst one asks for a supply in the neighbouring interval across which the direct values change most (the largest |ln y1 / y0| at the centre entry of every table), and the candidate nearest that interval's middle is added. The study stops when every inner fold passes, when no candidate lies in the interval, or at the limit of added supplies, and a supply asked for beyond the limit is named in the report for the release only. The study starts from the training supplies that are not candidates, so a rerun on a plan that an earlier study wrote weighs the same candidates again on the same evidence. A candidate may not carry a held-out corner, and the plan is refused if one does, so the study can never turn a held-out corner into a training one. The study also fits every variant on the edge fold that leaves out the lowest training supply and writes the best of each class as `fit_below`, which corners below the lowest training supply take (the release's 1.00 V corners), reported as supply extrapolations. The choice goes into the plan between marker lines as `training NETLIST -supplies {...} -temperatures {...}`, with the report in `reports/training_study_NETLIST.md`. The study runs outside CI.

On the ci plan the study started from 1.10, 1.40 and 1.80 V at -40, 25 and 125 C, with 1.15, 1.25, 1.30, 1.50 and 1.60 V as candidates (`reports/training_study_extracted.md`). The one inner fold, 1.40 V, missed by 23.88 bounds, and the interval from 1.10 to 1.40 V changed most, so the study added 1.25 V. Both inner folds still miss with it (1.25 V by 7.62 bounds and 1.40 V by 7.17, the worst on transitions in both), and the 1.15 V that the worse one asks for goes to the release only, because the ci plan may add one supply. The folds were judged with the variants that the fit study chose on the twelve corners. An earlier run of the study with the variants chosen on nine corners made the same choice (21.95 bounds in the first round, 12.48 and 6.23 in the second). The edge fold at 1.10 V chose `smooth+residual` for delays and `shared+residual` for transitions below the lowest training supply, which no ci corner needs. The ci plan therefore trains on 1.10, 1.25, 1.40 and 1.80 V at the three temperatures. Its held-out corners are tt_100C_1v80, tt_n40C_1v20, tt_125C_1v20 and tt_000C_1v20, the last off every training line, and no candidate carries one. On an empty cache the study's 24 corners cost 105,059 transients for the tables and 73,728 for the interval centres.

`actis verdict -plan FILE -netlist NAME` answers the users' question as a curve. It fits nested training sets, the highest and lowest training supplies first and one more supply at a time (`-supplies` gives another order), and judges every held-out corner of the plan with each set, for the fit, its alpha-power part, the model-free interpolation and the flat derate built from the same corners. Its report, `reports/verdict_NETLIST.md`, gives per class the tables and entries within the bound against the number of training corners, with the transients each set costs on an empty cache. It needs the training study's direct runs and the plan's validation runs, and runs outside CI. The committed report was made with the variants chosen before the switching-threshold form and has not been run again with `threshold+residual`.

On the ci plan the verdict took the supplies in the order 1.80, 1.10, 1.40, 1.25, 1.60, 1.50, 1.30 and 1.15 V (`reports/verdict_extracted.md`, run on the plan as committed, with 6,129 s of fit CPU time). The table gives the tables within the bound over the four held-out corners, out of all, and the worst interval in bounds. Transients are those of the study's run of the set's corners, table points and the runs before them. That run had the plan's step divisors for the twelve training corners and ran the step check there, and the full halving test at the other candidates, so the sets past twelve corners count a little more per corner than the first three.

| Training supplies | Corners | Transients | Rise, fit | Fall, fit | Transition, fit | Rise, interpolation | Fall, interpolation | Transition, interpolation |
|---|---|---|---|---|---|---|---|---|
| 1.10 1.80 | 6 | 23,897 | 8 of 32, 17.03 | 3 of 32, 11.08 | 18 of 64, 20.17 | 8 of 32, 14.98 | 4 of 32, 14.31 | 16 of 64, 24.36 |
| 1.10 1.40 1.80 | 9 | 35,756 | 16 of 32, 5.01 | 9 of 32, 3.34 | 20 of 64, 8.57 | 14 of 32, 7.30 | 7 of 32, 4.33 | 17 of 64, 14.48 |
| 1.10 1.25 1.40 1.80 | 12 | 47,668 | 17 of 32, 1.63 | 11 of 32, 2.13 | 33 of 64, 4.05 | 16 of 32, 3.16 | 22 of 32, 1.60 | 30 of 64, 5.24 |
| + 1.60 | 15 | 60,685 | 16 of 32, 1.67 | 8 of 32, 2.33 | 31 of 64, 3.80 | 16 of 32, 3.16 | 22 of 32, 1.60 | 30 of 64, 5.24 |
| + 1.50 | 18 | 73,767 | 16 of 32, 1.71 | 8 of 32, 2.32 | 32 of 64, 4.09 | 16 of 32, 3.16 | 22 of 32, 1.60 | 30 of 64, 5.24 |
| + 1.30 | 21 | 86,993 | 16 of 32, 1.70 | 9 of 32, 2.23 | 29 of 64, 3.96 | 16 of 32, 3.16 | 22 of 32, 1.60 | 30 of 64, 5.24 |
| + 1.15 | 24 | 100,251 | 32 of 32, 0.69 | 8 of 32, 2.38 | 45 of 64, 3.18 | 24 of 32, 2.26 | 28 of 32, 1.60 | 47 of 64, 3.52 |

The flat derate keeps no table with any set (worst 24 to 50 bounds). No set keeps every table of any held-out corner, so for this sample a few direct runs are not yet enough. Supplies above 1.40 V add nothing, and 1.15 V, the one supply below 1.25 V, is what brings every rise table within the bound, which fits a curve that bends where the hvt pull-up nears threshold. Fall delays with `entry` never keep more than 11 of 32 tables, where the model-free interpolation of the same corners keeps 22 and then 28, and neither method keeps every transition table with any set.

## Flat-derate baseline

Beside each fitted library, `actis liberty` writes the library that the group builds today, `flat/CORNER.lib` (`actis_extracted_flat_CORNER`). It holds the direct tables and pin capacitances of tt_025C_1v80 with every delay and transition multiplied by one factor, 1 + k_volt (V - 1.80) + k_temp (T - 25). k_volt comes from tt_025C_1v40 and k_temp from tt_125C_1v80, the training corners beside the base, each by least squares over every table entry weighted by one over the arc bound, as the fit is. Writing it opens no file of the validation runs (`tests/flat.test`: no-held-out-file). In the run recorded below k_volt is -1.264 /V and k_temp -0.000238 /C, so the factor is 1.774 at tt_n40C_1v20. The flat libraries are never cut, because they are the baseline. `actis validate` judges them by the same rule as the fitted tables, so both methods have errors on the same entries and centres, and OpenSTA (`sta/read_all.tcl`, which fails on any warning or error and on a library in which OpenSTA finds no cell) and the Yosys mapping check read each of them.

| Class | Method | tt_100C_1v80 | tt_n40C_1v20 | tt_125C_1v20 |
|---|---|---|---|---|
| rise delay | fitted | 0 of 8, 2.33 | 0 of 8, 4.39 | 0 of 8, 2.67 |
| rise delay | flat | 0 of 8, 9.66 | 0 of 8, 33.5 | 0 of 8, 15.0 |
| fall delay | fitted | 2 of 8, 2.14 | 1 of 8, 3.34 | 2 of 8, 2.55 |
| fall delay | flat | 0 of 8, 12.5 | 0 of 8, 24.1 | 0 of 8, 24.2 |
| transition | fitted | 16 of 16, 0.65 | 0 of 16, 42.7 | 7 of 16, 36.0 |
| transition | flat | 0 of 16, 6.28 | 0 of 16, 34.3 | 0 of 16, 17.5 |

Each cell gives the tables within the bound at every interval, out of all, and the worst interval in bounds. The flat derate misses every table at every held-out corner, by 6 to 34 bounds. The fit misses most of them too, but by 2 to 4 bounds on the delays.

## Checks of the fit

`actis check-trend` asks whether the fit gets the direction of temperature right. At every training supply it compares the sign of y(125 C) - y(-40 C) of the alpha-power part, before any residual, with that of the direct runs, wherever the direct difference exceeds the arc bound at the larger of the two values. In the run recorded below 10,864 entries were judged and 294 had the other sign, most of them in transition tables, where the residual of the chosen variant makes every training corner exact. Each table and supply with such entries stands in `signoff/pending` under `trend:` with its count, and the check fails on a new one, a count that differs from its row or a row whose table now agrees.

`actis check-crossover` compares the fitted crossover supply with direct runs. It takes the first cell_fall and the first cell_rise table of every cell, chosen without regard to the fit, and simulates the centre entry at -40 C and 125 C, the slowest side state each time. The supplies run 0.4 V either side of the fitted crossover in 25 mV steps, or from the lowest training supply to 1.95 V where the fit has none. The fit and the direct runs must change sign as often over the scan, and where both do, the direct sign change nearest the fitted one is bisected three times and the two must agree within 50 mV.

| Cell | Table | Fitted | Direct | Verdict |
|---|---|---|---|---|
| inv_1 | Y-A cell_fall | 1.682 V | 1.716 V | pass (34 mV) |
| inv_1 | Y-A cell_rise | none | none from 1.10 to 1.95 V | pass |
| buf_1 | X-A cell_fall | none | none from 1.10 to 1.95 V | pass |
| buf_1 | X-A cell_rise | 1.861 V | none from 1.46 to 1.94 V | miss |
| nand2_1 | Y-A cell_fall | 1.240 V | 1.180 V | miss (60 mV) |
| nand2_1 | Y-A cell_rise | none | none from 1.10 to 1.95 V | pass |
| o2bb2ai_1 | Y-A1_N cell_fall | none | none from 1.10 to 1.95 V | pass |
| o2bb2ai_1 | Y-A1_N cell_rise | 1.768 V | none from 1.37 to 1.94 V | miss |

The misses stand in `signoff/pending` under `crossover:`. The check runs 1,472 transients.

Each of these checks, and `actis validate`, writes the rows its misses need and compares them with `signoff/pending`. A row states the miss as it is measured now: a miss without a row, a row without a miss, a figure that has grown or fallen from the row's by more than its last printed digit, and a figure that has appeared or gone all fail the check.

A temperature outside -40 to 125 C, the range of the device models, and for fitted and flat tables a supply below the lowest training supply, is an extrapolation. `actis liberty` and `actis validate` print it, the library header says so, and `validate/arcs.tsv` carries it in its last column. No corner of the ci plan is one. A flat library also names where its corner lies outside the supplies and temperatures its factor was fitted on (1.40 to 1.80 V and 25 to 125 C), as at tt_n40C_1v20 and tt_125C_1v20.

Two faults are planted by `signoff run signoff/ci_extracted.toml`, each a patch under `tests/faults/` that signoff applies to a copy of the project. The copy holds the results already built, and each fault's build remakes only what its check reads:

| Fault | Build | Caught by |
|---|---|---|
| `table_swap`: the writer puts the 125 C tables of 1.10 V into the direct tt_n40C_1v10 library | `actis liberty -corners tt_n40C_1v10` | signoff's `arcs` item of inv_1 rise delay at tt_n40C_1v10 (-73.4% in a trial run) |
| `zero_temperature_term`: the fit sets k_T to zero | `actis fit -cells sky130_fd_sc_hd__buf_1`, then `actis liberty` at the four held-out corners | `actis validate`, which must print that a listed figure has grown (buf_1's alpha-power cell_rise at tt_100C_1v80 grew from 1.82 to 9.33 bounds in a trial run with the variants chosen before; with `threshold+residual` the catch comes mostly from tt_n40C_1v20, where buf_1's rise_transition grew from 1.15 to 10.45 bounds in a run on a copy of 12dc4bc, because the switching threshold's own temperature slope keeps part of the inversion, see `signoff/pending`) |

The second fault refits buf_1 alone because its four tables are the cheapest of the plan to fit (see Cost of the ci plan). A fault's build gets one process, because signoff sets `OMP_NUM_THREADS` to 1 and `nproc`, the default of `-jobs`, follows it. The other cells keep their clean fit, so every problem that `actis validate` prints under the fault is one of buf_1's tables (23 grown figures, 2 fallen and 2 new misses in the trial run).

`tests/built/fault_targets.test` runs after `make run` and shows that the first fault has something to catch: the direct tt_n40C_1v10 library holds all 32 tables, and inv_1 cell_rise at its centre entry is 1,139 ps there against 335 ps at tt_125C_1v10.

## Timed paths

`make paths` holds whole paths of a mapped design to ngspice. For each library it names, `actis check-paths` maps `synth/adder_mux.v` (a 4-bit adder whose sum is multiplexed against a third operand) with Yosys and ABC, times a fixed list of paths in OpenSTA and simulates the same mapped netlist in ngspice at transistor level, with the same cell netlists that made the library, at the library's `nom_voltage` and `nom_temperature`. Both tools see the same input slew (0.1 ns, as a straight ramp of the header's thresholds and derate in ngspice) and the same load on every output (5 fF). A path's delay runs from its input's 50% to its output's 50%, and the check fails when |OpenSTA - ngspice| / ngspice exceeds 10% on any path of any library. A path whose ngspice run fails, whose output does not go from one rail to the other, crosses its threshold a second time (a glitch) or never crosses it, or that OpenSTA does not find or times on other edges, fails the check as well. The results go to `build/ci/paths/paths.tsv`, and OpenSTA writes the mapped design's SDF at each library, which `sta/read_all.tcl -sdf build/ci/paths/sdf.tsv` reads back.

The 52 paths of `synth/adder_mux_paths.tsv` are written by `tools/path_list.tcl` with a fixed seed and committed (`tests/paths.test` checks that the file is what the generator writes). They are the carry chain from each of the nine adder inputs to y[4] with every bit above the input propagating, each sum bit from its two inputs, each multiplexer data input and the select to every output, all at both input edges. The side inputs of each path are drawn until the named output follows the named input, and OpenSTA holds the same levels by `set_case_analysis`. At every library of the CI run, 53 of the 57 mapped cells lie on a timed path, every input and output is used, and the longest logical path of the design (cin to y[4]) is timed from both edges.

CI times four libraries: tt_025C_1v80 on both netlists and the extracted direct libraries at tt_n40C_1v10 and tt_125C_1v10, plus every fitted library that the run writes (none so far). In the run recorded below the worst errors were +5.39% (kit, tt_025C_1v80), +3.95% (extracted, tt_025C_1v80), +6.21% (tt_n40C_1v10) and -6.93% (tt_125C_1v10), and the 208 path runs took 123 s of ngspice CPU time. Each deck's step is a hundredth of OpenSTA's arrival in a window of four arrivals after the ramp, which moved no delay of the kit netlist at tt_025C_1v80 by more than 0.15% against a step of a 400th in a window of eight, at a sixth of the CPU time.

ACTIS writes Liberty (direct, fitted and flat-derate libraries) and, through OpenSTA, the SDF of the mapped design at each timed library. It writes no SPEF.

## Report

`actis report -plan plans/ci.tcl` writes `build/ci/report/report.md` and its pictures (gnuplot PNG, from Debian's gnuplot-nox), and `make report` copies them to `reports/ci/`. For each netlist and held-out corner it gives the errors of the fitted tables, of their alpha-power part, of the model-free interpolation and of the flat-derate library as median, 95th percentile and worst, with their histograms side by side as a picture and as a table of counts. At each shipped corner it gives the direct tables against the kit, read from signoff's `models/reference.CORNER.csv` of its last run, and fails unless the median equals the kit median signoff reports. For every delay table it gives, at the centre of the grid and at its four corners, the fitted parameters, the crossover supply and the temperatures of least and greatest delay at each supply, marking extremes between -40 C and 125 C and supplies below the lowest training supply, and check-crossover's verdict on the entry it ran. For each netlist it gives the transients and ngspice CPU time of each stage of the direct runs, and a held-out corner whose direct run failed is named as such. It ends with the timed paths by library (median, worst and the worst path by name) and a picture of OpenSTA's delay against ngspice's. Every figure names the run that made it. The method behind it is in `doc/method.rst`.

## Sign-off

The project needs the `signoff` command installed on the machine. `make test` runs `signoff run signoff/ci_kit.toml` and `signoff run signoff/ci_extracted.toml` whole on the libraries it has just built. The extracted configuration points signoff at the same extracted netlists that ACTIS characterised, and holds the fitted libraries of the four held-out corners as corners of their own (`tt_100C_1v80_fitted` and so on), so that tt_100C_1v80's direct library keeps the kit median. Only SIGNOFF PASS on its last line is signed off. Today both give SIGNOFF OPEN. In `ci_kit` signoff's arcs items on ebufn_8's Z tables stand under a `tool:` row (see Three-state cells), and in `ci_extracted` three of the four fitted corners have no library and stand on the pending list, as does o2bb2ai_1 at the fourth. The files `signoff/*.limits.toml` are the locked specification and are never edited.

`tools/pending.tcl` prints `signoff/pending` in CI and fails on three kinds of row. A row may not waive an accuracy gate (the kit median, a delay or slew item of signoff's arcs check, or `actis validate`). A row may not record a miss in a written library (its reason starts with `miss:`), because such a miss is either fixed or its part is left out of the library and listed by name. A `tool:` row on signoff's arcs items must name the check of ACTIS that judges those items instead (`actis validate` or one of the `actis check-*` commands in the usage of `bin/actis`), and it is then the one row allowed on a delay or slew item.

## Release

`plans/release.tcl` holds the mapping base and the six brief cells on both netlists (xor3_1 on the extracted one only, see below) at 1.00 to 1.80 V (1.80, 1.60, 1.40, 1.25, 1.20, 1.10 and 1.00 V) and -40 to 125 C (-40, 0, 25, 50, 75, 100 and 125 C). Its training corners are 1.10, 1.15, 1.25, 1.40 and 1.80 V at -40, 25 and 125 C: the four supplies that the training study chose on the ci plan and 1.15 V, which the study asked for in its second round and which the ci plan had no room for. 1.15 V is a training supply only. Every other corner of the grid is held out (37 a netlist), and the seven 1.00 V corners lie below the lowest training supply, so their fitted tables are a supply extrapolation and say so. No training study or fit study was run on the release plan itself. The cells that the two plans share keep the ci plan's refined grids. ebufn_8 and the four new cells keep the kit's 7 x 7 grids for now: their grids are to come from `actis grid-study -plan plans/release_grid.tcl`, which holds the release's training corners only, and whose first run, on xor3_1, was stopped in its first round.

`make release` runs every stage of the plan (`actis run`) and then `signoff run` on `signoff/release_kit.toml` and `signoff/release_extracted.toml`. Both include the locked limits files of the ci configurations, and both are written by `tools/release_signoff.tcl` from the plan: direct libraries at the training corners and at tt_100C_1v80, fitted libraries at the other held-out corners where `actis liberty` wrote one. With `CELLS="CELL ..."` the run takes those cells only (`ACTIS_CELLS` in the environment of `bin/actis`), keeps the mapping base only as far as the list holds it, and writes its signoff configurations into `build/release/signoff/`. A run resumes from the cache, so a stopped release loses only the decks that were running. The checks of the fit and `actis validate` own only the rows of the cells and corners they judged, so a release run of a cell that the ci plan lacks shares `signoff/pending` with it.

So far only xor3_1 has been run through the release plan (`reports/release_xor3_1.md`, code of commits 61024b3 to 7526fde). Its 52 corners took 95,809 transients and 13,885 s of ngspice CPU on the extracted netlist and 124,636 transients and 22,316 s on the kit netlist. At tt_n40C_1v00 the halving test had not settled at divisor 800 on either netlist, so that corner has no direct run and its tables are left out unjudged. No fitted library of xor3_1 is written at any held-out corner. Between 1.10 and 1.80 V the fit keeps 149 of 180 rise tables, 49 of 180 fall tables and 275 of 360 transition tables of the extracted netlist, where model-free interpolation keeps 75, 85 and 155 and the flat derate 1, 3 and 2. `signoff` gives SIGNOFF OPEN on the extracted configuration (kit median 4.22% and 4.02%, arcs 816 of 816) and SIGNOFF FAIL on the kit one, because xor3_1's tables from the kit's SPICE netlist, which has no wiring capacitance, are 26.05% and 27.44% from the kit's (limit 25%). A kit median cannot be pending, so xor3_1 is left out of the release plan's kit netlist and listed by name. From xor3_1's rates and each cell's arc states and grid, the whole release would take about 2.25 million transients and 367,500 s of ngspice CPU, 12.8 hours on 8 cores (`tools/release_projection.tcl`).

## CharLib as a peer

`make peer` runs CharLib, another open-source characteriser that drives ngspice, on inv_1, buf_1, nand2_1 and o2bb2ai_1 from the kit netlist, at tt_025C_1v80, which the kit ships, and at tt_n40C_1v20, which it does not. It then compares CharLib's tables with our direct tables of the same netlist and, at tt_025C_1v80, with the kit's shipped tables, in `reports/peer_charlib.md`. CharLib is slow, so the target is not part of `make test`. Its unit tests (`tests/peer.test`) are, and they need neither CharLib nor a network.

The target first makes a virtual environment in `build/peer/venv` with `python3 -m venv` and installs `peer/requirements.txt` into it from PyPI. That file pins CharLib 1.0.0 and every package it runs on. CharLib pins numpy below 2.0 (numpy 1.26.4 is installed) and liberty-parser 0.0.16, and it imports PySpice without declaring it. Its README asks for a customised fork of PySpice that no package registry serves, so PySpice 1.5, the nearest version that PyPI serves, stands in for it. With PySpice 1.5 the transients run, but the shared-mode run does not hand ngspice's `.meas` results back, and CharLib stops with `IndexError: prop_in_out`. `peer/charlib_measures.py` wraps that run, reads the `name = value` lines that ngspice prints into the analysis and then starts CharLib's own command line. Nothing else in CharLib is changed.

Our side comes from `plans/peer.tcl`: the kit netlist with both corners direct, the ci plan's grids for the four cells and its step divisors at tt_025C_1v80, so that the cache serves every point the ci plan has run. `make peer` runs `actis characterise` and `actis liberty` on it, and then `tclsh tools/peer.tcl run plans/peer.tcl PYTHON`. That writes CharLib's configuration of each cell and corner into `build/peer/charlib/CORNER/CELL/` and runs CharLib once for each, in its own process, because PySpice keeps every circuit it loads in the one ngspice of its process. At tt_025C_1v80 a transient took 0.61 s of CPU on average for inv_1 (18 in its process) and 1.8 s for o2bb2ai_1 (216). A run that fails prints CharLib's own error, the last line it wrote to stderr, and the target fails after the last run. Our numbers never stand in for a failed run, and a cell or corner whose run fails is listed in `signoff/pending` with its error.

CharLib's configuration is written from the same header facts of the kit's nominal Liberty that our own runs use:

| CharLib setting | Value |
|---|---|
| `logic_thresholds` low and high | `slew_lower_threshold_pct` and `slew_upper_threshold_pct` (0.2 and 0.8) |
| `logic_thresholds` low_to_high and high_to_low | `input_threshold_pct_rise` and `_fall` (0.5), which must equal the output thresholds |
| `slews` | each Liberty slew times derate / ((upper - lower) / 100), 1/0.6 for the kit, because CharLib's ramp runs from 0 to 100% over the time it is given |
| `loads` | the load index in pF |
| `named_nodes`, `temperature` | VPWR at the corner's supply, VGND at 0 V, the corner's temperature |
| `models` | the lines of the `tt` section with every file named in full, as our decks hold them |
| `netlist` | a wrapper subcircuit, then the kit's own |

Each cell runs on a 3 x 3 grid, the first, middle and last slew and load of its grid in the plan (or of the kit header's where the plan has none). CharLib ties every port other than the inputs, outputs and two supplies to one floating node, so the wrapper ties VNB to VGND and VPB to VPWR. CharLib picks a cell by a substring of the `.subckt` line, so the wrapper comes first in the file. CharLib evaluates a function as Python with `~` read as `not`, which binds looser than `&`, so every negated pin is written in parentheses (`((~B1)&(~B2))|(A1_N&A2_N)` for o2bb2ai_1). It measures delay at 50% and transition from 20 to 80%, which the report divides by the derate (1.0) to compare. It writes area 0 and no power tables, so the report compares timing tables only.

In a run of `make peer` on commit 0ed3843 from an empty build folder under `taskset -c 0,1`, CharLib ran every cell at both corners. Against our direct tables the median difference of every table lies within 0.2%, and the worst entry within 4.4% except the fall_transition of inv_1 (+12.6%, 0.6 ps) and of buf_1 (+5.8%, 0.5 ps) at tt_025C_1v80. The largest differences are transitions at the fastest slew and the smallest load, where the output edge lasts a few ps and CharLib's largest time step is a quarter of its fastest ramp (4.2 ps). Against the kit's tables CharLib's medians run from -21.6% to +24.2%. Because the two tools agree, our tables of the kit netlist, which has no wiring capacitance, are as far from the kit's. CharLib took 1.50 s of CPU a transient at tt_025C_1v80 and 1.48 s at tt_n40C_1v20, and our run took 0.051 s of ngspice CPU a transient (9,034 transients over the lattice, step tests, probes and tables of both corners, 463.6 s). An earlier run of the same configurations gave CharLib the same tables to the last digit at 1.16 and 1.59 s a transient.

## Cost of the ci plan

The figures below come from `.ci/run` on a clean clone of commit dce6b28, under `taskset -c 2,3` with an empty HOME, while other runs kept four of the machine's other six cores busy. It passed in 3,023 s, with SIGNOFF OPEN on `ci_kit`, whose Z items of ebufn_8 stand under their `tool:` row, and on `ci_extracted`, whose four fitted corners have no library. Both planted faults were caught. A clean clone of 0755318, the commit before the timed paths, the state tables and the narrowed fault builds, passed in 3,132 s under `taskset -c 0,1` in the same conditions, with 488 s of faults.

| Stage | Work | Time |
|---|---|---|
| unit tests, 2 processes | 666 tests | |
| characterise, kit netlist, 2 corners | 9,055 transients (ebufn_8 576, o2bb2ai_1 5,966 of them), peak ngspice memory 59 MB | 504 s of ngspice CPU |
| characterise, extracted netlist, 16 corners | 79,720 transients, peak ngspice memory 59 MB | 3,878 s of ngspice CPU |
| check-tristate, kit netlist | 12 transients | 8 s of ngspice CPU |
| fit, extracted netlist | 3.3 million evaluations | 387 s of CPU, 200 s wall |
| check-crossover | 1,324 transients | |
| check-paths, 4 libraries | 208 path runs | 164 s of ngspice CPU, 87 s wall |
| signoff faults, both | a copy of the project each, one refit of buf_1 | 110 s wall |

The state tables of o2bb2ai_1 (every side state over the whole grid where a direct library is written) added 690 transients on the kit netlist and 4,140 on the extracted one, against the run of 0755318.

Three changes brought the run under the hour from 3,769 s on commit 7438400. The decks hold the lines of the model section instead of `.lib FILE SECTION`, because ngspice 45 reads every section of `sky130.lib.spice` that a `.lib` names, which cost 3.2 s of CPU at the start of each run against 0.24 s now. That took the kit netlist's ngspice CPU from 742 to 398 s in a run of its own and the check-tristate decks from 48 to 10 s, with every table the same to the byte. An arc's points go into decks of equal size and the longest decks run first, so that a stage ends on short decks. The fit takes its largest terms and errors without function calls, which cut its CPU time by 22% with the same output. The step divisors that the plan carries replace the halving ladder with one check at the centre of each cell and corner: on the kit netlist that check ran 88 transients where the ladder had run 1,386 in a run of the same plan without divisors, and on the extracted netlist 512 transients where the ladder costs about 640 a corner. An ebufn_8 transient takes several times a transient of the other cells. Its twelve extracted corners took 6,438 transients and 1,384 s of ngspice CPU in the run of 2628b5d, while the decks still loaded the models by `.lib` (`reports/ebufn_extracted.md`), and it runs on both netlists in the release plan.

The faults' builds have since been cut down to what their checks read (see Checks of the fit). In `signoff run signoff/ci_extracted.toml` under `taskset -c 6,7` on commit 5e96f38, with the machine's other cores busy, the faults check took 413 s, of which the refit of all four cells took 313 s and the two library writes 20 s and 22 s. Two runs with the narrowed builds, the second on commit d0b37b3, took 85 s and 113 s, with 20 to 25 s for the refit of buf_1 and 1 to 4 s and 7 to 11 s for the library writes. The rest did not change: the copies of the project, `actis validate` under the fault and on a clean copy (8 to 12 s each) and signoff's own simulation of the arcs item (4 to 7 s).

Point keys are hashed by coreutils' `sha256sum` in batches, because tcllib's plain-Tcl SHA-256 took about 4 ms a point and came to minutes a run.

## Layout

| Path | Contents |
|---|---|
| `bin/actis` | command line |
| `lib/actis/` | Tcl package |
| `templates/` | SPICE deck templates |
| `plans/` | corner plans |
| `synth/` | Yosys mapping check (`synth/map.tcl`), its design and the list of its timed paths |
| `sta/` | OpenSTA reading check of the libraries signoff does not read and of the SDF files (`sta/read_all.tcl`) |
| `signoff/` | signoff configurations of the ci and release plans, locked limits and `pending` |
| `peer/` | the pinned packages of `make peer` and CharLib's PySpice wrapper |
| `tests/` | tcltest files, `tests/cases/` for inputs written here, `tests/built/` for tests of the built libraries, `tests/faults/` for the planted faults |
| `doc/` | the method (`method.rst`) and the design review table |
| `tools/` | setup, the pending-list check, the generators of the fit and held-out test cases and of the timed path list (`tools/path_list.tcl`), the pin charge study (`tools/pin_charge.tcl`), the threshold run behind the supply floor (`tools/threshold.sh`), and for the release its signoff configurations (`tools/release_signoff.tcl`), its projected cost (`tools/release_projection.tcl`) and a summary of held-out errors (`tools/heldout_summary.tcl`), and the CharLib runs and report of `make peer` (`tools/peer.tcl`) |
| `reports/` | short reports of the grid, fit, training and step studies, of the verdict, of every fit variant at the held-out corners, of ebufn_8 from the extracted netlist, of xor3_1's release run and of CharLib beside ACTIS, and the report of the ci plan in `reports/ci/` |

The package has a file for each stage and for each kind of thing that several stages share. The characteriser is split so that a new arc kind is a table of its own that the point engine reads, rather than a branch in every stage:

| File | Holds |
|---|---|
| `commands.tcl` | the command table of `bin/actis`, its option parser and usage text |
| `stages.tcl` | the stages that write a plan's build folder (characterise, liberty, the studies, check-tristate, run) |
| `plan.tcl` | the plan reader |
| `characterise.tcl` | the stages of a direct run, from the time-constant lattice to the table rows |
| `points.tcl` | the point engine: point ids and names, windows and steps, batch runs, judging and retries, progress |
| `three_state.tcl` | what is particular to three-state outputs: side states, disable and enable kinds, the Z capacitance and load index |
| `arcs.tcl`, `deck.tcl`, `pool.tcl`, `cache.tcl` | arcs and side states from functions, decks from templates, the worker pool, the result cache |
| `extract.tcl` | Magic extraction of the kit layouts |
| `fit.tcl`, `alpha.tcl`, `interpolate.tcl`, `flat.tcl` | the fit, the alpha-power model and the two baselines |
| `fit_study.tcl`, `variants.tcl`, `training_study.tcl`, `verdict.tcl`, `grid.tcl` | the studies |
| `validate.tcl`, `checks.tcl`, `tristate_check.tcl`, `paths.tcl` | the checks against direct runs |
| `liberty_read.tcl`, `liberty_write.tcl`, `lef_read.tcl`, `tsv.tcl` | file formats |
| `report.tcl`, `pending.tcl` | the report and the pending list |
| `peer.tcl` | CharLib's configuration, its runs and the comparison of `make peer` |
