# A netlist that leaves out a cell of the mapping base

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice
supplies 1.80
temperatures 25
cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__ebufn_8
mapping_base sky130_fd_sc_hd__inv_1
netlist kit -direct {tt_025C_1v80} -cells {sky130_fd_sc_hd__ebufn_8}
