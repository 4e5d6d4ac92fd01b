# A supply finer than a hundredth of a volt, which no corner name can spell

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice
supplies 1.80 1.255
temperatures 25
cells sky130_fd_sc_hd__inv_1
netlist kit -direct {tt_025C_1v80}
