/* a cut of a Liberty file that efmir lib writes */
library ("efmir__ss_n55C_1v62") {
    define (efmir_resolution_ns, cell, float);
    cell ("efmir_latch_x1") {
        area : 4.7952;
        efmir_resolution_ns : 8.8o;
    }
    cell ("efmir_nandsr_x1") {
        area : 4.7952;
    }
    cell ("efmir_arbiter_x1") {
        efmir_resolution_ns : 1.5;
        efmir_resolution_ns : 1.6;
    }
}
