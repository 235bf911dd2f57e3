# Hand-written platform configuration in the form of the flow's own
export PROCESS = 130

export DONT_USE_CELLS += \
    sky130_fd_sc_hd__probe_p_8 \
    sky130_fd_sc_hd__lpflow_isobufsrc_1 sky130_fd_sc_hd__lpflow_isobufsrc_2

export FILL_CELLS ?= sky130_fd_sc_hd__fill_1
