// ============================================================================
// ctrl_cosim.sv           ctrl wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ps/1ps

// One input and one output vector, because d_cosim maps ports by position.
// ngspice-45's Icarus bridge never leaves time 0 with this 33-bit output
// vector, so decks instantiate a narrower wrapper of it: loop_cosim (code,
// p and btrim, for the loop bench) or ref_loss_cosim (hold and pfd_rst).
// The register port is idle and pclk runs from the reference, so the
// parameters below set the channel, the gain and the start.
module ctrl_cosim #(
    parameter bit          LOCKED = 1'b1,
    parameter logic [20:0] RATIO  = 21'd1922389,
    parameter logic [15:0] GAIN   = 16'd20288,
    parameter logic [15:0] PRESET = 16'd40000,
    parameter logic [4:0]  BAND   = 5'd16,
    parameter logic [2:0]  TRIM   = 3'd4,
    parameter logic [5:0]  BTRIM  = 6'd32
) (
    input  logic [3:0]  in,
    output logic [32:0] out
);

    logic        ref_clk;
    logic        div;
    logic        rst_n;
    logic        bbq;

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
    logic        pready;
    logic [15:0] prdata;
    logic        pslverr;

    assign {bbq, rst_n, div, ref_clk} = in;

    ctrl #(
        .LOCKED_START (LOCKED),
        .START_RATIO  (RATIO),
        .START_GAIN   (GAIN),
        .START_BAND   (BAND),
        .START_TRIM   (TRIM),
        .START_BTRIM  (BTRIM),
        .PRESET       (PRESET)
    ) core (
        .ref_clk       (ref_clk),
        .div           (div),
        .pclk          (ref_clk),
        .rst_n         (rst_n),
        .bbq           (bbq),
        .s_apb_psel    (1'b0),
        .s_apb_penable (1'b0),
        .s_apb_pwrite  (1'b0),
        .s_apb_pprot   (3'b000),
        .s_apb_paddr   (8'h00),
        .s_apb_pwdata  (16'h0000),
        .s_apb_pstrb   (2'b00),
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

    assign out = {en, vstep, hold, trim, code, btrim, band, p, pfd_rst, div_rst};

endmodule
