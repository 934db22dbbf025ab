// efmir_arbstage_x1 behavioural model
//
// One stage of an arbiter chain: C low passes A to YA and B to YB, C high
// swaps them. The two paths have equal delay by construction.

`timescale 1ns / 1ps
`celldefine
module efmir_arbstage_x1 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire YA,
    output wire YB
`ifdef USE_POWER_PINS
   ,inout  wire VPWR,
    inout  wire VGND
`endif
);
    assign YA = C ? B : A;
    assign YB = C ? A : B;
endmodule
`endcelldefine
