// ============================================================================
//  flow_netlist.v    known-answer case for v2spice, flow style
// ============================================================================

module toggle (CLK,
    RESET,
    Q);
 input CLK;
 input RESET;
 output Q;

 wire _0_;
 wire \state[0] ;
 wire clknet_0_CLK;

 sky130_fd_sc_hd__clkbuf_1 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__inv_1 _1_ (.A(RESET),
    .Y(_0_));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PP0_  (.D(Q),
    .Q(\state[0] ),
    .RESET_B(_0_),
    .CLK(clknet_0_CLK));
 sky130_fd_sc_hd__inv_1 \Q$inv  (.A(\state[0] ),
    .Y(Q));
endmodule
