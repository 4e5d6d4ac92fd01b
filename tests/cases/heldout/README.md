# Held-out trial cases

The two entries of the design review's first finding (R1), at the twelve training corners and the four held-out corners of the ci plan, from our own ngspice runs of the extracted netlist (the direct and validation results of `make run`):

| Folder | Arc | Entry |
|---|---|---|
| `inv_1_cell_rise_fastest/` | inv_1 Y-A cell_rise | 0.01 ns, 0.0005 pF |
| `o2bb2ai_1_cell_fall_slowest/` | o2bb2ai_1 Y-A2_N cell_fall | 1.5 ns, 0.0759987 pF |

Of o2bb2ai_1's four cell_fall groups, A2_N is the one whose direct value at tt_n40C_1v20 (2.40 ns) lies nearest the review's 2.30 ns. The folders were written by

    tclsh tools/heldout_case.tcl plans/ci.tcl extracted sky130_fd_sc_hd__inv_1 Y A cell_rise 0.01 0.0005 tests/cases/heldout/inv_1_cell_rise_fastest
    tclsh tools/heldout_case.tcl plans/ci.tcl extracted sky130_fd_sc_hd__o2bb2ai_1 Y A2_N cell_fall 1.5 0.0759987 tests/cases/heldout/o2bb2ai_1_cell_fall_slowest

and are read by `tests/validate.test`, which fits each entry cold with the plan's chosen variant and judges it at tt_n40C_1v20.
