* toggle from flow_netlist.v
.subckt toggle VDD VSS CLK RESET Q
Xclkbuf_0_CLK CLK VSS VSS VDD VDD clknet_0_CLK sky130_fd_sc_hd__clkbuf_1
X_1_ RESET VSS VSS VDD VDD _0_ sky130_fd_sc_hd__inv_1
Xstate_0___DFF_PP0_ clknet_0_CLK Q _0_ VSS VSS VDD VDD state_0_ sky130_fd_sc_hd__dfrtp_1
XQ_inv state_0_ VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_1
.ends toggle
