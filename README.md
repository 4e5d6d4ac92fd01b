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

Until the fit exists, every corner of the extracted netlist, held-out ones included, gets a direct library.

`actis grid-study -plan plans/ci.tcl -netlist extracted` simulates the centre of every interval of every table and compares it with bilinear interpolation of the four entries around it. Where that misses half the arc bound (2.5% or 1 ps), it simulates the midpoints of the interval's edges and adds a point on the axis whose edge missed. It writes the refined grids into the plan between marker lines and studies them again, until no interval misses or three rounds have run, with 15 values an axis at most. Its short report goes to `reports/grid_study_extracted.md`. Half the bound is kept for interpolation because a fitted library will carry its fit error on top.

## Cost of the ci plan

The figures below come from `.ci/run` on a clean clone of commit 36d7587, under `taskset -c 0,1` with an empty HOME. Both `signoff run` verdicts were SIGNOFF PASS.

| Netlist | Corners | Transients | ngspice CPU time | Peak ngspice memory |
|---|---|---|---|---|
| kit | 2 | 8,431 | 656 s | 79 MB |
| extracted | 12 | 52,097 | 2,784 s | 79 MB |

The whole of `.ci/run` took 2,041 s on the two cores. Point keys are hashed by coreutils' `sha256sum` in batches, because tcllib's plain-Tcl SHA-256 took about 4 ms a point and came to minutes a run.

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
