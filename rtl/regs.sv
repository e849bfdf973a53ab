// ============================================================================
// regs.sv                 register block with flat ports
// ============================================================================

`timescale 1ns/1ps

module regs (
    input  logic        pclk,
    input  logic        rst_n,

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

    output logic        enable,
    output logic        lms_enable,
    output logic        offset_enable,
    output logic        restart,
    output logic [4:0]  channel_int,
    output logic [15:0] channel_frac,
    output logic [15:0] gain_init,

    input  logic        lock,
    input  logic        fail,
    input  logic        ref_lost,
    input  logic        div_stopped,
    input  logic [3:0]  state,
    input  logic [4:0]  band,
    input  logic [2:0]  trim,
    input  logic [15:0] gain,
    input  logic [5:0]  btrim,
    input  logic [15:0] kvco_high,
    input  logic [15:0] kvco_low
);

    chargeramp_regs_pkg::chargeramp_regs__in_t  hwif_in;
    chargeramp_regs_pkg::chargeramp_regs__out_t hwif_out;

    chargeramp_regs block (
        .clk           (pclk),
        .arst_n        (rst_n),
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
        .hwif_in       (hwif_in),
        .hwif_out      (hwif_out)
    );

    // ---- control -------------------------------------------------------------
    assign enable        = hwif_out.control.enable.value;
    assign lms_enable    = hwif_out.control.lms_enable.value;
    assign offset_enable = hwif_out.control.offset_enable.value;
    assign restart       = hwif_out.control.restart.value;
    assign channel_int   = hwif_out.channel_int.value.value;
    assign channel_frac  = hwif_out.channel_frac.value.value;
    assign gain_init     = hwif_out.gain_init.value.value;

    // ---- status and read-back ---------------------------------------------------
    assign hwif_in.status.lock.next        = lock;
    assign hwif_in.status.fail.next        = fail;
    assign hwif_in.status.ref_lost.next    = ref_lost;
    assign hwif_in.status.div_stopped.next = div_stopped;
    assign hwif_in.status.state.next       = state;
    assign hwif_in.band_trim.band.next     = band;
    assign hwif_in.band_trim.trim.next     = trim;
    assign hwif_in.gain.value.next         = gain;
    assign hwif_in.btrim.value.next        = btrim;
    assign hwif_in.kvco_high.value.next    = kvco_high;
    assign hwif_in.kvco_low.value.next     = kvco_low;

endmodule
