// efmir_latch_x1 behavioural model
//
// EN low precharges both storage nodes, so Q = QB = 0. When EN rises the
// cross-coupled pair resolves by device mismatch, which the model cannot
// know: it drives both outputs to x for RESOLUTION_NS, then gives the
// instance parameter RESPONSE on Q and its complement on QB. EN high holds
// the result until EN falls again.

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

    // The largest efmir_resolution_ns of the four corners, which efmir lib
    // writes in. An instance can give one corner's value instead.
    parameter real RESOLUTION_NS = 17.66;

    // Input changes so far, and the change whose wait has run out. Any input
    // change drops the wait that is running.
    integer change = 0, expired = 0;

    task update;
    begin
        change = change + 1;
        case (EN)
            1'b0: {Q, QB} = 2'b00;
            1'b1: if ({Q, QB} === 2'b00) begin
                {Q, QB} = 2'bxx;
                expired <= #(RESOLUTION_NS) change;
            end
            default: {Q, QB} = 2'bxx;
        endcase
    end
    endtask

    // An input that is constant from time 0 makes no event, so look once at the start
    initial #0 update;
    always @(EN) update;

    always @(expired)
        if (expired == change)
            {Q, QB} = {RESPONSE, ~RESPONSE};
endmodule
`endcelldefine
