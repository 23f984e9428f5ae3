/* Library of the datasheet tests at ss_125C_1v60: a hand-written xor2 cell of two timing groups and a tap, and a latch and a flip-flop that the Liberty writer wrote from set figures, in ps and fF; a Razor register from the Verilog writer's case library follows, its delay tables cut to 3 x 3 and its times scaled by 1.5 at ss and 0.7 at ff */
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
    cell (razor_dfxtp_1) {
        area : 103.224;
        cell_footprint : "razor_dfxtp";
        cell_leakage_power : 7.23;
        leakage_power () {
            when : "!CLK & !CLKD";
            value : 6.54;
        }
        leakage_power () {
            when : "CLK & CLKD";
            value : 7.92;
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
            capacitance : 2.91;
            rise_capacitance : 2.9;
            fall_capacitance : 2.92;
        }
        pin (CLKD) {
            direction : input;
            clock : true;
            capacitance : 3.14;
            rise_capacitance : 3.13;
            fall_capacitance : 3.15;
            timing () {
                related_pin : "CLKD";
                timing_type : min_pulse_width;
                fall_constraint (pulse_template) {
                    index_1 ("10, 1500");
                    values ("304.5, 672");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : non_seq_hold_rising;
                when : "RESTORE";
                fall_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("-393, -477", \
                        "-361.5, -445.5");
                }
            }
        }
        pin (D) {
            direction : input;
            clock : false;
            capacitance : 3.82;
            rise_capacitance : 3.81;
            fall_capacitance : 3.83;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "!RESTORE";
                rise_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("228, 607.5", \
                        "91.5, 445.5");
                }
                fall_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("196.5, 729", \
                        "-64.5, 453");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                when : "!RESTORE";
                rise_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("-43.5, -310.5", \
                        "57, -204");
                }
                fall_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("18, -282", \
                        "250.5, -121.5");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("121.5, 507", \
                        "-18, 361.5");
                }
                fall_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("310.5, 828", \
                        "177, 673.5");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("16.5, -264", \
                        "124.5, -141");
                }
                fall_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("-147, -586.5", \
                        "-46.5, -453");
                }
            }
        }
        pin (RESTORE) {
            direction : input;
            clock : false;
            capacitance : 2.43;
            rise_capacitance : 2.42;
            fall_capacitance : 2.44;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("259.5, 646.5", \
                        "123, 483");
                }
                fall_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("237, 700.5", \
                        "99, 526.5");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("-31.5, -321", \
                        "70.5, -208.5");
                }
                fall_constraint (constraint_template) {
                    index_1 ("10, 1500");
                    index_2 ("10, 1500");
                    values ("6, -289.5", \
                        "106.5, -177");
                }
            }
        }
        pin (Q) {
            direction : output;
            state_function : "IQ";
            internal_node : "IQ";
            max_capacitance : 8;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("362.55, 378.6, 426.45", \
                        "377.85, 393.9, 441.75", \
                        "420.75, 436.8, 484.65");
                }
                cell_fall (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("410.25, 426.15, 470.4", \
                        "425.7, 441.45, 485.85", \
                        "469.5, 485.4, 529.65");
                }
            }
        }
        pin (ERR) {
            direction : output;
            state_function : "IQ ^ IQS";
            max_capacitance : 8;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("590.1, 612.3, 699", \
                        "605.4, 627.6, 714.3", \
                        "648.3, 670.5, 757.2");
                }
                cell_fall (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("624.3, 638.4, 680.25", \
                        "639.75, 653.85, 695.55", \
                        "683.55, 697.65, 739.35");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_sense : non_unate;
                timing_type : falling_edge;
                cell_rise (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("590.1, 612.3, 699", \
                        "604.95, 627.15, 713.85", \
                        "645, 667.2, 753.9");
                }
                cell_fall (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("624.3, 638.4, 680.25", \
                        "639.6, 653.7, 695.4", \
                        "676.95, 691.05, 732.75");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("590.1, 612.3, 699", \
                        "603.3, 625.5, 712.2", \
                        "638.25, 660.45, 747.15");
                }
                cell_fall (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("624.3, 638.4, 680.25", \
                        "640.05, 654.15, 695.85", \
                        "678.9, 693, 734.85");
                }
            }
        }
    }
}
