// ============================================================================
//  ota_control4.v    CB-OTA control, four amplitude steps
// ============================================================================

module ota_control4 (
    inout  VDD,
    inout  VSS,
    input  PHI,
    input  CMP_P,
    input  CMP_N,
    output EN_PRA,
    output EN_LTC,
    output AMP_P0,
    output AMP_P1,
    output AMP_P2,
    output AMP_P3,
    output AMP_N0,
    output AMP_N1,
    output AMP_N2,
    output AMP_N3,
    output DONE
);

    wire dec_b;
    wire ready_delay1, ready1, ready_delay2, ready2, ready_delay3, ready3;
    wire latch_delay;
    wire cmp_p_b, cmp_n_b;
    wire none_p, none_n, done_clock;

    // ------------------------------------------------------------------------
    //  Comparator controller
    // ------------------------------------------------------------------------

    sky130_fd_sc_hd__nor2_1 u_dec (.A(CMP_P), .B(CMP_N), .Y(dec_b),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));

    // Every stage is cleared by dec_b and rises only after its own delay, so a
    // decision shorter than the line still restarts the full wait. The first
    // stage must stay shorter than the comparator output pulse.
    sky130_fd_sc_hd__dlygate4sd1_1 u_ready_delay1 (.A(dec_b), .X(ready_delay1),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__and2_1 u_ready1 (.A(dec_b), .B(ready_delay1), .X(ready1),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_ready_delay2 (.A(ready1), .X(ready_delay2),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__and3_1 u_ready2 (.A(dec_b), .B(ready1), .C(ready_delay2), .X(ready2),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__dlygate4sd2_1 u_ready_delay3 (.A(ready2), .X(ready_delay3),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__and3_1 u_ready3 (.A(dec_b), .B(ready2), .C(ready_delay3), .X(ready3),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));

    // The preamp is released as soon as a decision clears, so it tracks Vg
    // through the whole ready wait. Equalizing it until the latch fired left
    // it a few tenths of a nanosecond and let the latch kickback decide.
    sky130_fd_sc_hd__and4b_2 u_en_pra (.A_N(DONE), .B(PHI), .C(dec_b), .D(VDD), .X(EN_PRA),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));

    sky130_fd_sc_hd__dlygate4sd1_1 u_latch_delay (.A(EN_PRA), .X(latch_delay),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__and3_1 u_en_ltc (.A(EN_PRA), .B(latch_delay), .C(ready3), .X(EN_LTC),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));

    // ------------------------------------------------------------------------
    //  Amplitude registers
    // ------------------------------------------------------------------------

    // A decision of one sign leaves its own amplitude alone and loads the other
    // sign with its own code shifted one step finer. Each bank is clocked by
    // the falling edge of the opposite comparator output, so its D inputs are
    // settled a whole comparison ahead and carry no setup race.
    sky130_fd_sc_hd__inv_1 u_clock_n (.A(CMP_P), .Y(cmp_p_b),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__inv_1 u_clock_p (.A(CMP_N), .Y(cmp_n_b),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));

    // positive bank
    sky130_fd_sc_hd__dfstp_2 u_amp_p0 (.CLK(cmp_n_b), .D(VSS), .SET_B(PHI), .Q(AMP_P0),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__dfrtp_2 u_amp_p1 (.CLK(cmp_n_b), .D(AMP_N0), .RESET_B(PHI), .Q(AMP_P1),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__dfrtp_2 u_amp_p2 (.CLK(cmp_n_b), .D(AMP_N1), .RESET_B(PHI), .Q(AMP_P2),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__dfrtp_2 u_amp_p3 (.CLK(cmp_n_b), .D(AMP_N2), .RESET_B(PHI), .Q(AMP_P3),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));

    // negative bank
    sky130_fd_sc_hd__dfstp_2 u_amp_n0 (.CLK(cmp_p_b), .D(VSS), .SET_B(PHI), .Q(AMP_N0),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__dfrtp_2 u_amp_n1 (.CLK(cmp_p_b), .D(AMP_P0), .RESET_B(PHI), .Q(AMP_N1),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__dfrtp_2 u_amp_n2 (.CLK(cmp_p_b), .D(AMP_P1), .RESET_B(PHI), .Q(AMP_N2),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__dfrtp_2 u_amp_n3 (.CLK(cmp_p_b), .D(AMP_P2), .RESET_B(PHI), .Q(AMP_N3),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));

    // ------------------------------------------------------------------------
    //  End-of-integration detector
    // ------------------------------------------------------------------------

    // A decision whose own amplitude is already empty can only be the zero
    // crossing at the finest step. The gating inputs never change while their
    // comparator output is high, so done_clock is free of glitches.
    sky130_fd_sc_hd__nor4_1 u_none_p (.A(AMP_P0), .B(AMP_P1), .C(AMP_P2), .D(AMP_P3), .Y(none_p),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__nor4_1 u_none_n (.A(AMP_N0), .B(AMP_N1), .C(AMP_N2), .D(AMP_N3), .Y(none_n),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__a22oi_1 u_done_clock (.A1(CMP_P), .A2(none_p), .B1(CMP_N), .B2(none_n),
        .Y(done_clock), .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
    sky130_fd_sc_hd__dfrtp_1 u_done (.CLK(done_clock), .D(VDD), .RESET_B(PHI), .Q(DONE),
        .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));

endmodule
