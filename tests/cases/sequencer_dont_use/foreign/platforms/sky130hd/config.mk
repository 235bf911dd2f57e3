# Hand-written platform configuration with a cell of another library
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__probe_p_8 \
    sky130_fd_sc_hs__buf_1
