# ebufn_8 alone on the kit netlist, at the nominal corner and the slowest of the ci plan

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice

supplies 1.80 1.10
temperatures -40 25

cells sky130_fd_sc_hd__ebufn_8

netlist kit -direct {tt_025C_1v80 tt_n40C_1v10}
