# Grid study of the release's new cells at the release's training corners. The study writes its
# grids below, and plans/release.tcl takes them from here.

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice

supplies 1.80 1.40 1.25 1.15 1.10
temperatures -40 25 125

cells sky130_fd_sc_hd__xor3_1

netlist extracted -direct {
    tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80 tt_n40C_1v40 tt_025C_1v40 tt_125C_1v40
    tt_n40C_1v25 tt_025C_1v25 tt_125C_1v25 tt_n40C_1v15 tt_025C_1v15 tt_125C_1v15
    tt_n40C_1v10 tt_025C_1v10 tt_125C_1v10
}

# Refined index grids, written by actis grid-study
# End of refined index grids
