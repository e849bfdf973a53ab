// ============================================================================
// lock_detect.sv          lock, loss of lock and stopped-clock watches
// ============================================================================

`timescale 1ns/1ps

module lock_detect #(
    parameter int WINDOW         = 64,
    parameter int LOCK_TOLERANCE = 12,
    parameter int LOSS_TOLERANCE = 28,
    parameter int LOCK_WINDOWS   = 2,
    parameter int LOSS_WINDOWS   = 2,
    parameter int REF_WAIT       = 4,
    parameter int DIV_WAIT       = 8
) (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic div,
    input  logic div_rst_n,
    input  logic armed,
    input  logic settled,
    input  logic fail,
    input  logic decision,
    input  logic watch_div,
    output logic locked,
    output logic ref_lost,
    output logic ref_lost_sync,
    output logic div_stopped
);

    localparam int HALF        = WINDOW / 2;
    localparam int WINDOW_BITS = $clog2(WINDOW + 1);

    // ========================================================================
    // Reference watch, in the divided domain
    // ========================================================================

    logic [1:0] ref_gray;
    logic [1:0] ref_gray_sync;
    logic [1:0] ref_gray_last;
    logic [2:0] ref_missing;
    logic       ref_seen;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_gray <= '0;
        else
            ref_gray <= {ref_gray[0], ~ref_gray[1]};
    end

    sync2 #(.WIDTH(2)) ref_to_div (
        .clk   (div),
        .rst_n (div_rst_n),
        .d     (ref_gray),
        .q     (ref_gray_sync)
    );

    // The flag stays set until div_rst clears it, because it must hold the
    // pump off while nothing on the reference side can run. The watch arms
    // on the first reference edge, since the reference domain leaves reset
    // two edges after the divided one can.
    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            ref_gray_last <= '0;
            ref_missing   <= '0;
            ref_seen      <= 1'b0;
            ref_lost      <= 1'b0;
        end else begin
            ref_gray_last <= ref_gray_sync;
            if (ref_gray_sync != ref_gray_last) begin
                ref_missing <= '0;
                ref_seen    <= 1'b1;
            end else if (ref_missing != 3'(REF_WAIT)) begin
                ref_missing <= ref_missing + 3'd1;
            end
            if (ref_seen && ref_missing == 3'(REF_WAIT - 1) && ref_gray_sync == ref_gray_last)
                ref_lost <= 1'b1;
        end
    end

    sync2 ref_lost_to_ref (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (ref_lost),
        .q     (ref_lost_sync)
    );

    // ========================================================================
    // Divided-clock watch, in the reference domain
    // ========================================================================

    logic [1:0] div_gray;
    logic [1:0] div_gray_sync;
    logic [1:0] div_gray_last;
    logic [3:0] div_missing;

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n)
            div_gray <= '0;
        else
            div_gray <= {div_gray[0], ~div_gray[1]};
    end

    sync2 #(.WIDTH(2)) div_to_ref (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (div_gray),
        .q     (div_gray_sync)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            div_gray_last <= '0;
            div_missing   <= '0;
            div_stopped   <= 1'b0;
        end else begin
            div_gray_last <= div_gray_sync;
            if (!watch_div || div_gray_sync != div_gray_last) begin
                div_missing <= '0;
                div_stopped <= 1'b0;
            end else if (div_missing == 4'(DIV_WAIT - 1)) begin
                div_stopped <= 1'b1;
            end else begin
                div_missing <= div_missing + 4'd1;
            end
        end
    end

    // ========================================================================
    // Lock, from the BBPD ones density
    // ========================================================================

    // In lock the offset loop dithers btrim between two codes, and where one
    // trim step is large against the jitter at the flop, a single window at
    // one of them can hold almost only ones or only zeros. The dither turns
    // the count over within about one window, so lock ends only when
    // LOSS_WINDOWS windows in a row are outside the loss tolerance on the
    // same side.
    logic [WINDOW_BITS-1:0] edge_count;
    logic [WINDOW_BITS-1:0] ones;
    logic [WINDOW_BITS-1:0] ones_final;
    logic [WINDOW_BITS-1:0] imbalance;
    logic                   high;
    logic                   bad;
    logic [3:0]             good_windows;
    logic [3:0]             bad_windows;
    logic [3:0]             bad_windows_next;
    logic                   bad_high;
    logic                   locked_div;

    assign ones_final = ones + WINDOW_BITS'(decision);
    assign high       = ones_final > HALF;
    assign imbalance  = high ? ones_final - WINDOW_BITS'(HALF)
                             : WINDOW_BITS'(HALF) - ones_final;
    assign bad        = imbalance > LOSS_TOLERANCE;

    assign bad_windows_next = !bad                                         ? 4'd0
                            : (bad_windows == 4'd0 || high != bad_high)    ? 4'd1
                            : (bad_windows == 4'(LOSS_WINDOWS))            ? bad_windows
                            :                                                bad_windows + 4'd1;

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            edge_count   <= '0;
            ones         <= '0;
            good_windows <= '0;
            bad_windows  <= '0;
            bad_high     <= 1'b0;
            locked_div   <= 1'b0;
        end else if (!armed || fail) begin
            edge_count   <= '0;
            ones         <= '0;
            good_windows <= '0;
            bad_windows  <= '0;
            bad_high     <= 1'b0;
            locked_div   <= 1'b0;
        end else if (edge_count == WINDOW_BITS'(WINDOW - 1)) begin
            edge_count  <= '0;
            ones        <= '0;
            bad_windows <= bad_windows_next;
            bad_high    <= high;

            if (imbalance <= LOCK_TOLERANCE && settled) begin
                if (good_windows == 4'(LOCK_WINDOWS - 1))
                    locked_div <= 1'b1;
                else
                    good_windows <= good_windows + 4'd1;
            end else begin
                good_windows <= '0;
            end

            if (bad_windows_next == 4'(LOSS_WINDOWS))
                locked_div <= 1'b0;
        end else begin
            edge_count <= edge_count + 1'b1;
            ones       <= ones_final;
        end
    end

    sync2 locked_to_ref (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (locked_div),
        .q     (locked)
    );

endmodule
