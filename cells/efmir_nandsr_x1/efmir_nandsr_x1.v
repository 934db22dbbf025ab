// efmir_nandsr_x1 behavioural model
//
// Two cross-coupled NAND2 with output inverters. S_N and R_N both low hold
// both storage nodes high, so Q = QN = 0. When both rise in the same time
// step the race is settled by device mismatch: both outputs are x for
// RESOLUTION_NS, then Q takes the instance parameter RESPONSE and QN its
// complement. Any other sequence is an ordinary SR latch with active-low set
// and reset.

`timescale 1ns / 1ps
`celldefine
module efmir_nandsr_x1 (
    input  wire S_N,
    input  wire R_N,
    output reg  Q,
    output reg  QN
`ifdef USE_POWER_PINS
   ,inout  wire VPWR,
    inout  wire VGND
`endif
);
    parameter [0:0] RESPONSE = 1'b0;

    // The largest efmir_resolution_ns of the four corners, which efmir lib
    // writes in. An instance can give one corner's value instead.
    parameter real RESOLUTION_NS = 18.47;

    // Both inputs low, and when they last stopped being both low. This takes
    // $realtime, because $time rounds to whole ns and would take two releases
    // up to 1 ns apart for a race.
    reg  both_low = 1'b0;
    real left_both_low = 0.0;

    // Input changes so far, and the change whose wait has run out. Any input
    // change drops the wait that is running.
    integer change = 0, expired = 0;

    task update;
    begin
        change = change + 1;
        if (both_low && !(S_N === 1'b0 && R_N === 1'b0))
            left_both_low = $realtime;
        both_low = (S_N === 1'b0 && R_N === 1'b0);

        case ({S_N, R_N})
            2'b00: {Q, QN} = 2'b00;
            2'b01: {Q, QN} = 2'b10;
            2'b10: {Q, QN} = 2'b01;
            2'b11: if (left_both_low == $realtime) begin
                {Q, QN} = 2'bxx;
                expired <= #(RESOLUTION_NS) change;
            end
            default: {Q, QN} = 2'bxx;
        endcase
    end
    endtask

    // An input that is constant from time 0 makes no event, so look once at the start
    initial #0 update;
    always @(S_N or R_N) update;

    always @(expired)
        if (expired == change)
            {Q, QN} = {RESPONSE, ~RESPONSE};
endmodule
`endcelldefine
