// Races of the three storing cells against their resolution time, both values of RESPONSE
`timescale 1ns / 1ps
module tb_race;
    reg en = 1'b0, set_n = 1'b0, reset_n = 1'b0, a = 1'b0, b = 1'b0;

    // One instance takes its own resolution time, as one corner's would be given
    localparam real SHORT_NS = 4.0;

    wire [1:0] latch0, latch1, latch_short, sr0, sr1, arbiter0, arbiter1;

    efmir_latch_x1 #(.RESPONSE(1'b0)) latch0_dut (.EN(en), .Q(latch0[1]), .QB(latch0[0]));
    efmir_latch_x1 #(.RESPONSE(1'b1)) latch1_dut (.EN(en), .Q(latch1[1]), .QB(latch1[0]));
    efmir_latch_x1 #(.RESPONSE(1'b1), .RESOLUTION_NS(SHORT_NS)) latch_short_dut (
        .EN(en), .Q(latch_short[1]), .QB(latch_short[0]));
    efmir_nandsr_x1 #(.RESPONSE(1'b0)) sr0_dut (.S_N(set_n), .R_N(reset_n), .Q(sr0[1]), .QN(sr0[0]));
    efmir_nandsr_x1 #(.RESPONSE(1'b1)) sr1_dut (.S_N(set_n), .R_N(reset_n), .Q(sr1[1]), .QN(sr1[0]));
    efmir_arbiter_x1 #(.RESPONSE(1'b0)) arbiter0_dut (.A(a), .B(b), .Q(arbiter0[1]), .QN(arbiter0[0]));
    efmir_arbiter_x1 #(.RESPONSE(1'b1)) arbiter1_dut (.A(a), .B(b), .Q(arbiter1[1]), .QN(arbiter1[0]));

    // Each default as the view states it, and a capture 10 ps either side
    real latch_ns, sr_ns, arbiter_ns;
    localparam real MARGIN_NS = 0.01;

    task show_latch(input [8*24-1:0] step);
        $display("%0s %b %b %b", step, latch0, latch1, latch_short);
    endtask
    task show_sr(input [8*24-1:0] step);
        $display("%0s %b %b", step, sr0, sr1);
    endtask
    task show_arbiter(input [8*24-1:0] step);
        $display("%0s %b %b", step, arbiter0, arbiter1);
    endtask

    initial begin
        latch_ns = latch0_dut.RESOLUTION_NS;
        sr_ns = sr0_dut.RESOLUTION_NS;
        arbiter_ns = arbiter0_dut.RESOLUTION_NS;
        $display("resolution %0.2f %0.2f %0.2f", latch_ns, sr_ns, arbiter_ns);

        // latch_x1: EN rising races
        #1 show_latch("latch_reset");
        en = 1'b1;
        #(SHORT_NS - MARGIN_NS) show_latch("latch_short_before");
        #(2 * MARGIN_NS) show_latch("latch_short_after");
        #(latch_ns - SHORT_NS - 2 * MARGIN_NS) show_latch("latch_before");
        #(2 * MARGIN_NS) show_latch("latch_after");
        #1 en = 1'b0;
        #1 show_latch("latch_cleared");

        // EN falling in the race drops it, and the next rise starts again
        en = 1'b1;
        #2 en = 1'b0;
        #1 show_latch("latch_left");
        en = 1'b1;
        #(latch_ns - 3 + MARGIN_NS) show_latch("latch_first_race_over");
        #(3 - 2 * MARGIN_NS) show_latch("latch_second_before");
        #(2 * MARGIN_NS) show_latch("latch_second_after");
        #1 en = 1'b0;

        // nandsr_x1: both released in one time step race
        #1 show_sr("sr_reset");
        set_n = 1'b1;
        reset_n = 1'b1;
        #(sr_ns - MARGIN_NS) show_sr("sr_before");
        #(2 * MARGIN_NS) show_sr("sr_after");
        #1 set_n = 1'b0;
        reset_n = 1'b0;
        #1 show_sr("sr_cleared");

        // Setting in the race ends it
        set_n = 1'b1;
        reset_n = 1'b1;
        #2 set_n = 1'b0;
        #1 show_sr("sr_set");
        #(sr_ns - 3 + MARGIN_NS) show_sr("sr_set_race_over");
        reset_n = 1'b0;

        // Releases 0.2 ns apart within one whole ns are no race
        #($ceil($realtime) + 1.1 - $realtime) reset_n = 1'b1;
        #0.2 set_n = 1'b1;
        #1 show_sr("sr_apart");
        #(sr_ns) show_sr("sr_apart_later");
        set_n = 1'b0;
        reset_n = 1'b0;

        // arbiter_x1: both rising in one time step race
        #1 show_arbiter("arbiter_reset");
        a = 1'b1;
        b = 1'b1;
        #(arbiter_ns - MARGIN_NS) show_arbiter("arbiter_together_before");
        #(2 * MARGIN_NS) show_arbiter("arbiter_together_after");
        #1 a = 1'b0;
        b = 1'b0;
        #1 show_arbiter("arbiter_cleared");

        // B 50 ps behind A is within the window, and the race runs from B
        a = 1'b1;
        #0.05 b = 1'b1;
        #(arbiter_ns - MARGIN_NS) show_arbiter("arbiter_window_before");
        #(2 * MARGIN_NS) show_arbiter("arbiter_window_after");
        #1 a = 1'b0;
        b = 1'b0;

        // B 120 ps behind A is a clear lead: Q after the A => Q rise delay
        // that the test writes (0.155 ns), held through B and handed to B
        // when A falls
        #1 a = 1'b1;
        #0.12 b = 1'b1;
        #0.025 show_arbiter("arbiter_lead_early");
        #0.02 show_arbiter("arbiter_lead");
        #(arbiter_ns) show_arbiter("arbiter_lead_held");
        a = 1'b0;
        #1 show_arbiter("arbiter_handed_over");
        b = 1'b0;

        // A falling in a race hands it to B at once
        #1 a = 1'b1;
        b = 1'b1;
        #2 a = 1'b0;
        #1 show_arbiter("arbiter_left");
        #(arbiter_ns - 3 + MARGIN_NS) show_arbiter("arbiter_left_race_over");
        $finish;
    end
endmodule
