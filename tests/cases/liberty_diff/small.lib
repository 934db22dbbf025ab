/* a two-cell library for the Liberty difference tests */
library ("small") {
    cell ("inv") {
        area : 4.8;
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.05");
                    values ("0.100, 0.200");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1 ("0.01, 0.05");
                    values ("0.010, 0.020");
                }
            }
        }
    }
}
