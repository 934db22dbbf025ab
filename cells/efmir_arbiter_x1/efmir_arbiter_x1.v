// efmir_arbiter_x1 behavioural model
//
// Two cross-coupled NAND2 with a Seitz filter on each output. A and B both
// low reset the cell with Q = QN = 0, and the first input to rise wins (A
// gives Q = 1, B gives QN = 1) until it falls, which hands the decision to
// the other input at once if that one is high. When both rise in the same
// time step the race is settled by device mismatch, taken here from the
// instance parameter RESPONSE.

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

    // Both inputs low, and when they last stopped being both low
    reg  both_low = 1'b0;
    time left_both_low = 0;

    task update;
    begin
        if (both_low && !(A === 1'b0 && B === 1'b0))
            left_both_low = $time;
        both_low = (A === 1'b0 && B === 1'b0);

        case ({A, B})
            2'b00: {Q, QN} = 2'b00;
            2'b10: {Q, QN} = 2'b10;
            2'b01: {Q, QN} = 2'b01;
            2'b11: if (left_both_low == $time) {Q, QN} = {RESPONSE, ~RESPONSE};
            default: {Q, QN} = 2'bxx;
        endcase
    end
    endtask

    // An input that is constant from time 0 makes no event, so look once at the start
    initial #0 update;
    always @(A or B) update;
endmodule
`endcelldefine
