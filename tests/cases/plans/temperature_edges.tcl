# Corners at both ends of the device models' range, which the plan takes

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice
supplies 1.80
temperatures -40 125
cells sky130_fd_sc_hd__inv_1
netlist kit -direct {tt_n40C_1v80 tt_125C_1v80}
