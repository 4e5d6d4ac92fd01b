# The kit netlist at the shipped nominal corner and a cold low-supply one, for make peer

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice

supplies 1.80 1.20
temperatures -40 25

cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__o2bb2ai_1

netlist kit -direct {tt_025C_1v80 tt_n40C_1v20}

# Index grids of plans/ci.tcl, so that tt_025C_1v80 comes from the cache of the ci plan
grid sky130_fd_sc_hd__inv_1 -slew {0.01 0.0230506 0.0531329 0.08780345 0.122474 0.2023925 0.282311 0.466527 0.650743 0.863057 1.075371 1.287686 1.5} \
    -load {0.0005 0.0007087925 0.000917585 0.00133517 0.00245025 0.00356533 0.005054152 0.006542975 0.00952062 0.01747191 0.0254232 0.04665575 0.0678883 0.1245862 0.181284}
grid sky130_fd_sc_hd__buf_1 -slew {0.01 0.0230506 0.0531329 0.122474 0.282311 0.466527 0.650743 1.075371 1.5} \
    -load {0.0005 0.00126321 0.00319137 0.00806272 0.0203697 0.0514623 0.130015}
grid sky130_fd_sc_hd__nand2_1 -slew {0.01 0.0230506 0.0531329 0.08780345 0.122474 0.2023925 0.282311 0.466527 0.650743 0.863057 1.075371 1.5} \
    -load {0.0005 0.000908275 0.00131655 0.00239157 0.00346659 0.00629723 0.00912787 0.01658118 0.0240345 0.04365985 0.0632852 0.1149606 0.166636}
grid sky130_fd_sc_hd__o2bb2ai_1 -slew {0.01 0.0230506 0.0531329 0.122474 0.2023925 0.282311 0.466527 0.650743 1.075371 1.5} \
    -load {0.0005 0.00115507 0.00191173 0.00266839 0.004416375 0.00616436 0.01020248 0.0142406 0.0235692 0.0328978 0.05444825 0.0759987}

# Step divisors of plans/ci.tcl at the shared corner, for the same reason. tt_n40C_1v20 gets
# the full halving test.
steps kit sky130_fd_sc_hd__inv_1 {tt_025C_1v80 50}
steps kit sky130_fd_sc_hd__nand2_1 {tt_025C_1v80 100}
steps kit sky130_fd_sc_hd__buf_1 {tt_025C_1v80 200}
steps kit sky130_fd_sc_hd__o2bb2ai_1 {tt_025C_1v80 200}
