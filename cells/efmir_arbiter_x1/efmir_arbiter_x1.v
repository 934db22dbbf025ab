// efmir_arbiter_x1 behavioural model
//
// Two cross-coupled NAND2, a Seitz filter on each storage node and two
// inverters from each filter to its output. A and B both low reset the cell
// with Q = QN = 0, and the first input to rise wins (A gives Q = 1, B gives
// QN = 1) until it falls, which hands the decision to the other input at
// once if that one is high. A second input that rises within RACE_WINDOW_NS
// of the first starts a race settled by device mismatch: both outputs are x
// for RESOLUTION_NS, then Q takes the instance parameter RESPONSE and QN its
// complement.

`timescale 1ns / 1ps
`celldefine
module efmir_arbiter_x1 (
    input  wire A,
    input  wire B,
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
    parameter real RESOLUTION_NS = 14.08;

    // A lead of up to 0.1 ns is a race. That is 30 times the arbiter's own
    // offset sigma as a time at tt (3.4 ps), so a lead that its mismatch
    // could still turn is never given a winner.
    parameter real RACE_WINDOW_NS = 0.1;

    // Input changes so far, and the change whose wait has run out. Any input
    // change drops the wait that is running.
    integer change = 0, expired = 0;
    reg [1:0] last = 2'b00;

    // The leader is given only when the window closes. The specify delays
    // (0.247 ns and more at tt) hide that, but without them, or with
    // shorter annotated delays, its output comes up to RACE_WINDOW_NS late.
    task update;
    begin
        change = change + 1;
        case ({A, B})
            2'b00: {Q, QN} = 2'b00;
            2'b10, 2'b01:
                if (last === 2'b00)
                    expired <= #(RACE_WINDOW_NS) change;
                else
                    {Q, QN} = {A, B};
            2'b11:
                if (last === 2'b00 || {Q, QN} === 2'b00) begin
                    {Q, QN} = 2'bxx;
                    expired <= #(RESOLUTION_NS) change;
                end
            default: {Q, QN} = 2'bxx;
        endcase
        last = {A, B};
    end
    endtask

    // An input that is constant from time 0 makes no event, so look once at the start
    initial #0 update;
    always @(A or B) update;

    always @(expired)
        if (expired == change)
            {Q, QN} = ({A, B} === 2'b11) ? {RESPONSE, ~RESPONSE} : {A, B};
endmodule
`endcelldefine
