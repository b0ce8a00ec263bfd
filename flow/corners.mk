# Sequencer timing corners
# Plain NAME=value lines, so that both make and the shell can read them.
SLOW_LIB_FILES=${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB_FILES=${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Leakage of the routed sequencer, read at the fastest and hottest library
LEAKAGE_LIB_FILES=${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
