/* nearest.lib with its loads in fF */
library ("nearest") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "ff");
    lu_table_template ("delay_4x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }

    cell ("nearest_a") {
        area : 5.0;
        pin ("A") {
            direction : input;
            capacitance : 2;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_4x4") {
                    index_1 ("0.02, 0.09, 0.13, 0.5");
                    index_2 ("2, 6, 11, 50");
                    values ("0.111, 0.112, 0.113, 0.114", \
                            "0.121, 0.122, 0.123, 0.124", \
                            "0.131, 0.132, 0.133, 0.134", \
                            "0.141, 0.142, 0.143, 0.144");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.02, 0.09, 0.13, 0.5");
                    index_2 ("2, 6, 11, 50");
                    values ("0.211, 0.212, 0.213, 0.214", \
                            "0.221, 0.222, 0.223, 0.224", \
                            "0.231, 0.232, 0.233, 0.234", \
                            "0.241, 0.242, 0.243, 0.244");
                }
            }
        }
    }

    cell ("nearest_b") {
        area : 5.0;
        pin ("A") {
            direction : input;
            capacitance : 2;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_4x4") {
                    index_1 ("0.02, 0.08, 0.105, 0.5");
                    index_2 ("2, 8.5, 13, 50");
                    values ("0.311, 0.312, 0.313, 0.314", \
                            "0.321, 0.322, 0.323, 0.324", \
                            "0.331, 0.332, 0.333, 0.334", \
                            "0.341, 0.342, 0.343, 0.344");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.02, 0.08, 0.105, 0.5");
                    index_2 ("2, 8.5, 13, 50");
                    values ("0.411, 0.412, 0.413, 0.414", \
                            "0.421, 0.422, 0.423, 0.424", \
                            "0.431, 0.432, 0.433, 0.434", \
                            "0.441, 0.442, 0.443, 0.444");
                }
            }
        }
    }

    cell ("logic_1") {
        area : 5.0;
        pin ("A1") {
            direction : input;
            capacitance : 2;
        }
        pin ("A2") {
            direction : input;
            capacitance : 2;
        }
        pin ("B1") {
            direction : input;
            capacitance : 2;
        }
        pin ("Y") {
            direction : output;
            function : "!((A1 & A2) | B1)";
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.511, 0.512", \
                            "0.521, 0.522");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.611, 0.612", \
                            "0.621, 0.622");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.511, 0.512", \
                            "0.521, 0.522");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.611, 0.612", \
                            "0.621, 0.622");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.511, 0.512", \
                            "0.521, 0.522");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.611, 0.612", \
                            "0.621, 0.622");
                }
            }
        }
    }

    cell ("mixed_1") {
        area : 5.0;
        pin ("A") {
            direction : input;
            capacitance : 2;
        }
        pin ("B") {
            direction : input;
            capacitance : 2;
        }
        pin ("C") {
            direction : input;
            capacitance : 2;
        }
        pin ("Y") {
            direction : output;
            function : "A ^ B & C";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.711, 0.712", \
                            "0.721, 0.722");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.811, 0.812", \
                            "0.821, 0.822");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.711, 0.712", \
                            "0.721, 0.722");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.811, 0.812", \
                            "0.821, 0.822");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.711, 0.712", \
                            "0.721, 0.722");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("1, 20");
                    values ("0.811, 0.812", \
                            "0.821, 0.822");
                }
            }
        }
    }

    cell ("bare_1") {
        area : 1.0;
    }
}
