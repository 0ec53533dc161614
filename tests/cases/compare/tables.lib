/* Hand-written tables for tests/compare.test */
library (tables) {
    cell ("two_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("1.0, 2.0", \
                            "3.0, 5.0");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("10.0, 20.0", \
                            "30.0, 50.0");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("0.001, 0.002", "0.003, 0.004");
                }
                fall_power ("power_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("0.0005, 0.0005", "0.0005, 0.0005");
                }
            }
        }
    }
    cell ("falling_1") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1 ("0.3, 0.1");
                    index_2 ("0.01, 0.03");
                    values ("1.0, 2.0", "3.0, 5.0");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("1.0, 2.0", "3.0, 5.0");
                }
            }
        }
    }
    cell ("garbled_1") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("1.0, 2.0", "3.0, x");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("1.0, 2.0, 3.0");
                }
            }
        }
    }
}
