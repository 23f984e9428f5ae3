/* Library of the datasheet tests at tt_027C_1v80: a hand-written xor2 cell of two timing groups and a tap, and a latch and a flip-flop that the Liberty writer wrote from set figures; a Razor register from the Verilog writer's case library follows, its delay tables cut to 3 x 3 and its times scaled by 1.5 at ss and 0.7 at ff */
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
    cell (razor_dfxtp_1) {
        area : 103.224;
        cell_footprint : "razor_dfxtp";
        cell_leakage_power : 2.41;
        leakage_power () {
            when : "!CLK & !CLKD";
            value : 2.18;
        }
        leakage_power () {
            when : "CLK & CLKD";
            value : 2.64;
        }
        statetable ("CLK CLKD D RESTORE", "IQ IQS") {
            table : "R L L L : - - : L L, \
                    R L H L : - - : H H, \
                    R H L L : - - : L N, \
                    R H H L : - - : H N, \
                    R L L H : - L : L L, \
                    R L L H : - H : H L, \
                    R L H H : - L : L H, \
                    R L H H : - H : H H, \
                    R H - H : - L : L N, \
                    R H - H : - H : H N, \
                    ~R L L - : - - : N L, \
                    ~R L H - : - - : N H, \
                    ~R H - - : - - : N N";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.00291;
            rise_capacitance : 0.0029;
            fall_capacitance : 0.00292;
        }
        pin (CLKD) {
            direction : input;
            clock : true;
            capacitance : 0.00314;
            rise_capacitance : 0.00313;
            fall_capacitance : 0.00315;
            timing () {
                related_pin : "CLKD";
                timing_type : min_pulse_width;
                fall_constraint (pulse_template) {
                    index_1 ("0.01, 1.5");
                    values ("0.203, 0.448");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : non_seq_hold_rising;
                when : "RESTORE";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.262, -0.318", \
                        "-0.241, -0.297");
                }
            }
        }
        pin (D) {
            direction : input;
            clock : false;
            capacitance : 0.00382;
            rise_capacitance : 0.00381;
            fall_capacitance : 0.00383;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "!RESTORE";
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.152, 0.405", \
                        "0.061, 0.297");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.131, 0.486", \
                        "-0.043, 0.302");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                when : "!RESTORE";
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.029, -0.207", \
                        "0.038, -0.136");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.012, -0.188", \
                        "0.167, -0.081");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.081, 0.338", \
                        "-0.012, 0.241");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.207, 0.552", \
                        "0.118, 0.449");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.011, -0.176", \
                        "0.083, -0.094");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.098, -0.391", \
                        "-0.031, -0.302");
                }
            }
        }
        pin (RESTORE) {
            direction : input;
            clock : false;
            capacitance : 0.00243;
            rise_capacitance : 0.00242;
            fall_capacitance : 0.00244;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.173, 0.431", \
                        "0.082, 0.322");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.158, 0.467", \
                        "0.066, 0.351");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.021, -0.214", \
                        "0.047, -0.139");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.004, -0.193", \
                        "0.071, -0.118");
                }
            }
        }
        pin (Q) {
            direction : output;
            state_function : "IQ";
            internal_node : "IQ";
            max_capacitance : 0.008;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2417, 0.2524, 0.2843", \
                        "0.2519, 0.2626, 0.2945", \
                        "0.2805, 0.2912, 0.3231");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2735, 0.2841, 0.3136", \
                        "0.2838, 0.2943, 0.3239", \
                        "0.313, 0.3236, 0.3531");
                }
            }
        }
        pin (ERR) {
            direction : output;
            state_function : "IQ ^ IQS";
            max_capacitance : 0.008;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.3934, 0.4082, 0.466", \
                        "0.4036, 0.4184, 0.4762", \
                        "0.4322, 0.447, 0.5048");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.4162, 0.4256, 0.4535", \
                        "0.4265, 0.4359, 0.4637", \
                        "0.4557, 0.4651, 0.4929");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_sense : non_unate;
                timing_type : falling_edge;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.3934, 0.4082, 0.466", \
                        "0.4033, 0.4181, 0.4759", \
                        "0.43, 0.4448, 0.5026");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.4162, 0.4256, 0.4535", \
                        "0.4264, 0.4358, 0.4636", \
                        "0.4513, 0.4607, 0.4885");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.3934, 0.4082, 0.466", \
                        "0.4022, 0.417, 0.4748", \
                        "0.4255, 0.4403, 0.4981");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.4162, 0.4256, 0.4535", \
                        "0.4267, 0.4361, 0.4639", \
                        "0.4526, 0.462, 0.4899");
                }
            }
        }
    }
}
