// ============================================================================
//  model_sine_tb.sv    sine or DC input into the modulator model
// ============================================================================

`timescale 1ns / 1ps
`default_nettype none

module model_sine_tb;

    localparam real PERIOD = 250.0;       // ns, 4 MHz
    localparam real PI     = 3.14159265358979323846;
    localparam int  RESET  = 3;           // cycles with the bias on before release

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
        real   amplitude, offset;
        int    tone, samples, settle, fd;
        string path;

        // ---------------------------------------------------------------- plusargs
        if (!$value$plusargs("amplitude_v=%f", amplitude)) $fatal(1, "model_sine_tb: no +amplitude_v");
        if (!$value$plusargs("tone_cycles=%d", tone))      $fatal(1, "model_sine_tb: no +tone_cycles");
        if (!$value$plusargs("samples=%d", samples))       $fatal(1, "model_sine_tb: no +samples");
        if (!$value$plusargs("bits=%s", path))             $fatal(1, "model_sine_tb: no +bits");
        if (!$value$plusargs("offset_v=%f", offset)) offset = 0.0;
        if (!$value$plusargs("settle=%d", settle))   settle = 64;
        if (samples < 1 || settle < 0) $fatal(1, "model_sine_tb: bad record length");
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "model_sine_tb: cannot write %s", path);

        // ---------------------------------------------------------------- reset
        en_bias = 1'b1;
        repeat (RESET) @(posedge clk);
        rst_int = 1'b0;

        // ---------------------------------------------------------------- record
        // Integration n takes VIN at the fall of CLK and puts its bit on BIT,
        // which the host reads at the next rise.
        for (int n = 0; n < settle + samples; n++) begin
            vin = offset + amplitude * $sin(2.0 * PI * tone * n / samples);
            @(posedge clk);
            if (n >= settle) $fwrite(fd, "%0d\n", bit_out ? 1 : -1);
        end
        $fclose(fd);
        $finish;
    end

endmodule

`default_nettype wire
