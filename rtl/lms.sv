// ============================================================================
// lms.sv                  BBPD offset loop and DTC gain loop
// ============================================================================

`timescale 1ns/1ps

module lms #(
    parameter logic [1:0]  START_GEAR       = 2'd0,
    parameter logic [5:0]  START_BTRIM      = 6'd32,
    parameter logic [15:0] START_GAIN       = 16'd20288,
    parameter int          MEAN_SHIFT       = 4,
    parameter int          LMS_THRESHOLD    = 1024,
    parameter int          OFFSET_THRESHOLD = 8,
    parameter int          REVERSALS        = 3,
    parameter logic [15:0] GAIN_MIN         = 16'd10240,
    parameter logic [15:0] GAIN_MAX         = 16'd30720
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        lms_enable,
    input  logic        offset_enable,
    input  logic [15:0] gain_init,
    input  logic [15:0] frac,
    input  logic [15:0] residue,
    input  logic        decision,
    output logic [15:0] gain,
    output logic [5:0]  btrim,
    output logic [1:0]  gear,
    output logic        settled,
    output logic        fail
);

    localparam logic [1:0] LAST_GEAR = 2'd3;

    // ========================================================================
    // Residue pairing and high-pass
    // ========================================================================

    // The decision read at edge k+1 belongs to edge k, so r_k is kept one
    // cycle to meet it.
    logic [15:0]            residue_held;
    logic [15+MEAN_SHIFT:0] mean_state;
    logic [15:0]            mean;
    logic signed [16:0]     deviation;
    logic signed [10:0]     deviation_scaled;

    // The mean is a first-order low-pass with its corner near the loop
    // bandwidth (1/16 of the reference, about 1.5 MHz), so r minus the mean
    // is a first-order (1-H) high-pass of r. Near an integer channel r wraps
    // slowly, the loop tracks each wrap, and only the part of r that the loop
    // cannot follow still reaches the BBPD. Correlating with the high-pass
    // keeps the sign right there without moving the channel, and it also
    // tracks drift after lock, which training at a shifted fraction would not.
    assign mean             = mean_state[15+MEAN_SHIFT:MEAN_SHIFT];
    assign deviation        = $signed({1'b0, residue_held}) - $signed({1'b0, mean});
    assign deviation_scaled = 11'(deviation >>> 6);

    // ========================================================================
    // Gain loop
    // ========================================================================

    localparam int CORRELATION_BITS = $clog2(LMS_THRESHOLD) + 3;

    logic signed [CORRELATION_BITS-1:0] correlation;
    logic signed [CORRELATION_BITS-1:0] correlation_next;
    logic [15:0]                        gain_step;
    logic                               frozen;
    logic                               last_up;
    logic [3:0]                         reversals;

    assign frozen           = !lms_enable || frac == 16'd0;
    assign gain_step        = 16'd128 >> gear;
    assign correlation_next = decision ? correlation + CORRELATION_BITS'(deviation_scaled)
                                       : correlation - CORRELATION_BITS'(deviation_scaled);

    // ========================================================================
    // Offset loop
    // ========================================================================

    localparam int VOTE_BITS = $clog2(OFFSET_THRESHOLD) + 6;

    logic signed [VOTE_BITS-1:0] vote;
    logic signed [VOTE_BITS-1:0] vote_next;
    logic signed [VOTE_BITS-1:0] vote_limit;

    assign vote_next  = decision ? vote + VOTE_BITS'(1) : vote - VOTE_BITS'(1);
    assign vote_limit = VOTE_BITS'(OFFSET_THRESHOLD) <<< gear;

    // ========================================================================
    // Registers
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue_held <= '0;
            mean_state   <= '0;
            correlation  <= '0;
            vote         <= '0;
            gain         <= START_GAIN;
            btrim        <= START_BTRIM;
            gear         <= START_GEAR;
            last_up      <= 1'b0;
            reversals    <= '0;
            fail         <= 1'b0;
        end else if (!run) begin
            residue_held <= residue;
            mean_state   <= {residue, {MEAN_SHIFT{1'b0}}};
            correlation  <= '0;
            vote         <= '0;
            gain         <= gain_init;
            gear         <= START_GEAR;
            last_up      <= 1'b0;
            reversals    <= '0;
            fail         <= 1'b0;
        end else begin
            residue_held <= residue;
            mean_state   <= (16+MEAN_SHIFT+1)'(mean_state + residue_held - mean);

            // gain update once the correlation passes its threshold
            if (frozen) begin
                correlation <= '0;
            end else if (correlation_next >= LMS_THRESHOLD ||
                         correlation_next <= -LMS_THRESHOLD) begin
                correlation <= '0;
                if (correlation_next > 0) begin
                    if (gain > GAIN_MAX - gain_step) begin
                        gain <= GAIN_MAX;
                        fail <= 1'b1;
                    end else begin
                        gain <= gain + gain_step;
                    end
                end else begin
                    if (gain < GAIN_MIN + gain_step) begin
                        gain <= GAIN_MIN;
                        fail <= 1'b1;
                    end else begin
                        gain <= gain - gain_step;
                    end
                end

                // gear shift after a few reversals of direction
                last_up <= correlation_next > 0;
                if (last_up != (correlation_next > 0) && gear != LAST_GEAR) begin
                    if (reversals == 4'(REVERSALS - 1)) begin
                        gear      <= gear + 2'd1;
                        reversals <= '0;
                    end else begin
                        reversals <= reversals + 4'd1;
                    end
                end
            end else begin
                correlation <= correlation_next;
            end

            // BBPD trim, a one means the reference arrived late
            if (!offset_enable) begin
                vote <= '0;
            end else if (vote_next >= vote_limit) begin
                vote <= '0;
                if (btrim != 6'd0)
                    btrim <= btrim - 6'd1;
            end else if (vote_next <= -vote_limit) begin
                vote <= '0;
                if (btrim != 6'd63)
                    btrim <= btrim + 6'd1;
            end else begin
                vote <= vote_next;
            end
        end
    end

    assign settled = gear == LAST_GEAR || frozen;

endmodule
