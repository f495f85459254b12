// ============================================================================
//  half_latch.v    known-answer case for v2spice
// ============================================================================

module half_latch (
    inout  VDD,
    inout  VSS,
    input  SET_B,
    input  RESET_B,
    output Q
);

    wire q_b;

    /* cross-coupled pair */
    sky130_fd_sc_hd__nand2_1 u_set (.A(SET_B), .B(q_b), .Y(Q),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__nand2_1 u_reset (.B(Q), .A(RESET_B), .VNB(VSS), .VPB(VDD),
        .VGND(VSS), .VPWR(VDD), .Y(q_b));

endmodule
