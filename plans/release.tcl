# Release: the mapping base and the six brief cells on both netlists, 1.00 to 1.80 V at -40 to 125 C

process tt
kit sky130_fd_sc_hd
model libs.tech/combined/sky130.lib.spice

supplies 1.80 1.60 1.40 1.25 1.20 1.15 1.10 1.00
temperatures -40 0 25 50 75 100 125

cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 \
    sky130_fd_sc_hd__a222oi_1 sky130_fd_sc_hd__mux2i_4 sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__ebufn_8 \
    sky130_fd_sc_hd__o2bb2ai_1 sky130_fd_sc_hd__xor3_1
mapping_base sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1

# Every corner of the 1.80 to 1.00 V and -40 to 125 C grid that is not a training corner is held
# out. The 1.00 V corners lie below the lowest training supply, so their fitted tables are a
# supply extrapolation. 1.15 V is a training supply only.
set heldout {
    tt_000C_1v80 tt_050C_1v80 tt_075C_1v80 tt_100C_1v80
    tt_n40C_1v60 tt_000C_1v60 tt_025C_1v60 tt_050C_1v60 tt_075C_1v60 tt_100C_1v60 tt_125C_1v60
    tt_000C_1v40 tt_050C_1v40 tt_075C_1v40 tt_100C_1v40
    tt_000C_1v25 tt_050C_1v25 tt_075C_1v25 tt_100C_1v25
    tt_n40C_1v20 tt_000C_1v20 tt_025C_1v20 tt_050C_1v20 tt_075C_1v20 tt_100C_1v20 tt_125C_1v20
    tt_000C_1v10 tt_050C_1v10 tt_075C_1v10 tt_100C_1v10
    tt_n40C_1v00 tt_000C_1v00 tt_025C_1v00 tt_050C_1v00 tt_075C_1v00 tt_100C_1v00 tt_125C_1v00
}
# xor3_1 is left out of the kit netlist: its tables from the kit's SPICE netlist, without wiring
# capacitance, are 26.0 and 27.4% from the kit's at tt_025C_1v80 and tt_100C_1v80 (median, limit 25%)
netlist kit -heldout $heldout -cells {
    sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__a222oi_1
    sky130_fd_sc_hd__mux2i_4 sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__ebufn_8 sky130_fd_sc_hd__o2bb2ai_1
}
netlist extracted -heldout $heldout

# Training corners: the supplies that actis training-study chose on the ci plan (1.10, 1.25, 1.40
# and 1.80 V), and 1.15 V, which its second round asked for and the ci plan had no room for
# (reports/training_study_extracted.md). No training study was run on this plan.
training kit -supplies {1.10 1.15 1.25 1.40 1.80} -temperatures {-40 25 125}
training extracted -supplies {1.10 1.15 1.25 1.40 1.80} -temperatures {-40 25 125}
fit_below kit -rise smooth+residual -fall smooth+residual -transition shared+residual
fit_below extracted -rise smooth+residual -fall smooth+residual -transition shared+residual

# Index grids of the ci plan's grid study for the cells the two plans share, and of
# plans/release_grid.tcl for the new cells; ebufn_8 keeps the kit's grid
grid sky130_fd_sc_hd__inv_1 -slew {0.01 0.0230506 0.0531329 0.08780345 0.122474 0.2023925 0.282311 0.466527 0.650743 0.863057 1.075371 1.287686 1.5} \
    -load {0.0005 0.0007087925 0.000917585 0.00133517 0.00245025 0.00356533 0.005054152 0.006542975 0.00952062 0.01747191 0.0254232 0.04665575 0.0678883 0.1245862 0.181284}
grid sky130_fd_sc_hd__buf_1 -slew {0.01 0.0230506 0.0531329 0.122474 0.282311 0.466527 0.650743 1.075371 1.5} \
    -load {0.0005 0.00126321 0.00319137 0.00806272 0.0203697 0.0514623 0.130015}
grid sky130_fd_sc_hd__nand2_1 -slew {0.01 0.0230506 0.0531329 0.08780345 0.122474 0.2023925 0.282311 0.466527 0.650743 0.863057 1.075371 1.5} \
    -load {0.0005 0.000908275 0.00131655 0.00239157 0.00346659 0.00629723 0.00912787 0.01658118 0.0240345 0.04365985 0.0632852 0.1149606 0.166636}
grid sky130_fd_sc_hd__o2bb2ai_1 -slew {0.01 0.0230506 0.0531329 0.122474 0.2023925 0.282311 0.466527 0.650743 1.075371 1.5} \
    -load {0.0005 0.00115507 0.00191173 0.00266839 0.004416375 0.00616436 0.01020248 0.0142406 0.0235692 0.0328978 0.05444825 0.0759987}

# Fit variants of the ci plan's fit study (reports/fit_study_extracted.md); no fit study was run
# on this plan
fit -rise smooth+residual -fall entry -transition shared+residual
