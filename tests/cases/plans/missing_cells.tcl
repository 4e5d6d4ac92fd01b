# A plan without its cells line

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice
supplies 1.80
temperatures 25
netlist kit -direct {tt_025C_1v80}
