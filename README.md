# ACTIS

ACTIS characterises sky130_fd_sc_hd standard cells over supply and temperature with ngspice 45 and writes Liberty. It is written in Tcl 8.6 on tcllib. The aim is to test whether the alpha-power delay model, fitted to a few direct runs, gives trustworthy tables at corners the kit does not ship. Today it characterises the mapping base (inv_1, buf_1, nand2_1) and o2bb2ai_1 directly from the kit's SPICE netlist at tt_025C_1v80 and tt_100C_1v80. What is not built yet is listed in `signoff/pending`.

## Commands

    make run     # characterise the ci plan and write its libraries
    make test    # unit tests, the ci plan, the Yosys mapping check and signoff

Both install what they use on a fresh machine (`tools/setup.sh` installs the Debian packages tcl8.6, tcllib and time when they are missing). ngspice 45, Yosys, OpenSTA and the PDK under `$PDK_ROOT` come with the machine image and are checked, not installed, because Debian's ngspice is version 44.

## Sign-off

The project needs the `signoff` command installed on the machine. `make test` runs `signoff run signoff/ci_kit.toml` whole on the libraries it has just built. Only SIGNOFF PASS on its last line is signed off. The files `signoff/*.limits.toml` are the locked specification and are never edited.

## How a run works

A plan (`plans/ci.tcl`) names the process, supplies, temperatures, cells and netlists. It is read in a safe interpreter, so it can only call the plan commands. The thresholds, slew derate, units, driver waveform and index grids are read from the kit's Liberty header at the nominal corner. Table values of the kit's Liberty are never read.

Arcs come from each output's Boolean function. Every assignment of the other inputs under which the output depends on a pin is a side state. Every side state is simulated at the centre of the grid and its four corners at each corner of the plan. States within 1% of the slowest at any of those probes are simulated over the whole grid, and each table entry takes the slowest of them. The centre probe also sets the time window and step of the other points.

One deck covers one cell, side state and netlist (`templates/arc.sp` with one `templates/arc_point.sp` block per point). Each point does `alterparam`, `reset`, `alter` and `option temp`, then `tran`, its measures and `destroy all`, in that order, because `reset` discards an earlier `option temp`. Every point prints the simulator's temperature and the measured supply, and the run fails if either is off the corner. A measure that finds no crossing, or an output that has not settled to within 2% of its rail, is rerun with four times the window, at most three times. Failed points get no value and are listed in `build/PLAN/NETLIST/direct/failures.tsv`, and the stage then fails.

Results are cached per point in `build/cache/` under the SHA-256 of the point's deck text, the netlist text, the model path and the ngspice version. Each run uses one ngspice thread in its own folder, and `actis characterise -jobs N` keeps N runs busy (default: the number of cores).

| Output | Contents |
|---|---|
| `build/ci/kit/direct/CORNER.tsv` | every table entry with the side state that set it |
| `build/ci/kit/direct/CORNER.pins.tsv` | pin capacitance, charge over swing at the centre probe |
| `build/ci/kit/direct/probes.tsv` | side states kept and their margin at the probes |
| `build/ci/kit/lib/CORNER.lib` | library `actis_kit_CORNER` |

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
