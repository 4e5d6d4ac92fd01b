# inv_1 on a 3 x 3 grid at both temperatures of the shipped supply, for the cache tests

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice

supplies 1.80
temperatures 25 100

cells sky130_fd_sc_hd__inv_1
grid sky130_fd_sc_hd__inv_1 -slew {0.01 0.122474 1.5} -load {0.0005 0.00952062 0.181284}

netlist kit -direct {tt_025C_1v80 tt_100C_1v80}
