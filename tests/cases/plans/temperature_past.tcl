# A corner 1 C colder than the device models, without allow_extrapolation

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice
supplies 1.80
temperatures -41 25
cells sky130_fd_sc_hd__inv_1
netlist kit -direct {tt_025C_1v80 tt_n41C_1v80}
