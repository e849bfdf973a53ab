// ============================================================================
// ref_loss_cosim.sv       ctrl_cosim narrowed to hold and pfd_rst
// ============================================================================

`timescale 1ps/1ps

// ngspice-45's Icarus bridge never leaves time 0 with a 33-bit output vector
// (32 bits run), so only the two outputs that the ref_loss deck uses are
// brought out.
module ref_loss_cosim #(
    parameter bit LOCKED = 1'b1
) (
    input  logic [3:0] in,
    output logic [1:0] out
);

    logic [32:0] all_outputs;

    ctrl_cosim #(.LOCKED(LOCKED)) logic_core (
        .in  (in),
        .out (all_outputs)
    );

    // hold is bit 29 and pfd_rst bit 1 of ctrl_cosim's vector
    assign out = {all_outputs[29], all_outputs[1]};

endmodule
