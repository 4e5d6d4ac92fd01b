# A plan that calls a command the plan language does not have

process tt
kit sky130_fd_sc_hd
exec rm -rf build
