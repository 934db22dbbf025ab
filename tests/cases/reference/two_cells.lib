/* Two made-up cells in the hs Liberty's layout, for the table reader */
library ("cases") {
    cell ("kit_inv") {
        pin ("A") {
            capacitance : 0.003;
        }
        pin ("Y") {
            function : "(!A)";
            timing () {
                cell_fall ("delay_template2x3") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0000000000, 0.0100000000, 0.1000000000");
                    values("0.0100000000, 0.0300000000, 0.2100000000", \
                        "0.0200000000, 0.0400000000, 0.2200000000");
                }
                related_pin : "A";
            }
        }
    }
    cell ("kit_garbled") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_fall ("delay_template2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.0, 0.01");
                    values("0.01, 0.03", "0.02, 0.O4");
                }
                cell_rise ("delay_template2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.0, 0.01");
                    values("0.01, 0.03", "0.02");
                }
            }
        }
    }
}
