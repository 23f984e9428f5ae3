/* Library of the datasheet tests at ss_125C_1v60: a hand-written xor2 cell of two timing groups and a tap, and a latch and a flip-flop that the Liberty writer wrote from set figures, in ps and fF */
library (sc12t__ss_125C_1v60) {
    delay_model : table_lookup;
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, ff);
    lu_table_template (constraint_template) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("10, 1500");
        index_2 ("10, 1500");
    }
    lu_table_template (pulse_template) {
        variable_1 : related_pin_transition;
        index_1 ("10, 1500");
    }
    cell (xor2_1) {
        area : 11.2608;
        cell_footprint : "xor2";
        cell_leakage_power : 12.3456;
        pin (A) {
            direction : input;
            capacitance : 4.61;
        }
        pin (B) {
            direction : input;
            capacitance : 3.3;
        }
        pin (X) {
            direction : output;
            function : "A ^ B";
            max_capacitance : 32;
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("93.8, 128.975, 164.15", \
                        "140.7, 175.875, 211.05", \
                        "187.6, 222.775, 234.5");
                }
                cell_fall (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("75.04, 103.18, 131.32", \
                        "112.56, 140.7, 168.84", \
                        "150.08, 178.22, 187.6");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A";
                cell_rise (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("84.44, 116.105, 147.77", \
                        "126.66, 158.325, 189.99", \
                        "168.88, 200.545, 211.1");
                }
                cell_fall (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("62.2, 85.525, 108.85", \
                        "93.3, 116.625, 139.95", \
                        "124.4, 147.725, 155.5");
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
        cell_leakage_power : 1.5;
        leakage_power () {
            when : "!D & !GATE & !Q";
            value : 2.7;
        }
        leakage_power () {
            when : "!D & !GATE & Q";
            value : 0.75;
        }
        leakage_power () {
            when : "D & GATE & Q";
            value : 1.05;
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
            capacitance : 1.7;
            rise_capacitance : 1.8;
            fall_capacitance : 1.6;
            max_transition : 122.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("75, 450", \
                        "-225, 105");
                }
                fall_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("285, 780", \
                        "270, 615");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("-9, -300", \
                        "270, 24");
                }
                fall_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("-195, -645", \
                        "-90, -495");
                }
            }
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 2.9;
            rise_capacitance : 2.9;
            fall_capacitance : 2.9;
            max_transition : 122.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint (pulse_template) {
                    index_1 ("10, 1500");
                    values ("210, 405");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 8;
            max_transition : 122.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("300, 315, 330", \
                        "375, 390, 405", \
                        "450, 465, 480");
                }
                rise_transition (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("45, 60, 75", \
                        "120, 135, 150", \
                        "195, 210, 225");
                }
                cell_fall (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("375, 390, 405", \
                        "450, 465, 480", \
                        "525, 540, 555");
                }
                fall_transition (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("30, 45, 60", \
                        "105, 120, 135", \
                        "180, 195, 210");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("225, 240, 255", \
                        "300, 315, 330", \
                        "375, 390, 405");
                }
                rise_transition (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("45, 60, 75", \
                        "120, 135, 150", \
                        "195, 210, 225");
                }
                cell_fall (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("270, 285, 300", \
                        "345, 360, 375", \
                        "420, 435, 450");
                }
                fall_transition (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("30, 45, 60", \
                        "105, 120, 135", \
                        "180, 195, 210");
                }
            }
        }
    }
    cell (dfxtp_1) {
        area : 37.536;
        cell_footprint : "dfxtp";
        cell_leakage_power : 2.25;
        leakage_power () {
            when : "!CLK & !D & !Q";
            value : 1.8;
        }
        leakage_power () {
            when : "!CLK & D & Q";
            value : 0.9;
        }
        leakage_power () {
            when : "CLK & D & !Q";
            value : 3.6;
        }
        leakage_power () {
            when : "CLK & !D & Q";
            value : 2.7;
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
            capacitance : 2.9;
            rise_capacitance : 2.9;
            fall_capacitance : 2.9;
            max_transition : 122.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (pulse_template) {
                    index_1 ("10, 1500");
                    values ("210, 405");
                }
                fall_constraint (pulse_template) {
                    index_1 ("10, 1500");
                    values ("225, 690");
                }
            }
        }
        pin (D) {
            direction : input;
            clock : false;
            capacitance : 1.7;
            rise_capacitance : 1.8;
            fall_capacitance : 1.6;
            max_transition : 122.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("115, 490", \
                        "-185, 145");
                }
                fall_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("175, 670", \
                        "160, 505");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("-9, -300", \
                        "270, 24");
                }
                fall_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("-195, -645", \
                        "-90, -495");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 8;
            max_transition : 122.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("300, 315, 330", \
                        "375, 390, 405", \
                        "450, 465, 480");
                }
                rise_transition (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("45, 60, 75", \
                        "120, 135, 150", \
                        "195, 210, 225");
                }
                cell_fall (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("375, 390, 405", \
                        "450, 465, 480", \
                        "525, 540, 555");
                }
                fall_transition (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("30, 45, 60", \
                        "105, 120, 135", \
                        "180, 195, 210");
                }
            }
        }
    }
}
