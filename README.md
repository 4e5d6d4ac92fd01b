# ACTIS

ACTIS characterises sky130_fd_sc_hd standard cells over supply and temperature with ngspice 45 and writes Liberty. It is written in Tcl 8.6 on tcllib. The aim is to test whether the alpha-power delay model, fitted to a few direct runs, gives trustworthy tables at corners the kit does not ship. Today it characterises the mapping base (inv_1, buf_1, nand2_1) and o2bb2ai_1 directly, from the kit's SPICE netlist at tt_025C_1v80 and tt_100C_1v80, and from netlists that Magic extracts from the kit layouts at the twelve corners of the ci plan. What is not built yet is listed in `signoff/pending`.

## Commands

    make run     # extract, characterise the ci plan and write its libraries
    make test    # unit tests, the ci plan, the Yosys mapping check and signoff

Both install what they use on a fresh machine (`tools/setup.sh` installs the Debian packages tcl8.6, tcllib and time when they are missing). ngspice 45, Yosys, OpenSTA and the PDK under `$PDK_ROOT` come with the machine image and are checked, not installed, because Debian's ngspice is version 44.

## Sign-off

The project needs the `signoff` command installed on the machine. `make test` runs `signoff run signoff/ci_kit.toml` and `signoff run signoff/ci_extracted.toml` whole on the libraries it has just built. The extracted configuration points signoff at the same extracted netlists that ACTIS characterised. Only SIGNOFF PASS on its last line is signed off. The files `signoff/*.limits.toml` are the locked specification and are never edited.

## How a run works

A plan (`plans/ci.tcl`) names the process, supplies, temperatures, cells and netlists. It is read in a safe interpreter, so it can only call the plan commands. The thresholds, slew derate, units, driver waveform and index grids are read from the kit's Liberty header at the nominal corner. Table values of the kit's Liberty are never read.

Arcs come from each output's Boolean function. Every assignment of the other inputs under which the output depends on a pin is a side state. Every side state is simulated at the centre of the grid and its four corners at each corner of the plan. States within 1% of the slowest at any of those probes are simulated over the whole grid, and each table entry takes the slowest of them. The centre probe also sets the time window and step of the other points, both scaled by the point's load against the centre load (at least a quarter of the window and a tenth of the step). A small load at low supply switches many times faster than the centre, and a step set by the centre alone put one slew 5.4% off at tt_n40C_1v10.

`actis extract` runs Magic on each cell's layout with the kit's magicrc (`templates/extract.tcl`), extracting device junctions and parasitic capacitance but no resistance. It writes `build/netlist/extracted/CELL.spice` in the kit netlist's port order and fails when a port, a device or all capacitance is missing. Its device and capacitance counts beside the kit netlist's go to `build/ci/report/extraction.tsv`.

One deck covers one cell, side state and netlist (`templates/arc.sp` with one `templates/arc_point.sp` block per point). Each point runs two transients, the input rising and then falling, each from its DC operating point so that internal stack nodes start settled. Each transient does `alterparam`, `reset`, `alter` and `option temp`, then `tran`, its measures and `destroy all`, in that order, because `reset` discards an earlier `option temp`. Every point prints the simulator's temperature and the measured supply, and the run fails if either is off the corner. A measure that finds no crossing, or an output that has not settled to within 2% of its rail, is rerun with four times the window, at most three times. Failed points get no value and are listed in `build/PLAN/NETLIST/direct/failures.tsv`, and the stage then fails.

Results are cached per point in `build/cache/` under the SHA-256 of the point's deck text, the netlist text, the model path and the ngspice version. Each run uses one ngspice thread in its own folder, and `actis characterise -jobs N` keeps N runs busy (default: the number of cores).

| Output | Contents |
|---|---|
| `build/ci/kit/direct/CORNER.tsv` | every table entry with the side state that set it |
| `build/ci/kit/direct/CORNER.pins.tsv` | pin capacitance, charge over swing at the centre probe |
| `build/ci/kit/direct/probes.tsv` | side states kept and their margin at the probes |
| `build/ci/kit/lib/CORNER.lib` | library `actis_kit_CORNER` |
| `build/ci/extracted/validation/CORNER.tsv` | direct runs at held-out corners, kept apart for the fit's validation |

Until the fit exists, every corner of the extracted netlist, held-out ones included, gets a direct library.

`actis grid-study -plan plans/ci.tcl -netlist extracted` simulates the centre of every interval of every table and compares it with bilinear interpolation. Where that misses half the arc bound, it adds a point on the axis that needs one, writes the refined grids into the plan between marker lines and writes a short report to `reports/`.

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
