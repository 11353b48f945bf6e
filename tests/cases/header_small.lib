/* Kit-style header and three cells for the grid reader */
library ("header_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    /* loads listed first on purpose */
    lu_table_template ("load_major_3_2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("0.001, 0.01, 0.1");
        index_2("0.02, 0.4");
    }
    lu_table_template ("slew_major_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("slew_only_2") {
        variable_1 : "input_net_transition";
        index_1("1, 2");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("load_major_3_2") {
                    values("1, 2", \
                           "3, 4", \
                           "5, 6");
                }
                rise_transition ("scalar") {
                    values("0.1");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("slew_major_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.002, 0.2");
                    values("1, 2", \
                           "3, 4");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("slew_only_2") {
                    index_1("0.05, 0.5");
                    values("1, 2");
                }
            }
        }
    }
}
