// Reset, evaluate and hold of the two first cells, both values of RESPONSE
`timescale 1ns / 1ps
module tb_models;
    reg en = 1'b0, set_n = 1'b0, reset_n = 1'b0;
    wire latch0_q, latch0_qb, latch1_q, latch1_qb;
    wire sr0_q, sr0_qn, sr1_q, sr1_qn;

    efmir_latch_x1 #(.RESPONSE(1'b0)) latch0 (.EN(en), .Q(latch0_q), .QB(latch0_qb));
    efmir_latch_x1 #(.RESPONSE(1'b1)) latch1 (.EN(en), .Q(latch1_q), .QB(latch1_qb));
    efmir_nandsr_x1 #(.RESPONSE(1'b0)) sr0 (.S_N(set_n), .R_N(reset_n), .Q(sr0_q), .QN(sr0_qn));
    efmir_nandsr_x1 #(.RESPONSE(1'b1)) sr1 (.S_N(set_n), .R_N(reset_n), .Q(sr1_q), .QN(sr1_qn));

    task show(input [8*12-1:0] step);
        $display("%0s latch %b%b %b%b sr %b%b %b%b", step, latch0_q, latch0_qb, latch1_q, latch1_qb,
                 sr0_q, sr0_qn, sr1_q, sr1_qn);
    endtask

    initial begin
        #1 show("reset");
        en = 1'b1; set_n = 1'b1; reset_n = 1'b1;

        // past the default RESOLUTION_NS of every cell
        #40 show("evaluate");
        #5 show("hold");
        reset_n = 1'b0;
        #1 show("sr_reset");
        reset_n = 1'b1;
        #1 show("sr_hold");
        set_n = 1'b0;
        #1 show("sr_set");
        reset_n = 1'b0;
        #1 show("both_low");
        set_n = 1'b1;
        #1 reset_n = 1'b1;
        #1 show("set_first");
        en = 1'b0;
        #1 show("latch_reset");
        $finish;
    end
endmodule
