// ============================================================================
// ctrl.sv                 loop control logic, top level
// ============================================================================

`timescale 1ns/1ps

module ctrl #(
    parameter int          HOLD_CYCLES   = 750,
    parameter int          SETTLE_CYCLES = 16,
    parameter int          SEARCH_CYCLES = 1024,
    parameter int          KVCO_CYCLES   = 8192,
    parameter logic [1:0]  SEARCH_VSTEP  = 2'b01,
    parameter int          KVCO_NOMINAL  = 55,
    parameter int          LMS_THRESHOLD = 1024,
    parameter int          LOCK_WINDOWS  = 2,
    parameter bit          LOCKED_START  = 1'b0,
    parameter logic [20:0] START_RATIO   = 21'd1922389,
    parameter logic [15:0] START_GAIN    = 16'd20288,
    parameter logic [4:0]  START_BAND    = 5'd16,
    parameter logic [2:0]  START_TRIM    = 3'd4,
    parameter logic [5:0]  START_BTRIM   = 6'd32,
    parameter logic [15:0] PRESET        = 16'd0
) (
    input  logic        ref_clk,
    input  logic        div,
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        bbq,

    input  logic        s_apb_psel,
    input  logic        s_apb_penable,
    input  logic        s_apb_pwrite,
    input  logic [2:0]  s_apb_pprot,
    input  logic [7:0]  s_apb_paddr,
    input  logic [15:0] s_apb_pwdata,
    input  logic [1:0]  s_apb_pstrb,
    output logic        s_apb_pready,
    output logic [15:0] s_apb_prdata,
    output logic        s_apb_pslverr,

    output logic        en,
    output logic [1:0]  vstep,
    output logic        hold,
    output logic        pfd_rst,
    output logic        div_rst,
    output logic [2:0]  trim,
    output logic [8:0]  code,
    output logic [5:0]  btrim,
    output logic [4:0]  band,
    output logic [3:0]  p
);

    // ========================================================================
    // Resets
    // ========================================================================

    logic ref_rst_n;
    logic pclk_rst_n;
    logic div_sync_rst_n;
    logic div_run_rst_n;

    reset_sync ref_reset  (.clk(ref_clk), .rst_n(rst_n), .rst_n_out(ref_rst_n));
    reset_sync pclk_reset (.clk(pclk),    .rst_n(rst_n), .rst_n_out(pclk_rst_n));
    reset_sync div_reset  (.clk(div),     .rst_n(rst_n), .rst_n_out(div_sync_rst_n));

    // The accumulator, band search's edge count and the divided-domain
    // watches are reset by div_rst and released without a synchroniser. The
    // CMOS dividers have no reset and keep running through div_rst, so the
    // release is asynchronous to div.
    logic sequencer_div_rst;

    assign div_run_rst_n = rst_n & ~sequencer_div_rst;

    // ========================================================================
    // Registers and their crossings
    // ========================================================================

    logic        reg_enable;
    logic        reg_lms_enable;
    logic        reg_offset_enable;
    logic        reg_restart;
    logic [4:0]  reg_channel_int;
    logic [15:0] reg_channel_frac;
    logic [15:0] reg_gain_init;

    logic        status_lock;
    logic        status_fail;
    logic        status_ref_lost;
    logic        status_div_stopped;
    logic [3:0]  status_state;
    logic [4:0]  status_band;
    logic [2:0]  status_trim;
    logic [15:0] status_gain;
    logic [5:0]  status_btrim;
    logic [15:0] status_kvco_high;
    logic [15:0] status_kvco_low;

    regs registers (
        .pclk          (pclk),
        .rst_n         (pclk_rst_n),
        .s_apb_psel    (s_apb_psel),
        .s_apb_penable (s_apb_penable),
        .s_apb_pwrite  (s_apb_pwrite),
        .s_apb_pprot   (s_apb_pprot),
        .s_apb_paddr   (s_apb_paddr),
        .s_apb_pwdata  (s_apb_pwdata),
        .s_apb_pstrb   (s_apb_pstrb),
        .s_apb_pready  (s_apb_pready),
        .s_apb_prdata  (s_apb_prdata),
        .s_apb_pslverr (s_apb_pslverr),
        .enable        (reg_enable),
        .lms_enable    (reg_lms_enable),
        .offset_enable (reg_offset_enable),
        .restart       (reg_restart),
        .channel_int   (reg_channel_int),
        .channel_frac  (reg_channel_frac),
        .gain_init     (reg_gain_init),
        .lock          (status_lock),
        .fail          (status_fail),
        .ref_lost      (status_ref_lost),
        .div_stopped   (status_div_stopped),
        .state         (status_state),
        .band          (status_band),
        .trim          (status_trim),
        .gain          (status_gain),
        .btrim         (status_btrim),
        .kvco_high     (status_kvco_high),
        .kvco_low      (status_kvco_low)
    );

    // ---- pclk to ref ---------------------------------------------------------
    logic restart_toggle;
    logic enable_ref;
    logic restart_toggle_ref;
    logic restart_toggle_last;
    logic restart_ref;

    always_ff @(posedge pclk or negedge pclk_rst_n) begin
        if (!pclk_rst_n)
            restart_toggle <= 1'b0;
        else if (reg_restart)
            restart_toggle <= ~restart_toggle;
    end

    sync2 #(.WIDTH(2)) control_to_ref (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({reg_enable, restart_toggle}),
        .q     ({enable_ref, restart_toggle_ref})
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            restart_toggle_last <= 1'b0;
        else
            restart_toggle_last <= restart_toggle_ref;
    end

    assign restart_ref = restart_toggle_ref != restart_toggle_last;

    // ---- pclk to div ---------------------------------------------------------
    // Channel and gain are static while the loop runs, so each bit is
    // synchronised on its own.
    logic [20:0] ratio_div;
    logic [15:0] gain_init_div;
    logic        lms_enable_div;
    logic        offset_enable_div;
    logic [20:0] ratio;
    logic [15:0] gain_init;

    sync2 #(.WIDTH(39), .RESET({START_RATIO, START_GAIN, 2'b11})) control_to_div (
        .clk   (div),
        .rst_n (div_sync_rst_n),
        .d     ({reg_channel_int, reg_channel_frac, reg_gain_init,
                 reg_lms_enable, reg_offset_enable}),
        .q     ({ratio_div, gain_init_div, lms_enable_div, offset_enable_div})
    );

    assign ratio     = LOCKED_START ? START_RATIO : ratio_div;
    assign gain_init = LOCKED_START ? START_GAIN  : gain_init_div;

    // ========================================================================
    // Reference domain
    // ========================================================================

    logic       search_start;
    logic       search_done;
    logic       kvco_fail;
    logic [15:0] kvco_high;
    logic [15:0] kvco_low;
    logic       loop_closed;
    logic       watch_div;
    logic       locked;
    logic       ref_lost;
    logic       ref_lost_ref;
    logic       div_stopped;
    logic       sequencer_hold;
    logic       sequencer_pfd_rst;
    logic [3:0] state;

    sequencer #(
        .HOLD_CYCLES  (HOLD_CYCLES),
        .LOCKED_START (LOCKED_START)
    ) sequence_control (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .enable       (enable_ref),
        .restart      (restart_ref),
        .search_done  (search_done),
        .locked       (locked),
        .ref_lost     (ref_lost_ref),
        .div_stopped  (div_stopped),
        .en           (en),
        .hold         (sequencer_hold),
        .pfd_rst      (sequencer_pfd_rst),
        .div_rst      (sequencer_div_rst),
        .search_start (search_start),
        .loop_closed  (loop_closed),
        .watch_div    (watch_div),
        .state        (state)
    );

    band_search #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .HOLD_CYCLES   (HOLD_CYCLES),
        .SEARCH_CYCLES (SEARCH_CYCLES),
        .KVCO_CYCLES   (KVCO_CYCLES),
        .SEARCH_VSTEP  (SEARCH_VSTEP),
        .KVCO_NOMINAL  (KVCO_NOMINAL),
        .START_BAND    (START_BAND),
        .START_TRIM    (START_TRIM)
    ) search (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .div        (div),
        .div_rst_n  (div_run_rst_n),
        .start      (search_start),
        .done       (search_done),
        .kvco_fail  (kvco_fail),
        .band       (band),
        .vstep      (vstep),
        .trim       (trim),
        .count_high (kvco_high),
        .count_low  (kvco_low)
    );

    // The BBPD resolves within about 2 ns of the reference, so its decision
    // is retimed on the falling edge and read by the LMS on the next divided
    // edge, half a reference period later in lock. This path is timed as a
    // half-cycle path between ref and div, not synchronised.
    logic decision;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            decision <= 1'b0;
        else
            decision <= bbq;
    end

    // ========================================================================
    // Divided domain
    // ========================================================================

    logic        run;
    logic [15:0] residue;
    logic [15:0] gain;
    logic        settled;
    logic        lms_fail;
    logic [1:0]  gear;

    sync2 #(.RESET(LOCKED_START)) run_to_div (
        .clk   (div),
        .rst_n (div_run_rst_n),
        .d     (loop_closed),
        .q     (run)
    );

    accumulator fraction (
        .clk     (div),
        .rst_n   (div_run_rst_n),
        .ratio   (ratio),
        .gain    (gain),
        .preset  (PRESET),
        .p       (p),
        .code    (code),
        .residue (residue)
    );

    lms #(
        .START_GEAR    (LOCKED_START ? 2'd3 : 2'd0),
        .START_BTRIM   (START_BTRIM),
        .START_GAIN    (START_GAIN),
        .LMS_THRESHOLD (LMS_THRESHOLD)
    ) calibration (
        .clk           (div),
        .rst_n         (div_sync_rst_n),
        .run           (run & ~ref_lost),
        .lms_enable    (lms_enable_div),
        .offset_enable (offset_enable_div),
        .gain_init     (gain_init),
        .frac          (ratio[15:0]),
        .residue       (residue),
        .decision      (decision),
        .gain          (gain),
        .btrim         (btrim),
        .gear          (gear),
        .settled       (settled),
        .fail          (lms_fail)
    );

    lock_detect #(
        .LOCK_WINDOWS (LOCK_WINDOWS)
    ) lock_watch (
        .ref_clk       (ref_clk),
        .ref_rst_n     (ref_rst_n),
        .div           (div),
        .div_rst_n     (div_run_rst_n),
        .armed         (run),
        .settled       (settled),
        .fail          (lms_fail),
        .decision      (decision),
        .watch_div     (watch_div),
        .locked        (locked),
        .ref_lost      (ref_lost),
        .ref_lost_sync (ref_lost_ref),
        .div_stopped   (div_stopped)
    );

    // ========================================================================
    // Outputs to the analog blocks
    // ========================================================================

    // A lost reference stops the pump from the divided domain, because the
    // sequencer has no clock to act on it with.
    assign hold    = sequencer_hold    | ref_lost;
    assign pfd_rst = sequencer_pfd_rst | ref_lost;
    assign div_rst = sequencer_div_rst;

    // ========================================================================
    // Read-back into pclk
    // ========================================================================

    logic [15:0] gain_pclk;
    logic [5:0]  btrim_pclk;
    logic        lms_fail_pclk;
    logic        ref_lost_pclk;
    logic        div_stopped_pclk;
    logic        kvco_fail_pclk;
    logic        sticky_ref_lost;
    logic        sticky_div_stopped;

    sync2 #(.WIDTH(71)) readback_to_pclk (
        .clk   (pclk),
        .rst_n (pclk_rst_n),
        .d     ({gain, btrim, lms_fail, ref_lost, div_stopped, kvco_fail, locked,
                 state, band, trim, kvco_high, kvco_low}),
        .q     ({gain_pclk, btrim_pclk, lms_fail_pclk, ref_lost_pclk, div_stopped_pclk,
                 kvco_fail_pclk, status_lock, status_state, status_band, status_trim,
                 status_kvco_high, status_kvco_low})
    );

    // Loss flags are kept until software restarts or disables the loop,
    // because recovery clears the live flags within microseconds.
    always_ff @(posedge pclk or negedge pclk_rst_n) begin
        if (!pclk_rst_n) begin
            sticky_ref_lost    <= 1'b0;
            sticky_div_stopped <= 1'b0;
        end else if (reg_restart || !reg_enable) begin
            sticky_ref_lost    <= 1'b0;
            sticky_div_stopped <= 1'b0;
        end else begin
            sticky_ref_lost    <= sticky_ref_lost    | ref_lost_pclk;
            sticky_div_stopped <= sticky_div_stopped | div_stopped_pclk;
        end
    end

    assign status_gain        = gain_pclk;
    assign status_btrim       = btrim_pclk;
    assign status_fail        = lms_fail_pclk | kvco_fail_pclk;
    assign status_ref_lost    = sticky_ref_lost;
    assign status_div_stopped = sticky_div_stopped;

endmodule
