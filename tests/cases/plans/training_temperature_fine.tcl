# A training temperature that is not a whole degree, which would be read as 25 C

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice
supplies 1.80 1.40
temperatures -40 25 125
cells sky130_fd_sc_hd__inv_1
netlist extracted -heldout {tt_025C_1v40}

training extracted -supplies {1.80} -temperatures {-40 25.4 125}
