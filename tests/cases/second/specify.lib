/* A cut-down tt Liberty for the specify check's tests, written for them */
library ("case") {
    cell ("efmir_arbstage_x1") {
        pin ("YA") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.003");
                    values ("0.1, 0.2", \
                            "0.3, 0.187852");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.003");
                    values ("0.1, 0.2", \
                            "0.3, 0.232049");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "non_unate";
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.003");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
            }
        }
    }
}
