/* A library of one Razor register for the cell comparison tests, with tables that are planes in their indexes:
   Q cell_rise = 0.3 + slew + 10 load, cell_fall = 0.35 + 0.5 slew + 20 load (ns, pF),
   D setup to CLK rise = 0.2 + 0.1 clock + 0.2 data, fall = 0.25 - 0.1 clock + 0.3 data (ns),
   Q rise_power = 0.02 + 0.1 slew + load, fall_power = 0.03 + 0.5 load, CLK fall_power = 0.006 + 0.02 slew (pJ).
   The setup of D to CLKD and the power of ERR hold values that the bench must not pick. */
library (compare_razor) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (razor_x) {
        area : 103.224;
        statetable ("CLK CLKD D RESTORE", "IQ IQS") {
            table : "R L L L : - - : L L, \
                    ~R H - - : - - : N N";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.0029;
            internal_power () {
                rise_power (input_energy_template) {
                    index_1 ("0.05, 0.15");
                    values ("0.011, 0.013");
                }
                fall_power (input_energy_template) {
                    index_1 ("0.05, 0.15");
                    values ("0.007, 0.009");
                }
            }
        }
        pin (CLKD) {
            direction : input;
            clock : true;
            capacitance : 0.0031;
            internal_power () {
                fall_power (input_energy_template) {
                    index_1 ("0.05, 0.15");
                    values ("0.9, 0.9");
                }
            }
        }
        pin (D) {
            direction : input;
            clock : false;
            capacitance : 0.0035;
            rise_capacitance : 0.004;
            fall_capacitance : 0.003;
            timing () {
                related_pin : "CLKD";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("9.9, 9.9", \
                        "9.9, 9.9");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("9.9, 9.9", \
                        "9.9, 9.9");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "!RESTORE";
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.203, 0.501", \
                        "0.352, 0.65");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.252, 0.699", \
                        "0.103, 0.55");
                }
            }
        }
        pin (Q) {
            direction : output;
            state_function : "IQ";
            internal_node : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.15");
                    index_2 ("0.004, 0.024");
                    values ("0.39, 0.59", \
                        "0.49, 0.69");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.15");
                    index_2 ("0.004, 0.024");
                    values ("0.455, 0.855", \
                        "0.505, 0.905");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.15");
                    index_2 ("0.004, 0.024");
                    values ("0.029, 0.049", \
                        "0.039, 0.059");
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.15");
                    index_2 ("0.004, 0.024");
                    values ("0.032, 0.042", \
                        "0.032, 0.042");
                }
            }
        }
        pin (ERR) {
            direction : output;
            state_function : "IQ ^ IQS";
            internal_power () {
                related_pin : "CLK";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.15");
                    index_2 ("0.004, 0.024");
                    values ("0.9, 0.9", \
                        "0.9, 0.9");
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.15");
                    index_2 ("0.004, 0.024");
                    values ("0.9, 0.9", \
                        "0.9, 0.9");
                }
            }
        }
    }
}
