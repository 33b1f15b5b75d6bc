# ref_clk reaches four registers and three clock gates, and each gate drives its few registers
# directly, so no clock tree is built: its buffers would switch with every edge of ref_clk.
set_cts_config -skip_nets {clk count_clk shot_clk frame_clk}

# The counter and frame registers launch the enables of the gates, and the frame registers take
# data from the ungated registers, so their gates are upsized to keep the insertion delay short.
# Both are closed through a shot at the shortest period, where the larger cell costs no power.
replace_cell count_gate.gate sky130_fd_sc_hd__dlclkp_2
replace_cell frame_gate.gate sky130_fd_sc_hd__dlclkp_2
