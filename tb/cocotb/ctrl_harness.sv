// ============================================================================
// ctrl_harness.sv         clocks and output words around ctrl
// ============================================================================

`timescale 1ns/1ps

module ctrl_harness #(
    parameter int          HOLD_CYCLES   = 750,
    parameter int          SEARCH_CYCLES = 1024,
    parameter int          KVCO_CYCLES   = 8192,
    parameter int          KVCO_NOMINAL  = 55,
    parameter logic [15:0] PRESET        = 16'd0
) ();

    // ---- ctrl ports ----------------------------------------------------------------
    logic        rst_n;
    logic        bbq     = 1'b0;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [15:0] pwdata  = '0;
    logic        pready;
    logic [15:0] prdata;
    logic        pslverr;

    logic        en;
    logic [1:0]  vstep;
    logic        hold;
    logic        pfd_rst;
    logic        div_rst;
    logic [2:0]  trim;
    logic [8:0]  code;
    logic [5:0]  btrim;
    logic [4:0]  band;
    logic [3:0]  p;

    // ---- reference, 6667 ps ----------------------------------------------------
    // Rising edges fall at 3333 + 6667 k ps, where the plant puts them. The
    // bench opens ref_gate only while ref_tick is low, so a returning
    // reference never starts with a short pulse.
    logic ref_tick = 1'b0;
    logic ref_gate = 1'b1;
    logic ref_clk;

    initial forever begin
        #3.333 ref_tick = 1'b1;
        #3.334 ref_tick = 1'b0;
    end

    assign ref_clk = ref_tick & ref_gate;

    // ---- register clock, 50 MHz ----------------------------------------------
    logic pclk = 1'b0;

    initial forever #10 pclk = ~pclk;

    // ---- divided clock ---------------------------------------------------------
    // The bench raises div at each edge of the plant. It falls 1 ns later,
    // so the DTC code has moved before the bench reads it back.
    logic div = 1'b0;

    always @(posedge div) div <= #1 1'b0;

    // While vctrl is held at vmid with the dividers running (band search
    // and the Kvco counts) the plant is not stepped. The block below counts
    // oscillator periods (in attoseconds) from the band table at vmid, one
    // entry for each band and vstep, written by the bench at the start of a
    // case. Edge times are kept as a real sum, because rounding each period
    // to 1 ps would slip a whole edge over a Kvco count.
    longint period_as [0:127];
    logic divider_stall = 1'b0;
    logic table_run;
    logic plant_needed;
    real  next_edge_ns;

    // the plant takes over in ALIGN or once hold falls
    assign table_run    = en && hold && !div_rst && !divider_stall;
    assign plant_needed = !hold || dut.state == 4'd3;

    always @(posedge table_run) begin
        next_edge_ns = $realtime;
        while (table_run) begin
            // p is taken 3 ns after the edge, as in the plant
            #3;
            next_edge_ns = next_edge_ns + (16 + p) * period_as[{band, vstep}] * 1e-9;
            #(next_edge_ns - $realtime);
            if (table_run)
                div = 1'b1;
        end
    end

    // ---- ctrl ----------------------------------------------------------------------
    ctrl #(
        .HOLD_CYCLES   (HOLD_CYCLES),
        .SEARCH_CYCLES (SEARCH_CYCLES),
        .KVCO_CYCLES   (KVCO_CYCLES),
        .KVCO_NOMINAL  (KVCO_NOMINAL),
        .PRESET        (PRESET)
    ) dut (
        .ref_clk       (ref_clk),
        .div           (div),
        .pclk          (pclk),
        .rst_n         (rst_n),
        .bbq           (bbq),
        .s_apb_psel    (psel),
        .s_apb_penable (penable),
        .s_apb_pwrite  (pwrite),
        .s_apb_pprot   (3'b000),
        .s_apb_paddr   (paddr),
        .s_apb_pwdata  (pwdata),
        .s_apb_pstrb   (2'b11),
        .s_apb_pready  (pready),
        .s_apb_prdata  (prdata),
        .s_apb_pslverr (pslverr),
        .en            (en),
        .vstep         (vstep),
        .hold          (hold),
        .pfd_rst       (pfd_rst),
        .div_rst       (div_rst),
        .trim          (trim),
        .code          (code),
        .btrim         (btrim),
        .band          (band),
        .p             (p)
    );

    // ---- outputs as two words -----------------------------------------------------
    // Two real reads a wake-up instead of ten vectors, as cocotb reads a real
    // far faster than a vector. A word with an unknown bit reads as -1.
    logic [16:0] analog_ref;
    logic [18:0] analog_div;
    real         ref_word = -1.0;
    real         div_word = -1.0;

    assign analog_ref = {dut.state, en, vstep, hold, pfd_rst, div_rst, trim, band};
    assign analog_div = {p, code, btrim};

    // time each sequencer state was last entered, and the exits from LOCKED
    longint     state_entry_ps [0:15];
    int         lock_exits = 0;
    logic [3:0] state_last = 4'd0;

    always @(dut.state) begin
        state_entry_ps[dut.state] = longint'($realtime * 1000.0);
        if (state_last == 4'd5 && dut.state != 4'd5)
            lock_exits = lock_exits + 1;
        state_last = dut.state;
    end

    // Ones imbalance of the windows that the lock detector judged while lock
    // was declared: the largest of one window, and the largest that two
    // windows in a row on the same side both reached.
    int   worst_imbalance = 0;
    int   worst_pair      = 0;
    int   window_imbalance;
    int   pair_imbalance;
    int   last_imbalance  = 0;
    logic window_high;
    logic last_high       = 1'b0;
    logic last_locked     = 1'b0;

    always @(posedge div)
        if (dut.lock_watch.armed && !dut.lock_watch.fail &&
                dut.lock_watch.edge_count == dut.lock_watch.WINDOW - 1) begin
            window_imbalance = dut.lock_watch.imbalance;
            window_high      = dut.lock_watch.ones_final > dut.lock_watch.WINDOW / 2;
            if (dut.lock_watch.locked_div) begin
                if (window_imbalance > worst_imbalance)
                    worst_imbalance = window_imbalance;
                pair_imbalance = window_imbalance < last_imbalance ? window_imbalance : last_imbalance;
                if (last_locked && window_high == last_high && pair_imbalance > worst_pair)
                    worst_pair = pair_imbalance;
            end
            last_imbalance = window_imbalance;
            last_high      = window_high;
            last_locked    = dut.lock_watch.locked_div;
        end

    always @(analog_ref) ref_word = ((^analog_ref) === 1'bx) ? -1.0 : real'(analog_ref);
    always @(analog_div) div_word = ((^analog_div) === 1'bx) ? -1.0 : real'(analog_div);

endmodule
