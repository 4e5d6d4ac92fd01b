# Fit test cases

`inv_1_cell_rise/` and `inv_1_cell_fall/` hold the extracted inv_1 cell_rise and cell_fall tables at the kit's 7 x 7 entries and the nine training corners of the ci plan, from our own ngspice runs of the refined grids (the direct results that commit 86da6fe's `make run` writes). They were written by

    tclsh tools/fit_case.tcl plans/ci.tcl extracted sky130_fd_sc_hd__inv_1 Y A cell_rise tests/cases/fit/inv_1_cell_rise

and the same with cell_fall for the second. Both are read by `tests/fit.test`.
