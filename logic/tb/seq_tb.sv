// ============================================================================
//  seq_tb.sv    self-checking testbench for the power-down sequencer
// ============================================================================

`timescale 1ns / 1ps
`default_nettype none

module seq_tb;

    localparam real PERIOD        = 250.0;
    localparam real FIRST_RISE    = PERIOD / 2.0;
    localparam int  SEED          = 20241225;
    localparam int  RANDOM_PULSES = 400;
    localparam real TIME_LIMIT    = 2.0e6;

    // The netlist's flops switch 1 ns after their clock or reset in unit-delay
    // mode, so every check waits SETTLE after the event that it follows.
    localparam real SETTLE        = 5.0;

    // PD is kept this far from a rise of CLK, where the first stage may
    // resolve either way, and from the checks that follow the rise.
    localparam real RECOVERY      = 3.0;

    // Shortest PD pulse applied. Narrower glitches are filtered by the reset
    // pin of a real flop and by the gate delays of the netlist models.
    localparam real MIN_PULSE     = 3.0;

    // DC input of the modulator model, and its BIT delay after the CLK fall
    localparam real VIN           = 0.15;
    localparam real BIT_DELAY     = 2.0;

    // wake-up rules
    localparam int  SYNC_CYCLES   = 2;
    localparam int  HOLD_CYCLES   = 2;
    localparam int  VALID_CYCLES  = 1;

    logic clk = 1'b0;
    logic pd;
    real  vin = VIN;
    wire  en_bias, rst_int, valid, bit_out;

    int  failures        = 0;
    int  unknown_outputs = 0;
    int  checks          = 0;
    int  wakeups         = 0;
    bit  reset_applied   = 0;
    int  seed            = SEED;
    real released_at     = -1.0;
    real wake_min        = 1.0e9;
    real wake_max        = 0.0;
    bit  bit_driven      = 0;
    bit  reset_at_fall   = 0;
    int  valid_ones      = 0;
    int  valid_zeros     = 0;

    // device under test, driving the modulator model as it drives the core
    sequencer dut (.CLK(clk), .PD(pd), .EN_BIAS(en_bias), .RST_INT(rst_int), .VALID(valid));

    dolstep_model model (.clk(clk), .en_bias(en_bias), .rst_int(rst_int), .vin(vin), .bit_out(bit_out));

    always #(PERIOD / 2.0) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t: %s", $time, message);
    endtask

    // ------------------------------------------------------------------------
    //  Reference
    // ------------------------------------------------------------------------

    // Rising CLK edges seen with PD low since PD was last high. PD clears the
    // count at once, whatever the clock.
    int released_edges = 0;

    always @(posedge pd) released_edges = 0;

    always @(posedge clk) begin
        if (pd === 1'b0 && released_edges < SYNC_CYCLES + HOLD_CYCLES + VALID_CYCLES)
            released_edges = released_edges + 1;
    end

    function automatic bit expected_en_bias();
        return pd === 1'b0 && released_edges >= SYNC_CYCLES;
    endfunction

    function automatic bit expected_rst_int();
        return !(pd === 1'b0 && released_edges >= SYNC_CYCLES + HOLD_CYCLES);
    endfunction

    function automatic bit expected_valid();
        return pd === 1'b0 && released_edges >= SYNC_CYCLES + HOLD_CYCLES + VALID_CYCLES;
    endfunction

    // ------------------------------------------------------------------------
    //  Checks
    // ------------------------------------------------------------------------

    task automatic check(input string where);
        if (!reset_applied) return;
        checks++;
        if (en_bias !== 1'b0 && en_bias !== 1'b1) unknown_outputs++;
        if (rst_int !== 1'b0 && rst_int !== 1'b1) unknown_outputs++;
        if (valid   !== 1'b0 && valid   !== 1'b1) unknown_outputs++;
        if (bit_driven && bit_out !== 1'b0 && bit_out !== 1'b1) unknown_outputs++;
        if (en_bias !== expected_en_bias() || rst_int !== expected_rst_int() || valid !== expected_valid())
            fail($sformatf("%s: EN_BIAS=%b RST_INT=%b VALID=%b, expected %b %b %b (edge %0d after release)",
                           where, en_bias, rst_int, valid,
                           expected_en_bias(), expected_rst_int(), expected_valid(), released_edges));
    endtask

    always @(posedge clk) begin
        #(SETTLE);
        check("after CLK rise");
    end

    // The model holds y at +1 while its reset synchronizer is set, and
    // registers BIT after every fall of CLK from its first one on.
    always @(negedge clk) begin
        reset_at_fall = (rst_int !== 1'b0);
        #(SETTLE);
        bit_driven = 1;
        check("after CLK fall");
        if (reset_applied) begin
            if (reset_at_fall && bit_out !== 1'b1) fail($sformatf("BIT=%b in reset, expected 1", bit_out));
            if (valid === 1'b1 && bit_out === 1'b1) valid_ones++;
            if (valid === 1'b1 && bit_out === 1'b0) valid_zeros++;
        end
    end

    always @(posedge pd) begin
        #(SETTLE);
        check("after PD rise");
    end

    always @(negedge pd) begin
        #(SETTLE);
        check("after PD release");
    end

    // wake time, PD release to VALID
    always @(negedge pd) released_at = $realtime;

    always @(posedge valid) begin
        real wake;
        if (reset_applied && released_at >= 0.0) begin
            wake = $realtime - released_at;
            wakeups++;
            if (wake < wake_min) wake_min = wake;
            if (wake > wake_max) wake_max = wake;
        end
    end

    // ------------------------------------------------------------------------
    //  Stimulus
    // ------------------------------------------------------------------------

    // Moves a PD change out of the windows after each CLK edge, where the
    // checks wait for the netlist to settle, and before each rise, where the
    // first stage may resolve either way. The change falls on a half
    // nanosecond, so never in the time step of a check.
    task automatic wait_clear_of_edge();
        real phase;
        #($floor($realtime) + 0.5 - $realtime + ($realtime > $floor($realtime) + 0.5 ? 1.0 : 0.0));
        forever begin
            phase = $realtime - FIRST_RISE;
            phase = phase - PERIOD * $floor(phase / PERIOD);
            if (phase > SETTLE + 1.0 && phase < PERIOD - RECOVERY
                && (phase < PERIOD / 2.0 || phase > PERIOD / 2.0 + SETTLE + 1.0)) return;
            #1.0;
        end
    endtask

    task automatic hold_low(input real length);
        wait_clear_of_edge();
        pd = 1'b0;
        #(length);
    endtask

    task automatic hold_high(input real length);
        wait_clear_of_edge();
        pd = 1'b1;
        #(length < MIN_PULSE ? MIN_PULSE : length);
    endtask

    function automatic real random_between(input real low, input real high);
        int raw = $urandom(seed) % 100001;
        seed = seed + 104729;
        return low + (high - low) * real'(raw) / 100000.0;
    endfunction

    real widths[$] = '{3.0, 10.0, 60.0, 124.0, 126.0, 249.0, 251.0, 500.0, 1000.0};

    initial begin
        // outputs must be known once PD has been applied
        pd = 1'b1;
        #(SETTLE);
        reset_applied = 1;
        check("power-up in power-down");
        #(3.0 * PERIOD);

        // full wake-up and a long run
        hold_low(20.0 * PERIOD);

        // pulses of many lengths with VALID high
        foreach (widths[k]) begin
            hold_high(widths[k]);
            hold_low(8.0 * PERIOD);
        end

        // a pulse at every cycle of the wake-up, early and late in the cycle
        for (int cycle = 0; cycle <= SYNC_CYCLES + HOLD_CYCLES + VALID_CYCLES; cycle++) begin
            foreach (widths[k]) begin
                hold_high(2.0 * PERIOD);
                hold_low(real'(cycle) * PERIOD + 10.0);
                hold_high(widths[k]);
                hold_low(real'(cycle) * PERIOD + 200.0);
                hold_high(MIN_PULSE);
                hold_low(8.0 * PERIOD);
            end
        end

        // random pulse trains
        for (int k = 0; k < RANDOM_PULSES; k++) begin
            hold_high(random_between(MIN_PULSE, 3.0 * PERIOD));
            hold_low(random_between(0.2 * PERIOD, 8.0 * PERIOD));
        end
        hold_low(8.0 * PERIOD);

        if (checks == 0 || wakeups == 0) $fatal(1, "no checks or no wake-ups were made");
        if (valid_ones == 0 || valid_zeros == 0) fail("the model never modulated while VALID was high");
        $display("%0d checks, %0d wake-ups", checks, wakeups);
        $display("wake time from PD release to VALID: %0.1f to %0.1f ns", wake_min, wake_max);
        $display("model bits while VALID: %0d ones, %0d zeros", valid_ones, valid_zeros);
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
