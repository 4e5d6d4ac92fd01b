# A corner beyond the device models' range, without the flag

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice
supplies 1.80
temperatures 25 150
cells sky130_fd_sc_hd__inv_1
netlist kit -direct {tt_150C_1v80}
