// Routed test block of every row cell, each output on its own port

module core32 (
    input  wire       en,
    input  wire       s_n,
    input  wire       r_n,
    output wire [7:0] latch_q,
    output wire [7:0] latch_qb,
    output wire [7:0] nandsr_q,
    output wire [7:0] nandsr_qn,
    input  wire       launch,
    input  wire [2:0] challenge,
    output wire       arbiter_q,
    output wire       arbiter_qn
);

    // latch bits
    efmir_latch_x1 latch0 (.EN(en), .Q(latch_q[0]), .QB(latch_qb[0]));
    efmir_latch_x1 latch1 (.EN(en), .Q(latch_q[1]), .QB(latch_qb[1]));
    efmir_latch_x1 latch2 (.EN(en), .Q(latch_q[2]), .QB(latch_qb[2]));
    efmir_latch_x1 latch3 (.EN(en), .Q(latch_q[3]), .QB(latch_qb[3]));
    efmir_latch_x1 latch4 (.EN(en), .Q(latch_q[4]), .QB(latch_qb[4]));
    efmir_latch_x1 latch5 (.EN(en), .Q(latch_q[5]), .QB(latch_qb[5]));
    efmir_latch_x1 latch6 (.EN(en), .Q(latch_q[6]), .QB(latch_qb[6]));
    efmir_latch_x1 latch7 (.EN(en), .Q(latch_q[7]), .QB(latch_qb[7]));

    // SR bits
    efmir_nandsr_x1 nandsr0 (.S_N(s_n), .R_N(r_n), .Q(nandsr_q[0]), .QN(nandsr_qn[0]));
    efmir_nandsr_x1 nandsr1 (.S_N(s_n), .R_N(r_n), .Q(nandsr_q[1]), .QN(nandsr_qn[1]));
    efmir_nandsr_x1 nandsr2 (.S_N(s_n), .R_N(r_n), .Q(nandsr_q[2]), .QN(nandsr_qn[2]));
    efmir_nandsr_x1 nandsr3 (.S_N(s_n), .R_N(r_n), .Q(nandsr_q[3]), .QN(nandsr_qn[3]));
    efmir_nandsr_x1 nandsr4 (.S_N(s_n), .R_N(r_n), .Q(nandsr_q[4]), .QN(nandsr_qn[4]));
    efmir_nandsr_x1 nandsr5 (.S_N(s_n), .R_N(r_n), .Q(nandsr_q[5]), .QN(nandsr_qn[5]));
    efmir_nandsr_x1 nandsr6 (.S_N(s_n), .R_N(r_n), .Q(nandsr_q[6]), .QN(nandsr_qn[6]));
    efmir_nandsr_x1 nandsr7 (.S_N(s_n), .R_N(r_n), .Q(nandsr_q[7]), .QN(nandsr_qn[7]));

    // arbiter chain: one launch edge races down both paths
    wire [2:0] race_a, race_b;
    efmir_arbstage_x1 stage0 (.A(launch), .B(launch), .C(challenge[0]), .YA(race_a[0]), .YB(race_b[0]));
    efmir_arbstage_x1 stage1 (.A(race_a[0]), .B(race_b[0]), .C(challenge[1]), .YA(race_a[1]), .YB(race_b[1]));
    efmir_arbstage_x1 stage2 (.A(race_a[1]), .B(race_b[1]), .C(challenge[2]), .YA(race_a[2]), .YB(race_b[2]));
    efmir_arbiter_x1 arbiter (.A(race_a[2]), .B(race_b[2]), .Q(arbiter_q), .QN(arbiter_qn));

endmodule
