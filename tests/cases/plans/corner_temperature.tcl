# A corner whose temperature is not among the plan's temperatures

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice
supplies 1.80
temperatures 25
cells sky130_fd_sc_hd__inv_1
netlist kit -direct {tt_025C_1v80 tt_100C_1v80}
