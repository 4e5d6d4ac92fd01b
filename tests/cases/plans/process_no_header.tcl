# A process whose nominal kit header ACTIS does not read yet

process ss
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice
supplies 1.80
temperatures 25
cells sky130_fd_sc_hd__inv_1
netlist kit -direct {ss_025C_1v80}
