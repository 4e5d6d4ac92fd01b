# inv_1 on the extracted netlist with candidate supplies for the training study

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice

supplies 1.80 1.40 1.25 1.20 1.10
temperatures -40 25 125

cells sky130_fd_sc_hd__inv_1

netlist extracted -heldout {tt_n40C_1v20} -candidates {1.25}

training extracted -supplies {1.80 1.40 1.10} -temperatures {-40 25 125}
fit -rise entry -fall entry -transition smooth+residual
fit_below extracted -rise plain -fall shared -transition entry
