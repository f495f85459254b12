// ============================================================================
//  ctrl_logic_tb.sv    self-checking testbench for the OTA control netlists
// ============================================================================

`timescale 1ns / 1ps
`default_nettype none

// ----------------------------------------------------------------------------
//  Comparator, virtual ground and reference controller
// ----------------------------------------------------------------------------

// Kit cell models in functional mode have no gate delay, and their flops
// switch 1 ns after the clock. The decision time is therefore set to 2 ns so
// that the registers settle before the next decision, as the delay lines
// guarantee in silicon.
module cbota_model #(
    parameter int LEVELS = 4
) (
    input  wire              phi,
    input  wire              en_pra,
    input  wire              en_ltc,
    input  wire [LEVELS-1:0] amp_p,
    input  wire [LEVELS-1:0] amp_n,
    input  wire              done,
    output logic             cmp_p,
    output logic             cmp_n
);

    localparam real DECISION_TIME = 2.0;
    localparam real RESET_TIME    = 0.5;
    localparam real SETTLE_TIME   = 1.5;
    localparam int  FINEST        = LEVELS - 1;
    localparam int  RATIO         = 8;

    int  failures     = 0;
    int  decisions    = 0;
    real vg           = 0.0;

    // reference state
    bit  started;
    bit  previous;
    int  level;
    bit  done_expected;

    function automatic real step_size(input int index);
        real size = 1.0;
        for (int k = index; k < FINEST; k++) size = size * RATIO;
        return size;
    endfunction

    function automatic logic [LEVELS-1:0] one_hot(input int index);
        logic [LEVELS-1:0] code = '0;
        if (index >= 0 && index < LEVELS) code[index] = 1'b1;
        return code;
    endfunction

    function automatic int level_of(input logic [LEVELS-1:0] code);
        int found = -1;
        int ones  = 0;
        for (int k = 0; k < LEVELS; k++) if (code[k] === 1'b1) begin found = k; ones++; end
        if ((^code) === 1'bx) return -3;
        if (ones > 1) return -2;
        return found;
    endfunction

    function automatic logic [LEVELS-1:0] expected_amp(input bit sign);
        if (!started) return one_hot(0);
        if (sign == previous) return done_expected ? '0 : one_hot(level);
        return one_hot(level + 1);
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t ctrl%0d: %s", $time, LEVELS, message);
    endtask

    task automatic start(input real initial_vg);
        vg            = initial_vg;
        started       = 0;
        previous      = 0;
        level         = 0;
        done_expected = 0;
    endtask

    // Reference update with explicit crossing and level state. It is kept
    // apart from the netlist's own shift-register form on purpose.
    task automatic reference_update(input bit sign);
        if (started && sign != previous) begin
            if (level == FINEST) done_expected = 1;
            else level++;
        end
        started  = 1;
        previous = sign;
    endtask

    // decision and pulse
    always begin
        logic [LEVELS-1:0] used;
        int                used_level;
        bit                sign;

        @(posedge en_ltc);
        #(DECISION_TIME);
        if (en_ltc === 1'b1 && phi === 1'b1) begin
            sign = (vg >= 0.0);
            decisions++;
            if (done === 1'b1 || done_expected) fail("decision after DONE");
            if (sign) cmp_p = 1'b1;
            else      cmp_n = 1'b1;

            used       = sign ? amp_p : amp_n;
            used_level = level_of(used);
            if (used !== expected_amp(sign))
                fail($sformatf("pulse %s amplitude %b, expected %b", sign ? "P" : "N", used, expected_amp(sign)));
            if (used_level == -2 || used_level == -3)
                fail($sformatf("amplitude code %b is not one-hot", used));
            else if (used_level >= 0)
                vg = vg + (sign ? -1.0 : 1.0) * step_size(used_level);
            reference_update(sign);

            fork
                begin
                    #(DECISION_TIME - 0.1);
                    if ((sign ? amp_p : amp_n) !== used) fail("amplitude changed during its own pulse");
                end
            join_none

            wait (en_ltc !== 1'b1 || phi !== 1'b1);
            #(RESET_TIME);
            cmp_p = 1'b0;
            cmp_n = 1'b0;

            // register check runs beside the next decision
            fork
                begin
                    #(SETTLE_TIME);
                    if (phi === 1'b1) begin
                        if (amp_p !== expected_amp(1'b1) || amp_n !== expected_amp(1'b0))
                            fail($sformatf("after decision P=%b N=%b, expected P=%b N=%b",
                                           amp_p, amp_n, expected_amp(1'b1), expected_amp(1'b0)));
                        if (done !== done_expected) fail($sformatf("DONE=%b, expected %b", done, done_expected));
                    end
                end
            join_none
        end
    end

    initial begin
        cmp_p = 1'b0;
        cmp_n = 1'b0;
    end

endmodule

// ----------------------------------------------------------------------------
//  Testbench
// ----------------------------------------------------------------------------

module ctrl_logic_tb;

    localparam int  SEED         = 20240611;
    localparam int  INTEGRATIONS = 40;
    localparam real PHASE_HIGH   = 400.0;
    localparam real PHASE_LOW    = 20.0;
    localparam real TIME_LIMIT   = 100000.0;

    supply1 VDD;
    supply0 VSS;
    logic   phi = 1'b0;

    wire       cmp_p4, cmp_n4, en_pra4, en_ltc4, done4;
    wire [3:0] amp_p4, amp_n4;
    wire       cmp_p2, cmp_n2, en_pra2, en_ltc2, done2;
    wire [1:0] amp_p2, amp_n2;

    int  failures        = 0;
    int  unknown_outputs = 0;
    bit  reset_applied   = 0;
    int  seed            = SEED;

    // devices under test
    ota_control4 dut4 (
        .VDD(VDD), .VSS(VSS), .PHI(phi), .CMP_P(cmp_p4), .CMP_N(cmp_n4),
        .EN_PRA(en_pra4), .EN_LTC(en_ltc4),
        .AMP_P0(amp_p4[0]), .AMP_P1(amp_p4[1]), .AMP_P2(amp_p4[2]), .AMP_P3(amp_p4[3]),
        .AMP_N0(amp_n4[0]), .AMP_N1(amp_n4[1]), .AMP_N2(amp_n4[2]), .AMP_N3(amp_n4[3]),
        .DONE(done4)
    );

    ota_control2 dut2 (
        .VDD(VDD), .VSS(VSS), .PHI(phi), .CMP_P(cmp_p2), .CMP_N(cmp_n2),
        .EN_PRA(en_pra2), .EN_LTC(en_ltc2),
        .AMP_P0(amp_p2[0]), .AMP_P1(amp_p2[1]),
        .AMP_N0(amp_n2[0]), .AMP_N1(amp_n2[1]),
        .DONE(done2)
    );

    cbota_model #(.LEVELS(4)) model4 (
        .phi(phi), .en_pra(en_pra4), .en_ltc(en_ltc4), .amp_p(amp_p4), .amp_n(amp_n4),
        .done(done4), .cmp_p(cmp_p4), .cmp_n(cmp_n4)
    );

    cbota_model #(.LEVELS(2)) model2 (
        .phi(phi), .en_pra(en_pra2), .en_ltc(en_ltc2), .amp_p(amp_p2), .amp_n(amp_n2),
        .done(done2), .cmp_p(cmp_p2), .cmp_n(cmp_n2)
    );

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t: %s", $time, message);
    endtask

    // ------------------------------------------------------------------------
    //  Continuous checks
    // ------------------------------------------------------------------------

    // Sampled between events, because zero-delay gates switch in the same
    // time step as their inputs.
    initial begin
        #0.05;
        forever begin
            if (reset_applied) begin
                if ((^{en_pra4, en_ltc4, amp_p4, amp_n4, done4}) === 1'bx) unknown_outputs++;
                if ((^{en_pra2, en_ltc2, amp_p2, amp_n2, done2}) === 1'bx) unknown_outputs++;
                if (en_pra4 === 1'b1 && (done4 === 1'b1 || phi === 1'b0)) fail("ctrl4 EN_PRA high with DONE or PHI low");
                if (en_pra2 === 1'b1 && (done2 === 1'b1 || phi === 1'b0)) fail("ctrl2 EN_PRA high with DONE or PHI low");
                if (en_ltc4 === 1'b1 && en_pra4 !== 1'b1) fail("ctrl4 EN_LTC high without EN_PRA");
                if (en_ltc2 === 1'b1 && en_pra2 !== 1'b1) fail("ctrl2 EN_LTC high without EN_PRA");
            end
            #0.1;
        end
    end

    // ------------------------------------------------------------------------
    //  Phase sequence
    // ------------------------------------------------------------------------

    task automatic check_reset();
        if (amp_p4 !== 4'b0001 || amp_n4 !== 4'b0001 || done4 !== 1'b0 || en_pra4 !== 1'b0 || en_ltc4 !== 1'b0)
            fail($sformatf("ctrl4 reset state P=%b N=%b DONE=%b EN=%b%b", amp_p4, amp_n4, done4, en_pra4, en_ltc4));
        if (amp_p2 !== 2'b01 || amp_n2 !== 2'b01 || done2 !== 1'b0 || en_pra2 !== 1'b0 || en_ltc2 !== 1'b0)
            fail($sformatf("ctrl2 reset state P=%b N=%b DONE=%b EN=%b%b", amp_p2, amp_n2, done2, en_pra2, en_ltc2));
    endtask

    task automatic integrate(input real vg4, input real vg2, input real length, input bit expect_done);
        model4.start(vg4);
        model2.start(vg2);
        phi = 1'b1;
        #(length);
        if (expect_done) begin
            if (done4 !== 1'b1) fail($sformatf("ctrl4 no DONE, start %0.2f", vg4));
            if (done2 !== 1'b1) fail($sformatf("ctrl2 no DONE, start %0.2f", vg2));
            if (model4.vg > 1.0 || model4.vg < -1.0) fail($sformatf("ctrl4 residue %0.3f steps", model4.vg));
            if (model2.vg > 1.0 || model2.vg < -1.0) fail($sformatf("ctrl2 residue %0.3f steps", model2.vg));
        end
        phi = 1'b0;
        #(PHASE_LOW);
        check_reset();
    endtask

    function automatic real random_vg(input real span);
        int raw = $urandom(seed) % 20001;
        seed = seed + 7919;
        return span * (real'(raw) - 10000.0) / 10000.0;
    endfunction

    initial begin
        #(PHASE_LOW);
        reset_applied = 1;
        check_reset();

        // corner cases
        integrate( 0.0,     0.0,   PHASE_HIGH, 1);
        integrate( 0.3,    -0.3,   PHASE_HIGH, 1);
        integrate(-2500.0,  60.0,  PHASE_HIGH, 1);
        integrate( 2500.0, -60.0,  PHASE_HIGH, 1);
        integrate( 511.5,   7.5,   PHASE_HIGH, 1);

        // phase ends before DONE
        integrate( 2000.0, -50.0,  12.0, 0);

        for (int k = 0; k < INTEGRATIONS; k++)
            integrate(random_vg(3000.0), random_vg(60.0), PHASE_HIGH, 1);

        if (model4.decisions == 0 || model2.decisions == 0) $fatal(1, "no decisions were made");
        failures = failures + model4.failures + model2.failures;
        $display("decisions ctrl4 = %0d, ctrl2 = %0d", model4.decisions, model2.decisions);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "time limit reached");
    end

endmodule

`default_nettype wire
