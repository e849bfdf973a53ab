// ============================================================================
// sequencer.sv            start-up, loop closing and recovery
// ============================================================================

`timescale 1ns/1ps

module sequencer #(
    parameter int HOLD_CYCLES    = 750,
    parameter int ALIGN_CYCLES   = 4,
    parameter int RECOVER_CYCLES = 4,
    parameter bit LOCKED_START   = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       search_done,
    input  logic       locked,
    input  logic       ref_lost,
    input  logic       div_stopped,
    output logic       en,
    output logic       hold,
    output logic       pfd_rst,
    output logic       div_rst,
    output logic       search_start,
    output logic       loop_closed,
    output logic       watch_div,
    output logic [3:0] state
);

    typedef enum logic [3:0] {
        IDLE    = 4'd0,
        SETTLE  = 4'd1,
        SEARCH  = 4'd2,
        ALIGN   = 4'd3,
        TRACK   = 4'd4,
        LOCKED  = 4'd5,
        RECOVER = 4'd6
    } state_t;

    localparam state_t START = LOCKED_START ? TRACK : IDLE;

    // ---- outputs of each state ---------------------------------------------
    typedef struct packed {
        logic en;
        logic hold;
        logic pfd_rst;
        logic div_rst;
        logic search_start;
        logic loop_closed;
        logic watch_div;
    } drive_t;

    function automatic drive_t drive_of(input state_t s);
        case (s)
            //                     en    hold  pfd   div   srch  loop  watch
            IDLE:    return '{1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
            SETTLE:  return '{1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
            SEARCH:  return '{1'b1, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1};
            ALIGN:   return '{1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
            TRACK:   return '{1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1};
            LOCKED:  return '{1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1};
            default: return '{1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
        endcase
    endfunction

    // ---- next state ----------------------------------------------------------
    state_t      current;
    state_t      next;
    logic [15:0] timer;
    logic        timer_done;

    assign timer_done = timer == 16'd0;

    always_comb begin
        next = current;
        case (current)
            IDLE:    if (enable) next = SETTLE;
            SETTLE:  if (timer_done) next = SEARCH;
            SEARCH:  if (search_done) next = ALIGN;
            ALIGN:   if (timer_done) next = TRACK;
            TRACK:   if (locked) next = LOCKED;
            LOCKED:  if (!locked) next = RECOVER;
            RECOVER: if (timer_done && !ref_lost) next = SETTLE;
            default: next = IDLE;
        endcase

        if (current != IDLE && current != RECOVER &&
                (restart || ref_lost || div_stopped))
            next = RECOVER;
        if (!enable && !LOCKED_START)
            next = IDLE;
    end

    // ---- registers -----------------------------------------------------------
    // Every output is a flop set from the next state, so hold, pfd_rst and
    // div_rst all fall on the same reference edge when the loop closes. The
    // PFD and the CMOS dividers have no reset, so the loop closes at the
    // dividers' free-running phase.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current <= START;
            timer   <= '0;
            {en, hold, pfd_rst, div_rst, search_start, loop_closed, watch_div} <= drive_of(START);
        end else begin
            current <= next;
            {en, hold, pfd_rst, div_rst, search_start, loop_closed, watch_div} <= drive_of(next);

            if (next != current) begin
                case (next)
                    SETTLE:  timer <= 16'(HOLD_CYCLES - 1);
                    ALIGN:   timer <= 16'(ALIGN_CYCLES - 1);
                    RECOVER: timer <= 16'(RECOVER_CYCLES - 1);
                    default: timer <= '0;
                endcase
            end else if (!timer_done) begin
                timer <= timer - 16'd1;
            end
        end
    end

    assign state = current;

endmodule
