/* Library of the datasheet tests at tt_027C_1v80: a hand-written xor2 cell of two timing groups and a tap, and a latch and a flip-flop that the Liberty writer wrote from set figures */
library (sc12t__tt_027C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    lu_table_template (constraint_template) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 1.5");
        index_2 ("0.01, 1.5");
    }
    lu_table_template (pulse_template) {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 1.5");
    }
    cell (xor2_1) {
        area : 11.2608;
        cell_footprint : "xor2";
        cell_leakage_power : 0.0123456;
        pin (A) {
            direction : input;
            capacitance : 0.00456;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00321;
        }
        pin (X) {
            direction : output;
            function : "A ^ B";
            max_capacitance : 0.032;
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.04936, 0.06787, 0.08638", \
                        "0.07404, 0.09255, 0.11106", \
                        "0.09872, 0.11723, 0.1234");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.03948, 0.054285, 0.06909", \
                        "0.05922, 0.074025, 0.08883", \
                        "0.07896, 0.093765, 0.0987");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.04444, 0.061105, 0.07777", \
                        "0.06666, 0.083325, 0.09999", \
                        "0.08888, 0.105545, 0.1111");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.03108, 0.042735, 0.05439", \
                        "0.04662, 0.058275, 0.06993", \
                        "0.06216, 0.073815, 0.0777");
                }
            }
        }
    }
    cell (tap_1) {
        area : 1.8768;
        cell_footprint : "tap";
        dont_touch : true;
        dont_use : true;
    }
    cell (dlxtp_1) {
        area : 24.3984;
        cell_footprint : "dlxtp";
        cell_leakage_power : 1;
        leakage_power () {
            when : "!D & !GATE & !Q";
            value : 1.8;
        }
        leakage_power () {
            when : "!D & !GATE & Q";
            value : 0.5;
        }
        leakage_power () {
            when : "D & GATE & Q";
            value : 0.7;
        }
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
            related_bias_pin : VNB;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VNB;
            physical_connection : device_layer;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPB;
            physical_connection : device_layer;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
            related_bias_pin : VPB;
        }
        pin (D) {
            direction : input;
            clock : false;
            capacitance : 0.0017;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0016;
            max_transition : 0.1225;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.05, 0.3", \
                        "-0.15, 0.07");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.19, 0.52", \
                        "0.18, 0.41");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.006, -0.2", \
                        "0.18, 0.016");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.13, -0.43", \
                        "-0.06, -0.33");
                }
            }
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 0.0029;
            rise_capacitance : 0.0029;
            fall_capacitance : 0.0029;
            max_transition : 0.1225;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint (pulse_template) {
                    index_1 ("0.01, 1.5");
                    values ("0.14, 0.27");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.008;
            max_transition : 0.1225;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.21, 0.22", \
                        "0.25, 0.26, 0.27", \
                        "0.3, 0.31, 0.32");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.03, 0.04, 0.05", \
                        "0.08, 0.09, 0.1", \
                        "0.13, 0.14, 0.15");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.25, 0.26, 0.27", \
                        "0.3, 0.31, 0.32", \
                        "0.35, 0.36, 0.37");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.02, 0.03, 0.04", \
                        "0.07, 0.08, 0.09", \
                        "0.12, 0.13, 0.14");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.15, 0.16, 0.17", \
                        "0.2, 0.21, 0.22", \
                        "0.25, 0.26, 0.27");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.03, 0.04, 0.05", \
                        "0.08, 0.09, 0.1", \
                        "0.13, 0.14, 0.15");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.18, 0.19, 0.2", \
                        "0.23, 0.24, 0.25", \
                        "0.28, 0.29, 0.3");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.02, 0.03, 0.04", \
                        "0.07, 0.08, 0.09", \
                        "0.12, 0.13, 0.14");
                }
            }
        }
    }
    cell (dfxtp_1) {
        area : 37.536;
        cell_footprint : "dfxtp";
        cell_leakage_power : 1.5;
        leakage_power () {
            when : "!CLK & !D & !Q";
            value : 1.2;
        }
        leakage_power () {
            when : "!CLK & D & Q";
            value : 0.6;
        }
        leakage_power () {
            when : "CLK & D & !Q";
            value : 2.4;
        }
        leakage_power () {
            when : "CLK & !D & Q";
            value : 1.8;
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
            related_bias_pin : VNB;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VNB;
            physical_connection : device_layer;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPB;
            physical_connection : device_layer;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
            related_bias_pin : VPB;
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.0029;
            rise_capacitance : 0.0029;
            fall_capacitance : 0.0029;
            max_transition : 0.1225;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (pulse_template) {
                    index_1 ("0.01, 1.5");
                    values ("0.14, 0.27");
                }
                fall_constraint (pulse_template) {
                    index_1 ("0.01, 1.5");
                    values ("0.15, 0.46");
                }
            }
        }
        pin (D) {
            direction : input;
            clock : false;
            capacitance : 0.0017;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0016;
            max_transition : 0.1225;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.09, 0.34", \
                        "-0.11, 0.11");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.08, 0.41", \
                        "0.07, 0.3");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.006, -0.2", \
                        "0.18, 0.016");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.13, -0.43", \
                        "-0.06, -0.33");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.008;
            max_transition : 0.1225;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.21, 0.22", \
                        "0.25, 0.26, 0.27", \
                        "0.3, 0.31, 0.32");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.03, 0.04, 0.05", \
                        "0.08, 0.09, 0.1", \
                        "0.13, 0.14, 0.15");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.25, 0.26, 0.27", \
                        "0.3, 0.31, 0.32", \
                        "0.35, 0.36, 0.37");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.02, 0.03, 0.04", \
                        "0.07, 0.08, 0.09", \
                        "0.12, 0.13, 0.14");
                }
            }
        }
    }
}
