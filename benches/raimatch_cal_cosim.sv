// =============================================================================
// raimatch_cal_cosim.sv    raimatch_cal on d_cosim's two vectors
// =============================================================================

`timescale 1ns / 1ps

// d_cosim passes one input and one output vector, first node as the MSB
module raimatch_cal_cosim (
    input  logic [3:0]  in,
    output logic [10:0] out
);

    raimatch_cal calibration (
        .clk    (in[3]),
        .pd     (in[2]),
        .speed  (in[1]),
        .cmp    (in[0]),
        .code   (out[10:4]),
        .hold   (out[3]),
        .strobe (out[2]),
        .swap   (out[1]),
        .ready  (out[0])
    );

endmodule
