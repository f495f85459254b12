* half_latch from half_latch.v
.subckt half_latch VDD VSS SET_B RESET_B Q
Xu_set SET_B q_b VSS VSS VDD VDD Q sky130_fd_sc_hd__nand2_1
Xu_reset RESET_B Q VSS VSS VDD VDD q_b sky130_fd_sc_hd__nand2_1
.ends half_latch
