/* A library of one latch for the cell comparison tests, with tables that are planes in their indexes:
   cell_rise = 0.2 + slew + 10 load, cell_fall = 0.25 + 0.5 slew + 30 load (ns, pF),
   setup rise = 0.05 + 0.1 clock + 0.2 data, setup fall = 0.15 - 0.1 clock + 0.3 data (ns),
   rise_power = 0.01 + 0.1 slew + load, fall_power = 0.02 + 0.5 load, clock fall_power = 0.004 + 0.02 slew (pJ) */
library (compare_storage) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (dlx_x) {
        area : 24.3984;
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin (D) {
            direction : input;
            clock : false;
            capacitance : 0.0015;
            rise_capacitance : 0.002;
            fall_capacitance : 0.001;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.053, 0.351", \
                        "0.202, 0.5");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.152, 0.599", \
                        "0.003, 0.45");
                }
            }
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 0.0029;
            internal_power () {
                rise_power (input_energy_template) {
                    index_1 ("0.05, 0.15");
                    values ("0.009, 0.011");
                }
                fall_power (input_energy_template) {
                    index_1 ("0.05, 0.15");
                    values ("0.005, 0.007");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.15");
                    index_2 ("0.004, 0.012");
                    values ("0.29, 0.37", \
                        "0.39, 0.47");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.15");
                    index_2 ("0.004, 0.012");
                    values ("0.395, 0.635", \
                        "0.445, 0.685");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.15");
                    index_2 ("0.004, 0.012");
                    values ("0.019, 0.027", \
                        "0.029, 0.037");
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.15");
                    index_2 ("0.004, 0.012");
                    values ("0.022, 0.026", \
                        "0.022, 0.026");
                }
            }
        }
    }
}
