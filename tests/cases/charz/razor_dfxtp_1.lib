/* A case library of the Verilog writer's tests, written for them rather than by the characteriser: the tt library's header and templates
   and one Razor register. Its figures are plausible but not characterised. The delay tables follow
   those of dfxtp_1, dlxtp_1 and xor2_1 in the tt library, and each constraint table is chosen so that
   its greatest value differs from those of the other tables. */
library (sc12t_razor_case) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    technology (cmos);
    comment : "5x5 delay and slew tables (input slew by load), thresholds 50% for delay and 20% to 80% for slew, straight ramp inputs";
    comment : "2x2 setup and hold tables (clock slew by data slew) and 2-point pulse width tables of latches and flip-flops, each point the passing end of a bisection (10 halvings) in one ngspice session for each constraint group and corner, by a 10% push-out of the delay to Q (a latch's hold: Q moves by under 10% of the swing); the table size follows from the measured cost of one session";
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 27;
    operating_conditions (tt_027C_1v80) {
        process : 1;
        voltage : 1.8;
        temperature : 27;
    }
    default_operating_conditions : tt_027C_1v80;
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VNB, 0);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    default_fanout_load : 1;
    in_place_swap_mode : match_footprint;
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
        index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
    }
    power_lut_template (energy_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
        index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
    }
    power_lut_template (input_energy_template) {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
    }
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
    cell (razor_dfxtp_1) {
        area : 105.1008;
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
            capacitance : 0.00291;
            rise_capacitance : 0.0029;
            fall_capacitance : 0.00292;
            max_transition : 1.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (CLKD) {
            direction : input;
            clock : true;
            capacitance : 0.00314;
            rise_capacitance : 0.00313;
            fall_capacitance : 0.00315;
            max_transition : 1.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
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
                sdf_cond : "RESTORE";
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
            max_transition : 1.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "!RESTORE";
                sdf_cond : "!RESTORE";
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
                sdf_cond : "!RESTORE";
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
            max_transition : 1.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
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
            max_capacitance : 0.128;
            max_transition : 1.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.2417, 0.2524, 0.2843, 0.3951, 0.8322", \
                        "0.2519, 0.2626, 0.2945, 0.4053, 0.8425", \
                        "0.2805, 0.2912, 0.3231, 0.4339, 0.871", \
                        "0.3366, 0.3474, 0.3792, 0.49, 0.9272", \
                        "0.4371, 0.4478, 0.4797, 0.5906, 1.0278");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.026, 0.0347, 0.0701, 0.2277, 0.8743", \
                        "0.026, 0.0348, 0.0701, 0.2278, 0.8744", \
                        "0.0261, 0.0348, 0.0701, 0.2277, 0.8743", \
                        "0.0261, 0.0348, 0.0702, 0.2278, 0.8744", \
                        "0.0262, 0.035, 0.0703, 0.228, 0.8744");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.2735, 0.2841, 0.3136, 0.3985, 0.7084", \
                        "0.2838, 0.2943, 0.3239, 0.4087, 0.7186", \
                        "0.313, 0.3236, 0.3531, 0.4379, 0.7478", \
                        "0.3699, 0.3805, 0.4101, 0.4949, 0.8048", \
                        "0.4727, 0.4833, 0.5128, 0.5976, 0.9073");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.0227, 0.0303, 0.0549, 0.1495, 0.5515", \
                        "0.0227, 0.0303, 0.0549, 0.1495, 0.5515", \
                        "0.0227, 0.0303, 0.055, 0.1495, 0.5515", \
                        "0.0227, 0.0303, 0.055, 0.1495, 0.5516", \
                        "0.0227, 0.0303, 0.055, 0.1496, 0.5516");
                }
            }
        }
        pin (ERR) {
            direction : output;
            state_function : "IQ ^ IQS";
            max_capacitance : 0.128;
            max_transition : 1.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.3934, 0.4082, 0.466, 0.6932, 1.6019", \
                        "0.4036, 0.4184, 0.4762, 0.7034, 1.6121", \
                        "0.4322, 0.447, 0.5048, 0.732, 1.6407", \
                        "0.4883, 0.5031, 0.5609, 0.7881, 1.6968", \
                        "0.5887, 0.6035, 0.6613, 0.8885, 1.7972");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.0484, 0.0691, 0.1511, 0.4762, 1.775", \
                        "0.0484, 0.0691, 0.1511, 0.4762, 1.775", \
                        "0.0476, 0.0687, 0.1511, 0.4763, 1.775", \
                        "0.0443, 0.0641, 0.146, 0.4743, 1.775", \
                        "0.0572, 0.0748, 0.1469, 0.4691, 1.7708");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.4162, 0.4256, 0.4535, 0.5371, 0.8466", \
                        "0.4265, 0.4359, 0.4637, 0.5473, 0.8569", \
                        "0.4557, 0.4651, 0.4929, 0.5765, 0.8861", \
                        "0.5127, 0.5221, 0.5499, 0.6335, 0.943", \
                        "0.6154, 0.6248, 0.6526, 0.7362, 1.0458");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.0218, 0.0292, 0.0547, 0.1505, 0.5529", \
                        "0.0218, 0.0292, 0.0547, 0.1505, 0.5528", \
                        "0.0222, 0.0296, 0.0549, 0.1506, 0.5528", \
                        "0.0276, 0.0355, 0.0608, 0.1544, 0.5531", \
                        "0.043, 0.0528, 0.0808, 0.1694, 0.5577");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_sense : non_unate;
                timing_type : falling_edge;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.3934, 0.4082, 0.466, 0.6932, 1.6019", \
                        "0.4033, 0.4181, 0.4759, 0.7031, 1.6118", \
                        "0.43, 0.4448, 0.5026, 0.7298, 1.6385", \
                        "0.4752, 0.49, 0.5478, 0.775, 1.6837", \
                        "0.5494, 0.5642, 0.622, 0.8492, 1.7579");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.0484, 0.0691, 0.1511, 0.4762, 1.775", \
                        "0.0484, 0.0691, 0.1511, 0.4762, 1.775", \
                        "0.0476, 0.0687, 0.1511, 0.4763, 1.775", \
                        "0.0443, 0.0641, 0.146, 0.4743, 1.775", \
                        "0.0572, 0.0748, 0.1469, 0.4691, 1.7708");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.4162, 0.4256, 0.4535, 0.5371, 0.8466", \
                        "0.4264, 0.4358, 0.4636, 0.5472, 0.8568", \
                        "0.4513, 0.4607, 0.4885, 0.5721, 0.8816", \
                        "0.495, 0.5044, 0.5322, 0.6158, 0.9254", \
                        "0.5756, 0.585, 0.6129, 0.6965, 1.006");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.0218, 0.0292, 0.0547, 0.1505, 0.5529", \
                        "0.0218, 0.0292, 0.0547, 0.1505, 0.5528", \
                        "0.0222, 0.0296, 0.0549, 0.1506, 0.5528", \
                        "0.0276, 0.0355, 0.0608, 0.1544, 0.5531", \
                        "0.043, 0.0528, 0.0808, 0.1694, 0.5577");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.3934, 0.4082, 0.466, 0.6932, 1.6019", \
                        "0.4022, 0.417, 0.4748, 0.702, 1.6107", \
                        "0.4255, 0.4403, 0.4981, 0.7253, 1.634", \
                        "0.4891, 0.5039, 0.5617, 0.7889, 1.6976", \
                        "0.6187, 0.6335, 0.6913, 0.9185, 1.8272");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.0484, 0.0691, 0.1511, 0.4762, 1.775", \
                        "0.0484, 0.0691, 0.1511, 0.4762, 1.775", \
                        "0.0476, 0.0687, 0.1511, 0.4763, 1.775", \
                        "0.0443, 0.0641, 0.146, 0.4743, 1.775", \
                        "0.0572, 0.0748, 0.1469, 0.4691, 1.7708");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.4162, 0.4256, 0.4535, 0.5371, 0.8466", \
                        "0.4267, 0.4361, 0.4639, 0.5475, 0.8571", \
                        "0.4526, 0.462, 0.4899, 0.5735, 0.883", \
                        "0.5294, 0.5388, 0.5666, 0.6502, 0.9598", \
                        "0.7362, 0.7457, 0.7735, 0.8571, 1.1666");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225, 0.3873, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
                    values ("0.0218, 0.0292, 0.0547, 0.1505, 0.5529", \
                        "0.0218, 0.0292, 0.0547, 0.1505, 0.5528", \
                        "0.0222, 0.0296, 0.0549, 0.1506, 0.5528", \
                        "0.0276, 0.0355, 0.0608, 0.1544, 0.5531", \
                        "0.043, 0.0528, 0.0808, 0.1694, 0.5577");
                }
            }
        }
    }
}
