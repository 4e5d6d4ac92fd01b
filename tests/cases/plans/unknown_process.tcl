# A section of the kit's model library that is not a device corner

process ll
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice
supplies 1.80
temperatures 25
cells sky130_fd_sc_hd__inv_1
netlist kit -direct {ll_025C_1v80}
