/* Hand-written tables for tests/converge.test: the finer run */
library ("finer") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_2x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }

    cell ("two_1") {
        area : 5.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.1, 0.2, 0.3", \
                            "0.4, 0.5, 0.6");
                }
                cell_fall ("delay_2x3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.03, 0.04", \
                            "0.05, 0.06, 0.07");
                }
                rise_transition ("delay_2x3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.01, 0.02, 0.03", \
                            "0.04, 0.05, 0.06");
                }
                fall_transition ("delay_2x3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.011, 0.021, 0.031", \
                            "0.041, 0.051, 0.061");
                }
            }
        }
    }
}
