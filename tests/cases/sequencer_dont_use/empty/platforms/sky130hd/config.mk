# Hand-written platform configuration without a don't-use list
export PROCESS = 130
export FILL_CELLS ?= sky130_fd_sc_hd__fill_1
