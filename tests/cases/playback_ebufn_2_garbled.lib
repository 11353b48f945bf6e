/*
 * playback_ebufn_2
 * Written for the playback tests. The enable tables are those of an ideal three-state
 * buffer that closes a 1 kohm switch at TE_B's 50% point: Z moves from the other rail
 * with tau = 1 kohm x load, so fraction f is crossed -tau ln(1 - f) after TE_B's 50%
 * crossing, the delay is tau ln 2 and the 20% to 80% transition tau ln 4. The disable
 * tables are made up.
 * As playback_ebufn_2.lib with an extra enable group under !A that holds rise
 * tables, although A = 0 gives only a falling Z.
 * Corner tt_027C_1v80: process tt, 1.8 V, 27 C
 */
library ("playback_ebufn_2") {
    delay_model                   : table_lookup;
    time_unit                     : "1ns";
    voltage_unit                  : "1V";
    current_unit                  : "1mA";
    pulling_resistance_unit       : "1kohm";
    leakage_power_unit            : "1nW";
    input_threshold_pct_rise      : 50;
    input_threshold_pct_fall      : 50;
    output_threshold_pct_rise     : 50;
    output_threshold_pct_fall     : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library      : 1;
    nom_process                   : 1;
    nom_voltage                   : 1.8;
    nom_temperature               : 27;
    capacitive_load_unit (1.0000000000, "pf");

    operating_conditions ("tt_027C_1v80") {
        process     : 1;
        voltage     : 1.8;
        temperature : 27;
    }
    default_operating_conditions : "tt_027C_1v80";

    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB",  1.8);
    voltage_map ("VNB",  0);

    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }

    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
        pg_pin ("VPWR") {
            pg_type          : primary_power;
            related_bias_pin : "VPB";
            voltage_name     : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type          : primary_ground;
            related_bias_pin : "VNB";
            voltage_name     : "VGND";
        }
        pg_pin ("VPB") {
            pg_type             : nwell;
            physical_connection : device_layer;
            voltage_name        : "VPB";
        }
        pg_pin ("VNB") {
            pg_type             : pwell;
            physical_connection : device_layer;
            voltage_name        : "VNB";
        }
        pin ("A") {
            direction          : input;
            capacitance        : 0.002;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE_B") {
            direction          : input;
            capacitance        : 0.0042;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction          : output;
            function           : "A";
            three_state        : "TE_B";
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin  : "TE_B";
                timing_sense : negative_unate;
                timing_type  : three_state_enable;
                when         : "!A";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0346574, 0.138629", \
                             "0.0346574, 0.138629");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0346574, 0.138629", \
                             "0.0346574, 0.138629");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0693147, 0.277259", \
                             "0.0693147, 0.277259");
                    ecsm_waveform_set ("ecsm_13") {
                        index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
                        values  ("0.00101014, 0.00256466, 0.00526803, 0.0111572, 0.0178337, 0.0255413, 0.0346574, 0.0458145, 0.0601986, 0.0804719, 0.115129, 0.149787, 0.195601", \
                                 "0.00404054, 0.0102587, 0.0210721, 0.0446287, 0.071335, 0.102165, 0.138629, 0.183258, 0.240795, 0.321888, 0.460517, 0.599146, 0.782405", \
                                 "0.00101014, 0.00256466, 0.00526803, 0.0111572, 0.0178337, 0.0255413, 0.0346574, 0.0458145, 0.0601986, 0.0804719, 0.115129, 0.149787, 0.195601", \
                                 "0.00404054, 0.0102587, 0.0210721, 0.0446287, 0.071335, 0.102165, 0.138629, 0.183258, 0.240795, 0.321888, 0.460517, 0.599146, 0.782405");
                    }
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0693147, 0.277259", \
                             "0.0693147, 0.277259");
                    ecsm_waveform_set ("ecsm_13") {
                        index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
                        values  ("0.00101014, 0.00256466, 0.00526803, 0.0111572, 0.0178337, 0.0255413, 0.0346574, 0.0458145, 0.0601986, 0.0804719, 0.115129, 0.149787, 0.195601", \
                                 "0.00404054, 0.0102587, 0.0210721, 0.0446287, 0.071335, 0.102165, 0.138629, 0.183258, 0.240795, 0.321888, 0.460517, 0.599146, 0.782405", \
                                 "0.00101014, 0.00256466, 0.00526803, 0.0111572, 0.0178337, 0.0255413, 0.0346574, 0.0458145, 0.0601986, 0.0804719, 0.115129, 0.149787, 0.195601", \
                                 "0.00404054, 0.0102587, 0.0210721, 0.0446287, 0.071335, 0.102165, 0.138629, 0.183258, 0.240795, 0.321888, 0.460517, 0.599146, 0.782405");
                    }
                }
            }
            timing () {
                related_pin  : "TE_B";
                timing_sense : negative_unate;
                timing_type  : three_state_enable;
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0346574, 0.138629", \
                             "0.0346574, 0.138629");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0346574, 0.138629", \
                             "0.0346574, 0.138629");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0693147, 0.277259", \
                             "0.0693147, 0.277259");
                    ecsm_waveform_set ("ecsm_13") {
                        index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
                        values  ("0.00101014, 0.00256466, 0.00526803, 0.0111572, 0.0178337, 0.0255413, 0.0346574, 0.0458145, 0.0601986, 0.0804719, 0.115129, 0.149787, 0.195601", \
                                 "0.00404054, 0.0102587, 0.0210721, 0.0446287, 0.071335, 0.102165, 0.138629, 0.183258, 0.240795, 0.321888, 0.460517, 0.599146, 0.782405", \
                                 "0.00101014, 0.00256466, 0.00526803, 0.0111572, 0.0178337, 0.0255413, 0.0346574, 0.0458145, 0.0601986, 0.0804719, 0.115129, 0.149787, 0.195601", \
                                 "0.00404054, 0.0102587, 0.0210721, 0.0446287, 0.071335, 0.102165, 0.138629, 0.183258, 0.240795, 0.321888, 0.460517, 0.599146, 0.782405");
                    }
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0693147, 0.277259", \
                             "0.0693147, 0.277259");
                    ecsm_waveform_set ("ecsm_13") {
                        index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
                        values  ("0.00101014, 0.00256466, 0.00526803, 0.0111572, 0.0178337, 0.0255413, 0.0346574, 0.0458145, 0.0601986, 0.0804719, 0.115129, 0.149787, 0.195601", \
                                 "0.00404054, 0.0102587, 0.0210721, 0.0446287, 0.071335, 0.102165, 0.138629, 0.183258, 0.240795, 0.321888, 0.460517, 0.599146, 0.782405", \
                                 "0.00101014, 0.00256466, 0.00526803, 0.0111572, 0.0178337, 0.0255413, 0.0346574, 0.0458145, 0.0601986, 0.0804719, 0.115129, 0.149787, 0.195601", \
                                 "0.00404054, 0.0102587, 0.0210721, 0.0446287, 0.071335, 0.102165, 0.138629, 0.183258, 0.240795, 0.321888, 0.460517, 0.599146, 0.782405");
                    }
                }
            }
            timing () {
                related_pin  : "TE_B";
                timing_sense : positive_unate;
                timing_type  : three_state_disable;
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0346574, 0.138629", \
                             "0.0346574, 0.138629");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0346574, 0.138629", \
                             "0.0346574, 0.138629");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0346574, 0.138629", \
                             "0.0346574, 0.138629");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.05, 0.2");
                    values  ("0.0346574, 0.138629", \
                             "0.0346574, 0.138629");
                }
            }
        }
    }
}
