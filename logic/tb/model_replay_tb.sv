// ============================================================================
//  model_replay_tb.sv    DC input with recorded bits into the model
// ============================================================================

`timescale 1ns / 1ps
`default_nettype none

module model_replay_tb;

    localparam real PERIOD = 250.0;       // ns, 4 MHz

    logic clk     = 1'b0;
    logic en_bias = 1'b0;
    logic rst_int = 1'b1;
    real  vin     = 0.0;
    logic bit_out;

    dolstep_model dut (
        .clk     (clk),
        .en_bias (en_bias),
        .rst_int (rst_int),
        .vin     (vin),
        .bit_out (bit_out)
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        int reset_cycles, cycles;

        if (!$value$plusargs("vin_v=%f", vin))                 $fatal(1, "model_replay_tb: no +vin_v");
        if (!$value$plusargs("reset_cycles=%d", reset_cycles)) $fatal(1, "model_replay_tb: no +reset_cycles");
        if (!$value$plusargs("cycles=%d", cycles))             $fatal(1, "model_replay_tb: no +cycles");
        if (reset_cycles < 1 || cycles < 1) $fatal(1, "model_replay_tb: bad cycle counts");

        // reset released on a rise of CLK, as the benches release RST_INT
        en_bias = 1'b1;
        repeat (reset_cycles) @(posedge clk);
        rst_int = 1'b0;

        // the trace line of an integration is written at the next rise, and
        // the run stops before an integration with no recorded bit
        repeat (cycles) @(posedge clk);
        #1;
        $finish;
    end

endmodule

`default_nettype wire
