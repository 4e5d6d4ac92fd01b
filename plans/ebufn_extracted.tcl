# ebufn_8 from its extracted netlist at the corners of the ci plan, run outside CI for its cost

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice

supplies 1.80 1.40 1.20 1.10
temperatures -40 25 100 125

cells sky130_fd_sc_hd__ebufn_8

netlist extracted \
    -training {tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80 tt_n40C_1v40 tt_025C_1v40 tt_125C_1v40 tt_n40C_1v10 tt_025C_1v10 tt_125C_1v10} \
    -heldout {tt_100C_1v80 tt_n40C_1v20 tt_125C_1v20}

# Fit variants of the ci plan's study
fit -rise entry -fall entry -transition smooth+residual
