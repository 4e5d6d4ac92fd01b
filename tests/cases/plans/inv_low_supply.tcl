# inv_1 extracted at 1.10 V, cold and warm

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice

supplies 1.10
temperatures -40 25

cells sky130_fd_sc_hd__inv_1

netlist extracted -training {tt_n40C_1v10 tt_025C_1v10}
