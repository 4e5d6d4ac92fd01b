# CI sample: the mapping base, o2bb2ai_1 and the three-state ebufn_8

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice

supplies 1.80 1.60 1.50 1.40 1.30 1.25 1.20 1.15 1.10
temperatures -40 0 25 100 125

cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__o2bb2ai_1 sky130_fd_sc_hd__ebufn_8
mapping_base sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1

netlist kit -direct {tt_025C_1v80 tt_100C_1v80}

# ebufn_8 runs on the kit netlist here and on both netlists in the release plan
# tt_000C_1v20 lies off every training line, at the low-supply end, and was named here before
# any of its results was read
netlist extracted \
    -cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__o2bb2ai_1} \
    -heldout {tt_100C_1v80 tt_n40C_1v20 tt_125C_1v20 tt_000C_1v20} \
    -candidates {1.60 1.50 1.30 1.25 1.15}

# Training corners, written by actis training-study
# actis training-study -plan plans/ci.tcl -netlist extracted -limit 1
training extracted -supplies {1.10 1.25 1.40 1.80} -temperatures {-40 25 125}
fit_below extracted -rise smooth+residual -fall smooth+residual -transition shared+residual
# End of training corners

# Refined index grids, written by actis grid-study
# actis grid-study -plan plans/ci.tcl -netlist extracted, round 2
grid sky130_fd_sc_hd__inv_1 -slew {0.01 0.0230506 0.0531329 0.08780345 0.122474 0.2023925 0.282311 0.466527 0.650743 0.863057 1.075371 1.287686 1.5} \
    -load {0.0005 0.0007087925 0.000917585 0.00133517 0.00245025 0.00356533 0.005054152 0.006542975 0.00952062 0.01747191 0.0254232 0.04665575 0.0678883 0.1245862 0.181284}
grid sky130_fd_sc_hd__buf_1 -slew {0.01 0.0230506 0.0531329 0.122474 0.282311 0.466527 0.650743 1.075371 1.5} \
    -load {0.0005 0.00126321 0.00319137 0.00806272 0.0203697 0.0514623 0.130015}
grid sky130_fd_sc_hd__nand2_1 -slew {0.01 0.0230506 0.0531329 0.08780345 0.122474 0.2023925 0.282311 0.466527 0.650743 0.863057 1.075371 1.5} \
    -load {0.0005 0.000908275 0.00131655 0.00239157 0.00346659 0.00629723 0.00912787 0.01658118 0.0240345 0.04365985 0.0632852 0.1149606 0.166636}
grid sky130_fd_sc_hd__o2bb2ai_1 -slew {0.01 0.0230506 0.0531329 0.122474 0.2023925 0.282311 0.466527 0.650743 1.075371 1.5} \
    -load {0.0005 0.00115507 0.00191173 0.00266839 0.004416375 0.00616436 0.01020248 0.0142406 0.0235692 0.0328978 0.05444825 0.0759987}
# End of refined index grids

# Fit variants, written by actis fit-study
# actis fit-study -plan plans/ci.tcl -netlist extracted
fit -rise threshold+residual -fall threshold+residual -transition threshold+residual
# End of fit variants

# Step divisors, written by actis step-study
# actis step-study -plan plans/ci.tcl
steps kit sky130_fd_sc_hd__inv_1 {tt_025C_1v80 50 tt_100C_1v80 50}
steps kit sky130_fd_sc_hd__nand2_1 {tt_100C_1v80 50 tt_025C_1v80 100}
steps kit sky130_fd_sc_hd__buf_1 {tt_100C_1v80 100 tt_025C_1v80 200}
steps kit sky130_fd_sc_hd__o2bb2ai_1 {tt_025C_1v80 200 tt_100C_1v80 200}
steps kit sky130_fd_sc_hd__ebufn_8 {tt_025C_1v80 200 tt_100C_1v80 200}
steps extracted sky130_fd_sc_hd__inv_1 {tt_125C_1v40 50 tt_n40C_1v80 50 tt_025C_1v80 50 tt_125C_1v80 50 tt_100C_1v80 50 tt_125C_1v10 100 tt_n40C_1v25 100 tt_025C_1v25 100 tt_125C_1v25 100 tt_n40C_1v40 100 tt_025C_1v40 100 tt_125C_1v20 100 tt_000C_1v20 100 tt_n40C_1v10 200 tt_025C_1v10 200 tt_n40C_1v20 200}
steps extracted sky130_fd_sc_hd__nand2_1 {tt_125C_1v80 50 tt_100C_1v80 50 tt_n40C_1v10 100 tt_125C_1v10 100 tt_125C_1v25 100 tt_025C_1v40 100 tt_125C_1v40 100 tt_n40C_1v80 100 tt_025C_1v80 100 tt_125C_1v20 100 tt_000C_1v20 100 tt_025C_1v10 200 tt_n40C_1v25 200 tt_025C_1v25 200 tt_n40C_1v40 200 tt_n40C_1v20 200}
steps extracted sky130_fd_sc_hd__buf_1 {tt_n40C_1v10 200 tt_125C_1v10 200 tt_125C_1v25 200 tt_025C_1v40 200 tt_125C_1v40 200 tt_n40C_1v80 200 tt_025C_1v80 200 tt_125C_1v80 200 tt_100C_1v80 200 tt_125C_1v20 200 tt_025C_1v10 400 tt_n40C_1v25 400 tt_025C_1v25 400 tt_n40C_1v40 400 tt_n40C_1v20 400 tt_000C_1v20 400}
steps extracted sky130_fd_sc_hd__o2bb2ai_1 {tt_n40C_1v10 200 tt_025C_1v10 200 tt_125C_1v10 200 tt_125C_1v25 200 tt_125C_1v40 200 tt_n40C_1v80 200 tt_025C_1v80 200 tt_125C_1v80 200 tt_100C_1v80 200 tt_125C_1v20 200 tt_n40C_1v25 400 tt_025C_1v25 400 tt_n40C_1v40 400 tt_025C_1v40 400 tt_n40C_1v20 400 tt_000C_1v20 400}
# End of step divisors
