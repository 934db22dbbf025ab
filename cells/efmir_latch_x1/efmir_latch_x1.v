// efmir_latch_x1 behavioural model
//
// EN low precharges both storage nodes, so Q = QB = 0. When EN rises the
// cross-coupled pair resolves by device mismatch, which the model cannot
// know: it takes the outcome from the instance parameter RESPONSE. EN high
// holds the result until EN falls again.

`timescale 1ns / 1ps
`celldefine
module efmir_latch_x1 (
    input  wire EN,
    output reg  Q,
    output reg  QB
`ifdef USE_POWER_PINS
   ,inout  wire VPWR,
    inout  wire VGND
`endif
);
    parameter [0:0] RESPONSE = 1'b0;

    task update;
        case (EN)
            1'b0: {Q, QB} = 2'b00;
            1'b1: if (Q === 1'b0 && QB === 1'b0) {Q, QB} = {RESPONSE, ~RESPONSE};
            default: {Q, QB} = 2'bxx;
        endcase
    endtask

    // An input that is constant from time 0 makes no event, so look once at the start
    initial #0 update;
    always @(EN) update;
endmodule
`endcelldefine
