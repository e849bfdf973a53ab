// ============================================================================
// band_search.sv          oscillator band search, Kvco count and pump trim
// ============================================================================

`timescale 1ns/1ps

module band_search #(
    parameter int         SETTLE_CYCLES = 16,
    parameter int         HOLD_CYCLES   = 750,
    parameter int         SEARCH_CYCLES = 1024,
    parameter int         KVCO_CYCLES   = 8192,
    parameter logic [1:0] SEARCH_VSTEP  = 2'b01,
    parameter int         KVCO_NOMINAL  = 55,
    parameter logic [4:0] START_BAND    = 5'd16,
    parameter logic [2:0] START_TRIM    = 3'd4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    input  logic        div_rst_n,
    input  logic        start,
    output logic        done,
    output logic        kvco_fail,
    output logic [4:0]  band,
    output logic [1:0]  vstep,
    output logic [2:0]  trim,
    output logic [15:0] count_high,
    output logic [15:0] count_low
);

    localparam logic [1:0] VSTEP_NOMINAL = 2'b00;
    localparam logic [1:0] VSTEP_HIGH    = 2'b01;
    localparam logic [1:0] VSTEP_LOW     = 2'b10;

    // ========================================================================
    // Divided-edge counter
    // ========================================================================

    // Counted in gray code on div, so that each bit of the synchronised copy
    // is at most one edge stale and the sum is never torn.
    logic [15:0] div_count;
    logic [15:0] div_gray;
    logic [15:0] gray_sync;
    logic [15:0] edges;

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count + 16'd1;
            div_gray  <= (div_count + 16'd1) ^ ((div_count + 16'd1) >> 1);
        end
    end

    sync2 #(.WIDTH(16)) gray_to_ref (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (div_gray),
        .q     (gray_sync)
    );

    always_comb
        for (int i = 0; i < 16; i++)
            edges[i] = ^(gray_sync >> i);

    // ========================================================================
    // Pump trim from the Kvco counts
    // ========================================================================

    // The loop gain goes as (6 + trim) times the count difference, which
    // already carries Kvco/N. Pick the trim whose product is nearest.
    function automatic logic [2:0] trim_for(input logic signed [16:0] delta);
        logic [2:0] t;
        t = 3'd0;
        for (int k = 1; k < 8; k++)
            if ((2 * (6 + k) - 1) * delta < 20 * KVCO_NOMINAL)
                t = 3'(k);
        return t;
    endfunction

    // ========================================================================
    // Search sequence
    // ========================================================================

    typedef enum logic [2:0] {
        IDLE, SETTLE, COUNT, JUDGE, DONE
    } phase_t;

    typedef enum logic [2:0] {
        STEP_BIT, STEP_FINAL, STEP_NEIGHBOUR, STEP_HIGH, STEP_LOW, STEP_RETURN
    } step_t;

    phase_t      phase;
    step_t       step;
    logic [2:0]  bit_index;
    logic [15:0] timer;
    logic [15:0] count_start;
    logic [15:0] measured;
    logic [4:0]  best_band;
    logic [15:0] best_error;

    logic signed [16:0] error;
    logic [15:0]        error_size;
    logic signed [16:0] kvco_delta;

    assign error      = $signed({1'b0, measured}) - SEARCH_CYCLES;
    assign error_size = error[16] ? 16'(-error) : error[15:0];
    assign kvco_delta = $signed({1'b0, count_high}) - $signed({1'b0, measured});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            step        <= STEP_BIT;
            bit_index   <= '0;
            timer       <= '0;
            count_start <= '0;
            measured    <= '0;
            best_band   <= START_BAND;
            best_error  <= '0;
            band        <= START_BAND;
            vstep       <= VSTEP_NOMINAL;
            trim        <= START_TRIM;
            count_high  <= '0;
            count_low   <= '0;
            kvco_fail   <= 1'b0;
            done        <= 1'b0;
        end else if (!start && phase != IDLE) begin
            phase <= IDLE;
            vstep <= VSTEP_NOMINAL;
            done  <= 1'b0;
        end else begin
            case (phase)

                IDLE: if (start) begin
                    step      <= STEP_BIT;
                    bit_index <= 3'd4;
                    band      <= 5'b10000;
                    vstep     <= SEARCH_VSTEP;
                    kvco_fail <= 1'b0;
                    done      <= 1'b0;
                    timer     <= 16'(SETTLE_CYCLES);
                    phase     <= SETTLE;
                end

                SETTLE: if (timer == 0) begin
                    count_start <= edges;
                    timer       <= 16'((step == STEP_HIGH || step == STEP_LOW) ?
                                       KVCO_CYCLES : SEARCH_CYCLES) - 16'd1;
                    if (step == STEP_RETURN)
                        phase <= DONE;
                    else
                        phase <= COUNT;
                end else begin
                    timer <= timer - 16'd1;
                end

                COUNT: if (timer == 0) begin
                    measured <= edges - count_start;
                    phase    <= JUDGE;
                end else begin
                    timer <= timer - 16'd1;
                end

                JUDGE: begin
                    timer <= 16'(SETTLE_CYCLES);
                    phase <= SETTLE;
                    case (step)

                        // successive approximation, a higher band is faster
                        STEP_BIT: begin
                            if (error > 0)
                                band[bit_index] <= 1'b0;
                            if (bit_index == 0) begin
                                step <= STEP_FINAL;
                            end else begin
                                band[bit_index - 3'd1] <= 1'b1;
                                bit_index              <= bit_index - 3'd1;
                            end
                        end

                        // the final band, then its neighbour on the side of the error
                        STEP_FINAL: begin
                            best_band  <= band;
                            best_error <= error_size;
                            if (error > 0 && band != 5'd0) begin
                                band <= band - 5'd1;
                                step <= STEP_NEIGHBOUR;
                            end else if (error < 0 && band != 5'd31) begin
                                band <= band + 5'd1;
                                step <= STEP_NEIGHBOUR;
                            end else begin
                                vstep <= VSTEP_HIGH;
                                timer <= 16'(HOLD_CYCLES);
                                step  <= STEP_HIGH;
                            end
                        end

                        STEP_NEIGHBOUR: begin
                            if (error_size >= best_error)
                                band <= best_band;
                            vstep <= VSTEP_HIGH;
                            timer <= 16'(HOLD_CYCLES);
                            step  <= STEP_HIGH;
                        end

                        // Kvco counts with vmid stepped each way
                        STEP_HIGH: begin
                            count_high <= measured;
                            vstep      <= VSTEP_LOW;
                            timer      <= 16'(HOLD_CYCLES);
                            step       <= STEP_LOW;
                        end

                        STEP_LOW: begin
                            count_low <= measured;
                            if (kvco_delta > 0) begin
                                trim <= trim_for(kvco_delta);
                            end else begin
                                trim      <= 3'd7;
                                kvco_fail <= 1'b1;
                            end
                            vstep <= VSTEP_NOMINAL;
                            timer <= 16'(HOLD_CYCLES);
                            step  <= STEP_RETURN;
                        end

                        default: phase <= DONE;
                    endcase
                end

                DONE: done <= 1'b1;

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
