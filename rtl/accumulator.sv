// ============================================================================
// accumulator.sv          first-order fractional accumulator and DTC code
// ============================================================================

`timescale 1ns/1ps

module accumulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [20:0] ratio,
    input  logic [15:0] gain,
    input  logic [15:0] preset,
    output logic [3:0]  p,
    output logic [8:0]  code,
    output logic [15:0] residue
);

    // The divider counts 16 + p cycles between divided edges k-1 and k, with
    // n_k = Nint + c_k and c_k the carry of acc_k = acc_{k-1} + frac. Summed
    // over edges, the count to edge k is k*N - acc_k/2^16 plus a constant set
    // at reset, so edge k is early by r_k = acc_k/2^16 oscillator periods and
    // the DTC delays it by g*r_k codes.

    // ---- DTC code, round half up and saturate ------------------------------
    function automatic logic [8:0] dtc_code(input logic [15:0] g, input logic [15:0] r);
        logic [32:0] product;
        logic [10:0] rounded;
        product = g * r + 33'd2097152;
        rounded = product[32:22];
        return (rounded > 11'd511) ? 9'd511 : rounded[8:0];
    endfunction

    // ---- registers ---------------------------------------------------------
    logic        running;
    logic [15:0] residue_q;
    logic [3:0]  p_q;
    logic [8:0]  code_q;

    // ---- next edge ---------------------------------------------------------
    logic [15:0] residue_now;
    logic [16:0] sum;
    logic [4:0]  count;

    assign residue_now = running ? residue_q : preset;
    assign sum         = {1'b0, residue_now} + {1'b0, ratio[15:0]};
    assign count       = ratio[20:16] + {4'd0, sum[16]};

    // Every register resets to a constant and the first edge's values come
    // from the inputs until the first clock, because the divided clock is
    // stopped while the loop is held and the kit has no async-load flop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            residue_q <= '0;
            p_q       <= '0;
            code_q    <= '0;
        end else begin
            running   <= 1'b1;
            residue_q <= sum[15:0];
            p_q       <= count[3:0];
            code_q    <= dtc_code(gain, sum[15:0]);
        end
    end

    // The code moves on the falling edge, after the DTC has fired for the
    // edge in progress, because a DAC bit that switches during the ramp pulls
    // that edge by up to 15 ps. The DTC samples the new code when its reset
    // ends, well before the next rising edge.
    logic       running_fall;
    logic [8:0] code_fall;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running_fall <= 1'b0;
            code_fall    <= '0;
        end else begin
            running_fall <= running;
            code_fall    <= code_q;
        end
    end

    // ---- outputs -----------------------------------------------------------
    assign residue = residue_now;
    assign p       = running      ? p_q       : ratio[19:16];
    assign code    = running_fall ? code_fall : dtc_code(gain, preset);

endmodule
