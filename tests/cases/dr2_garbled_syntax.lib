/* Test input written for brinkliberty's tool tests: the Y pin's group is never closed. */
library ("dr2_garbled_syntax") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") {
        area : 16.2656;
        pin ("A") {
            direction : "input";
            capacitance : 0.018;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.012, 0.016, 0.05", \
                        "0.024, 0.028, 0.062", \
                        "0.13, 0.134, 0.17");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.015, 0.021, 0.074", \
                        "0.03, 0.036, 0.089", \
                        "0.165, 0.171, 0.224");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.006, 0.013, 0.08", \
                        "0.03, 0.036, 0.1", \
                        "0.16, 0.165, 0.22");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.009, 0.02, 0.13", \
                        "0.035, 0.045, 0.15", \
                        "0.17, 0.18, 0.28");
                }
            }
    }
}
