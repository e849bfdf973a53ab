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
    parameter int          HOLD_RUN         = 16,
    parameter int          STEP_BLOCK       = 4,
    parameter int          QUIET_UPDATES    = 512,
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
    localparam int RUN_BITS         = $clog2(HOLD_RUN + 1);

    logic signed [CORRELATION_BITS-1:0] correlation;
    logic signed [CORRELATION_BITS-1:0] correlation_next;
    logic [15:0]                        gain_step;
    logic                               frozen;
    logic                               decision_last;
    logic [RUN_BITS-1:0]                run_length;
    logic [RUN_BITS-1:0]                run_length_next;
    logic                               held;
    logic                               update;
    logic                               step_up;
    logic                               step_down;

    assign frozen           = !lms_enable || frac == 16'd0;
    assign gain_step        = 16'd128 >> gear;
    assign correlation_next = decision ? correlation + CORRELATION_BITS'(deviation_scaled)
                                       : correlation - CORRELATION_BITS'(deviation_scaled);

    // A run of equal decisions means the error is outside the flop's range,
    // where a decision says nothing about g, so the gain loop holds. This also
    // stops g walking on the static offset between pump and BBPD.
    assign run_length_next = (decision != decision_last)         ? RUN_BITS'(1)
                           : (run_length == RUN_BITS'(HOLD_RUN)) ? run_length
                           :                                       run_length + RUN_BITS'(1);
    assign held            = run_length_next == RUN_BITS'(HOLD_RUN);
    assign update          = !frozen && !held;
    assign step_up         = update && correlation_next >= LMS_THRESHOLD;
    assign step_down       = update && correlation_next <= -LMS_THRESHOLD;

    // ---- gear ------------------------------------------------------------------
    // Blocks are counted in steps of g, not in updates, because on a slow
    // ramp of r the steps come in bursts at each wrap and a block of updates
    // between two bursts holds only noise.
    localparam int BLOCK_BITS = $clog2(STEP_BLOCK);
    localparam int NET_BITS   = BLOCK_BITS + 2;
    localparam int QUIET_BITS = $clog2(QUIET_UPDATES);

    logic [BLOCK_BITS-1:0]      block_steps;
    logic signed [NET_BITS-1:0] net_move;
    logic signed [NET_BITS-1:0] net_move_next;
    logic signed [NET_BITS-1:0] last_net_move;
    logic [QUIET_BITS-1:0]      quiet;
    logic                       block_end;
    logic                       turned;
    logic                       still;
    logic                       shift;
    logic                       converged;

    assign net_move_next = step_up   ? net_move + NET_BITS'(1)
                         : step_down ? net_move - NET_BITS'(1)
                         :             net_move;
    assign block_end     = (step_up || step_down) && block_steps == BLOCK_BITS'(STEP_BLOCK - 1);
    assign turned        = net_move_next == 0 ||
                           (net_move_next > 0 && last_net_move < 0) ||
                           (net_move_next < 0 && last_net_move > 0);

    // Near an integer channel only the wraps of r carry anything about g,
    // so a long stretch of updates without a step also shrinks the step.
    assign still         = update && !step_up && !step_down &&
                           quiet == QUIET_BITS'(QUIET_UPDATES - 1);
    assign shift         = (block_end && turned) || still;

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
            residue_held  <= '0;
            mean_state    <= '0;
            correlation   <= '0;
            vote          <= '0;
            gain          <= START_GAIN;
            btrim         <= START_BTRIM;
            gear          <= START_GEAR;
            decision_last <= 1'b0;
            run_length    <= '0;
            block_steps   <= '0;
            net_move      <= '0;
            last_net_move <= '0;
            quiet         <= '0;
            converged     <= START_GEAR == LAST_GEAR;
            fail          <= 1'b0;
        end else if (!run) begin
            residue_held  <= residue;
            mean_state    <= {residue, {MEAN_SHIFT{1'b0}}};
            correlation   <= '0;
            vote          <= '0;
            gain          <= gain_init;
            gear          <= START_GEAR;
            decision_last <= decision;
            run_length    <= '0;
            block_steps   <= '0;
            net_move      <= '0;
            last_net_move <= '0;
            quiet         <= '0;
            converged     <= START_GEAR == LAST_GEAR;
            fail          <= 1'b0;
        end else begin
            residue_held  <= residue;
            mean_state    <= (16+MEAN_SHIFT+1)'(mean_state + residue_held - mean);
            decision_last <= decision;
            run_length    <= run_length_next;

            // gain step once the correlation passes its threshold
            if (frozen) begin
                correlation <= '0;
            end else if (step_up) begin
                correlation <= '0;
                if (gain > GAIN_MAX - gain_step) begin
                    gain <= GAIN_MAX;
                    fail <= 1'b1;
                end else begin
                    gain <= gain + gain_step;
                end
            end else if (step_down) begin
                correlation <= '0;
                if (gain < GAIN_MIN + gain_step) begin
                    gain <= GAIN_MIN;
                    fail <= 1'b1;
                end else begin
                    gain <= gain - gain_step;
                end
            end else if (update) begin
                correlation <= correlation_next;
            end

            // net move over each block of steps
            if (step_up || step_down) begin
                block_steps <= block_steps + BLOCK_BITS'(1);
                quiet       <= '0;
                if (block_end) begin
                    net_move      <= '0;
                    last_net_move <= net_move_next;
                end else begin
                    net_move <= net_move_next;
                end
            end else if (update) begin
                quiet <= quiet + QUIET_BITS'(1);
            end

            // One more shift in the last gear marks g as settled.
            if (shift) begin
                if (gear == LAST_GEAR)
                    converged <= 1'b1;
                else
                    gear <= gear + 2'd1;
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

    assign settled = converged || frozen;

endmodule
