// A cut-down view for the specify check's tests, written for them
module efmir_arbstage_x1 (input wire A, input wire C, output wire YA);
    assign YA = A & !C;
    // delays in ns from the tt Liberty tables at input slew 0.05 ns and load 0.003 pF
    specify
        (A => YA) = (0.187852, 0.232049);
        (C => YA) = 0.4;
    endspecify
endmodule
