// ============================================================================
// accumulator_cosim.sv    accumulator wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ps/1ps

// One input and one output vector, because d_cosim maps ports by position.
module accumulator_cosim #(
    parameter logic [20:0] RATIO  = 21'd1922389,
    parameter logic [15:0] GAIN   = 16'd20288,
    parameter logic [15:0] PRESET = 16'd40000
) (
    input  logic [1:0]  in,
    output logic [12:0] out
);

    logic [3:0]  p;
    logic [8:0]  code;
    logic [15:0] residue;

    accumulator core (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .ratio   (RATIO),
        .gain    (GAIN),
        .preset  (PRESET),
        .p       (p),
        .code    (code),
        .residue (residue)
    );

    assign out = {code, p};

endmodule
