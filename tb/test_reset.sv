// ============================================================================
// test_reset.sv           reset test of ctrl, every output known
// ============================================================================

`timescale 1ns/1ps

module test_reset;

    localparam real REF_HALF  = 3.333;
    localparam real PCLK_HALF = 10.0;
    localparam real DIV_HALF  = 3.4;

    logic ref_clk = 1'b0;
    logic pclk    = 1'b0;
    logic div     = 1'b0;
    logic rst_n;
    logic bbq     = 1'b0;

    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [15:0] pwdata  = '0;
    logic        pready;
    logic [15:0] prdata;
    logic        pslverr;

    logic       en;
    logic [1:0] vstep;
    logic       hold;
    logic       pfd_rst;
    logic       div_rst;
    logic [2:0] trim;
    logic [8:0] code;
    logic [5:0] btrim;
    logic [4:0] band;
    logic [3:0] p;

    ctrl #(.HOLD_CYCLES(40), .SEARCH_CYCLES(64), .KVCO_CYCLES(256)) dut (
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

    // ========================================================================
    // Clocks
    // ========================================================================

    always #(REF_HALF)  ref_clk = ~ref_clk;
    always #(PCLK_HALF) pclk    = ~pclk;

    // The divided clock runs only once the bias is on and the dividers are
    // out of reset, as the oscillator and the dividers would.
    always begin
        #(DIV_HALF);
        if (en && !div_rst)
            div = ~div;
        else
            div = 1'b0;
    end

    // ========================================================================
    // Output check
    // ========================================================================

    localparam int OUTPUTS = 13;

    bit    seen_unknown [OUTPUTS];
    string names [OUTPUTS] = '{"en", "vstep", "hold", "pfd_rst", "div_rst", "trim",
                               "code", "btrim", "band", "p", "s_apb_pready",
                               "s_apb_prdata", "s_apb_pslverr"};

    task automatic check_outputs(input string when);
        bit unknown [OUTPUTS];
        unknown[0]  = $isunknown(en);
        unknown[1]  = $isunknown(vstep);
        unknown[2]  = $isunknown(hold);
        unknown[3]  = $isunknown(pfd_rst);
        unknown[4]  = $isunknown(div_rst);
        unknown[5]  = $isunknown(trim);
        unknown[6]  = $isunknown(code);
        unknown[7]  = $isunknown(btrim);
        unknown[8]  = $isunknown(band);
        unknown[9]  = $isunknown(p);
        unknown[10] = $isunknown(pready);
        unknown[11] = $isunknown(prdata);
        unknown[12] = $isunknown(pslverr);
        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[i] && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                $display("unknown output %s %s", names[i], when);
            end
    endtask

    // ========================================================================
    // APB access
    // ========================================================================

    task automatic apb(input logic write, input logic [7:0] address,
                       input logic [15:0] data, output logic [15:0] read);
        int waited;
        @(posedge pclk);
        psel    <= 1'b1;
        pwrite  <= write;
        paddr   <= address;
        pwdata  <= data;
        @(posedge pclk);
        penable <= 1'b1;
        waited = 0;
        do begin
            @(posedge pclk);
            waited++;
            if (waited > 16)
                $fatal(1, "bench broken: no pready at address %h", address);
        end while (pready !== 1'b1);
        read = prdata;
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'b0;
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================

    logic [15:0] read;
    int          unknown_outputs;
    int          cycles;

    initial begin
        // asynchronous reset, checked before any clock edge
        rst_n = 1'b0;
        #1 check_outputs("in reset before the first edge");
        repeat (4) @(posedge ref_clk);
        check_outputs("in reset");

        // out of reset with the bias off and no divided clock
        rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);
        check_outputs("after reset, bias off");
        if (en !== 1'b0 || hold !== 1'b1 || div !== 1'b0)
            $fatal(1, "bench broken: bias on or hold released before enable");

        apb(1'b0, 8'h08, 16'h0000, read);
        check_outputs("after a status read");

        // bias on, divided clock still stopped while dividers are held
        apb(1'b1, 8'h00, 16'h0007, read);
        cycles = 0;
        while (en !== 1'b1) begin
            @(posedge ref_clk);
            check_outputs("waiting for the bias");
            if (++cycles > 100)
                $fatal(1, "bench broken: en never rose after enable");
        end
        repeat (20) @(posedge ref_clk);
        check_outputs("bias on, no divided clock");

        // dividers released for band search
        cycles = 0;
        while (div_rst !== 1'b0) begin
            @(posedge ref_clk);
            check_outputs("settling");
            if (++cycles > 200)
                $fatal(1, "bench broken: the dividers were never released");
        end
        repeat (40) @(posedge ref_clk);
        check_outputs("band search running");
        apb(1'b0, 8'h0C, 16'h0000, read);
        check_outputs("after a gain read");

        unknown_outputs = 0;
        for (int i = 0; i < OUTPUTS; i++)
            unknown_outputs += seen_unknown[i];
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "bench broken: time-out");
    end

endmodule
