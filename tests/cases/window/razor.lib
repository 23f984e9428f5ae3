/* A case library of the razor_window bench's tests, written for them rather than by the characteriser: razor_dfxtp_1's constraint groups in the
   shape that the characteriser writes, with plausible values that were not characterised. */
library (sc12t_window_case) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    nom_temperature : 27;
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
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.0029;
        }
        pin (CLKD) {
            direction : input;
            clock : true;
            capacitance : 0.0031;
            timing () {
                related_pin : "CLKD";
                timing_type : min_pulse_width;
                fall_constraint (pulse_template) {
                    index_1 ("0.01, 1.5");
                    values ("0.214, 0.462");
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
                    values ("-0.274, -0.331", \
                        "-0.226, -0.289");
                }
            }
        }
        pin (D) {
            direction : input;
            capacitance : 0.0038;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "!RESTORE";
                sdf_cond : "!RESTORE";
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.146, 0.392", \
                        "0.058, 0.284");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.127, 0.471", \
                        "-0.039, 0.296");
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
                    values ("-0.031, -0.212", \
                        "0.035, -0.141");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.009, -0.193", \
                        "0.162, -0.087");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.088, 0.346", \
                        "-0.007, 0.238");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.198, 0.541", \
                        "0.112, 0.437");
                }
            }
            timing () {
                related_pin : "CLKD";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.014, -0.171", \
                        "0.079, -0.098");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.094, -0.386", \
                        "-0.027, -0.305");
                }
            }
        }
        pin (RESTORE) {
            direction : input;
            capacitance : 0.0024;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.168, 0.425", \
                        "0.079, 0.318");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.152, 0.459", \
                        "0.063, 0.347");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.024, -0.209", \
                        "0.044, -0.135");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.006, -0.188", \
                        "0.068, -0.121");
                }
            }
        }
        pin (Q) {
            direction : output;
            state_function : "IQ";
        }
        pin (ERR) {
            direction : output;
            state_function : "IQ ^ IQS";
        }
    }
}
