// ============================================================================
//  sequencer.sv    power-down and wake-up sequencer
// ============================================================================

`default_nettype none

module sequencer (
    input  logic CLK,
    input  logic PD,
    output logic EN_BIAS,
    output logic RST_INT,
    output logic VALID
);

    logic release_sync;
    logic reset_hold;

    // Every register changes on the rise of CLK. The core's reset
    // synchronizer samples RST_INT on the rise of PH2, a few nanoseconds
    // after the fall of CLK, so RST_INT is steady for half a cycle on either
    // side of that edge.
    //
    // When PD is released, only release_sync has a D input that differs from
    // its reset value, so a release close to a CLK edge can upset the first
    // synchronizer stage alone. Its D is the inverted PD that drives the
    // resets, which saves a tie cell.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            release_sync <= 1'b0;
            EN_BIAS      <= 1'b0;
            reset_hold   <= 1'b0;
            RST_INT      <= 1'b1;
            VALID        <= 1'b0;
        end else begin
            release_sync <= ~PD;
            EN_BIAS      <= release_sync;
            reset_hold   <= EN_BIAS;
            RST_INT      <= ~reset_hold;
            VALID        <= ~RST_INT;
        end
    end

endmodule

`default_nettype wire
