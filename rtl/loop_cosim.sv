// ============================================================================
// loop_cosim.sv           ctrl_cosim narrowed to the loop bench's outputs
// ============================================================================

`timescale 1ps/1ps

// ngspice-45's Icarus bridge never leaves time 0 with ctrl_cosim's 33-bit
// output vector, so the all-transistor run takes only what it drives:
// out = {code[8:0], p[3:0], btrim[5:0]}. Each divided edge also prints the
// gain loop's g and btrim to the simulator's log.
module loop_cosim #(
    parameter bit          LOCKED = 1'b1,
    parameter logic [20:0] RATIO  = 21'd1922389,
    parameter logic [15:0] GAIN   = 16'd20288,
    parameter logic [15:0] PRESET = 16'd40000,
    parameter logic [4:0]  BAND   = 5'd16,
    parameter logic [2:0]  TRIM   = 3'd4,
    parameter logic [5:0]  BTRIM  = 6'd32
) (
    input  logic [3:0]  in,
    output logic [18:0] out
);

    logic [32:0] all_outputs;

    ctrl_cosim #(
        .LOCKED (LOCKED),
        .RATIO  (RATIO),
        .GAIN   (GAIN),
        .PRESET (PRESET),
        .BAND   (BAND),
        .TRIM   (TRIM),
        .BTRIM  (BTRIM)
    ) logic_core (
        .in  (in),
        .out (all_outputs)
    );

    // code is bits 25:17, btrim 16:11 and p 5:2 of ctrl_cosim's vector
    assign out = {all_outputs[25:17], all_outputs[5:2], all_outputs[16:11]};

    // ---- calibration trace -------------------------------------------------
    // Printed only while rst_n is high. The bench's reset source starts high,
    // so the records before its first fall still read x and are dropped by
    // the reader.
    always @(posedge in[1])
        if (in[2] === 1'b1)
            $display("lms_trace t_ps=%0t gain=%0d btrim=%0d", $time,
                     logic_core.core.gain, all_outputs[16:11]);

endmodule
