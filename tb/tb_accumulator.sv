// ============================================================================
// tb_accumulator.sv       self-checking testbench of the accumulator
// ============================================================================

`timescale 1ns/1ps

module tb_accumulator;

    localparam int    EDGES  = 3000;
    localparam real   PERIOD = 6.667;
    localparam longint ONE   = 64'd65536;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [20:0] ratio;
    logic [15:0] gain;
    logic [15:0] preset;
    logic [3:0]  p;
    logic [8:0]  code;
    logic [15:0] residue;

    bit clock_running = 1'b0;
    int passed = 0;
    int failed = 0;
    int unknown = 0;

    accumulator dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .ratio   (ratio),
        .gain    (gain),
        .preset  (preset),
        .p       (p),
        .code    (code),
        .residue (residue)
    );

    // ---- reference model ---------------------------------------------------
    function automatic longint expected_code(longint g, longint r);
        longint rounded;
        rounded = (g * r + 64'd2097152) / 64'd4194304;
        return (rounded > 511) ? 511 : rounded;
    endfunction

    function automatic longint nearest_ratio(real n);
        return longint'($floor(n * 65536.0 + 0.5));
    endfunction

    // ---- checks ------------------------------------------------------------
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20) $display("FAIL %0t: %s", $time, what);
        end
    endtask

    // Reduce each output rather than call $isunknown on a concatenation,
    // which Icarus 13 reports as unknown even when every bit is known.
    task automatic check_known(input string where);
        if ((^p) === 1'bx || (^code) === 1'bx || (^residue) === 1'bx) begin
            unknown++;
            check(1'b0, $sformatf("unknown output %s: p=%b code=%b residue=%b", where, p, code, residue));
        end
    endtask

    task automatic check_reset_values(input string where);
        check_known(where);
        check(residue == preset, $sformatf("%s: residue %0d, preset %0d", where, residue, preset));
        check(p == ratio[20:16] - 16, $sformatf("%s: p %0d for Nint %0d", where, p, ratio[20:16]));
        check(code == expected_code(gain, preset),
              $sformatf("%s: code %0d, expected %0d (gain %0d preset %0d)",
                        where, code, expected_code(gain, preset), gain, preset));
    endtask

    // ---- one channel, EDGES divided edges from reset -----------------------
    task automatic run_channel(input real n_true, input longint g, input longint start, input string name);
        longint fixed;
        longint frac;
        longint nint;
        longint acc;
        longint count;
        longint first;
        longint carry;
        longint previous;
        real    error;
        real    worst;

        fixed = nearest_ratio(n_true);
        nint  = fixed / ONE;
        frac  = fixed % ONE;
        ratio  = fixed[20:0];
        gain   = g[15:0];
        preset = start[15:0];

        // reset, released just after a falling edge
        rst_n = 1'b0;
        #(3 * PERIOD);
        check_reset_values({name, " in reset"});
        @(negedge clk);
        #(PERIOD / 8) rst_n = 1'b1;
        #(PERIOD / 8);
        check_reset_values({name, " after release"});

        acc   = start;
        first = start;
        count = 0;
        worst = 0.0;
        for (int k = 1; k <= EDGES; k++) begin
            // values for edge k, held since edge k-1
            check_known($sformatf("%s edge %0d", name, k));
            check(residue == acc, $sformatf("%s edge %0d: residue %0d, expected %0d", name, k, residue, acc));
            // the code holds edge k-1's value until the falling edge, then
            // follows
            if (k > 1) begin
                check(code == expected_code(g, previous),
                      $sformatf("%s edge %0d: code %0d moved before the falling edge", name, k, code));
                @(negedge clk);
                #(PERIOD / 8);
                check_known($sformatf("%s edge %0d, falling", name, k));
            end
            check(code == expected_code(g, acc),
                  $sformatf("%s edge %0d: code %0d, expected %0d", name, k, code, expected_code(g, acc)));
            count += 16 + p;

            // count to edge k is k*N - r_k plus the constant r_1 - f of the reset
            check(count * ONE + acc - k * fixed == first - frac,
                  $sformatf("%s edge %0d: count %0d against k*N - r_k", name, k, count));
            error = real'(count) + real'(acc) / 65536.0 - k * n_true - real'(first - frac) / 65536.0;
            if (error < 0) error = -error;
            if (error > worst) worst = error;
            check(error <= k / 131072.0 + 1e-9,
                  $sformatf("%s edge %0d: count off the true N by %g", name, k, error));

            @(posedge clk);
            #(PERIOD / 4);

            // reference for edge k+1
            previous = acc;
            acc   = acc + frac;
            carry = acc / ONE;
            acc   = acc % ONE;
            check(p == nint + carry - 16,
                  $sformatf("%s edge %0d: p %0d, expected %0d", name, k + 1, p, nint + carry - 16));
        end
        $display("%-14s N=%9.5f  frac=%5d  gain=%5d  preset=%5d  worst count error %.2e",
                 name, n_true, frac, g, start, worst);
    endtask

    // ---- clock -------------------------------------------------------------
    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // ---- code rounding and saturation, at reset ----------------------------
    task automatic check_code_at(input longint g, input longint r, input longint want);
        gain   = g[15:0];
        preset = r[15:0];
        #1;
        check_known("rounding");
        check(code == want, $sformatf("gain %0d residue %0d: code %0d, expected %0d", g, r, code, want));
    endtask

    // ---- sequence ----------------------------------------------------------
    initial begin
        longint g;
        longint r;

        ratio  = nearest_ratio(30.25);
        gain   = 16'd20288;
        preset = 16'd0;

        // reset without any clock, from an unknown level
        #1 rst_n = 1'b0;
        #1;
        check_reset_values("power-up reset");

        // rounding ties and the saturation knee
        check_code_at(64, 32768, 1);
        check_code_at(64, 32767, 0);
        check_code_at(128, 16384, 1);
        check_code_at(192, 32768, 2);
        check_code_at(20288, 0, 0);
        check_code_at(20288, 65535, 317);
        check_code_at(32704, 65535, 511);
        check_code_at(32768, 65535, 511);
        check_code_at(32768, 65408, 511);
        check_code_at(65535, 65535, 511);
        check_code_at(32704, 65471, 510);
        check_code_at(32704, 65472, 511);
        for (int i = 0; i < 2000; i++) begin
            g = $urandom_range(0, 65535);
            r = $urandom_range(0, 65535);
            check_code_at(g, r, expected_code(g, r));
        end

        // channels
        clock_running = 1'b1;
        run_channel(29.0 + 1.0 / 3.0,   20288, 0,     "29+1/3");
        run_channel(29.5,               20288, 40000, "29.5");
        run_channel(30.0 + 1.0 / 150.0, 20288, 65535, "30+1/150");
        run_channel(30.0 + 1.0 / 256.0, 24000, 12345, "30+1/256");
        run_channel(30.0,               20288, 0,     "30.0");
        run_channel(30.0,               20288, 51234, "30.0 preset");
        run_channel(30.67,              20288, 1,     "30.67");
        run_channel(30.67,              36000, 30000, "30.67 sat");
        run_channel(29.0 + 1.0 / 3.0,   65535, 65535, "29+1/3 sat");

        // reset in the middle of a cycle, clock running
        #(PERIOD * 0.37);
        rst_n = 1'b0;
        #0.1;
        check_reset_values("reset mid-cycle");
        @(posedge clk);
        #0.1;
        check_reset_values("reset held over a clock");
        rst_n = 1'b1;

        $display("accumulator_unknown_outputs = %0d", unknown);
        $display("accumulator_failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "accumulator testbench failed");
        $finish(0);
    end

endmodule
