# A netlist that is neither the kit's nor the extracted one

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice
supplies 1.80
temperatures 25
cells sky130_fd_sc_hd__inv_1
netlist layout -direct {tt_025C_1v80}
