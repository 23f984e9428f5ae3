/* Library of the datasheet tests at ff_n40C_1v95: a hand-written xor2 cell of two timing groups and a tap, and a latch and a flip-flop that the Liberty writer wrote from set figures; a Razor register from the Verilog writer's case library follows, its delay tables cut to 3 x 3 and its times scaled by 1.5 at ss and 0.7 at ff */
library (sc12t__ff_n40C_1v95) {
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
        cell_leakage_power : 0.00098765;
        pin (A) {
            direction : input;
            capacitance : 0.00449;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00318;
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
                    values ("0.02448, 0.03366, 0.04284", \
                        "0.03672, 0.0459, 0.05508", \
                        "0.04896, 0.05814, 0.0612");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.01952, 0.02684, 0.03416", \
                        "0.02928, 0.0366, 0.04392", \
                        "0.03904, 0.04636, 0.0488");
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
                    values ("0.0222, 0.030525, 0.03885", \
                        "0.0333, 0.041625, 0.04995", \
                        "0.0444, 0.052725, 0.0555");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.01596, 0.021945, 0.02793", \
                        "0.02394, 0.029925, 0.03591", \
                        "0.03192, 0.037905, 0.0399");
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
        cell_leakage_power : 0.7;
        leakage_power () {
            when : "!D & !GATE & !Q";
            value : 1.26;
        }
        leakage_power () {
            when : "!D & !GATE & Q";
            value : 0.35;
        }
        leakage_power () {
            when : "D & GATE & Q";
            value : 0.49;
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
                    values ("0.035, 0.21", \
                        "-0.105, 0.049");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.133, 0.364", \
                        "0.126, 0.287");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.0042, -0.14", \
                        "0.126, 0.0112");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.091, -0.301", \
                        "-0.042, -0.231");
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
                    values ("0.098, 0.189");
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
                    values ("0.14, 0.147, 0.154", \
                        "0.175, 0.182, 0.189", \
                        "0.21, 0.217, 0.224");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.021, 0.028, 0.035", \
                        "0.056, 0.063, 0.07", \
                        "0.091, 0.098, 0.105");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.175, 0.182, 0.189", \
                        "0.21, 0.217, 0.224", \
                        "0.245, 0.252, 0.259");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.014, 0.021, 0.028", \
                        "0.049, 0.056, 0.063", \
                        "0.084, 0.091, 0.098");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.105, 0.112, 0.119", \
                        "0.14, 0.147, 0.154", \
                        "0.175, 0.182, 0.189");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.021, 0.028, 0.035", \
                        "0.056, 0.063, 0.07", \
                        "0.091, 0.098, 0.105");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.126, 0.133, 0.14", \
                        "0.161, 0.168, 0.175", \
                        "0.196, 0.203, 0.21");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.014, 0.021, 0.028", \
                        "0.049, 0.056, 0.063", \
                        "0.084, 0.091, 0.098");
                }
            }
        }
    }
    cell (dfxtp_1) {
        area : 37.536;
        cell_footprint : "dfxtp";
        cell_leakage_power : 1.05;
        leakage_power () {
            when : "!CLK & !D & !Q";
            value : 0.84;
        }
        leakage_power () {
            when : "!CLK & D & Q";
            value : 0.42;
        }
        leakage_power () {
            when : "CLK & D & !Q";
            value : 1.68;
        }
        leakage_power () {
            when : "CLK & !D & Q";
            value : 1.26;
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
                    values ("0.098, 0.189");
                }
                fall_constraint (pulse_template) {
                    index_1 ("0.01, 1.5");
                    values ("0.105, 0.322");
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
                    values ("0.075, 0.25", \
                        "-0.065, 0.089");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.023, 0.254", \
                        "0.016, 0.177");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.0042, -0.14", \
                        "0.126, 0.0112");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.091, -0.301", \
                        "-0.042, -0.231");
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
                    values ("0.14, 0.147, 0.154", \
                        "0.175, 0.182, 0.189", \
                        "0.21, 0.217, 0.224");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.021, 0.028, 0.035", \
                        "0.056, 0.063, 0.07", \
                        "0.091, 0.098, 0.105");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.175, 0.182, 0.189", \
                        "0.21, 0.217, 0.224", \
                        "0.245, 0.252, 0.259");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.014, 0.021, 0.028", \
                        "0.049, 0.056, 0.063", \
                        "0.084, 0.091, 0.098");
                }
            }
        }
    }
    cell (razor_dfxtp_1) {
        area : 103.224;
        cell_footprint : "razor_dfxtp";
        cell_leakage_power : 1.205;
        leakage_power () {
            when : "!CLK & !CLKD";
            value : 1.09;
        }
        leakage_power () {
            when : "CLK & CLKD";
            value : 1.32;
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
                    values ("0.1421, 0.3136");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : non_seq_hold_rising;
                when : "RESTORE";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.1834, -0.2226", \
                        "-0.1687, -0.2079");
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
                    values ("0.1064, 0.2835", \
                        "0.0427, 0.2079");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0917, 0.3402", \
                        "-0.0301, 0.2114");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                when : "!RESTORE";
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.0203, -0.1449", \
                        "0.0266, -0.0952");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0084, -0.1316", \
                        "0.1169, -0.0567");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0567, 0.2366", \
                        "-0.0084, 0.1687");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1449, 0.3864", \
                        "0.0826, 0.3143");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0077, -0.1232", \
                        "0.0581, -0.0658");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.0686, -0.2737", \
                        "-0.0217, -0.2114");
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
                    values ("0.1211, 0.3017", \
                        "0.0574, 0.2254");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1106, 0.3269", \
                        "0.0462, 0.2457");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.0147, -0.1498", \
                        "0.0329, -0.0973");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0028, -0.1351", \
                        "0.0497, -0.0826");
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
                    values ("0.16919, 0.17668, 0.19901", \
                        "0.17633, 0.18382, 0.20615", \
                        "0.19635, 0.20384, 0.22617");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.19145, 0.19887, 0.21952", \
                        "0.19866, 0.20601, 0.22673", \
                        "0.2191, 0.22652, 0.24717");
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
                    values ("0.27538, 0.28574, 0.3262", \
                        "0.28252, 0.29288, 0.33334", \
                        "0.30254, 0.3129, 0.35336");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.29134, 0.29792, 0.31745", \
                        "0.29855, 0.30513, 0.32459", \
                        "0.31899, 0.32557, 0.34503");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_sense : non_unate;
                timing_type : falling_edge;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.27538, 0.28574, 0.3262", \
                        "0.28231, 0.29267, 0.33313", \
                        "0.301, 0.31136, 0.35182");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.29134, 0.29792, 0.31745", \
                        "0.29848, 0.30506, 0.32452", \
                        "0.31591, 0.32249, 0.34195");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.27538, 0.28574, 0.3262", \
                        "0.28154, 0.2919, 0.33236", \
                        "0.29785, 0.30821, 0.34867");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.29134, 0.29792, 0.31745", \
                        "0.29869, 0.30527, 0.32473", \
                        "0.31682, 0.3234, 0.34293");
                }
            }
        }
    }
}
